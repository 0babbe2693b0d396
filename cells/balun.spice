* ------------------------------------------------------------------------------
* balun.spice    cascoded CG/CS active balun with back terminations
* ------------------------------------------------------------------------------
* The common-gate side drives fp, the common-source side fn. Equal gm on both
* sides balances the outputs and cancels the CG device's own noise.

.subckt balun rf_in fp fn nb vdd vss zq0 zq1 zq2 zq3 zq4

* ------------------------------------------------------------------------------
* Input match
* ------------------------------------------------------------------------------
* The series inductor takes up part of the capacitance that the CG source and
* the CS gate leave across the input. Lumped model with a Q of 10 at 4 GHz, as
* the line inductors, outside the drawn core. With about 0.55 pF across the
* input, 0.3 nH keeps S11 under -10 dB at every corner while the section's
* group delay stays nearly flat across the band. More inductance matches
* better, but its delay then rises toward 4.8 GHz (1.6 ps at 0.9 nH) and adds
* to tap 0's echo ripple.
* A shunt inductor matched as well but added 10 ps of group-delay ripple.
lin   rf_in li 0.3n
rin   li    ri 0.754

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* 4 pF: -j10 ohm at 4 GHz; bottom plates on the input side
xcin  s  ri sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xcgs  g2 ri sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* ------------------------------------------------------------------------------
* Common-gate side
* ------------------------------------------------------------------------------
* At 1.6 mA the device's gm and gmb and the mirror's output conductance add to
* about 20 mS, which matches the 50 ohm source
xm1   a1 vgc s vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
* thirty-two units of the bias mirror set the 1.6 mA; nf=16 keeps its drain small
xm5   s nb vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=17.4 as=20.4 pd=146 ps=170
xm3   fp vdd a1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=46 ps=69

* ------------------------------------------------------------------------------
* Common-source side
* ------------------------------------------------------------------------------
xm2   a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
xm4   fn vdd a2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=46 ps=69

* ------------------------------------------------------------------------------
* Bias replicas
* ------------------------------------------------------------------------------
* A 1/40 replica of xm2 carries 50 uA. xm2 draws 2.5 mA at tt and 2.1 to
* 3.6 mA over the corners, more than the ratio gives.
xrn   pd nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1  pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=65 ps=65
xrp2  gr pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=65 ps=65
xrd   gr gr vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.1 ps=5.1
* 40 kohm and the coupling cap keep the replica's noise off the gate
xrg   gr g2 vss sky130_fd_pr__res_high_po w=0.35 l=42

* The CG gate sits a replica's gate-source voltage above 7.2 kohm at 50 uA, so
* the source and the mirror under it stand near 0.35 V. On the taps' vgp the
* source stood at 0.25 V and the mirror ran into triode at 1.7 V and 85 C. The
* PMOS mirror is wide so that xrp3 stays saturated under the raised gate at
* slow_hot.
xrp3  vgc pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=65 ps=65
xcd   vgc vgc ct vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.1 ps=5.1
xct   ct  vss vss sky130_fd_pr__res_high_po w=1 l=21.0
* 4 pF holds the CG gate at AC ground
xcc   vgc vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* ------------------------------------------------------------------------------
* Back terminations
* ------------------------------------------------------------------------------
xtp   fp vdd vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=100
xtn   fn vdd vss zq0 zq1 zq2 zq3 zq4 parray_up rnom=100

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
* both coupling caps' bottom plates, 25 fF each
cwi   ri vss 49f
cws   s  vss 5f
cwg   g2 vss 5f
cwa1  a1 vss 3f
cwa2  a2 vss 3f

.ends balun
