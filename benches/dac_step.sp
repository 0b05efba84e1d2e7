* Molvane bias DAC settling after code steps and under a load step at vbias

.include $ROOT/spice/molvane.sp

* SUPPLIES
Vvcc vcc_source 0 {vdd}
Rvcc vcc_source vcc 0.2
Vvdd vdd_source 0 {vdd_low}
Rvdd vdd_source vdd 0.5

* ENABLE AND CODE SEQUENCE
* en rises at 50 ns with code 32. The code then moves as the search does
* (48, 40, back to 32), takes one step to 33 and back to measure the step,
* and holds 32 for the load steps.
Ven en_source 0 PWL(0 0 50n 0 51n {vdd_low})
Ren en_source en_d 100
Vcode5 code5_source 0 PWL(0 {vdd_low} 900n {vdd_low} 901n {vdd_low})
Vcode4 code4_source 0 PWL(0 0 500n 0 501n {vdd_low} 700n {vdd_low} 701n 0)
Vcode3 code3_source 0 PWL(0 0 700n 0 701n {vdd_low} 900n {vdd_low} 901n 0)
Vcode0 code0_source 0 PWL(0 0 1100n 0 1101n {vdd_low} 1300n {vdd_low} 1301n 0)
Rcode5 code5_source code5_d 100
Rcode4 code4_source code4_d 100
Rcode3 code3_source code3_d 100
Rcode2 code2_d 0 100
Rcode1 code1_d 0 100
Rcode0 code0_source code0_d 100
Rcmp_clk cmp_clk_d 0 100

* LOGIC BOUNDARY BUFFERS, AS IN THE WHOLE IP
xbuf_en_rf en_rf en_d vdd 0 sg13g2_buf_2
xbuf_en_dac en_dac en_d vdd 0 sg13g2_buf_2
xbuf_code5 code5 code5_d vdd 0 sg13g2_buf_2
xbuf_code4 code4 code4_d vdd 0 sg13g2_buf_2
xbuf_code3 code3 code3_d vdd 0 sg13g2_buf_2
xbuf_code2 code2 code2_d vdd 0 sg13g2_buf_2
xbuf_code1 code1 code1_d vdd 0 sg13g2_buf_2
xbuf_code0 code0 code0_d vdd 0 sg13g2_buf_2
xbuf_cmp_clk cmp_clk cmp_clk_d vdd 0 sg13g2_buf_2

* DAC AND EVERY BLOCK ON VBIAS
* The bench reaches vbias, so it places the blocks of the whole IP's analog
* level itself: the auxiliary's 48 unit feeds inside the RF path, and the
* replica with its comparator.
xdoherty rf_in rf_outp rf_outn vbias vcc 0 en_rf doherty
xdac code5 code4 code3 code2 code1 code0 en_dac vbias vcc vdd 0 bias_dac
xreplica vbias sense ref iref vdd 0 replica
xcomparator sense ref cmp_clk cmp vdd 0 comparator
xload_cmp cmp_n cmp vdd 0 sg13g2_inv_1

* REFERENCE CURRENT AND RF PORTS
Iref iref 0 200u
Vrf rf_source 0 0
Rrf rf_source rf_in 50
Rload_p rf_outp 0 50
Rload_n rf_outn 0 50

* LOAD STEP AT VBIAS
* 85 uA is the auxiliary's base current at full drive, 120 uA the margin
* above it. The source has 1 Mohm across it and reaches vbias through 10 ohm
* of wiring.
Iload load 0 PWL(0 0 1500n 0 1501n 85u 2000n 85u 2001n 0 2500n 0 2501n 120u)
Rsource load 0 1meg
Rwire vbias load 10

.save v(vbias)
.tran 0.2n 3000n 0 2n

.control
run
if time[length(time) - 1] < 2999n
  echo the transient stopped before 3 us and no figure is printed
  quit 1
end

* STEP SIZE AT CODE 32
meas tran vbias_code32_v find v(vbias) at=1099n
meas tran vbias_code33_v find v(vbias) at=1299n
let step_mv = 1000 * (vbias_code33_v - vbias_code32_v)
let quarter = (vbias_code33_v - vbias_code32_v) / 4
echo step_at_32_mv = $&step_mv

* SETTLING AFTER ENABLE AND AFTER EACH CODE CHANGE
* The last sample outside a quarter step of the value just before the next
* change, counted from the change.
let start = 51n
let stop = 499n
meas tran vbias_settled find v(vbias) at=$&stop
let outside = abs(v(vbias) - vbias_settled) gt abs(quarter)
let last = vecmax(outside * (time ge start) * (time le stop) * time)
if last < start
  let last = start
end
let settle_enable_ns = 1e9 * (last - start)
echo settle_enable_ns = $&settle_enable_ns

compose starts values 501n 701n 901n 1101n 1301n
compose ends values 699n 899n 1099n 1299n 1499n
let settle_code_ns = 0
let index = 0
while index < length(starts)
  let start = starts[index]
  let stop = ends[index]
  meas tran vbias_settled find v(vbias) at=$&stop
  let outside = abs(v(vbias) - vbias_settled) gt abs(quarter)
  let last = vecmax(outside * (time ge start) * (time le stop) * time)
  if last < start
    let last = start
  end
  let settle = 1e9 * (last - start)
  if settle > settle_code_ns
    let settle_code_ns = settle
  end
  let index = index + 1
end
echo settle_code_ns = $&settle_code_ns

* LOAD STEPS
meas tran before85 avg v(vbias) from=1450n to=1499n
meas tran during85 avg v(vbias) from=1950n to=1999n
meas tran before120 avg v(vbias) from=2450n to=2499n
meas tran during120 avg v(vbias) from=2950n to=2999n
meas tran lowest120 min v(vbias) from=2500n to=2999n
let vbias_step85_mv = 1000 * (before85 - during85)
let vbias_step120_mv = 1000 * (before120 - during120)
let vbias_dip120_mv = 1000 * (before120 - lowest120)
echo vbias_step85_mv = $&vbias_step85_mv
echo vbias_step120_mv = $&vbias_step120_mv
echo vbias_dip120_mv = $&vbias_dip120_mv

* SETTLING AFTER EACH LOAD EDGE
let settle_load_ns = 0
compose starts values 1501n 2001n 2501n
compose ends values 1999n 2499n 2999n
let index = 0
while index < length(starts)
  let start = starts[index]
  let stop = ends[index]
  meas tran vbias_settled find v(vbias) at=$&stop
  let outside = abs(v(vbias) - vbias_settled) gt abs(quarter)
  let last = vecmax(outside * (time ge start) * (time le stop) * time)
  if last < start
    let last = start
  end
  let settle = 1e9 * (last - start)
  if settle > settle_load_ns
    let settle_load_ns = settle
  end
  let index = index + 1
end
echo settle_load_ns = $&settle_load_ns
.endc

.end
