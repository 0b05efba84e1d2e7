* Molvane auxiliary bias at mid code, before trim
* benches/dtemp.py runs this deck with self-heating off and each HBT's dtemp
* set from its own dissipation at the en-high operating point.

.include $ROOT/spice/molvane.sp

* SUPPLIES
Vvcc vcc_source 0 {vdd}
Rvcc vcc_source vcc 0.2
Vvdd vdd_source 0 {vdd_low}
Rvdd vdd_source vdd 0.5

* LOGIC SIDE HELD IDLE AT CODE 100000
Ven en_source 0 PWL(0 0 200n 0 201n {vdd_low})
Ren en_source en_d 100
Vcode5 code5_source 0 {vdd_low}
Rcode5 code5_source code5_d 100
Rcode4 code4_d 0 100
Rcode3 code3_d 0 100
Rcode2 code2_d 0 100
Rcode1 code1_d 0 100
Rcode0 code0_d 0 100
Rcmp_clk cmp_clk_d 0 100

* TARGET LAW
* v(law) is the auxiliary's target current over 0.8 mA at this temperature.
.include $ROOT/benches/target_law.sp

* REFERENCE CURRENT AND RF PORTS
Iref iref 0 200u
Vrf rf_source 0 0
Rrf rf_source rf_in 50
Rload_p rf_outp 0 50
Rload_n rf_outn 0 50

xdut rf_in rf_outp rf_outn vcc vdd 0 iref en_d code5_d code4_d code3_d code2_d code1_d code0_d
+ cmp_clk_d cmp molvane_analog
xload_cmp cmp_n cmp vdd 0 sg13g2_inv_1

.save v(law) v(xdut.vbias) v(xdut.sense) v(xdut.ref) i(l.xdut.xdoherty.xle_aux.l1)

.tran 0.5n 1.2u 0 10n

.control
run
let aux_current = -1
meas tran aux_current avg i(l.xdut.xdoherty.xle_aux.l1) from=0.8u to=1.2u
if time[length(time) - 1] < 1.19u
  echo the transient stopped before 1.2 us and no figure is printed
  quit 1
end
if aux_current > -1
  let aux_target_ma = 4 * 0.2 * v(law)[0]
  echo aux_target_ma = $&aux_target_ma
  let aux_iq_err_pct = 100 * (1e3 * aux_current / aux_target_ma - 1)
  echo aux_iq_err_pct = $&aux_iq_err_pct
end
.endc

.end
