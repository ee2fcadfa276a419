* static trim search, a bit is kept while the replica reads below target
* alter before each op, since alterparam would need a reset to act
.control
set num_threads=1
op
let high = v(vdd)
let rail = v(vpa)
set logic = "$&high"
set pa_rail = "$&rail"
set code = 0
foreach bit 5 4 3 2 1 0
  alter vb$bit dc = $logic
  op
  if v(sense) > v(ref)
    let next = $code + 2^$bit
    set code = "$&next"
  else
    alter vb$bit dc = 0
  end
end
echo "code = $code"
.endc
