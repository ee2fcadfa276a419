pa_driver idle drain current with a fixed bias current into ibd
.include ../circuit/pa_driver.spice
.include ../circuit/coil.spice

xdut in d out ibd vdd 0 pa_driver

* supply, drain fed through its coil
vvdd vdd 0 {vdd}
xld vdd d coil l=0.72n

* 50 ohm source at rest
vsrc src 0 dc 0
rsrc src in 50

* the 36 uA that bias_ref gives at tt (29 uA from its mirror, the rest from its feeds from vpa and vdd),
* from a high-impedance source
ibias 0 ibd 36u
rbiasp ibd 0 100meg
cbiasp ibd 0 1p

* output gate: the shunt coil to the decoupled vbias node, and the output device's gate
xlg out vbias coil l=2.25n
vbias_src vbias_in 0 0.55
rbias_feed vbias_in vbias 5k
xcrep vbias 0 sky130_fd_pr__cap_mim_m3_1 w=140 l=140
xload mid out 0 0 sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=80
+ ad=69.6 as=258.3 pd=503.2 ps=566.1
vmid mid_in 0 1.1
rmid mid_in mid 10

.control
set num_threads=1
* idle from a transient, since a failed operating point would pass for one silently
tran 5n 3u
let idle = -i(vvdd)
meas tran idle_avg avg idle from=2.5u to=3u
let idle_ma = idle_avg*1000
echo "idle_ma = $&idle_ma"
.endc
.end
