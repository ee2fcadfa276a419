* output match
.subckt pa_match d_out rf_out vss

* 1.25 pF in series against the drain feed coil presents about 80 ohm at the drain
* bottom plate on rf_out, the 50 ohm side, so its substrate capacitance stays off the drain
xcser d_out rf_out sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
.ends pa_match
