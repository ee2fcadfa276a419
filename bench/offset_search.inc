* comparator between the sense pair's source impedances, its offset found by bisection over strobes
* source impedances of the sense pair
* 200 ohm of ten 2k units in parallel, the units of sense_pair
xsense0 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense1 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense2 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense3 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense4 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense5 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense6 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense7 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense8 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
xsense9 sense_level inp 0 sky130_fd_pr__res_high_po w=2 l=11.1
* 20k of ten units in series
xref0 ref_level ref_tap1 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref1 ref_tap1 ref_tap2 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref2 ref_tap2 ref_tap3 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref3 ref_tap3 ref_tap4 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref4 ref_tap4 ref_tap5 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref5 ref_tap5 ref_tap6 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref6 ref_tap6 ref_tap7 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref7 ref_tap7 ref_tap8 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref8 ref_tap8 ref_tap9 0 sky130_fd_pr__res_high_po w=2 l=11.1
xref9 ref_tap9 inn 0 sky130_fd_pr__res_high_po w=2 l=11.1
* kickback capacitors of sense_pair
xkick_sense inp vpa sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
xkick_ref inn vpa sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
cw_sense inp 0 40f
cw_ref inn 0 40f

* strobes as the logic gives them, one 8 MHz cycle high in every eight
* a free-running clock leaves kickback on the 20k ref node unsettled at each strobe, which moved the offset by 0.19 mV at tt
vclk clk_source 0 dc 0 pulse(0 {vdd} 1u 1n 1n 124n 1u)
rclk clk_source clk 100

.csparam drop={drop}
.control
set num_threads=1
save v(out) v(valid) v(vdd)

* read each decision late in its strobe, while valid still stands
* eight strobes over 32 mV leave a 125 uV bracket, and its midpoint is printed
let clock = @vclk[pulse]
let strobes = 8
let read_time = clock[2] + 120n
repeat $&strobes
  stop when time = $&read_time
  let read_time = read_time + clock[6]
end

let span = 16m
let low = -span
let high = span
let trial = 0
let invalid = 0
alter vdifference dc = $&trial
let tstop = clock[2] + 130n + (strobes - 1)*clock[6]
* 2 ns steps moved the 3-sigma offset at the low-power common mode by 0.03 mV, so the steps stay at 1 ns
tran 1n $&tstop
repeat $&strobes
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  if v(valid)[last] < half
    let invalid = invalid + 1
  end
  if v(out)[last] > half
    let high = trial
  else
    let low = trial
  end
  let trial = (low + high)/2
  alter vdifference dc = $&trial
  resume
end

* no figure when a strobe was invalid or the offset lies outside the 32 mV range
let offset_mv = 1000*(low + high)/2
let offset_pct = 100*(low + high)/2/drop
echo "strobes_invalid = $&invalid"
if invalid = 0 & low > -span & high < span
  echo "offset_mv = $&offset_mv"
  echo "offset_pct = $&offset_pct"
end
.endc
