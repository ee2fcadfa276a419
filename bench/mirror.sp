pa_output output-to-replica current ratio at the operating point
.include ../circuit/pa_output.spice

xdut bias bias vcas d_out d_rep 0 pa_output

* gate bias from a diode-connected replica finger, so the replica draws about 2 mA
ibias 0 bias 200u
rbiasp bias 0 100meg
xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode gate near its mid-corner value
vcas_src vcas_in 0 1.9
rcas vcas_in vcas 1k

* drains at their quiescent voltages, the replica one sense drop below vpa
vout_src out_in 0 {vpa}
rout out_in d_out 1
vrep_src rep_in 0 {vpa-0.4}
rrep rep_in d_rep 1

.control
set num_threads=1
op
let iout = -i(vout_src)
let irep = -i(vrep_src)
let mirror_error_pct = (iout/irep/8 - 1)*100
let iout_ma = iout*1000
let irep_ma = irep*1000
echo "iout_ma = $&iout_ma"
echo "irep_ma = $&irep_ma"
echo "mirror_error_pct = $&mirror_error_pct"
.endc
.end
