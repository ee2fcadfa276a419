pa_rf small-signal s-parameters after the bias trim
.include rf_fixture.inc
.include trim.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* rf ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include sparameters.inc
.end
