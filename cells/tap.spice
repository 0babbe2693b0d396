* ------------------------------------------------------------------------------
* tap.spice    always-biased path-select amplifier with its node capacitors
* ------------------------------------------------------------------------------
* The pair is biased at all times; only the cascode gates move with on, so the
* line sees the same pair in either state. cf and cr are the MIM shares of the
* forward and return node capacitance in fF, after the tap's own port loading;
* rn's MIM is skew fF smaller than rp's, since rn runs further to its bleed.
* A MIM of C fF is drawn square with a side of sqrt(C/2) - 0.15 um.

.subckt tap fp fn rp rn tail on vgp vcas vdd vss cf=50 cr=72 skew=0 cc=96

* ------------------------------------------------------------------------------
* Node capacitors
* ------------------------------------------------------------------------------
xcfp  fp vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(cf/2) - 0.15} l={sqrt(cf/2) - 0.15}
xcfn  fn vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(cf/2) - 0.15} l={sqrt(cf/2) - 0.15}
xcrp  rp vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(cr/2) - 0.15} l={sqrt(cr/2) - 0.15}
xcrn  rn vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((cr - skew)/2) - 0.15} l={sqrt((cr - skew)/2) - 0.15}

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------
* twice the gate capacitance, a 0.67 divider that keeps the input port near 30 fF
xccp  fp gp sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2) - 0.15} l={sqrt(cc/2) - 0.15}
xccn  fn gn sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2) - 0.15} l={sqrt(cc/2) - 0.15}
* 7.5 kohm adds enough loss to outweigh the pair's negative input conductance
* through Cgd and the drawn array's gate-to-drain coupling, which reached
* -1/232 kohm at 10 kohm, and still keeps every port above 10 kohm
xrbp  vgp gp vss sky130_fd_pr__res_high_po w=0.35 l=7.1
xrbn  vgp gn vss sky130_fd_pr__res_high_po w=0.35 l=7.1

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
* 36 um gives 8 mS at 0.8 mA a side with the source at 0.25 V
xm1   xp gp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=6.96 pd=41.6 ps=55.4
xm2   xn gn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=6.96 pd=41.6 ps=55.4

* ------------------------------------------------------------------------------
* Steering cascodes
* ------------------------------------------------------------------------------
* 12 um holds the cascode node under 40 fF; on and dump devices are equal so
* the pair sees the same load in both states. Low-threshold devices lift the
* cascode node about 0.2 V above the vcas generator's standard diode, which
* keeps the pair and the DAC out of triode at slow_hot.
xm3   rn gon  xp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.7 ps=27.4
xm4   rp gon  xn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.7 ps=27.4
xm5   vdd goff xp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.7 ps=27.4
xm6   vdd goff xn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.7 ps=27.4

* ------------------------------------------------------------------------------
* Cascode gate drivers
* ------------------------------------------------------------------------------
* Inverters supplied from vcas put exactly vcas or 0 on the gates. The second
* takes its input from goff, which swings only to vcas, and still switches
* because its PMOS source sits at that same level.
xd1p  goff on   vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n  goff on   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2p  gon  goff vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n  gon  goff vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5 pF holds each cascode gate at AC ground against its 6 fF overlap
xcdon gon  vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcdof goff vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ------------------------------------------------------------------------------
* Return node bleeds
* ------------------------------------------------------------------------------
* About 25 kohm from each return node to vdd keeps the on tap's return port
* conductance positive at the slow corners. The return line sits at vdd, so
* the bleeds carry almost no current.
xrlp  rp vdd vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xrln  rn vdd vss sky130_fd_pr__res_high_po w=0.35 l=22.5

.ends tap
