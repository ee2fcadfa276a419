padriver-biascal calibration asked for as the amplifier wakes from a power-up in sleep, no rf
.param t_vdd=1u t_vpa=3u ramp=2u t_wake=6u t_clk=6u t_rst=5.5u t_en=6u t_search=16u
.include top_fixture.inc

* asleep from power-up with the clock stopped; pd falls, the clock starts and en rises together
vpd pd_source 0 dc 0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
vlp lp_source 0 0

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(lp) v(en) v(done) v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
save v(xtop.sense) v(xtop.ref) l.xtop.xrf.xlo.l1#branch
.endc
.include static_search.inc
.include calibration.inc
.include iq_after_done.inc
.include code_check.inc
.end
