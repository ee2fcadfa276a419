* supplies, reference, clock and control pins around pa_top
* each deck sets t_vdd, t_vpa, ramp, t_clk, t_rst and t_en, and drives pd_source and lp_source

* klu took a tenth to a fifth off these decks' run time at tt, with figures within the solver's tolerance
.option klu

.include ../circuit/pa_rf.spice
.include ../circuit/pa_top.spice

xtop rf_in rf_out clk rst_n en pd lp iref done vdd vpa 0 pa_top

* supplies
vvdd vdd 0 dc {vdd} pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd})
vvpa vpa 0 dc {vpa} pwl(0 0 {t_vpa} 0 {t_vpa + ramp} {vpa})

* reference current with its source leakage
iiref 0 iref dc 20u pwl(0 0 {t_vdd} 0 {t_vdd + ramp} 20u)
riref iref 0 100meg
ciref iref 0 1p

* 8 MHz clock and control pins through source resistances
vclk clk_source 0 dc 0 pulse(0 {vdd} {t_clk} 1n 1n 61.5n 125n)
rclk clk_source clk 100
vrst rst_source 0 dc 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst rst_source rst_n 1k
ven en_source 0 dc 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren en_source en 1k
rpd pd_source pd 1k
rlp lp_source lp 1k
