* supplies, reference and the logic's source resistances around pa_rf
* each deck drives b0 to b5, pd_source and lp_source

* klu took a tenth to a fifth off these decks' run time at tt, with figures within the solver's tolerance
.option klu

.include ../circuit/pa_rf.spice

xrf rf_in rf_out d0 d1 d2 d3 d4 d5 pd lp iref sense ref vdd vpa 0 pa_rf

* supplies
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* reference current with its source leakage
iiref 0 iref 20u
rirefp iref 0 100meg
cirefp iref 0 1p

* code bits and mode pins through a logic source resistance
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k
rpd pd_source pd 1k
rlp lp_source lp 1k
