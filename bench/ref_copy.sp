bias_ref reference copy into Rref against iref, awake, full and low-power mode
xdut iref ref vbp ibd vcas vbias vdd vpa 0 pd lp bias_ref

* supplies and mode pins, awake
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vpd pd 0 0
vlp lp 0 0

* 20 uA from a high-impedance source, as the amplifier's fixture gives it, through a probe at the pin
iiref 0 iref_source 20u
rirefp iref_source 0 100meg
cirefp iref_source 0 1p
viref_probe iref_source iref 0

* Rref from vpa, ten 2k units of sense_pair in series, through a probe at the pin
xref0 vpa ref_tap1 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref1 ref_tap1 ref_tap2 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref2 ref_tap2 ref_tap3 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref3 ref_tap3 ref_tap4 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref4 ref_tap4 ref_tap5 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref5 ref_tap5 ref_tap6 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref6 ref_tap6 ref_tap7 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref7 ref_tap7 ref_tap8 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref8 ref_tap8 ref_tap9 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref9 ref_tap9 ref_end 0 sky130_fd_pr__res_high_po w=2 l=11.1
vref_probe ref_end ref 0

* the other outputs loaded as in the amplifier: the driver's 9-finger bias diode on ibd, the output cascode
* gates' 10 pF on vcas, and the replica's diode fed by the dac's current on vbias; vbp stays the diode node
xibd_load ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.3 nf=9
+ ad=4.35 as=4.35 pd=32.9 ps=32.9
xvcas_load vcas 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
ivbias 0 vbias 300u
xvbias_load vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save i(viref_probe) i(vref_probe) v(vdd)

* lp low: both reference cells on, a 1:1 copy
* each op starts a plot of its own, so the first one's figures are kept as variables
op
let full_error_pct = (i(vref_probe)/i(viref_probe) - 1)*100
let iref_ua = i(viref_probe)*1e6
let ref_full_ua = i(vref_probe)*1e6
set full_error_pct = $&full_error_pct
set iref_ua = $&iref_ua
set ref_full_ua = $&ref_full_ua

* lp high: one reference cell switched out, a 1:2 copy
let lp_high = v(vdd)
alter vlp dc = $&lp_high
op
let low_power_error_pct = (i(vref_probe)/i(viref_probe) - 0.5)/0.5*100
let ref_low_power_ua = i(vref_probe)*1e6
let full_error_pct = $full_error_pct
let worse = full_error_pct
if abs(low_power_error_pct) > abs(full_error_pct)
  let worse = low_power_error_pct
end
echo "iref_ua = $iref_ua"
echo "ref_full_ua = $ref_full_ua"
echo "ref_low_power_ua = $&ref_low_power_ua"
echo "ref_copy_full_error_pct = $full_error_pct"
echo "ref_copy_low_power_error_pct = $&low_power_error_pct"
echo "ref_copy_error_pct = $&worse"
.endc
.end
