* output stage and its 1:8 replica
.subckt pa_output g_out g_rep vcas d_out d_rep vss

* output stack
* about 2.8 ohm gate stopper: without it the cascode's finite gate bypass let K fall below 1 near 3 GHz at ff_cold
* drawn as 40 parallel res_high_po units of 5.73 um, the widest the kit draws
xstop g_out gate_out vss sky130_fd_pr__res_high_po w=5.73 l=0.685 m=40
* 480 um in 6 um fingers carries 16 mA idle and about 62 mA peak
* the wide sources sit under the cascode drains, so as and ps are large but on vss
xin_out mid_out gate_out vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=80
+ ad=69.6 as=258.3 pd=503.2 ps=566.1
* 1920 um cascode keeps the stack knee low at peak current at ss_hot
* 24 um fingers, one over each thin finger, so every thin drain lies under a cascode source
* two copies (m=2) because ngspice without hsa mode finds no kit bin for one g5v0d10v5 instance above 1000 um
xcas_out d_out vcas mid_out vss sky130_fd_pr__nfet_g5v0d10v5 w=960 l=0.5 nf=40 m=2
+ ad=160.08 as=139.2 pd=1117.34 ps=971.6

* replica stack
* one eighth of each output device, same finger width and length
xin_rep mid_rep g_rep vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10
+ ad=8.7 as=50.4 pd=62.9 ps=76.8
xcas_rep d_rep vcas mid_rep vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=10
+ ad=69.6 as=34.8 pd=485.8 ps=242.9

* gate bypasses
* the cascode needs a low gate impedance at rf, a series resistor of 20 ohm here
* already gives the drain a negative resistance near 3 GHz
* 10 pF rather than 20 lets the cascode gate follow part of the drain swing (self-biased cascode),
* which holds its Vgd within 5.5 V into a 3:1 load at ff at a cost of about 0.6 dB of P1dB
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* the output gate coil returns its rf current to g_rep, so it is held here rather than by the dac's small capacitor
xcrep g_rep vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140
.ends pa_output
