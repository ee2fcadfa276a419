* settling of v(sense) after each of the four steps, to within band of its value at the end of the step
.control
set num_threads=1
save v(sense)
tran 2n 3u
let settle_ns = 0
foreach edge 1 2 3 4
  let step_at = $edge*0.6u
  let step_end = step_at + 0.6u
  let final_from = step_end - 50n
  meas tran final avg v(sense) from=$&final_from to=$&step_end
  let outside = abs(v(sense) - final) - band
  meas tran settled when outside=0 fall=last from=$&step_at to=$&step_end
  let this_ns = (settled - step_at)*1e9
  echo "step $edge settles in $&this_ns ns"
  if this_ns > settle_ns
    let settle_ns = this_ns
  end
end
echo "settle_ns = $&settle_ns"
.endc
