* reference mirrors and cascode-gate divider
.subckt bias_ref iref ref vbp ibd vcas vdd vpa vss

* reference mirror
* 4/8 cells: the long channel keeps copies exact at unequal drain voltages,
* and two cells a side hold the reference copy near 0.3% sigma
xmaster_0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xmaster_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
* 1:1 copy into the reference resistor
xcopy_ref_0 ref_low iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xcopy_ref_1 ref_low iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
* thick oxide because ref sits within 0.4 V of vpa; the divider gate leaves the copy about 1 V
xcascode_ref ref divider ref_low vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
* five cells sink 50 uA from the unit diode
xcopy_unit_0 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xcopy_unit_1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xcopy_unit_2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xcopy_unit_3 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xcopy_unit_4 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58

* pmos unit diode and driver bias
* 5/2 cells in weak inversion keep vbp within the 1.62 V rail at ss_cold
* twelve cells carry the 50 uA copy, so one dac unit carries 4.17 uA
xdiode_0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
* driver bias, 29 uA from the mirror and the rest from the two supplies
* seven cells give 29 uA
xdriver_bias_0 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_1 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_2 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_3 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_4 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_5 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_6 ibd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
* a thick pfet from vpa, its gate on the reference diode, adds about 7 uA at tt and twice as much on the high
* vpa as on the low one. The driver's swing is largest with vpa high, where more bias holds its Vgd, while with
* vpa low the output compresses early and less bias lets the driver expand against it. The thin pfet from vdd
* that fed here before gave ff_cold the same bias as ff_hot and left 0.07 dB of P1dB with vdd high and vpa low.
xdriver_feed ibd iref vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=1.58 ps=1.58
* near threshold from vdd, so it adds some 10 uA at ff_hot with vdd high and almost nothing cold
xdriver_warm ibd iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 nf=1
+ ad=1.885 as=1.885 pd=7.08 ps=7.08

* cascode-gate divider
* The lower leg is two thick-oxide diodes instead of a resistor. Their threshold tracks the cascode's, so vcas is
* higher at ss_hot (headroom at peak current) and lower at ff_hot (thin vds with the cascode off), which no fixed
* fraction of vpa does. About 80 uA through 17k keeps the node near 2k for start-up.
xdivider_top1 vpa top_mid vss sky130_fd_pr__res_high_po w=1 l=25
xdivider_top2 top_mid divider vss sky130_fd_pr__res_high_po w=1 l=25
xdivider_upper divider divider stack_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=40.58 ps=40.58
xdivider_lower stack_mid stack_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=40.58 ps=40.58
* with the 21 pF of the output cascode gates, these split a fast vpa ramp near the final vcas
xdecouple_top vpa divider sky130_fd_pr__cap_mim_m3_1 w=140 l=140
xdecouple_bottom divider vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 1k damps the cascode gate and costs 20 ns against its 21 pF
xgate_feed divider vcas vss sky130_fd_pr__res_high_po w=1 l=1.91

* wire estimates
cw_vcas vcas vss 50f
cw_ref ref vss 20f
cw_vbp vbp vss 30f
cw_ibd ibd vss 30f
.ends bias_ref
