padriver-biascal calibration from power-up in the low-power mode, no rf
.param t_vdd=1u t_vpa=2u ramp=2u t_clk=3u t_rst=4.5u t_en=6.03u
.include top_fixture.inc

* awake, reference and dac units at their low-power values from power-up
vpd pd_source 0 0
vlp lp_source 0 dc 0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd})

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(vpa) v(lp) v(en) v(done) i(vvdd) i(vvpa) l.xtop.xrf.xlo.l1#branch
save v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
tran 10n 12u
.endc
.include calibration.inc
.include iq_after_done.inc

* quiescent power of both rails over the iq window
.control
meas tran idd avg i(vvdd) from=$&iq_from to=$&iq_to
meas tran ipa avg i(vvpa) from=$&iq_from to=$&iq_to
meas tran vdd_q avg v(vdd) from=$&iq_from to=$&iq_to
meas tran vpa_q avg v(vpa) from=$&iq_from to=$&iq_to
let pq_mw = -(idd*vdd_q + ipa*vpa_q)*1e3
echo "pq_mw = $&pq_mw"
.endc
.end
