* sense and reference resistors from vpa
.subckt sense_pair vpa sense ref vss

* 2k units (w 2, l 11.1), ten in parallel for rsense and ten in series for rref
* 22 um2 each holds the ratio near 0.24% sigma (body and head terms of the kit)
xsense0 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense1 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense2 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense3 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense4 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense5 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense6 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense7 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense8 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xsense9 vpa sense vss sky130_fd_pr__res_high_po w=2 l=11.1
xref0 vpa ref_tap1 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref1 ref_tap1 ref_tap2 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref2 ref_tap2 ref_tap3 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref3 ref_tap3 ref_tap4 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref4 ref_tap4 ref_tap5 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref5 ref_tap5 ref_tap6 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref6 ref_tap6 ref_tap7 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref7 ref_tap7 ref_tap8 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref8 ref_tap8 ref_tap9 vss sky130_fd_pr__res_high_po w=2 l=11.1
xref9 ref_tap9 ref vss sky130_fd_pr__res_high_po w=2 l=11.1

* equal capacitors make the comparator's kickback common mode
* 11.4 pF each, so 10 pF at the low capacitance corner
xkick_sense sense vpa sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
xkick_ref ref vpa sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

.ends sense_pair
