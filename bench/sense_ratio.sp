sense_pair resistor ratio from the drops at the design currents
xdut vpa sense ref 0 sense_pair

vvpa vpa 0 {vpa}

* the replica's 2 mA and the reference copy's 20 uA, bench sources outside the cell
isense sense 0 2m
iref ref 0 20u

.control
set num_threads=1
op
let rsense = (v(vpa) - v(sense))/2m
let rref = (v(vpa) - v(ref))/20u
let ratio_error_pct = (rref/rsense/100 - 1)*100
echo "rsense_ohm = $&rsense"
echo "rref_ohm = $&rref"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
