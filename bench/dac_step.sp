bias_dac code steps of the master current
xdut d0 d1 d2 d3 d4 d5 vbp vbias g_out vdd 0 bias_dac

vvdd vdd 0 {vdd}

* unit bias, twelve 5/2 diodes on the 50 uA copy as in bias_ref
ivbp vbp 0 50u
rvbp vbp 0 100meg
cvbp vbp 0 1p
xdiode_0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xdiode_11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58

* output gate, fed from vbias through the 2.25 nH interstage coil (q of 10 at 2.44 GHz)
lgate g_out gate_coil 2.25n
rgate gate_coil vbias 3.45
cgate g_out 0 1p

* code bits through a logic source resistance
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k

* copy of the master's two fingers at its own gate and drain voltage reads its current;
* the follower keeps the copy's drain off vbias, so the reading does not load the dac
xcopy_0 copy_drain vbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
xcopy_1 copy_drain vbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
ecopy copy_supply 0 vbias 0 1
vsense copy_supply copy_drain 0

.control
set num_threads=1
op
let high = v(vdd)
set logic = "$&high"
set code = 0
set previous = 0
repeat 64
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = rest - 2*floor(rest/2)
    if level > 0.5
      alter vb$bit dc = $logic
    else
      alter vb$bit dc = 0
    end
    let rest = floor(rest/2)
  end
  op
  let present = i(vsense)
  if $code > 0
    let step_pct = (present - $previous)/$previous*100
    echo "step_pct = $&step_pct"
  end
  if $code = 0
    let current_code0_ua = present*1e6
    let vbias_code0_v = v(vbias)
    echo "current_code0_ua = $&current_code0_ua"
    echo "vbias_code0_v = $&vbias_code0_v"
  end
  if $code = 63
    let current_code63_ua = present*1e6
    let vbias_code63_v = v(vbias)
    echo "current_code63_ua = $&current_code63_ua"
    echo "vbias_code63_v = $&vbias_code63_v"
  end
  set previous = "$&present"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
