padriver-biascal calibration with en raised before the pa rail
.param t_vdd=1u t_vpa=6u ramp=2u t_clk=1u t_rst=3.5u t_en=4u
.include top_fixture.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(lp) v(vpa) v(en) v(done) l.xtop.xrf.xlo.l1#branch
save v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
tran 10n 16u
.endc
.include calibration.inc
.include iq_after_done.inc

* done must not rise before vpa reaches the bottom of its range
.control
meas tran t_vpa_in_range when v(vpa)=3.0 rise=1
let early_done = t_done lt t_vpa_in_range
let cycles_after_vpa = (t_done - t_vpa_in_range)*8e6
echo "early_done = $&early_done"
echo "cycles_after_vpa = $&cycles_after_vpa"
.endc
.end
