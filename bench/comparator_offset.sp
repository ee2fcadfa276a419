comparator offset by a bisection of the differential input over successive strobes
xcmp clk inp inn out valid vdd vpa 0 comparator

* supplies
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* sense and reference levels 0.4 V under vpa, the bisection moves the sense level against the reference
.param drop=0.4
vref_level ref_level vpa dc {-drop}
vdifference sense_level ref_level dc 0

.include offset_search.inc
.end
