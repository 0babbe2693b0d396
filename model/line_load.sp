model line load: section impedance, node admittances and far-end loads
* ------------------------------------------------------------------------------
* line_load.sp    section impedance, node and far-end admittances
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. Each line node is driven by its own voltage source and its
* admittance is read from that source's current. A voltage drive rather than a
* current drive gives the DC-blocked far ends their operating point.

.include @HEADER@
.include @NETLIST@
.include cells/tap_array.spice

vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}

* zq and the far-end codes that the corner's calibration run found, as the
* core decks hold them
@CODES@

* every tap off and every DAC at the reset code 8
ven   en    0  0
vd0   d0    0  0
vd1   d1    0  0
vd2   d2    0  0
vd3   d3    hi 0

* ------------------------------------------------------------------------------
* One line section
* ------------------------------------------------------------------------------
* Node 1 is held at ground, so the source at node 0 sees the series branch
* alone. The sections beyond hang on node 1 and carry nothing.
vs0   s0    0  dc 0 ac 1
vs1   s1    0  0
xline s0 s1 s2 s3 s4 s5 s6 s7 line

* ------------------------------------------------------------------------------
* Tap array with far-end terminations
* ------------------------------------------------------------------------------
* The first array has its forward nodes driven and its return nodes held at
* vdd, and the second the other way round. Differential drive keeps the shared
* bias nets quiet, so every node of a line can be driven at once. Node 7 holds
* the tap 7 slice and term_far, and its admittance is the line's far-end load.
vfp0  fp0   vdd dc 0 ac 0.5
vfn0  fn0   vdd dc 0 ac -0.5
vfp1  fp1   vdd dc 0 ac 0.5
vfn1  fn1   vdd dc 0 ac -0.5
vfp2  fp2   vdd dc 0 ac 0.5
vfn2  fn2   vdd dc 0 ac -0.5
vfp3  fp3   vdd dc 0 ac 0.5
vfn3  fn3   vdd dc 0 ac -0.5
vfp4  fp4   vdd dc 0 ac 0.5
vfn4  fn4   vdd dc 0 ac -0.5
vfp5  fp5   vdd dc 0 ac 0.5
vfn5  fn5   vdd dc 0 ac -0.5
vfp6  fp6   vdd dc 0 ac 0.5
vfn6  fn6   vdd dc 0 ac -0.5
vfp7  fp7   vdd dc 0 ac 0.5
vfn7  fn7   vdd dc 0 ac -0.5
vhrp0 hrp0  vdd 0
vhrn0 hrn0  vdd 0
vhrp1 hrp1  vdd 0
vhrn1 hrn1  vdd 0
vhrp2 hrp2  vdd 0
vhrn2 hrn2  vdd 0
vhrp3 hrp3  vdd 0
vhrn3 hrn3  vdd 0
vhrp4 hrp4  vdd 0
vhrn4 hrn4  vdd 0
vhrp5 hrp5  vdd 0
vhrn5 hrn5  vdd 0
vhrp6 hrp6  vdd 0
vhrn6 hrn6  vdd 0
vhrp7 hrp7  vdd 0
vhrn7 hrn7  vdd 0

xfwd fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7
+ hrp0 hrp1 hrp2 hrp3 hrp4 hrp5 hrp6 hrp7 hrn0 hrn1 hrn2 hrn3 hrn4 hrn5 hrn6 hrn7
+ en en en en en en en en
+ d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3
+ zq0 zq1 zq2 zq3 zq4 fnb fvgp fvcas fbgood vdd 0 tap_array
xffp  fp7   vdd 0 lqf0 lqf1 lqf2 lqf3 lqf4 term_far_strap
xffn  fn7   vdd 0 lqf0 lqf1 lqf2 lqf3 lqf4 term_far_strap

