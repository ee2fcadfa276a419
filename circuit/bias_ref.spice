* reference mirrors, cascode-gate divider and mode switches
.subckt bias_ref iref ref vbp ibd vcas vbias vdd vpa vss pd lp

* mode controls
xpd_inv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_inv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp_inv_n lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_inv_p lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* pd up to vpa for the divider switch, the comparator's shifter: no static current in either state
xshift_n1 shift_a pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xshift_n2 pd_hv pd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xshift_p1 shift_a pd_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_p2 pd_hv shift_a vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference mirror
* 4/8 cells: the long channel keeps copies exact at unequal drain voltages,
* and two cells a side hold the reference copy near 0.3% sigma
xmaster_0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xmaster_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
* sleep grounds the mirror's gates and sinks the pin's current, which the system may leave on. A transmission
* gate that kept the master alive lagged iref by 0.14 V for microseconds at ss_cold, its devices in weak inversion.
xgate_off iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 copy into the reference resistor, one cell of it switched out in the low-power mode
* both cells sit behind equal switches, so their drains stay together
xcopy_ref_0 ref_on iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
xcopy_ref_1 ref_lp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58
* thick switches with vpa-level gates. Thin ones gated from vdd sat near threshold at ss_cold with their sources
* near 0.95 V, and their drop took 0.4% off the copy.
xref_switch_0 ref_low shift_a ref_on vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_switch_1 ref_low ref_enable ref_lp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* lp up to vpa for the reference switch, ref_enable low in the low-power mode
xshift_lp_n1 lp_shift lp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xshift_lp_n2 ref_enable lp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xshift_lp_p1 lp_shift ref_enable vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_lp_p2 ref_enable lp_shift vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* eighteen more in the low-power mode take the unit current to 0.4 of its full value. Halving it moved the
* trimmed code from 17 to 2 at ff_hot, because the replica's current falls faster than the master's.
xdiode_low_0 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_1 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_2 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_3 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_4 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_5 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_6 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_7 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_8 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_9 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_10 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_11 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_12 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_13 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_14 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_15 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_16 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_low_17 diode_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_switch diode_low lp_b vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* driver bias, 29 uA from the mirror and the rest from the two supplies
* seven cells give 29 uA. In the low-power mode seventeen more behind a switch raise the mirror's share to
* about 40 uA at the lower unit current, because the output stage's gain falls with its current and the
* driver's must make up about 2 dB at ss_hot.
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
xdriver_bias_low_0 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_1 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_2 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_3 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_4 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_5 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_6 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_7 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_8 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_9 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_10 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_11 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_12 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_13 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_14 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_15 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_bias_low_16 driver_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=5.58 ps=5.58
xdriver_switch driver_low lp_b ibd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* a thick pfet from vpa, its gate on the reference diode, adds about 7 uA at tt and twice as much on the high
* vpa as on the low one. The driver's swing is largest with vpa high, where more bias holds its Vgd, while with
* vpa low the output compresses early and less bias lets the driver expand against it. The thin pfet from vdd
* that fed here before gave ff_cold the same bias as ff_hot and left 0.07 dB of P1dB with vdd high and vpa low.
xdriver_feed feed_high iref vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=1.58 ps=1.58
* near threshold from vdd, so it adds some 10 uA at ff_hot with vdd high and almost nothing cold
xdriver_warm feed_low iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 nf=1
+ ad=1.885 as=1.885 pd=7.08 ps=7.08
* the feeds' gates are grounded in sleep, so their drains are cut
* thick oxide on the vpa feed, whose drain rises to vpa when cut
xfeed_switch_high ibd pd_b feed_high vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_switch_low ibd pd_b feed_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode-gate divider
* The lower leg is two thick-oxide diodes instead of a resistor. Their threshold tracks the cascode's, so vcas is
* higher at ss_hot (headroom at peak current) and lower at ff_hot (thin vds with the cascode off), which no fixed
* fraction of vpa does. About 80 uA through 17k keeps the node near 2k for start-up.
* 20 um of thick pfet opens the divider in sleep and adds under 1% to its upper leg
xdivider_switch divider_top pd_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xdivider_top1 divider_top top_mid vss sky130_fd_pr__res_high_po w=1 l=25
xdivider_top2 top_mid divider vss sky130_fd_pr__res_high_po w=1 l=25
xdivider_upper divider divider stack_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=40.58 ps=40.58
xdivider_lower stack_mid stack_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=40.58 ps=40.58
* with the 11 pF of the output cascode gates, these split a fast vpa ramp near the final vcas
xdecouple_top vpa divider sky130_fd_pr__cap_mim_m3_1 w=140 l=140
xdecouple_bottom divider vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 1k damps the cascode gate and costs 11 ns against its 11 pF
xgate_feed divider vcas vss sky130_fd_pr__res_high_po w=1 l=1.91

* sleep clamps
* each node is pulled to its off rail within 1 us at ss_cold, rather than decaying through a diode in weak inversion
xclamp_vbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_ibd ibd pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_vbias vbias pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* thick oxide, because vcas is near 2 V when awake
xclamp_vcas vcas pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_ref
