* ------------------------------------------------------------------------------
* detector.spice    preamp, envelope detector, replica and reference
* ------------------------------------------------------------------------------
* Each follower's hold capacitor returns to the opposite preamp output, so the
* follower rectifies the whole differential swing. The two hold nodes carry
* opposite RF, which cancels where they are averaged into det.
*
* The reference is a current. ref_p - ref_n drives a source-degenerated pair
* whose drains load the follower gate resistors, ref_p's side those of the
* detector and ref_n's side those of the replica. The replica gates then sit
* (ref_p - ref_n) * 20k / (r + 1/gm) above the detector's, and the comparator
* decides det against detref at one common mode. r is the scale array.

.subckt detector vdd vss inp inn en nb det detref ref_p ref_n sc0 sc1 sc2 sc3
+ zq0 zq1 zq2 zq3 zq4

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenp   enb  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static logic
xenn   enb  en   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static logic
xtgn   nb   en   ntg  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes no DC current
xtgp   nb   enb  ntg  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes no DC current
xrtg   ntg  ntail vss sky130_fd_pr__res_high_po w=0.35 l=20.6 $ 20 kohm, keeps tail ripple off nb
xctg   ntail vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, 10 ns with xrtg
xoff   ntail enb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tails off

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
xrd1   vdd  vbd  vss sky130_fd_pr__res_high_po w=0.35 l=0.7 $ string of 45 kohm, 40 uA; about 0.7 kohm at vbd, stiff against the reference pair
xrd2   vbd  vb   vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ 0.98 vdd unloaded; holds det near where a 10 uA pair left it
xrd3   vb   vss  vss sky130_fd_pr__res_high_po w=0.35 l=28.8 $ pair gates at 0.64 vdd
xcbd   vbd  vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF decoupling
xcb    vb   vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF decoupling

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xc1p   inp  g1p  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1500 fF against about 80 fF of input
xc1n   inn  g1n  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ matched to xc1p
xr1p   vb   g1p  vss sky130_fd_pr__res_high_po w=0.35 l=20.6 $ 20 kohm, corner far below the band
xr1n   vb   g1n  vss sky130_fd_pr__res_high_po w=0.35 l=20.6 $ matched to xr1p
xm1p   o1n  g1p  t1   vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ wide, since its gate sits on a 50 ohm node
xm1n   o1p  g1n  t1   vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ matched to xm1p
xt1    t1   ntail vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=21 ad=12.8 as=12.8 pd=94.4 ps=94.4 $ 21 bias units, 1.05 mA
xl1p   o1p  vdd  vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=1400
xl1n   o1n  vdd  vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=1400

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* AC coupling keeps the first stage's offset out of the detector
xc2p   o1p  g2p  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1000 fF against about 40 fF of input
xc2n   o1n  g2n  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ matched to xc2p
xr2p   vb   g2p  vss sky130_fd_pr__res_high_po w=0.35 l=20.6 $ 20 kohm
xr2n   vb   g2n  vss sky130_fd_pr__res_high_po w=0.35 l=20.6 $ matched to xr2p
xm2p   o2n  g2p  t2   vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ small, since it loads the first stage
xm2n   o2p  g2n  t2   vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ matched to xm2p
xt2    t2   ntail vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=21 ad=12.8 as=12.8 pd=94.4 ps=94.4 $ 21 bias units, 1.05 mA
xl2p   o2p  vdd  vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=1400
xl2n   o2n  vdd  vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=1400

* ------------------------------------------------------------------------------
* Envelope detector
* ------------------------------------------------------------------------------
xc3p   o2p  gdp  sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ 300 fF against a few fF of gate
xc3n   o2n  gdn  sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ matched to xc3p
xr3p   vbd  gdp  vss sky130_fd_pr__res_high_po w=0.35 l=40.6 $ 40 kohm, turns the reference current into the shift
xr3n   vbd  gdn  vss sky130_fd_pr__res_high_po w=0.35 l=40.6 $ matched to xr3p
* The followers set most of the offset, 0.43 mV of det - detref per mV of
* threshold each. Their gate capacitance loads the second stage through xc3p,
* so at 3 by 0.25 um (5.4 mV of threshold at one sigma) the step at fast_hot is
* already 7% down. 2 by 0.5 um took it under 2 mV.
xmdp   vdd  gdp  hp   vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak inversion at the sink current
xmdn   vdd  gdn  hn   vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xmdp
xsdp   hp   nb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1.8 uA, sets droop and speed
xsdn   hn   nb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xsdp
xchp   hp   o2n  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 500 fF, 0.9 mV droop a cycle
xchn   hn   o2p  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ matched to xchp
xrap   hp   det  vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 10 kohm, light RF load on the hold node
xran   hn   det  vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ matched to xrap
xcd    det  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1000 fF, absorbs the comparator's kickback

