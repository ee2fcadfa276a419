* output-stage iq target from the design values, 8 * iref * rref / rsense, halved with the reference in
* the low-power mode, which no bench leaves once it has entered it
.control
let lp_level = vecmax(v(lp))/vecmax(v(vdd))
let iq_target = 8*20e-6*20e3/200*(1 - (lp_level gt 0.5)/2)
.endc
