* ------------------------------------------------------------------------------
* parray_dn.spice    zq-coded poly pull-down array
* ------------------------------------------------------------------------------
* Conductance is Gnom*(gbase + gstep*code), 0.75 to 1.31 of Gnom by default,
* which spans the poly's drift over the corners. Each switched leg carries an
* NMOS switch on the vss side, so an off leg hangs on the node only through
* its switch's drain junction.
* Leg lengths follow res_high_po: a head of 345.8/(w+0.156) ohm plus 325 ohm/sq
* over l+0.247, less the switch's on-resistance. Ron*W of the NMOS switch at
* full drive is 760 + 90/W ohm*um with W in um, 850 at the 1 um minimum.
* A leg is widened until its heads take about 0.4 of it, close to their share
* in the 100 ohm fixed leg. The heads have no temperature coefficient and move
* less than the body over the corners, so an equal share keeps the legs
* drifting together. Legs above about 1 kohm stay 0.69 um wide, which keeps
* their poly-to-substrate capacitance off the node.
* The switch moves 10 to 30% against the poly over the corners and the fixed
* leg has none, so its share of the leg sets the law's error there. Below
* rnom = 300 ohm, where the arrays terminate the line and their drain
* junctions load it, the switch takes about a seventh of its leg. Above, where
* an array drops most of a volt, it takes about a twelfth, which keeps the
* bias arrays' switches (2640 and 3900 ohm, drawn) at the 1 um minimum.
* A switch of 4 um or more is split into an even number of fingers of 2 to
* 4 um with shared drains. That halves the drain junction which an off leg
* hangs on the node, and with it the code-dependent reactance that the far
* ends present to the line.
* Sizes are written out in each instance because a .param inside a subcircuit
* breaks when the subcircuit is defined twice in one deck under ngbehavior=hsa.
* Widths step through min, max and ceil rather than a conditional, which the
* layout check's size reader does not take.

.subckt parray_dn node vdd vss c0 c1 c2 c3 c4 rnom=100 gbase=0.75 gstep=0.018

* ------------------------------------------------------------------------------
* Fixed leg
* ------------------------------------------------------------------------------
xrf   node vss  vss sky130_fd_pr__res_high_po w={(1.41 + 4.32*min(1, max(0, ceil(300 - rnom))))}
+ l={max(0.5, (rnom/gbase - 345.8/((1.41 + 4.32*min(1, max(0, ceil(300 - rnom)))) + 0.156))*(1.41 + 4.32*min(1, max(0, ceil(300 - rnom))))/325 - 0.247)}

* ------------------------------------------------------------------------------
* Switched legs
* ------------------------------------------------------------------------------
xr0   node s0 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(1*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(1*gstep) - (760 + 90/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom))/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(1*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(1*gstep)) - 0.156))/200)/325 - 0.247)}
xr1   node s1 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(2*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(2*gstep) - (760 + 90/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom))/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(2*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(2*gstep)) - 0.156))/200)/325 - 0.247)}
xr2   node s2 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(4*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(4*gstep) - (760 + 90/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom))/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(4*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(4*gstep)) - 0.156))/200)/325 - 0.247)}
xr3   node s3 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(8*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(8*gstep) - (760 + 90/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom))/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(8*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(8*gstep)) - 0.156))/200)/325 - 0.247)}
xr4   node s4 vss sky130_fd_pr__res_high_po w={max(0.69, ceil(200*(345.8/(0.4*rnom/(16*gstep)) - 0.156))/200)}
+ l={max(0.5, (rnom/(16*gstep) - (760 + 90/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom))/max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom) - 345.8/(max(0.69, ceil(200*(345.8/(0.4*rnom/(16*gstep)) - 0.156))/200) + 0.156))*max(0.69, ceil(200*(345.8/(0.4*rnom/(16*gstep)) - 0.156))/200)/325 - 0.247)}

xm0   s0 c0 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2) + 1)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*1*gstep/rnom)/4)) + 0.29)}
xm1   s1 c1 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2) + 1)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*2*gstep/rnom)/4)) + 0.29)}
xm2   s2 c2 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2) + 1)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*4*gstep/rnom)/4)) + 0.29)}
xm3   s3 c3 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2) + 1)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*8*gstep/rnom)/4)) + 0.29)}
xm4   s4 c4 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)} l=0.15 nf={max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))}
+ ad={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))*0.29} as={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2) + 1)*max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))*0.29}
+ pd={ceil(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4)) + 0.29)} ps={(floor(max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4))/2) + 1)*2*(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/max(1, 2*floor(max(1.0, (5500 + 3500*min(1, max(0, ceil(rnom - 300))))*16*gstep/rnom)/4)) + 0.29)}

.ends parray_dn
