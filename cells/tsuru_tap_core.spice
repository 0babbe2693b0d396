* ------------------------------------------------------------------------------
* tsuru_tap_core.spice    analog core of the true-time-delay cell
* ------------------------------------------------------------------------------

.subckt tsuru_tap_core rf_in out_p out_n ref_p ref_n rext clk
+ zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 lqf0 lqf1 lqf2 lqf3 lqf4 lqr0 lqr1 lqr2 lqr3 lqr4
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ cal_mode cal_clk trim_clk det_en bgood cmp_cal cmp_trim sc0 sc1 sc2 sc3 vdd vss

* ------------------------------------------------------------------------------
* Balun and lines
* ------------------------------------------------------------------------------
xbalun rf_in fp0 fn0 nb vdd vss zq0 zq1 zq2 zq3 zq4 balun
xlfp  fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 line
xlfn  fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 line
xlrp  rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 line
xlrn  rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 line

* ------------------------------------------------------------------------------
* Tap array
* ------------------------------------------------------------------------------
xarray fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ zq0 zq1 zq2 zq3 zq4 nb vgp vcas bgood vdd vss tap_array

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------
xtffp fp7 vdd vss lqf0 lqf1 lqf2 lqf3 lqf4 term_far_strap
xtffn fn7 vdd vss lqf0 lqf1 lqf2 lqf3 lqf4 term_far_strap
xtfrp rp7 vdd vss lqr0 lqr1 lqr2 lqr3 lqr4 term_far
xtfrn rn7 vdd vss lqr0 lqr1 lqr2 lqr3 lqr4 term_far
xtnp  rp0 vdd vss zq0 zq1 zq2 zq3 zq4 term_near
xtnn  rn0 vdd vss zq0 zq1 zq2 zq3 zq4 term_near

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xout  rp0 rn0 out_p out_n nb vdd vss out_stage

* ------------------------------------------------------------------------------
* Trim sensing
* ------------------------------------------------------------------------------
xdet  vdd vss out_p out_n det_en nb det detref ref_p ref_n sc0 sc1 sc2 sc3
+     zq0 zq1 zq2 zq3 zq4 detector

* The reference already sits in detref, so the second pair takes det and
* detref crossed and adds to the first. Each node then carries two gates and
* the kickback stays balanced. trim_clk is a window in which the strobe fires
* once a cycle after the falling clk edge.
xstbt clk trim_clk trim_stb vdd vss cal_strobe
xcmpt trim_stb det detref detref det cmp_trim cmp_trim_b vdd vss strongarm

* an open reference input pulls both pins to vmid, a zero reference
xrpp  ref_p vmid vss sky130_fd_pr__res_high_po w=0.35 l=100
xrpn  ref_n vmid vss sky130_fd_pr__res_high_po w=0.35 l=100

* ------------------------------------------------------------------------------
* Calibration
* ------------------------------------------------------------------------------
xcal  vdd vss rext clk nb cal_mode calp caln zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 cal_ref
* the calibration comparator decides calp against caln alone, fired after the
* falling clk edge inside the controller's cal_clk window
xstb  clk cal_clk cal_stb vdd vss cal_strobe
xcmpc cal_stb calp caln vmid vmid cmp_cal cmp_cal_b vdd vss strongarm
xrm1  vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=40
xrm2  vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=40

.ends tsuru_tap_core