vhfp0 hfp0  vdd 0
vhfn0 hfn0  vdd 0
vhfp1 hfp1  vdd 0
vhfn1 hfn1  vdd 0
vhfp2 hfp2  vdd 0
vhfn2 hfn2  vdd 0
vhfp3 hfp3  vdd 0
vhfn3 hfn3  vdd 0
vhfp4 hfp4  vdd 0
vhfn4 hfn4  vdd 0
vhfp5 hfp5  vdd 0
vhfn5 hfn5  vdd 0
vhfp6 hfp6  vdd 0
vhfn6 hfn6  vdd 0
vhfp7 hfp7  vdd 0
vhfn7 hfn7  vdd 0
vrp0  rp0   vdd dc 0 ac 0.5
vrn0  rn0   vdd dc 0 ac -0.5
vrp1  rp1   vdd dc 0 ac 0.5
vrn1  rn1   vdd dc 0 ac -0.5
vrp2  rp2   vdd dc 0 ac 0.5
vrn2  rn2   vdd dc 0 ac -0.5
vrp3  rp3   vdd dc 0 ac 0.5
vrn3  rn3   vdd dc 0 ac -0.5
vrp4  rp4   vdd dc 0 ac 0.5
vrn4  rn4   vdd dc 0 ac -0.5
vrp5  rp5   vdd dc 0 ac 0.5
vrn5  rn5   vdd dc 0 ac -0.5
vrp6  rp6   vdd dc 0 ac 0.5
vrn6  rn6   vdd dc 0 ac -0.5
vrp7  rp7   vdd dc 0 ac 0.5
vrn7  rn7   vdd dc 0 ac -0.5

xret hfp0 hfp1 hfp2 hfp3 hfp4 hfp5 hfp6 hfp7 hfn0 hfn1 hfn2 hfn3 hfn4 hfn5 hfn6 hfn7
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en en en en en en en en
+ d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3
+ zq0 zq1 zq2 zq3 zq4 rnb rvgp rvcas rbgood vdd 0 tap_array
xrrp  rp7   vdd 0 lqr0 lqr1 lqr2 lqr3 lqr4 term_far
xrrn  rn7   vdd 0 lqr0 lqr1 lqr2 lqr3 lqr4 term_far

.save v(vdd) i(vs0)
+ i(vfp0) i(vfp1) i(vfp2) i(vfp3) i(vfp4) i(vfp5) i(vfp6) i(vfp7)
+ i(vfn0) i(vfn1) i(vfn2) i(vfn3) i(vfn4) i(vfn5) i(vfn6) i(vfn7)
+ i(vrp0) i(vrp1) i(vrp2) i(vrp3) i(vrp4) i(vrp5) i(vrp6) i(vrp7)
+ i(vrn0) i(vrn1) i(vrn2) i(vrn3) i(vrn4) i(vrn5) i(vrn6) i(vrn7)

.control
set num_threads=1
ac lin 41 3.8e9 4.2e9

* ------------------------------------------------------------------------------
* Admittances per side
* ------------------------------------------------------------------------------
* A source's current runs from its positive node through it, so the current
* into a node is minus the source current. With the sides at +0.5 and -0.5 the
* differential current is the per-side admittance in differential mode.
let ys = -i(vs0)
let yf0 = i(vfn0) - i(vfp0)
let yf1 = i(vfn1) - i(vfp1)
let yf2 = i(vfn2) - i(vfp2)
let yf3 = i(vfn3) - i(vfp3)
let yf4 = i(vfn4) - i(vfp4)
let yf5 = i(vfn5) - i(vfp5)
let yf6 = i(vfn6) - i(vfp6)
let yf7 = i(vfn7) - i(vfp7)
let yr0 = i(vrn0) - i(vrp0)
let yr1 = i(vrn1) - i(vrp1)
let yr2 = i(vrn2) - i(vrp2)
let yr3 = i(vrn3) - i(vrp3)
let yr4 = i(vrn4) - i(vrp4)
let yr5 = i(vrn5) - i(vrp5)
let yr6 = i(vrn6) - i(vrp6)
let yr7 = i(vrn7) - i(vrp7)
set wr_singlescale
set wr_vecnames
wrdata @DIR@/line_load.dat ys yf0 yf1 yf2 yf3 yf4 yf5 yf6 yf7 yr0 yr1 yr2 yr3 yr4 yr5 yr6 yr7

echo line_load finished
.endc

.end
