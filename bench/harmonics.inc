* second and third harmonics of v(rf_out) against its fundamental, over the 256 points of exactly four periods;
* the last point of the linearized window repeats the first, so it is left out here
let whole = v(rf_out)[0,255]
let wt_whole = wt[0,255]
let fundamental = sqrt(mean(whole*cos(wt_whole))^2 + mean(whole*sin(wt_whole))^2)
let second = sqrt(mean(whole*cos(2*wt_whole))^2 + mean(whole*sin(2*wt_whole))^2)
let third = sqrt(mean(whole*cos(3*wt_whole))^2 + mean(whole*sin(3*wt_whole))^2)
let h2_dbc = 20*log10(second/fundamental)
let h3_dbc = 20*log10(third/fundamental)
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
