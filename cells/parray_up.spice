* ------------------------------------------------------------------------------
* parray_up.spice    zq-coded poly pull-up array
* ------------------------------------------------------------------------------
* Conductance is Gnom*(gbase + gstep*code), 0.75 to 1.31 of Gnom by default,
* which spans the poly's drift over the corners. Each switched leg carries a
* PMOS switch on the vdd side, so an off leg hangs on the node only through
* its switch's drain junction.
* Leg lengths follow res_high_po: a head of 345.8/(w+0.156) ohm plus 325 ohm/sq
* over l+0.247, less the switch's on-resistance. Ron*W of the PMOS switch at
* full drive is 3240 + 380/W ohm*um with W in um, 3620 at the 1 um minimum.
* A leg is widened until its heads take about 0.4 of it, close to their share
* in the 100 ohm fixed leg. The heads have no temperature coefficient and move
* less than the body over the corners, so an equal share keeps the legs
* drifting together. Legs above about 1 kohm stay 0.69 um wide, which keeps
* their poly-to-substrate capacitance off the node.
* The PMOS switch follows the poly within about 10% over the corners. Below
* rnom = 300 ohm it takes about a sixth of its leg. Above, it takes about a
* ninth, because the detector loads drop most of a volt and a switch with a
* larger share of that drop sits well above its zero-bias resistance.
* A switch of 4 um or more is split into an even number of fingers of 2 to
* 4 um with shared drains. That halves the drain junction which an off leg
* hangs on the node, and with it the code-dependent reactance that the far
* ends present to the line.
* Sizes are written out in each instance because a .param inside a subcircuit
* breaks when the subcircuit is defined twice in one deck under ngbehavior=hsa.

.subckt parray_up node vdd vss c0 c1 c2 c3 c4 rnom=100 gbase=0.75 gstep=0.018

* ------------------------------------------------------------------------------
* Fixed leg
* ------------------------------------------------------------------------------
xrf   node vdd  vss sky130_fd_pr__res_high_po w={(1.41 + 4.32*min(1, max(0, ceil(300 - rnom))))}
+ l={max(0.5, (rnom/gbase - 345.8/((1.41 + 4.32*min(1, max(0, ceil(300 - rnom)))) + 0.156))*(1.41 + 4.32*min(1, max(0, ceil(300 - rnom))))/325 - 0.247)}

* ------------------------------------------------------------------------------
* Switched legs
* ------------------------------------------------------------------------------
xr0   node s0 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(1*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(1*gstep) - (3240 + 380/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom))/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(1*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(1*gstep)) - 0.156))/200)/325 - 0.247)}
xr1   node s1 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(2*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(2*gstep) - (3240 + 380/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom))/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(2*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(2*gstep)) - 0.156))/200)/325 - 0.247)}
xr2   node s2 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(4*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(4*gstep) - (3240 + 380/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom))/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(4*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(4*gstep)) - 0.156))/200)/325 - 0.247)}
xr3   node s3 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(8*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(8*gstep) - (3240 + 380/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom))/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(8*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(8*gstep)) - 0.156))/200)/325 - 0.247)}
xr4   node s4 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(16*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(16*gstep) - (3240 + 380/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom))/max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(16*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(16*gstep)) - 0.156))/200)/325 - 0.247)}

xm0   s0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2) + 1)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4)) + 0.29)}
xm1   s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2) + 1)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4)) + 0.29)}
xm2   s2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2) + 1)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4)) + 0.29)}
xm3   s3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2) + 1)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4)) + 0.29)}
xm4   s4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2) + 1)*max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (18500 + 9500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4)) + 0.29)}

* ------------------------------------------------------------------------------
* Gate inverters
* ------------------------------------------------------------------------------
* minimum inverters; the code is static after calibration
xi0p  g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n  g0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p  g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n  g1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p  g2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n  g2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p  g3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n  g3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p  g4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4n  g4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring estimate
cw    node vss 5f

.ends parray_up
