* ------------------------------------------------------------------------------
* balun.spice    cascoded CG/CS active balun with back terminations
* ------------------------------------------------------------------------------
* The common-gate side drives fp, the common-source side fn. Equal gm on both
* sides balances the outputs and cancels the CG device's own noise.

.subckt balun rf_in fp fn nb vgp vdd vss zq0 zq1 zq2 zq3 zq4

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* 2 pF: -j20 ohm at 4 GHz against the 50 ohm input
xcin  rf_in s  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcgs  rf_in g2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Common-gate side
* ------------------------------------------------------------------------------
* 20 mS at 2 mA matches the 50 ohm source
xm1   a1 vgp s vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
* forty units of the bias mirror set the 2 mA; nf=16 keeps its drain small
xm5   s nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=21.8 as=25.5 pd=182 ps=212
xm3   fp vdd a1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=46 ps=69

* ------------------------------------------------------------------------------
* Common-source side
* ------------------------------------------------------------------------------
xm2   a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
xm4   fn vdd a2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=46 ps=69

* ------------------------------------------------------------------------------
* Common-source bias replica
* ------------------------------------------------------------------------------
* a 1/40 replica of xm2 carries 50 uA, so xm2 draws 2 mA
xrn   pd nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1  pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrp2  gr pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrd   gr gr vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.1 ps=5.1
* 40 kohm and the coupling cap keep the replica's noise off the gate
xrg   gr g2 vss sky130_fd_pr__res_high_po w=0.35 l=42

* ------------------------------------------------------------------------------
* Back terminations
* ------------------------------------------------------------------------------
xtp   fp vdd vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=100
xtn   fn vdd vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=100

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cws   s  vss 5f
cwg   g2 vss 5f
cwa1  a1 vss 3f
cwa2  a2 vss 3f

.ends balun
