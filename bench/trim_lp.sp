pa_rf output-stage quiescent current after the static trim search, low-power mode
.include rf_fixture.inc
.include trim.inc

* awake, reference and dac units halved
vpd pd_source 0 0
vlp lp_source 0 {vdd}

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.include static_iq.inc
.end