* ------------------------------------------------------------------------------
* Replica detector
* ------------------------------------------------------------------------------
xr4p   vbd  grp  vss sky130_fd_pr__res_high_po w=0.35 l=40.6 $ as xr3p
xr4n   vbd  grn  vss sky130_fd_pr__res_high_po w=0.35 l=40.6 $ as xr3n
xmrp   vdd  grp  hrp  vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmdp
xmrn   vdd  grn  hrn  vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmdn
xsrp   hrp  nb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xsdp
xsrn   hrn  nb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xsdn
* The replica's hold capacitors return to vdd, where the preamp outputs sit at
* the kickback's frequencies. Returned to the replica gates, they left 1.6 mV
* of offset.
xcrp   hrp  vdd  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xchp
xcrn   hrn  vdd  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xchn
xrrp   hrp  detref vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ as xrap
xrrn   hrn  detref vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ as xran
xcr    detref vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ as xcd

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
* Each side of the pair is split over the two gates of its detector, so the
* RF that its drains see cancels at the common source.
xvap   gdp  ref_p sa  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xvan   gdn  ref_p sa  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xvap
xvbp   grp  ref_n sb  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xvap
xvbn   grn  ref_n sb  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xvap
xvt    st   ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, 50 uA, off with the preamp; it limits the top codes only
xsca   sa   st   vss sc0 sc1 sc2 sc3 ref_scale
xscb   sb   st   vss sc0 sc1 sc2 sc3 ref_scale

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cwg1p  g1p  vss 2f
cwg1n  g1n  vss 2f
cwo1p  o1p  vss 3f
cwo1n  o1n  vss 3f
cwo2p  o2p  vss 3f
cwo2n  o2n  vss 3f
cwhp   hp   vss 2f
cwhn   hn   vss 2f
cwhrp  hrp  vss 2f
cwhrn  hrn  vss 2f

.ends detector

* ------------------------------------------------------------------------------
* Reference scale
* ------------------------------------------------------------------------------
* The three low bits switch binary units of 1/300k onto a base of 3.5 units,
* and sc3 puts a copy of that array 2.5 times over in parallel, so codes 8 to
* 15 repeat codes 0 to 7 at 3.5 times the conductance. The conductance runs
* from 3.5 units at code 0 to 10.5 at code 7, 12.25 at code 8 and 36.75 at
* code 15, steps of 0.9 to 2.2 dB, where a plain binary array of the same
* base ended at 18.5 units: the chain's gain at a fixed code lies about
* 4.6 dB higher at fast_cold than at tt, and the preamp's about 1.8 dB more.
.subckt ref_scale a b vss sc0 sc1 sc2 sc3
xrb    a    b    vss sky130_fd_pr__res_high_po w=0.35 l=86 $ base, 3.5 units
xs0    a    sc0  n0  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 kohm against 300k
xr0    n0   b    vss sky130_fd_pr__res_high_po w=0.35 l=300 $ one unit
xs1    a    sc1  n1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 kohm against 150k
xr1    n1   b    vss sky130_fd_pr__res_high_po w=0.35 l=150 $ two units
xs2    a    sc2  n2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the branch
xr2    n2   b    vss sky130_fd_pr__res_high_po w=0.35 l=75 $ four units
* the copy, 2.5 times the conductance of the array above
xs3    a    sc3  m   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm against 11 kohm at code 15; wider ones slowed Newton at fast_cold
xrbm   m    b    vss sky130_fd_pr__res_high_po w=0.35 l=34.29 $ base, 8.75 units
xs0m   m    sc0  m0  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 kohm against 120k
xr0m   m0   b    vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 2.5 units
xs1m   m    sc1  m1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the branch
xr1m   m1   b    vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 5 units
xs2m   m    sc2  m2  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the branch
xr2m   m2   b    vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 10 units
.ends ref_scale
