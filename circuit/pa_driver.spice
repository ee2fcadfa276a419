* driver stage
.subckt pa_driver in d out ibd vdd vss

* input
* 5 pF keeps the 50 ohm source off the gate bias
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* about 60 ohm to the decoupled bias node sets the input resistance
xrb gate ibd vss sky130_fd_pr__res_high_po w=20 l=2.5
* 20 pF holds the bias node at rf ground behind Rb
xcbias ibd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* gain device and its bias diode
* 84 fingers of 1.5 um against one finger, so 50 uA sets about 5 mA with the drain at vdd
* 0.3 um length holds the copy when the drain sits a volt above the diode
xdrv d gate vss vss sky130_fd_pr__nfet_01v8 w=126 l=0.3 nf=84
+ ad=18.27 as=18.705 pd=150.36 ps=153.94
xdiode ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* step-up interstage
* 0.6 pF in series against the 3 nH shunt coil at out lifts the gate swing to about twice the drain swing
xcs d link sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
* about 5 ohm series resistor damps the interstage
xrs link out vss sky130_fd_pr__res_high_po w=100 l=0.4

* wire estimates
cw_gate gate vss 20f
cw_d d vss 30f
cw_out out vss 30f
.ends pa_driver
