pa_rf single-tone power sweep at 2.44 GHz after the bias trim
.include rf_fixture.inc
.include trim.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* levels past 3 dB beyond P1dB for the datasheet's stress limit, printed as level lines only
.param extend_db=0
.csparam extend_db={extend_db}

* 50 ohm source and load
vsrc src 0 dc 0 sin(0 0 2.44g)
rsrc src rf_in 50
rload rf_out 0 50

.include power_sweep.inc
.end
