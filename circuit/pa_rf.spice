* rf path with its bias network
.include coil.spice
.subckt pa_rf rf_in rf_out d0 d1 d2 d3 d4 d5 pd lp iref sense ref vdd vpa vss

* rf path
xdrv rf_in d_drv g_out ibd vdd vss pa_driver
xout g_out vbias vcas d_stack sense vss pa_output
xmatch d_out rf_out vss pa_match

* 0 V at the output stack's drain pin, so a bench can read its current
vdrain d_out d_stack 0

* coils
* input match: shunts the driver's capacitive input at rf_in, ahead of its 10 pF series capacitor
xlin rf_in vss coil l=3.4n
* driver drain feed, resonates the drain bypass and the interstage
xld vdd d_drv coil l=0.72n
* shunt coil of the step-up interstage, cold end on the decoupled vbias node
xlg g_out vbias coil l=2.25n
* output drain feed, resonates the drain and forms the output match
xlo vpa d_out coil l=2.8n

* bias network
xref iref ref vbp ibd vcas vbias vdd vpa vss pd lp bias_ref
xdac d0 d1 d2 d3 d4 d5 vbp vbias g_out vdd vss bias_dac
xsense vpa sense ref vss sense_pair

* wiring between the drawn cells, estimated until the assembly is drawn and extracted
* about 0.07 fF/um for a 2 um strap on met3 or met4 and 0.13 fF/um for a 10 um one, fringe included
cw_g_out g_out vss 8f $ 60 um of 10 um met4 from the driver's out to the output stage's gate
cw_d_out d_out vss 7f $ 50 um of 10 um met4 from the cascode drains to the match
cw_vbias vbias vss 14f $ 200 um of 2 um met3 from the dac to the replica gate
cw_vcas vcas vss 14f $ 200 um of 2 um met3 from the divider to the cascode gates
cw_ibd ibd vss 14f $ 200 um of 2 um met3 from the bias mirror to the driver
cw_vbp vbp vss 7f $ 100 um of 2 um met3 from the unit diode to the dac
cw_sense sense vss 7f $ 100 um of 2 um met3 from the replica drain to the sense resistors
cw_ref ref vss 7f $ 100 um of 2 um met3 from the reference copy to the reference resistor
.ends pa_rf
