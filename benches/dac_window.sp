* Molvane bias DAC window, steps and supply shift from a slow code stair

* SUPPLIES
* vcc sits at 2.3 V from the start, steps to 2.7 V at 200 ns for the supply
* shift at code 32, and returns to the corner's vcc at 400 ns.
Vvcc vcc_source 0 PWL(0 2.3 200n 2.3 210n 2.7 400n 2.7 410n {vdd})
Rvcc vcc_source vcc 0.2
Vvdd vdd_source 0 {vdd_low}
Rvdd vdd_source vdd 0.5

* ENABLE AND CODE STAIR
* The operating point is taken with en low and code 32, which converges at
* once; .op and DC sweeps with the DAC on fell back to gmin stepping at every
* point and hung at some codes. en rises at 10 ns. From 500 ns each 100 ns
* holds the next code of the Gray sequence, so one code input moves at each
* step with a 1 ns edge, and vbias is read 1 ns before the next step, after
* more than the 65 ns that a code step takes to settle to a quarter step at
* slow_hot. Index k holds from 500 + 100 k ns.
Ven en_source 0 PWL(0 0 10n 0 11n {vdd_low})
Ren en_source en_d 100
Vcode5 code5_source 0 PWL(0 {vdd_low} 500n {vdd_low} 501n 0 3700n 0 3701n {vdd_low})
Vcode4 code4_source 0 PWL(0 0 2100n 0 2101n {vdd_low} 5300n {vdd_low} 5301n 0)
Vcode3 code3_source 0 PWL(0 0 1300n 0 1301n {vdd_low} 2900n {vdd_low} 2901n 0 4500n 0) r=1300n
Vcode2 code2_source 0 PWL(0 0 900n 0 901n {vdd_low} 1700n {vdd_low} 1701n 0 2500n 0) r=900n
Vcode1 code1_source 0 PWL(0 0 700n 0 701n {vdd_low} 1100n {vdd_low} 1101n 0 1500n 0) r=700n
Vcode0 code0_source 0 PWL(0 0 600n 0 601n {vdd_low} 800n {vdd_low} 801n 0 1000n 0) r=600n
Rcode5 code5_source code5_d 100
Rcode4 code4_source code4_d 100
Rcode3 code3_source code3_d 100
Rcode2 code2_source code2_d 100
Rcode1 code1_source code1_d 100
Rcode0 code0_source code0_d 100
Rcmp_clk cmp_clk_d 0 100

* LOGIC BOUNDARY BUFFERS, AS IN THE WHOLE IP
xbuf_en_dac en_dac en_d vdd 0 sg13g2_buf_2
xbuf_code5 code5 code5_d vdd 0 sg13g2_buf_2
xbuf_code4 code4 code4_d vdd 0 sg13g2_buf_2
xbuf_code3 code3 code3_d vdd 0 sg13g2_buf_2
xbuf_code2 code2 code2_d vdd 0 sg13g2_buf_2
xbuf_code1 code1 code1_d vdd 0 sg13g2_buf_2
xbuf_code0 code0 code0_d vdd 0 sg13g2_buf_2
xbuf_cmp_clk cmp_clk cmp_clk_d vdd 0 sg13g2_buf_2

* DAC AND WHAT VBIAS FEEDS
* vbias feeds the auxiliary core's 48 unit feeds and bases and the replica,
* so both are here, with the comparator on sense and ref. The carrier and the
* 79 GHz passives carry no load on vbias and are left out: in the whole IP
* their ringing after each code edge took most of the run's time. The
* auxiliary's inputs see 50 ohm, its outputs reach vcc through 10 ohm (the
* DC path of its output feeds), its emitters are grounded and its cascode
* base is tied to its follower through 1 ohm.
xdac code5 code4 code3 code2 code1 code0 en_dac vbias vcc vdd 0 bias_dac
xaux aux_inp aux_inn aux_outp aux_outn vbias vcc 0 0 0 aux_cb aux_vcasc aux_core
Rin_p aux_inp 0 50
Rin_n aux_inn 0 50
Rout_p vcc aux_outp 10
Rout_n vcc aux_outn 10
Rcasc aux_vcasc aux_cb 1
xreplica vbias sense ref iref vdd 0 replica
xcomparator sense ref cmp_clk cmp vdd 0 comparator
xload_cmp cmp_n cmp vdd 0 sg13g2_inv_1
Iref iref 0 200u

.save v(vbias) v(sense) v(ref)

.tran 1n 6900n 0 5n

.control
run
if time[length(time) - 1] < 6899n
  echo the transient stopped before 6.9 us and no figure is printed
  quit 1
end
linearize v(vbias) v(sense) v(ref)
let read_vbias = vector(64)
let read_excess = vector(64)
let point = 0
while point < 64
  let read_vbias[point] = v(vbias)[599 + 100 * point]
  let read_excess[point] = v(sense)[599 + 100 * point] - v(ref)[599 + 100 * point]
  let point = point + 1
end
let supply_low = v(vbias)[199]
let supply_high = v(vbias)[399]

* BACK TO CODE ORDER
let gray_vbias = read_vbias
let gray_excess = read_excess
let vbias = vector(64)
let excess = vector(64)
let point = 0
while point < 64
  let code = 0
  let bit = 0
  while bit < 6
    let upper = floor(point / 2^(bit + 1)) - 2 * floor(point / 2^(bit + 2))
    let lower = floor(point / 2^bit) - 2 * floor(point / 2^(bit + 1))
    let code = code + 2^bit * abs(lower - upper)
    let bit = bit + 1
  end
  let vbias[code] = gray_vbias[point]
  let excess[code] = gray_excess[point]
  let point = point + 1
end

* CODES AND STEPS
let vbias_code0_v = vbias[0]
let vbias_code32_v = vbias[32]
let vbias_code63_v = vbias[63]
echo vbias_code0_v = $&vbias_code0_v
echo vbias_code32_v = $&vbias_code32_v
echo vbias_code63_v = $&vbias_code63_v
let steps = 1000 * (vbias[1,63] - vbias[0,62])
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let monotonic = 1
if step_min_mv <= 0
  let monotonic = 0
end
let code = 0
let step_max_code = 0
while code < 63
  if steps[code] >= step_max_mv
    let step_max_code = code
  end
  let code = code + 1
end
echo step_max_mv = $&step_max_mv
echo step_max_code = $&step_max_code
echo step_min_mv = $&step_min_mv
echo monotonic = $&monotonic

* WINDOW AROUND THE REPLICA'S TARGET
* The replica current rises through 200 uA between two codes. The target is
* interpolated there, and the window is measured from it to both ends.
let target_code = -1
let code = 0
while code < 63
  if excess[code] <= 0 and excess[code + 1] > 0
    let share = excess[code] / (excess[code] - excess[code + 1])
    let target_code = code + share
    let vbias_target = vbias[code] + share * (vbias[code + 1] - vbias[code])
  end
  let code = code + 1
end
if target_code < 0
  echo the replica does not cross its target inside the code range
else
  let window_low_mv = 1000 * (vbias_target - vbias[0])
  let window_high_mv = 1000 * (vbias[63] - vbias_target)
  echo target_code = $&target_code
  echo vbias_target_v = $&vbias_target
  echo window_low_mv = $&window_low_mv
  echo window_high_mv = $&window_high_mv
end

* SUPPLY SHIFT AT CODE 32
let supply_shift_mv = 1000 * (supply_high - supply_low)
echo supply_shift_mv = $&supply_shift_mv
.endc

.end
