pa_rf output-stage quiescent current after the static trim search
.include rf_fixture.inc
.include trim.inc

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

* operating point at the kept code
* the search's last op may hold a rejected trial bit
.control
op
.endc
.include iq_target.inc

* the drain feed coil carries exactly the output stack's current, since the match blocks dc
.control
let iq = l.xrf.xlo.l1#branch
let iq_error_pct = (iq/iq_target - 1)*100
echo "iq_error_pct = $&iq_error_pct"
.endc
.end
