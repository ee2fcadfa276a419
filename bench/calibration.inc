* calibration time and trimmed code, after the transient
.control
let half = v(vdd)[length(time)-1]/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cycles = (t_done - t_en)*8e6
let t_code = t_done + 100n
meas tran b0 find v(xtop.d0) at=$&t_code
meas tran b1 find v(xtop.d1) at=$&t_code
meas tran b2 find v(xtop.d2) at=$&t_code
meas tran b3 find v(xtop.d3) at=$&t_code
meas tran b4 find v(xtop.d4) at=$&t_code
meas tran b5 find v(xtop.d5) at=$&t_code
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
echo "cycles = $&cycles"
echo "code = $&code"
.endc
