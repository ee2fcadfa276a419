pa_rf oxide stress at its input P1dB into a 3:1 load at eight phases, after the bias trim
.include rf_fixture.inc
.include trim.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* 50 ohm source
vsrc src 0 dc 0 sin(0 0 2.44g)
rsrc src rf_in 50

* load through a lossless 50 ohm line, 50 ohm for the compression search and 150 ohm for the mismatch
* the line keeps |gamma| at 0.5 at the harmonics too, as a mismatched antenna behind its feed does,
* and its delay alone sets the phase, so one alter moves the load
tfeed rf_out 0 load 0 z0=50 td=204.918p
rload load 0 50

* cycles of each mismatched run before its 4 measured cycles, a parameter for the settling check
.param settle_cycles=10
.csparam settle_cycles={settle_cycles}

.control
save v(rf_out) v(load) i(v.xrf.vdrain) v(xrf.d_drv) v(xrf.xdrv.gate) v(xrf.ibd) v(xrf.xout.gate_out) v(xrf.vbias) v(xrf.xout.mid_out) v(xrf.xout.mid_rep) v(xrf.d_out) v(xrf.vcas)
let start = settle_cycles/2.44e9
let stop = (settle_cycles + 4)/2.44e9
set start = "$&start"
set stop = "$&stop"

* compression search into 50 ohm, as in power_sweep.inc, with 2 dB steps and 0.5 dB past a 0.5 dB drop
* the gain at -30 dBm is the reference, and the steps go on from -16 dBm on the same grid,
* where no corner has dropped 0.5 dB yet
set pin = -30
set step = 2
set found = 0
set runs = 0
set gain0 = 0
set pin_last = 0
set gain_last = 0
repeat 30
.include fundamental.inc
  let pout = 10*log10((in_phase^2 + quadrature^2)/100) + 30
  let gain = pout - $pin
  set gain_now = "$&gain"
  let runs_next = $runs + 1
  set runs = "$&runs_next"
  echo pin $pin gain $gain_now
  if $runs = 1
    set gain0 = "$gain_now"
  end
  let drop = $gain0 - $gain_now
  if drop > 1
    let pin_p1db = $pin_last + ($pin - $pin_last)*($gain0 - 1 - $gain_last)/($gain_now - $gain_last)
    set pin = "$&pin_p1db"
    set found = 1
    destroy all
    break
  end
  if drop > 0.5
    set step = 0.5
  end
  set pin_last = "$pin"
  set gain_last = "$gain_now"
  let pin_next = $pin + $step
  if $runs = 1
    let pin_next = -16
  end
  set pin = "$&pin_next"
  destroy all
end

if $found = 0
  echo no compression found up to $pin dBm input, so no stress figure is printed
end

* the eight phases of gamma 0.5 at the input P1dB
* gamma at rf_out is 0.5 exp(-j 2 w td), so td = (1 - phase/360)/(2 f)
if $found = 1
  echo "input_p1db_dbm = $pin"
  alter rload = 150
  let source_amp = sqrt(400*10^(($pin - 30)/10))
  set amp = "$&source_amp"
  alter @vsrc[sin] = [ 0 $amp 2.44g ]
  set worst_thin_vgs = 0
  set worst_thin_vgd = 0
  set worst_out_vds = 0
  set worst_cas_vds = 0
  set worst_cas_vgd = 0
  set worst_share = 0
  set worst_phase = 0
  set worst_pout = 0
  set worst_drain = 0
  echo "phase_columns phase_deg pout_dbm drain_peak_ma thin_vgs_max_v thin_vgd_max_v out_vds_max_v cas_vds_max_v cas_vgd_max_v"
  foreach phase 0 45 90 135 180 225 270 315
    let delay = (1 - $phase/360)/(2*2.44e9)
    set delay = "$&delay"
    alter @tfeed[td] = $delay
    tran 6.40369e-12 $stop $start 6.40369e-12
    linearize
    let wt = 2*pi*2.44e9*time
    let load_in_phase = 2*mean(v(load)*cos(wt))
    let load_quadrature = 2*mean(v(load)*sin(wt))
    let pout = 10*log10((load_in_phase^2 + load_quadrature^2)/300) + 30
    let drain_peak_ma = 1000*vecmax(i(v.xrf.vdrain))
.include stress.inc
    echo "phase $phase $&pout $&drain_peak_ma $&thin_vgs_max_v $&thin_vgd_max_v $&out_vds_max_v $&cas_vds_max_v $&cas_vgd_max_v"

    * worst of each figure, and the phase that comes nearest to any of its limits
    if thin_vgs_max_v > $worst_thin_vgs
      set worst_thin_vgs = "$&thin_vgs_max_v"
    end
    if thin_vgd_max_v > $worst_thin_vgd
      set worst_thin_vgd = "$&thin_vgd_max_v"
    end
    if out_vds_max_v > $worst_out_vds
      set worst_out_vds = "$&out_vds_max_v"
    end
    if cas_vds_max_v > $worst_cas_vds
      set worst_cas_vds = "$&cas_vds_max_v"
    end
    if cas_vgd_max_v > $worst_cas_vgd
      set worst_cas_vgd = "$&cas_vgd_max_v"
    end
    let share = thin_vgs_max_v/1.98
    if thin_vgd_max_v/1.98 > share
      let share = thin_vgd_max_v/1.98
    end
    if out_vds_max_v/1.98 > share
      let share = out_vds_max_v/1.98
    end
    if cas_vds_max_v/10.5 > share
      let share = cas_vds_max_v/10.5
    end
    if cas_vgd_max_v/5.5 > share
      let share = cas_vgd_max_v/5.5
    end
    if share > $worst_share
      set worst_share = "$&share"
      set worst_phase = $phase
      set worst_pout = "$&pout"
      set worst_drain = "$&drain_peak_ma"
    end
    destroy all
  end

  echo "thin_vgs_max_v = $worst_thin_vgs"
  echo "thin_vgd_max_v = $worst_thin_vgd"
  echo "out_vds_max_v = $worst_out_vds"
  echo "cas_vds_max_v = $worst_cas_vds"
  echo "cas_vgd_max_v = $worst_cas_vgd"
  echo "worst_phase_deg = $worst_phase"
  echo "pout_dbm = $worst_pout"
  echo "drain_peak_ma = $worst_drain"
end
.endc
.end
