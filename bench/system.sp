padriver-biascal whole circuit: power-up, calibration by its own logic, then 2.44 GHz at -10 dBm
.param t_vdd=1u t_vpa=2u ramp=2u t_clk=3u t_rst=5u t_en=6.03u t_rf=13.6u
.include top_fixture.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* -10 dBm available from 50 ohm, applied once calibration is over
vsrc src 0 dc 0 sin(0 0.2 2.44g {t_rf})
rsrc src rf_in 50
rload rf_out 0 50

.control
set num_threads=1
save v(vdd) v(lp) v(vpa) v(en) v(done) i(vvdd) i(vvpa) v(rf_out)
save v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
tran 10n 13.63u

* quiescent power after done, before the rf starts
meas tran idd avg i(vvdd) from=13.45u to=13.6u
meas tran ipa avg i(vvpa) from=13.45u to=13.6u
meas tran vdd_q avg v(vdd) from=13.45u to=13.6u
meas tran vpa_q avg v(vpa) from=13.45u to=13.6u
let pq_mw = -(idd*vdd_q + ipa*vpa_q)*1e3

* output fundamental over the last 24 periods
let t_stop = time[length(time)-1]
let t_start = t_stop - 24/2.44e9
let wt = 2*pi*2.44e9*time
let v_in_phase = v(rf_out)*cos(wt)
let v_quadrature = v(rf_out)*sin(wt)
meas tran s_in_phase integ v_in_phase from=$&t_start to=$&t_stop
meas tran s_quadrature integ v_quadrature from=$&t_start to=$&t_stop
let amplitude = 2*sqrt(s_in_phase^2 + s_quadrature^2)/(t_stop - t_start)
let gain_db = 10*log10(amplitude^2/(2*50)/1e-4)
echo "pq_mw = $&pq_mw"
echo "gain_db = $&gain_db"
.endc
.include calibration.inc
.end
