padriver-biascal calibration from power-up, no rf
.param t_vdd=1u t_vpa=2u ramp=2u t_clk=3u t_rst=4.5u t_en=6.03u t_search=12u
.include top_fixture.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(lp) v(en) v(done) v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
save v(xtop.sense) v(xtop.ref) l.xtop.xrf.xlo.l1#branch v(xtop.xrf.vbias)
.endc
.include static_search.inc
.include calibration.inc
.include iq_after_done.inc
.include code_check.inc

* reset code before en
.control
meas tran iq_uncal avg l.xtop.xrf.xlo.l1#branch from=5.3u to=6u
let iq_uncal_error_pct = (iq_uncal/iq_target - 1)*100
echo "iq_uncal_error_pct = $&iq_uncal_error_pct"

* coarse waveform for the datasheet, one point each 10 ns
let code_wave = (v(xtop.d0) gt half) + 2*(v(xtop.d1) gt half) + 4*(v(xtop.d2) gt half) + 8*(v(xtop.d3) gt half) + 16*(v(xtop.d4) gt half) + 32*(v(xtop.d5) gt half)
let done_wave = v(done)
let vbias_wave = v(xtop.xrf.vbias)
let iq_wave = l.xtop.xrf.xlo.l1#branch
linearize code_wave done_wave vbias_wave iq_wave
set wr_singlescale
set wr_vecnames
wrdata calibration.txt code_wave done_wave vbias_wave iq_wave
.endc
.end
