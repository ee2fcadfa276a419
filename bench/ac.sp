pa_rf small-signal s-parameters after the bias trim
.include ../circuit/pa_rf.spice

xrf rf_in rf_out d0 d1 d2 d3 d4 d5 iref sense ref vdd vpa 0 pa_rf

* supplies
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* reference current with its source leakage
iiref 0 iref 20u
rirefp iref 0 100meg
cirefp iref 0 1p

* code bits through a logic source resistance
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k

* rf ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* trim search, a bit is kept while the replica reads below target
op
let high = v(vdd)
set logic = "$&high"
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

* 45 MHz steps put 2.44 GHz on point 52
sp lin 221 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let gain_db = db(S_2_1[52])
let k_min = vecmin(kfactor)
let delta_max = vecmax(mag(delta))
echo "gain_db = $&gain_db"
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "code = $code"
.endc
.end
