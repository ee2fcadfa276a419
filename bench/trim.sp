pa_rf output-stage quiescent current after the static trim search
.include rf_fixture.inc
.include trim.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.include static_iq.inc
.end
