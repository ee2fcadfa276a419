padriver-biascal sleep and wake-up after a calibration, no rf
.param t_vdd=1u t_vpa=1u ramp=100n t_clk=0 t_rst=1.1u t_en=1.105u t_sleep=6.58u t_wake=17.08u
.csparam t_sleep={t_sleep}
.csparam t_wake={t_wake}
.include top_fixture.inc

* pd for 10.5 us once the calibration is done; both edges fall in the clock's low half
vpd pd_source 0 dc 0 pwl(0 0 {t_sleep} 0 {t_sleep + 1n} {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
vlp lp_source 0 0

* the system holds clk low while pd is high
vclock_stop clock_stop 0 dc 0 pwl(0 0 {t_sleep} 0 {t_sleep + 1n} 1 {t_wake} 1 {t_wake + 1n} 0)
sclock_stop clk 0 clock_stop 0 clock_switch
.model clock_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(vpa) v(lp) v(pd) v(en) v(done) i(vvdd) i(vvpa) l.xtop.xrf.xlo.l1#branch
save v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
save v(xtop.xrf.vbias) v(xtop.xrf.ibd) v(xtop.xrf.vcas) v(xtop.xrf.vbp) v(xtop.xrf.d_out)
save v(xtop.xrf.xout.mid_out) v(xtop.xrf.xout.mid_rep) v(xtop.xrf.xout.gate_out) v(xtop.xrf.xref.ref_low)
let t_end = t_wake + 5.2u
tran 10n $&t_end
.endc
.include calibration.inc

.control
let iq = l.xtop.xrf.xlo.l1#branch
let before_from = t_sleep - 0.5u
meas tran iq_before avg iq from=$&before_from to=$&t_sleep

* supply current of both rails 10 us into sleep; the iref pin's current is the bench's
let supply = -(i(vvdd) + i(vvpa))
let read_from = t_sleep + 9.9u
let read_to = t_sleep + 10u
meas tran sleep_current avg supply from=$&read_from to=$&read_to
let sleep_current_ua = sleep_current*1e6
echo "sleep_current_ua = $&sleep_current_ua"

* each bias node at its rail, within 20 mV
let rail = v(vdd)[length(time) - 1]
let vbp_near = rail - 0.02
meas tran t_vbias when v(xtop.xrf.vbias)=0.02 fall=1 td=$&t_sleep
meas tran t_ibd when v(xtop.xrf.ibd)=0.02 fall=1 td=$&t_sleep
meas tran t_vcas when v(xtop.xrf.vcas)=0.02 fall=1 td=$&t_sleep
meas tran t_vbp when v(xtop.xrf.vbp)=$&vbp_near rise=1 td=$&t_sleep
let clamped = t_vbias
if t_ibd > clamped
  let clamped = t_ibd
end
if t_vcas > clamped
  let clamped = t_vcas
end
if t_vbp > clamped
  let clamped = t_vbp
end
let clamp_us = (clamped - t_sleep)*1e6
echo "clamp_us = $&clamp_us"

* oxides in sleep with vpa present
let settled = t_sleep + 1u
let cascode_vgd = abs(v(xtop.xrf.d_out) - v(xtop.xrf.vcas))
let cascode_vds = v(xtop.xrf.d_out) - v(xtop.xrf.xout.mid_out)
let output_vgd = abs(v(xtop.xrf.xout.mid_out) - v(xtop.xrf.xout.gate_out))
let replica_vgd = abs(v(xtop.xrf.xout.mid_rep) - v(xtop.xrf.vbias))
let copy_vds = abs(v(xtop.xrf.xref.ref_low))
meas tran sleep_cas_vgd_v max cascode_vgd from=$&settled to=$&t_wake
meas tran sleep_cas_vds_v max cascode_vds from=$&settled to=$&t_wake
meas tran output_vgd_max max output_vgd from=$&settled to=$&t_wake
meas tran replica_vgd_max max replica_vgd from=$&settled to=$&t_wake
meas tran copy_vds_max max copy_vds from=$&settled to=$&t_wake
let sleep_thin_v = output_vgd_max
if replica_vgd_max > sleep_thin_v
  let sleep_thin_v = replica_vgd_max
end
if copy_vds_max > sleep_thin_v
  let sleep_thin_v = copy_vds_max
end
echo "sleep_cas_vgd_v = $&sleep_cas_vgd_v"
echo "sleep_cas_vds_v = $&sleep_cas_vds_v"
echo "sleep_thin_v = $&sleep_thin_v"

* output-stage iq 5 us after pd falls, and when it last left the 2% band
let wake_from = t_wake + 5u
let wake_to = t_wake + 5.1u
meas tran iq_wake avg iq from=$&wake_from to=$&wake_to
let wake_iq_error_pct = (iq_wake/iq_before - 1)*100
echo "wake_iq_error_pct = $&wake_iq_error_pct"
let band = abs(iq/iq_before - 1) - 0.02
meas tran t_settled when band=0 fall=last
let wake_us = (t_settled - t_wake)*1e6
echo "wake_us = $&wake_us"
.endc
.end
