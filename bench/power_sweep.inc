* single-tone sweep from -30 dBm to 3 dB beyond P1dB with its stress figures, after the trim
.control
save v(rf_out) i(vvdd) i(vvpa) v(xrf.d_drv) v(xrf.xdrv.gate) v(xrf.ibd) v(xrf.xout.gate_out) v(xrf.vbias) v(xrf.xout.mid_out) v(xrf.xout.mid_rep) v(xrf.d_out) v(xrf.vcas)

* sweep state: phase 0 steps the input until the gain drops 1 dB,
* phase 1 runs at the interpolated input P1dB, phase 2 at 3 dB beyond it,
* phase 3 steps on by 0.5 dB for extend_db more
set pin = -30
set step = 2
set phase = 0
set found = 0
set gain0 = 0
set pin_last = 0
set gain_last = 0
set pout_last = 0
set pae_last = 0
set pae10_found = 0
set runs = 0
set swept = 0
set worst_drv_amp = 0
set worst_drv_vds = 0
set worst_thin_vgs = 0
set worst_thin_vgd = 0
set worst_out_vds = 0
set worst_cas_vds = 0
set worst_cas_vgd = 0
let extend_levels = floor(2*extend_db + 0.5)
set extend_levels = "$&extend_levels"
set extended = 0
set levels = 30
if $extend_levels > 0
  let levels_all = 30 + $extend_levels
  set levels = "$&levels_all"
end
echo "level_columns pin_dbm pout_dbm gain_db pae_pct thin_vgs_max_v thin_vgd_max_v out_vds_max_v cas_vds_max_v cas_vgd_max_v drv_amp_v drv_vds_peak_v"

* each run settles for 10 cycles, then 4 cycles are measured at 64 points a cycle
repeat $levels
.include fundamental.inc
  let pout_w = (in_phase^2 + quadrature^2)/100
  let pin_w = 10^(($pin - 30)/10)
  let pout = 10*log10(pout_w) + 30
  let gain = pout - $pin
  let pdc = -mean(i(vvdd))*$logic - mean(i(vvpa))*$pa_rail
  let pae = 100*(pout_w - pin_w)/pdc
  set gain_now = "$&gain"
  let runs_next = $runs + 1
  set runs = "$&runs_next"

  * pae at 10 dBm output, between the two levels of the rising sweep that straddle it
  if $phase = 0
    if $pae10_found = 0
      if pout >= 10
        if $runs > 1
          let pae_10dbm_pct = $pae_last + (pae - $pae_last)*(10 - $pout_last)/(pout - $pout_last)
          echo "pae_10dbm_pct = $&pae_10dbm_pct"
        end
        set pae10_found = 1
      end
    end
    set pout_last = "$&pout"
    set pae_last = "$&pae"
  end

  * oxide stress at this drive, the worst so far kept for the end of the sweep
.include stress.inc
  echo "level $pin $&pout $&gain $&pae $&thin_vgs_max_v $&thin_vgd_max_v $&out_vds_max_v $&cas_vds_max_v $&cas_vgd_max_v $&drv_amp_v $&drv_vds_peak_v"

  * levels past the sign-off range keep out of the worst figures
  if $phase = 3
    let extended_next = $extended + 1
    set extended = "$&extended_next"
    if $extended >= $extend_levels
      destroy all
      break
    end
    let pin_next = $pin + 0.5
    set pin = "$&pin_next"
    destroy all
    continue
  end

  if drv_amp_v > $worst_drv_amp
    set worst_drv_amp = "$&drv_amp_v"
  end
  if drv_vds_peak_v > $worst_drv_vds
    set worst_drv_vds = "$&drv_vds_peak_v"
  end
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

  if $phase = 2
    set swept = 1
    if $extend_levels > 0
      let pin_next = $pin + 0.5
      set pin = "$&pin_next"
      set phase = 3
      destroy all
      continue
    end
    destroy all
    break
  end

  if $phase = 1
    let p1db_dbm = $pin + $gain0 - 1
    echo "p1db_dbm = $&p1db_dbm"
    echo "pae_pct = $&pae"
.include harmonics.inc
    let pin_beyond = $pin + 3
    set pin = "$&pin_beyond"
    set phase = 2
  end

  if $phase = 0
    echo pin $pin gain $gain_now
    if $runs = 1
      set gain0 = "$gain_now"
    end
    let drop = $gain0 - $gain_now
    if drop > 1
      let pin_p1db = $pin_last + ($pin - $pin_last)*($gain0 - 1 - $gain_last)/($gain_now - $gain_last)
      set pin = "$&pin_p1db"
      set phase = 1
      set found = 1
    else
      if drop > 0.5
        set step = 0.5
      end
      set pin_last = "$pin"
      set gain_last = "$gain_now"
      let pin_next = $pin + $step
      set pin = "$&pin_next"
    end
  end
  destroy all

  * the sign-off sweep stops after 30 levels, with or without the extension
  if $runs >= 30
    if $phase < 3
      break
    end
  end
end
if $found = 0
  echo no compression found up to $pin dBm input
end

* stress figures, each the worst over every drive of the sweep up to 3 dB beyond P1dB
if $swept = 1
  echo "drv_amp_v = $worst_drv_amp"
  echo "drv_vds_peak_v = $worst_drv_vds"
  echo "thin_vgs_max_v = $worst_thin_vgs"
  echo "thin_vgd_max_v = $worst_thin_vgd"
  echo "out_vds_max_v = $worst_out_vds"
  echo "cas_vds_max_v = $worst_cas_vds"
  echo "cas_vgd_max_v = $worst_cas_vgd"
end
.endc
