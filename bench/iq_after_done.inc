* output-stage quiescent current after done, against the target 8 * iref * Rref / Rsense
* the drain feed coil carries exactly the output stack's current, since the match blocks dc
.include iq_target.inc
.control
let iq_from = t_done + 300n
let iq_to = t_done + 1u
meas tran iq avg l.xtop.xrf.xlo.l1#branch from=$&iq_from to=$&iq_to
let iq_error_pct = (iq/iq_target - 1)*100
echo "iq_error_pct = $&iq_error_pct"
.endc
