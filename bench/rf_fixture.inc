* pa_rf with code-bit sources that the trim search sets
* each deck sets the mode pins with vpd and vlp from pd_source and lp_source
.include rf_supplies.inc

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
