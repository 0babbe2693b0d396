* ------------------------------------------------------------------------------
* board.spice    core on its board
* ------------------------------------------------------------------------------
* The bench supplies vdd and src and drives every control net of the core.

.include cells/tap_array.spice
.include cells/tsuru_tap_core.spice

* ------------------------------------------------------------------------------
* Board parts
* ------------------------------------------------------------------------------
rsrc  src   rf_in 50
rlp   out_p vdd 50
rln   out_n vdd 50
rext  rext  0 1k
vrefn ref_n 0 0.9
vrefp ref_p 0 1.1

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xcore rf_in out_p out_n ref_p ref_n rext clk
+ zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 lqf0 lqf1 lqf2 lqf3 lqf4 lqr0 lqr1 lqr2 lqr3 lqr4
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ cal_mode cal_clk trim_clk det_en bgood cmp_cal cmp_trim sc0 sc1 sc2 sc3 vdd 0 tsuru_tap_core
