pa_match series capacitance at 2.44 GHz against a kit mim of the schematic's size
.include ../circuit/pa_match.spice

* drawn match from a 50 ohm source into a short, so the short's current over the drive is -Y21
xdut dut_in dut_out 0 pa_match
vdut_src dut_src 0 dc 0 ac 1
rdut_src dut_src dut_in 50
vdut_short dut_out 0 0

* kit mim of 24.9 x 24.9 um, fed alike
xref ref_in ref_out sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
vref_src ref_src 0 dc 0 ac 1
rref_src ref_src ref_in 50
vref_short ref_out 0 0

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let omega = 2*pi*2.44e9
let cap_dut = imag(i(vdut_short)/v(dut_in))/omega
let cap_ref = imag(i(vref_short)/v(ref_in))/omega
let cap_pf = real(cap_dut)*1e12
let cap_ref_pf = real(cap_ref)*1e12
let cap_ratio_pct = (real(cap_dut)/real(cap_ref) - 1)*100
echo "cap_pf = $&cap_pf"
echo "cap_ref_pf = $&cap_ref_pf"
echo "cap_ratio_pct = $&cap_ratio_pct"
.endc
.end
