known harmonics through the power bench's harmonics lines
* fundamental 1 V, second 0.1 V (-20 dBc), third 0.01 V (-40 dBc), each at its own phase
brf rf_out 0 v = cos(2*pi*2.44e9*time) + 0.1*cos(2*2*pi*2.44e9*time + 0.5) - 0.01*sin(3*2*pi*2.44e9*time)
rload rf_out 0 50

.control
set num_threads=1
tran 6.40369e-12 5.73770e-9 4.09836e-9 6.40369e-12
linearize
let wt = 2*pi*2.44e9*time
let points = length(time)
echo "points = $&points"
.include ../../../bench/harmonics.inc
.endc
.end
