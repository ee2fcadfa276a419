pa_rf settling of the sense node after the largest code steps of a bit decision
.include rf_supplies.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0
.param band=0.5m
.csparam band={band}

* codes 32, 48, 32, 16, 32, each held 0.6 us, with the logic's 1 ns edges
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 dc 0 pwl(0 0 0.6u 0 0.601u {vdd} 1.2u {vdd} 1.201u 0 1.8u 0 1.801u {vdd} 2.4u {vdd} 2.401u 0)
vb5 b5 0 dc {vdd} pwl(0 {vdd} 1.8u {vdd} 1.801u 0 2.4u 0 2.401u {vdd})

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.include settle.inc
.end
