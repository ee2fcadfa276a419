pa_rf small-signal s-parameters after the bias trim, low-power mode
.include rf_fixture.inc
.include trim.inc

* awake, reference and dac units at their low-power values
vpd pd_source 0 0
vlp lp_source 0 {vdd}

* rf ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include sparameters.inc
.end
