* static trim search after done, from t_search on, which each deck sets after its iq window
.csparam t_search={t_search}
.control
* after done, a static trim search on the same devices: the run pauses, every code bridge is forced
* to the trial level through its model, and each trial settles for 0.5 us with the comparator idle.
* a bridge ramps at (out_high - out_low)/t_fall, so the two levels stay one vdd apart, placed around
* the bit that the logic holds, and altermod takes one parameter at a time.
* a second analysis (op) would restart the co-simulated logic, which icarus refuses.
let stop_time = t_search
repeat 6
  stop when time = $&stop_time
  let stop_time = stop_time + 0.5u
end
tran 10n $&stop_time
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
