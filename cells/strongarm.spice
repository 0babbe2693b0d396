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
xin1  xn  inp  ts  vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ 8/0.3 for about 3 mV offset sigma
xin2  xp  inn  ts  vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ matched to xin1
xrf1  xn  refn tr  vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ same as the signal pair
xrf2  xp  refp tr  vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ matched to xrf1
xts   ts  clk  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ tail switch, under 60 mV drop
xtr   tr  clk  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ tail switch, under 60 mV drop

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
