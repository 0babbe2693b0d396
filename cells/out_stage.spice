* ------------------------------------------------------------------------------
* out_stage.spice    cascoded open-drain output pair
* ------------------------------------------------------------------------------
* out_p and out_n are open drains into the board's 100 ohm differential load
* returned to vdd.

.subckt out_stage rp rn out_p out_n nb vdd vss

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------
* 1.35 pF against about 135 fF of gate gives a 0.90 divider
xccp  rp gp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xccn  rn gn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrbp  vgo gp vss sky130_fd_pr__res_high_po w=0.35 l=42
xrbn  vgo gn vss sky130_fd_pr__res_high_po w=0.35 l=42

* ------------------------------------------------------------------------------
* Pair and tail
* ------------------------------------------------------------------------------
* 20 mS a side at 2.0 mA, at the taps' current density
xm1   a1 gp tail vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
xm2   a2 gn tail vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
* eighty bias units, 4.0 mA
xmt   tail nb vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=43.5 as=46.4 pd=362 ps=392

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* the rp side drives out_n, so out_p - out_n follows rp - rn
xm3   out_n vdd a1 vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=50.6 ps=75.9
xm4   out_p vdd a2 vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=50.6 ps=75.9

* ------------------------------------------------------------------------------
* Gate bias replica
* ------------------------------------------------------------------------------
* The pair's gates sit a replica's gate-source voltage above 7.2 kohm at 50 uA,
* so the tail stands near 0.35 V. On the taps' vgp it stood at 0.25 V and the
* tail mirror ran into triode at 1.7 V and 85 C. The PMOS mirror is wide so
* that xbp2 stays saturated under the raised gate at slow_hot.
xbn   bp  nb  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1  bp  bp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=65 ps=65
xbp2  vgo bp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=65 ps=65
xbd   vgo vgo bt  vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.1 ps=5.1
xbr   bt  vss vss sky130_fd_pr__res_high_po w=1 l=21.0
xbc   vgo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cwa1  a1   vss 3f
cwa2  a2   vss 3f
cwt   tail vss 5f
* coupling caps' bottom plates, 9 fF each
cwgp  gp   vss 9f
cwgn  gn   vss 9f
cwop  out_p vss 10f
cwon  out_n vss 10f

.ends out_stage
