* Molvane bias loop stability, Tian double injection
* benches/loops.py runs this deck with its probes put into the cores.

.include $ROOT/spice/molvane.sp

* SUPPLIES
Vvcc vcc_source 0 {vdd}
Rvcc vcc_source vcc 0.2
Vvdd vdd_source 0 {vdd_low}
Rvdd vdd_source vdd 0.5

* LOGIC SIDE AT CODE 100000, ENABLED
Ven en_source 0 {vdd_low}
Ren en_source en_d 100
Vcode5 code5_source 0 {vdd_low}
Rcode5 code5_source code5_d 100
Rcode4 code4_d 0 100
Rcode3 code3_d 0 100
Rcode2 code2_d 0 100
Rcode1 code1_d 0 100
Rcode0 code0_d 0 100
Rcmp_clk cmp_clk_d 0 100

* REFERENCE CURRENT AND RF PORTS
Iref iref 0 200u
Vrf rf_source 0 0
Rrf rf_source rf_in 50
Rload_p rf_outp 0 50
Rload_n rf_outn 0 50

xdut rf_in rf_outp rf_outn vcc vdd 0 iref en_d code5_d code4_d code3_d code2_d code1_d code0_d
+ cmp_clk_d cmp molvane_analog
xload_cmp cmp_n cmp vdd 0 sg13g2_inv_1

* Each ac run solves the operating point again, and with the drawn carrier each
* one steps gmin. KLU took the slow_hot run from about 300 to 39 CPU s with the
* same margins. reltol is eased to 1e-3: at 1e-4 whether the gmin stepping of
* the slow_hot point succeeds turns on rounding, and it fails for a carrier
* extraction that differs from another by under 1 fF, while at 1e-3 both pass
* at every corner with margins that agree to 0.001 degree.
.options klu reltol=1e-3

.control
* Each probe is a 0 V source from the loop's driving node (+) into the loop
* and a 0 A source that draws current from one of its two nodes, the far
* node (-) of the followers and the mirror, the near node (+) of the DAC.
* The current run therefore injects with the opposite sign, which the
* return ratio below undoes.
set insts = ( xdut.xdoherty.xcar xdut.xdoherty.xcar xdut.xdoherty.xaux xdut.xdac )
set names = ( carrier_mirror carrier_cascode aux_cascode dac )
set nodes = ( buffer casc_emitter casc_emitter tap )
set followers = ( 0 1 1 0 )
set far_side = ( 1 1 1 0 )
let pm_min_deg = 1000
let k = 1
while k <= 4
  set inst = $insts[$&k]
  set name = $names[$&k]
  set node = $nodes[$&k]

  * voltage injection
  alter @v.{$inst}.vprobe_{$name}[acmag]=1
  alter @i.{$inst}.iprobe_{$name}[acmag]=0
  ac dec 20 1e3 1e12
  set voltage_run = $curplot
  let v1 = v({$inst}.{$node})
  let i1 = i(v.{$inst}.vprobe_{$name})

  * current injection
  alter @v.{$inst}.vprobe_{$name}[acmag]=0
  alter @i.{$inst}.iprobe_{$name}[acmag]=1
  ac dec 20 1e3 1e12
  let v2 = -v({$inst}.{$node})
  let i2 = -i(v.{$inst}.vprobe_{$name})
  if $far_side[$&k] = 1
    let i2 = 1 + i2
  end
  alter @i.{$inst}.iprobe_{$name}[acmag]=0

  * return ratio and phase margin
  * A follower's feedback is local to its device, so no loop crosses the
  * probe. Its loop gain gm*Z_L is taken instead as the ratio of the load
  * impedance to the emitter impedance, from the share of the injected
  * current that the emitter carries.
  if $followers[$&k] = 1
    let loop_gain = (1 - i2) / i2
  else
    let d = 2 * ({$voltage_run}.i1 * v2 - {$voltage_run}.v1 * i2) + {$voltage_run}.v1 + i2
    let loop_gain = -1 / (1 - 1 / d)
  end
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  let dc_gain_db = loop_db[0]
  echo dc_gain_{$name}_db = $&dc_gain_db

  * A loop whose gain never crosses 0 dB from above has no phase margin to
  * speak of, and is printed as 180 degrees.
  let pm = 180
  let f_unity = 0
  let n = 1
  while n < length(loop_db)
    if loop_db[n - 1] > 0 and loop_db[n] <= 0
      let share = loop_db[n - 1] / (loop_db[n - 1] - loop_db[n])
      let pm = 180 + loop_phase[n - 1] + share * (loop_phase[n] - loop_phase[n - 1])
      let f_unity = real(frequency[n - 1]) * (real(frequency[n]) / real(frequency[n - 1])) ^ share
      break
    end
    let n = n + 1
  end
  let f_unity_ghz = f_unity / 1e9
  echo f_unity_{$name}_ghz = $&f_unity_ghz
  echo pm_{$name}_deg = $&pm
  if pm < pm_min_deg
    let pm_min_deg = pm
  end
  let k = k + 1
end
echo pm_min_deg = $&pm_min_deg
.endc

.end
