* small whole-IP deck for the dtemp bench tests

.include $ROOT/spice/molvane.sp

Vvdd vdd 0 {vdd_low}
Ven en_source 0 PWL(0 0 200n 0 201n {vdd_low})
Ren en_source en 100

xdut rf_in rf_outp rf_outn vcc vdd 0 clk rst_n en iref done cal_err code5 code4 code3 code2
+ code1 code0 molvane

.tran 0.5n 3u 0 10n

.control
run
echo code = 30
.endc

.end
