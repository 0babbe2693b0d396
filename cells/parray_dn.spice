* ------------------------------------------------------------------------------
* parray_dn.spice    zq-coded poly pull-down array
* ------------------------------------------------------------------------------
* Conductance is Gnom*(gbase + gstep*code), 0.75 to 1.31 of Gnom by default,
* which spans the poly's drift over the corners. Each switched leg carries an NMOS
* switch of about a third of its resistance on the vss side, so an off leg
* hangs on the node only through its switch's small drain junction. Narrow
* legs, and a narrow fixed leg above 300 ohm, keep the poly-to-substrate
* capacitance off the nodes.
* Leg lengths follow res_high_po: a head of 345.8/(w+0.156) ohm plus 325 ohm/sq
* over l+0.247. Ron*W of the NMOS switch is about 850 ohm*um at full drive, which
* holds down to a width of 1 um; narrower switches are weaker than that.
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
xr0   node s0 vss sky130_fd_pr__res_high_po w={(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(1*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(1*gstep)))))}
+ l={max(0.5, ((rnom/(1*gstep) - 850/max(1.0, 2550*1*gstep/rnom)) - 345.8/((0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(1*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(1*gstep))))) + 0.156))*(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(1*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(1*gstep)))))/325 - 0.247)}
xr1   node s1 vss sky130_fd_pr__res_high_po w={(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(2*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(2*gstep)))))}
+ l={max(0.5, ((rnom/(2*gstep) - 850/max(1.0, 2550*2*gstep/rnom)) - 345.8/((0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(2*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(2*gstep))))) + 0.156))*(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(2*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(2*gstep)))))/325 - 0.247)}
xr2   node s2 vss sky130_fd_pr__res_high_po w={(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(4*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(4*gstep)))))}
+ l={max(0.5, ((rnom/(4*gstep) - 850/max(1.0, 2550*4*gstep/rnom)) - 345.8/((0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(4*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(4*gstep))))) + 0.156))*(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(4*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(4*gstep)))))/325 - 0.247)}
xr3   node s3 vss sky130_fd_pr__res_high_po w={(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(8*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(8*gstep)))))}
+ l={max(0.5, ((rnom/(8*gstep) - 850/max(1.0, 2550*8*gstep/rnom)) - 345.8/((0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(8*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(8*gstep))))) + 0.156))*(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(8*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(8*gstep)))))/325 - 0.247)}
xr4   node s4 vss sky130_fd_pr__res_high_po w={(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(16*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(16*gstep)))))}
+ l={max(0.5, ((rnom/(16*gstep) - 850/max(1.0, 2550*16*gstep/rnom)) - 345.8/((0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(16*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(16*gstep))))) + 0.156))*(0.69 + 0.72*min(1, max(0, ceil(1500 - rnom/(16*gstep)))) + 4.32*min(1, max(0, ceil(300 - rnom/(16*gstep)))))/325 - 0.247)}

xm0   s0 c0 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*1*gstep/rnom)} l=0.15
+ ad={max(1.0, 2550*1*gstep/rnom)*0.29} as={max(1.0, 2550*1*gstep/rnom)*0.29} pd={2*max(1.0, 2550*1*gstep/rnom)+0.58} ps={2*max(1.0, 2550*1*gstep/rnom)+0.58}
xm1   s1 c1 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*2*gstep/rnom)} l=0.15
+ ad={max(1.0, 2550*2*gstep/rnom)*0.29} as={max(1.0, 2550*2*gstep/rnom)*0.29} pd={2*max(1.0, 2550*2*gstep/rnom)+0.58} ps={2*max(1.0, 2550*2*gstep/rnom)+0.58}
xm2   s2 c2 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*4*gstep/rnom)} l=0.15
+ ad={max(1.0, 2550*4*gstep/rnom)*0.29} as={max(1.0, 2550*4*gstep/rnom)*0.29} pd={2*max(1.0, 2550*4*gstep/rnom)+0.58} ps={2*max(1.0, 2550*4*gstep/rnom)+0.58}
xm3   s3 c3 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*8*gstep/rnom)} l=0.15
+ ad={max(1.0, 2550*8*gstep/rnom)*0.29} as={max(1.0, 2550*8*gstep/rnom)*0.29} pd={2*max(1.0, 2550*8*gstep/rnom)+0.58} ps={2*max(1.0, 2550*8*gstep/rnom)+0.58}
xm4   s4 c4 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*16*gstep/rnom)} l=0.15
+ ad={max(1.0, 2550*16*gstep/rnom)*0.29} as={max(1.0, 2550*16*gstep/rnom)*0.29} pd={2*max(1.0, 2550*16*gstep/rnom)+0.58} ps={2*max(1.0, 2550*16*gstep/rnom)+0.58}

.ends parray_dn
