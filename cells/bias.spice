* ------------------------------------------------------------------------------
* bias.spice    constant-gm bias with start-up and bias-good
* ------------------------------------------------------------------------------
* bias_split brings the gate net of the degenerated core devices out as nloop,
* so that the loop bench can open the loop there for AC. bias ties it to nb.

.subckt bias vdd vss nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4
xsplit vdd vss nb nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias_split
.ends bias

.subckt bias_split vdd vss nb nloop vgp vcas bgood zq0 zq1 zq2 zq3 zq4

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xm1   nb   nb    vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the unit of nb at 50 uA
xm2a  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units: K=8 keeps loop gain near 0.5
xm2b  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xm2c  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xm2d  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xm2e  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xm2f  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xm2g  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xm2h  pg   nloop rs  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated unit
xrs   rs   vdd vss zq0 zq1 zq2 zq3 zq4 parray_dn rnom=2640 $ sets 50 uA at code 14

* PMOS mirror, l=0.5 for a source-gate drop near 1.1 V that still fits at 1.7 V
xp1a  pg   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, 12.5 uA a unit
xp1b  pg   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode unit
xp1c  pg   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode unit
xp1d  pg   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode unit
xp2a  nb   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode unit
xp2b  nb   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode unit
xp2c  nb   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode unit
xp2d  nb   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode unit

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The kick goes straight into nb from vdd rather than through the PMOS diode,
* so the bias-good copy sees only the loop's own current while it acts.
xsup  su   vss   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, costs only while the loop is off
xsdn  su   nb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the pull-up from nb near 0.6 V
xsin  vdd  su    nb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA into nb while su is high
xsuc  su   vdd   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, su follows a fast supply ramp

* ------------------------------------------------------------------------------
* Pair gate bias
* ------------------------------------------------------------------------------
xgp   vgp  pg    vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=81.2 ps=81.2 $ 50 uA copy
xgn   vgp  vgp   gt  vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ tap pair density, 0.8 mA in 36 um
xgr   gt   vss   vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 5 kohm, 0.25 V tail at 50 uA
xgc   vgp  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against gate-resistor pickup

* ------------------------------------------------------------------------------
* Cascode gate supply
* ------------------------------------------------------------------------------
xcp   vcas pg    vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=161 ps=161 $ 100 uA copy
xca   vcas vcas  vx  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets vcas-vx near 1.0 V, leaving the tap pair drains 0.4 V above their tail
xcb   vx   vx    vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=81.2 ps=81.2 $ wide diode, vx near 0.65 V
xcc   vcas vss   sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF holds vcas while driver outputs swing

* ------------------------------------------------------------------------------
* Bias-good
* ------------------------------------------------------------------------------
* A copy of the loop current against twelve degenerated units on a zq array of
* their own, so the trip point follows the code as the core does. In weak
* inversion the units win 12:8, so bs sits low until the loop carries about
* 70% of its final current.
xbp   bs   pg    vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=81.2 ps=81.2 $ 50 uA copy
xbna  bs   nb    br  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ four units
xbnb  bs   nb    br  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ four units
xbnc  bs   nb    br  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ four units
xbr   br   vdd   vss zq0 zq1 zq2 zq3 zq4 parray_dn rnom=3900 $ sets the trip near 70%
xbpd  bs   su    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds bs low while the start-up is kicking
xi1p  bn   bs    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xi1n  bn   bs    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
xi2p  bgood bn   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input
xi2n  bgood bn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the controller input
* the caps keep bs and bgood low and bn high while the supply is below 2 Vt
xcbs  bs   vss   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
xcbn  bn   vdd   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
xcbg  bgood vss  sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF

.ends bias_split
