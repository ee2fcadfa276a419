* driver stage
.subckt pa_driver in d out ibd vdd vss

* input
* 10 pF keeps the 50 ohm source off the gate bias and, with the 3.4 nH shunt coil at rf_in, matches the input
* (|S11| from -5 to -15 dB or better); bottom plate on the 50 ohm side
xcin gate in sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* about 60 ohm to the decoupled bias node sets the input resistance, three units of the kit's 5.73 um width
xrb gate ibd vss sky130_fd_pr__res_high_po w=5.73 l=1.94 m=3
* 20 pF holds the bias node at rf ground behind Rb
xcbias ibd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* gain device and its bias diode
* class AB on purpose: about 1.6 mA at a low current density, so its gain rises with drive
* and offsets the output stage's early compression
xdrv d gate vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.3 nf=160
+ ad=69.6 as=70.47 pd=526.4 ps=532.98
* 9 fingers against 160 over the triode device below
xdiode ibd ibd diode_source vss sky130_fd_pr__nfet_01v8 w=27 l=0.3 nf=9
+ ad=4.35 as=4.35 pd=32.9 ps=32.9
* the off dummy that joins the driver's and the diode's fingers in one diffusion
xgap diode_source vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* the triode drop roughly doubles from -40 to 105 C as mobility falls, so the idle current rises with
* temperature: less expansion at ff_hot holds the driver's Vgd, more at ff_cold holds P1dB
xtriode diode_source vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain harmonic bypass
* 6.8 pF shorts the driver's current harmonics, which would otherwise add to the drain swing. Against the 0.72 nH
* drain coil it also brings the interstage's upper resonance from about 3 GHz down to 2.5 to 2.7 GHz, where 2.5 pF
* left the gain peaking 2 to 4 dB above its value at 2.44 GHz with K at its minimum.
xcx d vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58

* step-up interstage
* 1 pF in series against the 2.25 nH shunt coil at out lifts the gate swing to about 3.5 times the drain swing;
* bottom plate on the drain, the lower impedance side
xcs link d sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* about 1.4 ohm series resistor damps the interstage. A fourth-metal resistor, because 5.73 um poly units
* would need about 70 in parallel and put some 200 fF of poly on link and out.
rrs link out sky130_fd_pr__res_generic_m4 w=1 l=29
.ends pa_driver
