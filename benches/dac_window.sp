* Molvane bias DAC window, steps and supply shift, whole IP at rest

.include $ROOT/spice/molvane.sp

* SUPPLIES
Vvcc vcc_source 0 {vdd}
Rvcc vcc_source vcc 0.2
Vvdd vdd_source 0 {vdd_low}
Rvdd vdd_source vdd 0.5

* ENABLED, CODE FROM THE SWEEP
* The sweep index runs through the Gray sequence, so that one code input
* changes from one point to the next. Whole code steps of several inputs at
* once made most points at slow_hot fall back to gmin stepping.
Ven en_source 0 {vdd_low}
Ren en_source en_d 100
Vindex index 0 0
Bcode5 code5_source 0 V = {vdd_low} * abs(floor(v(index)/32 + 0.01) - 2*floor(v(index)/64 + 0.01) - floor(v(index)/64 + 0.01) + 2*floor(v(index)/128 + 0.01))
Bcode4 code4_source 0 V = {vdd_low} * abs(floor(v(index)/16 + 0.01) - 2*floor(v(index)/32 + 0.01) - floor(v(index)/32 + 0.01) + 2*floor(v(index)/64 + 0.01))
Bcode3 code3_source 0 V = {vdd_low} * abs(floor(v(index)/8 + 0.01) - 2*floor(v(index)/16 + 0.01) - floor(v(index)/16 + 0.01) + 2*floor(v(index)/32 + 0.01))
Bcode2 code2_source 0 V = {vdd_low} * abs(floor(v(index)/4 + 0.01) - 2*floor(v(index)/8 + 0.01) - floor(v(index)/8 + 0.01) + 2*floor(v(index)/16 + 0.01))
Bcode1 code1_source 0 V = {vdd_low} * abs(floor(v(index)/2 + 0.01) - 2*floor(v(index)/4 + 0.01) - floor(v(index)/4 + 0.01) + 2*floor(v(index)/8 + 0.01))
Bcode0 code0_source 0 V = {vdd_low} * abs(floor(v(index) + 0.01) - 2*floor(v(index)/2 + 0.01) - floor(v(index)/2 + 0.01) + 2*floor(v(index)/4 + 0.01))
Rcode5 code5_source code5_d 100
Rcode4 code4_source code4_d 100
Rcode3 code3_source code3_d 100
Rcode2 code2_source code2_d 100
Rcode1 code1_source code1_d 100
Rcode0 code0_source code0_d 100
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

.save v(xdut.vbias) v(xdut.sense) v(xdut.ref)

.control
dc Vindex 0 63 1
if length(v(xdut.vbias)) < 64
  echo the code sweep stopped early and no figure is printed
  quit 1
end

* BACK TO CODE ORDER
let gray_vbias = v(xdut.vbias)
let gray_excess = v(xdut.sense) - v(xdut.ref)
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
* Index 63 of the Gray sequence is code 32.
alter Vindex dc = 63
dc Vvcc 2.3 2.7 0.4
if length(v(xdut.vbias)) = 2
  let supply_shift_mv = 1000 * (v(xdut.vbias)[1] - v(xdut.vbias)[0])
  echo supply_shift_mv = $&supply_shift_mv
end
.endc

.end
