* output-stage iq target from the design values, 8 * iref * rref / rsense
.control
let iq_target = 8*20e-6*20e3/200
.endc
