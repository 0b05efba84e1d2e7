* Molvane calibration from enable, RF off
* benches/dtemp.py runs this deck with self-heating off and each HBT's dtemp
* set from its own dissipation at the en-high operating point.

.include $ROOT/spice/molvane.sp

.csparam vcc_level = {vdd}
.csparam logic_level = {vdd_low}

* SUPPLIES
Vvcc vcc_source 0 {vdd}
Rvcc vcc_source vcc 0.2
Vvdd vdd_source 0 {vdd_low}
Rvdd vdd_source vdd 0.5

* CLOCK, RESET AND ENABLE
Vclk clk_source 0 PULSE(0 {vdd_low} 30n 1n 1n 49n 100n)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 50n 0 51n {vdd_low})
Rrst rst_source rst_n 100
Ven en_source 0 PWL(0 0 200n 0 201n {vdd_low})
Ren en_source en 100

* TARGET LAW
* v(law) is the auxiliary's target current over 0.8 mA at this temperature.
.include $ROOT/benches/target_law.sp

* REFERENCE CURRENT AND RF PORTS
Iref iref 0 200u
Vrf rf_source 0 0
Rrf rf_source rf_in 50
Rload_p rf_outp 0 50
Rload_n rf_outn 0 50

xdut rf_in rf_outp rf_outn vcc vdd 0 clk rst_n en iref done cal_err code5 code4 code3 code2
+ code1 code0 molvane

* OUTPUT LOADS
xload_done done_n done vdd 0 sg13g2_inv_1
xload_err cal_err_n cal_err vdd 0 sg13g2_inv_1
xload5 code5_n code5 vdd 0 sg13g2_inv_1
xload4 code4_n code4 vdd 0 sg13g2_inv_1
xload3 code3_n code3 vdd 0 sg13g2_inv_1
xload2 code2_n code2 vdd 0 sg13g2_inv_1
xload1 code1_n code1 vdd 0 sg13g2_inv_1
xload0 code0_n code0 vdd 0 sg13g2_inv_1

.save v(law) v(en) v(done) v(cal_err) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xanalog.sense) v(xdut.xanalog.ref) v(xdut.xanalog.vbias) i(Vvcc) i(Vvdd)
+ i(l.xdut.xanalog.xdoherty.xle_aux.l1)

* XSPICE cuts the truncation tolerance to 1 whenever A devices are present.
* Back at 7, the tt calibration run took a third less time and printed the
* same figures.
.option xtrtol=7

* done rises about 1.9 us after en, so the quiescent state is read over the
* last 0.6 us, which start well after the last code step has settled.
.tran 0.5n 3u 0 10n

.control
run
* The datasheet plots the search from this record.
write calibrate.raw v(en) v(done) v(cal_err) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xanalog.vbias) v(xdut.xanalog.sense) v(xdut.xanalog.ref)
let half = logic_level / 2

* TIMING
* First crossings are taken from the vectors because a meas that finds no
* crossing would void the run, and done never rises when the search fails.
let times = time
let t_en = vecmin(times + (v(en) lt half))
let t_done = vecmin(times + (v(done) lt half))
let t_cal_us = -1
if t_en < 1 and t_done < 1 and t_done > t_en
  let t_cal_us = (t_done - t_en) * 1e6
end

* QUIESCENT STATE AFTER CALIBRATION
let aux_current = -1
let vcc_current = 0
let vdd_current = 0
let sense_level = -1
let ref_level = -1
meas tran aux_current avg i(l.xdut.xanalog.xdoherty.xle_aux.l1) from=2.4u to=3u
meas tran vcc_current avg i(Vvcc) from=2.4u to=3u
meas tran vdd_current avg i(Vvdd) from=2.4u to=3u
meas tran sense_level avg v(xdut.xanalog.sense) from=2.4u to=3u
meas tran ref_level avg v(xdut.xanalog.ref) from=2.4u to=3u

* FINAL CODE AND FLAGS
let code = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0
  let level = v($bit)[length(v($bit)) - 1]
  if level > half
    let code = code + weight
  end
  let weight = weight / 2
end
let error_flag = 0
if v(cal_err)[length(v(cal_err)) - 1] > half
  let error_flag = 1
end

* RESULTS
* A run that stopped early still leaves measures at their start values, so
* nothing is printed unless the transient reached its end.
let finished = 0
if time[length(time) - 1] > 2.99u
  let finished = 1
end
if finished = 0
  echo the transient stopped before 3 us and no figure is printed
  quit 1
end
if t_cal_us > 0
  echo t_cal_us = $&t_cal_us
end
if aux_current > -1
  let aux_target_ma = 4 * 0.2 * v(law)[0]
  echo aux_target_ma = $&aux_target_ma
  let aux_iq_err_pct = 100 * (1e3 * aux_current / aux_target_ma - 1)
  echo aux_iq_err_pct = $&aux_iq_err_pct
end
if vcc_current < 0 and vdd_current < 0
  let pq_mw = -(vcc_current * vcc_level + vdd_current * logic_level) * 1e3
  echo pq_mw = $&pq_mw
end
echo code = $&code
if sense_level > 0 and ref_level > 0
  echo v_sense = $&sense_level
  echo v_ref = $&ref_level
end
echo cal_err = $&error_flag
.endc

.end
