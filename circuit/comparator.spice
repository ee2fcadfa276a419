* strongarm comparator on vpa with level-shifted clock, decision latch and valid flag
.subckt comparator clk inp inn out valid vdd vpa vss

* clock buffer on vdd
* clk comes through a source resistance, so a small thin inverter takes it first
xcb1n clkb_lv clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1p clkb_lv clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage drives both level shifter gates
xcb2n clk_lv clkb_lv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2p clk_lv clkb_lv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock level shifter up to vpa
* wide thick pull-downs so the shifter flips with 1.62 V gate drive at ss_cold
xlsn1 lsb clk_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsn2 lsq clkb_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* weak cross-coupled pull-ups lose the fight with the pull-downs
xlsp1 lsb lsq vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp2 lsq lsb vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock drivers on vpa
* first driver also loads the rail check switch
xch1n clkb_hv lsq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch1p clkb_hv lsq vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* final driver loads four reset devices and the tail
xch2n clk_hv clkb_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch2p clk_hv clkb_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input sampling
* the gates hold their inputs on 1 pF from before the tail turns on until the core has reset, so the
* gate charge that each strobe moves never reaches the 20 kohm ref node, which keeps its kickback for
* hundreds of ns while sense recovers in 2 ns (without it the larger pair read -1.8 mV at tt, -3.2 mV at ff_hot)
* strong pull-up opens the switches with clkb_hv, ahead of clk_hv; the long pull-down and 100 fF close
* them 10 to 20 ns after the strobe, once the core has reset
xswp swg clkb_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn swg clkb_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswc swg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsp1 inp swg gp vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 inn swg gn vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold capacitors several times the gate capacitance, so the gates stay put while the sources fall;
* their bottom plates sit on the vss rung under the tail
xhc1 gp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhc2 gn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* strongarm core
* weak tail keeps the input pair near weak inversion while it integrates, so the latch pair's
* mismatch is divided by a high gain (a 10 um tail made the latch pair the largest offset term)
* drawn as two fingers of 1/4 on either side of the axis, the W/L of one 1/2 finger; 0.5 um fingers fell
* outside the model's bins under mismatch (negative pclm)
xtail tail clk_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* input pair: one instance each with 160 um2, about 0.9 mV sigma of offset; 2 um long rather than 4 (32/4 gave
* 1.4 mV against 1 mV for 64/2, by its higher overdrive), in one row of 10 um fingers with the tail strips shared
xin1 dp gp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61
xin2 dn gn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61
* cross-coupled pair, long enough to keep its offset small at the input
* the nfets' 6/1 gave a third of the sampled offset variance (0.75 mV of 1.4 mV sigma), so they are 6/2;
* the pfets' share is negligible and they only follow the common length
xln1 xp xn dp vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xln2 xn xp dn vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlp1 xp xn vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2 xn xp vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset devices
xrp1 xp clk_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 xn clk_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp3 dp clk_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp4 dn clk_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters, equal loads on both latch nodes
xoi1n ip xp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoi1p ip xp vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoi2n in xn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoi2p in xn vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision latch, nor pair set by ip and reset by in
xsr1n q in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2n q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1p sq1 in vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr2p q qb sq1 vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr3n qb ip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr4n qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr3p sq2 ip vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr4p qb q sq2 vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail check, clocked so that it draws nothing between strobes
* vok rises during a strobe only while vpa exceeds 0.9*vdd by a pmos threshold (1.9 to 2.8 V over
* corners and supplies); the divider only conducts during the strobe
* ten equal units of 10.5 kohm, one on top and nine in series below, so the ratio is 0.9 by construction
xokr1 vdd gok vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2a gok okr1 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2b okr1 okr2 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2c okr2 okr3 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2d okr3 okr4 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2e okr4 okr5 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2f okr5 okr6 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2g okr6 okr7 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2h okr7 okr8 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xokr2i okr8 okd vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xoks okd clk_lv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider switch
* wide pair so that vok charges within the strobe at 0.1 V of overdrive
xok1 okm clkb_hv vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xok2 vok gok okm vpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xok3 vok clkb_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision flag: the latch nodes differ and the rail is up
* any is high once either side has fallen
xan1 any_b ip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2 any_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan3 anym ip vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan4 any_b in anym vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan5 any any_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan6 any any_b vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* both is low only when both sides have fallen, a latch that did not resolve
xbo1 both_b ip bom vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo2 bom in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo3 both_b ip vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo4 both_b in vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three-input nand gives the inverted flag
xfl1 flag_b any fm1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfl2 fm1 both_b fm2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfl3 fm2 vok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfl4 flag_b any vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl5 flag_b both_b vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl6 flag_b vok vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xfl7 flag flag_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl8 flag flag_b vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shifters down to vdd
* thick inverters on vdd take the vpa-level inputs, and one thin inverter follows each,
* so with vpa absent every input here is 0 and both outputs read 0
xdq1n outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdq1p outb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdv1n validb flag vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv1p validb flag vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* thin output drivers
xdq2n out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdq2p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdv2n valid validb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv2p valid validb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
