* oxide stress over the transient just run, on the nodes that the sweeps save
let drain = v(xrf.d_drv)
let drv_amp_v = vecmax(abs(drain - mean(drain)))
let drv_vds_peak_v = vecmax(drain)
let vgs_driver = vecmax(abs(v(xrf.xdrv.gate)))
* the output device's own gate is gate_out, behind the stopper
let vgs_output = vecmax(abs(v(xrf.xout.gate_out)))
let vgs_replica = vecmax(abs(v(xrf.vbias)))
let vgs_diode = vecmax(abs(v(xrf.ibd)))
let thin_vgs_max_v = vgs_driver
if vgs_output > thin_vgs_max_v
  let thin_vgs_max_v = vgs_output
end
if vgs_replica > thin_vgs_max_v
  let thin_vgs_max_v = vgs_replica
end
if vgs_diode > thin_vgs_max_v
  let thin_vgs_max_v = vgs_diode
end
let vgd_driver = vecmax(abs(v(xrf.d_drv) - v(xrf.xdrv.gate)))
let vgd_output = vecmax(abs(v(xrf.xout.mid_out) - v(xrf.xout.gate_out)))
let vgd_replica = vecmax(abs(v(xrf.xout.mid_rep) - v(xrf.vbias)))
let thin_vgd_max_v = vgd_driver
if vgd_output > thin_vgd_max_v
  let thin_vgd_max_v = vgd_output
end
if vgd_replica > thin_vgd_max_v
  let thin_vgd_max_v = vgd_replica
end
let out_vds_max_v = vecmax(v(xrf.xout.mid_out))
let cas_vds_max_v = vecmax(v(xrf.d_out) - v(xrf.xout.mid_out))
let cas_vgd_max_v = vecmax(abs(v(xrf.d_out) - v(xrf.vcas)))
