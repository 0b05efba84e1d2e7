* small whole IP for the dtemp bench tests
.subckt molvane_analog rf_in rf_outp rf_outn vcc vdd gnd iref en_d code5_d code4_d code3_d code2_d
+ code1_d code0_d cmp_clk_d cmp
xreplica vbias sense ref iref vdd gnd replica
.ends molvane_analog

.subckt molvane rf_in rf_outp rf_outn vcc vdd gnd clk rst_n en iref done cal_err
+ code5 code4 code3 code2 code1 code0
xbuf_en en_b en vdd gnd sg13g2_buf_2
xanalog rf_in rf_outp rf_outn vcc vdd gnd iref en_b code5_l code4_l code3_l code2_l code1_l
+ code0_l cmp_clk_l cmp molvane_analog
acal [clk_dig rst_n_dig en_dig cmp_dig]
+ [code5_dig code4_dig code3_dig code2_dig code1_dig code0_dig cmp_clk_dig done_dig cal_err_dig] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search.vvp"] delay=300p
adac [code5_dig code4_dig code3_dig code2_dig code1_dig code0_dig cmp_clk_dig done_dig cal_err_dig]
+ [code5_l code4_l code3_l code2_l code1_l code0_l cmp_clk_l done_l cal_err_l] logic_out
.ends molvane
