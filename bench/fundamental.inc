* drive at $pin dBm available, 10 cycles to settle, then the fundamental of v(rf_out) over 4 cycles at 64 points a cycle
let source_amp = sqrt(400*10^(($pin - 30)/10))
set amp = "$&source_amp"
alter @vsrc[sin] = [ 0 $amp 2.44g ]
tran 6.40369e-12 5.73770e-9 4.09836e-9 6.40369e-12
linearize
let wt = 2*pi*2.44e9*time
let in_phase = 2*mean(v(rf_out)*cos(wt))
let quadrature = 2*mean(v(rf_out)*sin(wt))
