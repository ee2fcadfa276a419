comparator offset by a bisection of the differential input, at the low-power common mode
xcmp clk inp inn out valid vdd vpa 0 comparator

* supplies
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* sense and reference levels at the low-power drop of 0.2 V under vpa, the bisection moves the sense level
* against the reference
.param drop=0.2
vref_level ref_level vpa dc {-drop}
vdifference sense_level ref_level dc 0

.include offset_search.inc
.end
