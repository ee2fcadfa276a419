* rf path with its bias network
.subckt pa_rf rf_in rf_out d0 d1 d2 d3 d4 d5 iref sense ref vdd vpa vss

* rf path
xdrv rf_in d_drv g_out ibd vdd vss pa_driver
xout g_out vbias vcas d_out sense vss pa_output
xmatch d_out rf_out vss pa_match

* coils
* driver drain feed, resonates the drain bypass and the interstage
xld vdd d_drv coil l=1.12n
* shunt coil of the step-up interstage, cold end on the decoupled vbias node
xlg g_out vbias coil l=2.25n
* output drain feed, resonates the drain and forms the output match
xlo vpa d_out coil l=2.8n

* bias network
xref iref ref vbp ibd vcas vdd vpa vss bias_ref
xdac d0 d1 d2 d3 d4 d5 vbp vbias g_out vdd vss bias_dac
xsense vpa sense ref vss sense_pair
.ends pa_rf
