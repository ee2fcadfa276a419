padriver-biascal calibration with fast supply ramps and en raised as the supplies reach range
.param t_vdd=1u t_vpa=1u ramp=100n t_clk=0 t_rst=1.1u t_en=1.105u
.include top_fixture.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(lp) v(en) v(done) l.xtop.xrf.xlo.l1#branch
save v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
tran 10n 7u
.endc
.include calibration.inc
.include iq_after_done.inc
.end
