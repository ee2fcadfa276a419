* amplifier with its bias calibration loop
.subckt pa_top rf_in rf_out clk rst_n en pd lp iref done vdd vpa vss

xrf rf_in rf_out d0 d1 d2 d3 d4 d5 pd lp iref sense ref vdd vpa vss pa_rf
xcmp cmp_clk sense ref cmp valid vdd vpa vss comparator

* wiring between the drawn cells, estimated until the assembly is drawn and extracted
* sense and ref run as a matched pair, so their estimates are equal
cw_cmp_sense sense vss 7f $ 100 um of 2 um met3 from the sense resistors to the comparator
cw_cmp_ref ref vss 7f $ 100 um of 2 um met3, the same run beside it
cw_cmp_clk cmp_clk vss 5f $ 100 um of 0.3 um met2 from the logic
cw_cmp cmp vss 5f $ 100 um of 0.3 um met2 to the logic
cw_valid valid vss 5f $ 100 um of 0.3 um met2 to the logic
cw_pd pd vss 5f $ 100 um of 0.3 um met2 from the pin to the bias switches
cw_lp lp vss 5f $ 100 um of 0.3 um met2 from the pin to the bias switches

* into the logic
ain [clk rst_n en pd lp cmp valid] [clk_d rst_n_d en_d pd_d lp_d cmp_d valid_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* the object path is lower-cased by ngspice, so it stays under $ROOT
alogic [clk_d rst_n_d en_d pd_d lp_d cmp_d valid_d] [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/pa_cal.vvp"] delay=1n

* out of the logic, 0 while the logic is still unknown
aout [cmp_clk_d done_d] [cmp_clk done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
* one model per code bit, so that a bench can force each bit with altermod after the logic has run
acode0 [code0_d] [d0] code0
acode1 [code1_d] [d1] code1
acode2 [code2_d] [d2] code2
acode3 [code3_d] [d3] code3
acode4 [code4_d] [d4] code4
acode5 [code5_d] [d5] code5
.model code0 dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model code1 dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model code2 dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model code3 dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model code4 dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model code5 dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.ends pa_top
