* ------------------------------------------------------------------------------
* out_stage.spice    cascoded open-drain output pair
* ------------------------------------------------------------------------------
* out_p and out_n are open drains into the board's 100 ohm differential load
* returned to vdd.

.subckt out_stage rp rn out_p out_n nb vgp vdd vss

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------
* 0.68 pF against about 120 fF of gate gives the 0.85 divider
xccp  rp gp sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xccn  rn gn sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xrbp  vgp gp vss sky130_fd_pr__res_high_po w=0.35 l=42
xrbn  vgp gn vss sky130_fd_pr__res_high_po w=0.35 l=42

* ------------------------------------------------------------------------------
* Pair and tail
* ------------------------------------------------------------------------------
* 20 mS a side at 2 mA
xm1   a1 gp tail vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
xm2   a2 gn tail vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=11.6 as=14.5 pd=104 ps=130
* eighty bias units, 4 mA
xmt   tail nb vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=43.5 as=46.4 pd=362 ps=392

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* the rp side drives out_n, so out_p - out_n follows rp - rn
xm3   out_n vdd a1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=46 ps=69
xm4   out_p vdd a2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=46 ps=69

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cwa1  a1   vss 3f
cwa2  a2   vss 3f
cwt   tail vss 5f
cwop  out_p vss 10f
cwon  out_n vss 10f

.ends out_stage
