* output match
.subckt pa_match d_out rf_out vss

* 1.25 pF in series against the drain feed coil presents about 80 ohm at the drain
xcser d_out rf_out sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9

* wire estimates
cw_rf_out rf_out vss 40f
.ends pa_match
