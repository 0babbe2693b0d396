* ------------------------------------------------------------------------------
* strongarm.spice    two-pair StrongARM latch with NAND hold latch
* ------------------------------------------------------------------------------
* inp and refn discharge the same node (xn), so the decision is on
* (inp - inn) - (refp - refn). Each pair has its own clocked tail, which keeps
* one pair's common mode from stealing the other's current.

.subckt strongarm clk inp inn refp refn outp outn vdd vss

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
xin1  xn  inp  ts  vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1 $ 32/0.3 for noise near 0.2 mV and offset near 1 mV
xin2  xp  inn  ts  vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1 $ matched to xin1
xrf1  xn  refn tr  vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1 $ same as the signal pair
xrf2  xp  refp tr  vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1 $ matched to xrf1
xts   ts  clk  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, lifts the tail for higher gm/I
xtr   tr  clk  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xts

* 100 fF on each integration node stretches integration to about 0.5 ns,
* which sets the noise. Below 0.75 V common mode it is too slow at slow_cold.
xci1  xn  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF integration
xci2  xp  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to xci1

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------
xln1  on  op   xn  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps xn and xp light
xln2  op  on   xp  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xln1
xlp1  on  op   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast regeneration
xlp2  op  on   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlp1

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
xrs1  on  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in under 1 ns
xrs2  op  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in under 1 ns
xrs3  xn  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes
xrs4  xp  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes

* ------------------------------------------------------------------------------
* Hold latch
* ------------------------------------------------------------------------------
* Two inverters isolate on and op from the NAND inputs, whose capacitance
* depends on the held state and would otherwise favour the last decision.
xu1p  onb  on   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal load on both sides in reset
xu1n  onb  on   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ equal load on both sides in reset
xu2p  opb  op   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal load on both sides in reset
xu2n  opb  op   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ equal load on both sides in reset
xv1p  sn   onb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the set polarity
xv1n  sn   onb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ restores the set polarity
xv2p  sp   opb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the set polarity
xv2n  sp   opb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ restores the set polarity

* sn falls when the positive side wins, which sets outp
xa1p  outp sn   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xa2p  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xa1n  outp sn   sa  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xa2n  sa   outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xb1p  outn sp   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xb2p  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xb1n  outn sp   sb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xb2n  sb   outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cwxn  xn   vss 2f
cwxp  xp   vss 2f
cwon  on   vss 2f
cwop  op   vss 2f
cwcl  clk  vss 5f

.ends strongarm
