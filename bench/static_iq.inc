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
