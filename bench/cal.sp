padriver-biascal calibration from power-up, no rf
.param t_vdd=1u t_vpa=3u ramp=2u t_clk=4u t_rst=5.5u t_en=8.03u
.include top_fixture.inc

* awake, full bias
vpd pd_source 0 0
vlp lp_source 0 0

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

.control
set num_threads=1
save v(vdd) v(lp) v(en) v(done) v(xtop.d0) v(xtop.d1) v(xtop.d2) v(xtop.d3) v(xtop.d4) v(xtop.d5)
save v(xtop.sense) v(xtop.ref) l.xtop.xrf.xlo.l1#branch v(xtop.xrf.vbias)

* after done, a static trim search on the same devices: the run pauses, every code bridge is forced
* to the trial level through its model, and each trial settles for 0.5 us with the comparator idle.
* a bridge ramps at (out_high - out_low)/t_fall, so the two levels stay one vdd apart, placed around
* the bit that the logic holds, and altermod takes one parameter at a time.
* a second analysis (op) would restart the co-simulated logic, which icarus refuses.
stop when time=16.5u
stop when time=17u
stop when time=17.5u
stop when time=18u
stop when time=18.5u
stop when time=19u
tran 10n 19.5u
let level = v(vdd)[length(time)-1]
set level_text = "$&level"
let logic_code = 0
foreach j 0 1 2 3 4 5
  let logic_code = logic_code + 2^$j*(v(xtop.d$j)[length(time)-1] gt level/2)
end
set logic_text = "$&logic_code"
set kept = 0
foreach k 5 4 3 2 1 0
  let trial = $kept + 2^$k
  set trial_text = "$&trial"
  foreach j 0 1 2 3 4 5
    let bit_level = (floor($trial_text/2^$j) - 2*floor($trial_text/2^($j+1)))*$level_text
    let logic_state = floor($logic_text/2^$j) - 2*floor($logic_text/2^($j+1))
    let forced_low = bit_level - logic_state*$level_text
    let forced_high = forced_low + $level_text
    altermod xtop:code$j out_low=$&forced_low
    altermod xtop:code$j out_high=$&forced_high
  end
  resume
  let difference = v(xtop.sense)[length(time)-1] - v(xtop.ref)[length(time)-1]
  if difference > 0
    set kept = $trial_text
  end
end

.endc
.include calibration.inc
.include iq_after_done.inc

* reset code before en, and the static search against the logic's code
.control
meas tran iq_uncal avg l.xtop.xrf.xlo.l1#branch from=7u to=8u
let iq_uncal_error_pct = (iq_uncal/iq_target - 1)*100
echo "iq_uncal_error_pct = $&iq_uncal_error_pct"
let op_code = $kept
let code_diff = code - op_code
echo "op_code = $&op_code"
echo "code_diff = $&code_diff"

* coarse waveform for the datasheet, one point each 10 ns
let code_wave = (v(xtop.d0) gt half) + 2*(v(xtop.d1) gt half) + 4*(v(xtop.d2) gt half) + 8*(v(xtop.d3) gt half) + 16*(v(xtop.d4) gt half) + 32*(v(xtop.d5) gt half)
let done_wave = v(done)
let vbias_wave = v(xtop.xrf.vbias)
let iq_wave = l.xtop.xrf.xlo.l1#branch
linearize code_wave done_wave vbias_wave iq_wave
set wr_singlescale
set wr_vecnames
wrdata calibration.txt code_wave done_wave vbias_wave iq_wave
.endc
.end
