* s-parameters from 0.1 to 10 GHz, stability and match, after the trim
.control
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

* input and output match at 2.44 GHz, and where the gain peaks
let s11_db = db(S_1_1[52])
let s22_db = db(S_2_2[52])
let s21_db = db(S_2_1)
let peak_db = vecmax(s21_db)
let index = 0
let peak_index = 0
while index < length(s21_db)
  if s21_db[index] >= peak_db
    let peak_index = index
  end
  let index = index + 1
end
let gain_peak_ghz = real(frequency[peak_index])/1e9
let gain_peak_rise_db = peak_db - gain_db
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"
echo "gain_peak_ghz = $&gain_peak_ghz"
echo "gain_peak_rise_db = $&gain_peak_rise_db"

* s-parameters (real and imaginary parts), K and |delta| for the datasheet plots
let delta_mag = mag(delta)
set wr_singlescale
set wr_vecnames
wrdata sparameters.txt S_1_1 S_2_1 S_1_2 S_2_2 kfactor delta_mag
.endc
