* ------------------------------------------------------------------------------
* parray_dn.spice    zq-coded poly pull-down array
* ------------------------------------------------------------------------------
* Conductance is Gnom*(0.81 + 0.012*code). Each switched leg carries an NMOS
* switch of about a third of its resistance on the vss side, so an off leg
* hangs on the node only through its switch's small drain junction. Narrow
* legs, and a narrow fixed leg above 300 ohm, keep the poly-to-substrate
* capacitance off the nodes.
* Leg lengths follow res_high_po: a head of 345.8/(w+0.156) ohm plus 325 ohm/sq
* over l+0.247. Ron*W of the NMOS switch is about 850 ohm*um at full drive, which
* holds down to a width of 1 um; narrower switches are weaker than that.
* Sizes are written out in each instance because a .param inside a subcircuit
* breaks when the subcircuit is defined twice in one deck under ngbehavior=hsa.

.subckt parray_dn node vdd vss c0 c1 c2 c3 c4 rnom=100

* ------------------------------------------------------------------------------
* Fixed leg
* ------------------------------------------------------------------------------
xrf   node vss  vss sky130_fd_pr__res_high_po w={(rnom < 300 ? 5.73 : 1.41)}
+ l={max(0.5, (rnom/0.81 - 345.8/((rnom < 300 ? 5.73 : 1.41) + 0.156))*(rnom < 300 ? 5.73 : 1.41)/325 - 0.247)}

* ------------------------------------------------------------------------------
* Switched legs
* ------------------------------------------------------------------------------
xr0   node s0 vss sky130_fd_pr__res_high_po w={(rnom/0.012 < 300 ? 5.73 : (rnom/0.012 < 1500 ? 1.41 : 0.69))}
+ l={max(0.5, ((rnom/0.012 - 850/max(1.0, 2550*0.012/rnom)) - 345.8/((rnom/0.012 < 300 ? 5.73 : (rnom/0.012 < 1500 ? 1.41 : 0.69)) + 0.156))*(rnom/0.012 < 300 ? 5.73 : (rnom/0.012 < 1500 ? 1.41 : 0.69))/325 - 0.247)}
xr1   node s1 vss sky130_fd_pr__res_high_po w={(rnom/0.024 < 300 ? 5.73 : (rnom/0.024 < 1500 ? 1.41 : 0.69))}
+ l={max(0.5, ((rnom/0.024 - 850/max(1.0, 2550*0.024/rnom)) - 345.8/((rnom/0.024 < 300 ? 5.73 : (rnom/0.024 < 1500 ? 1.41 : 0.69)) + 0.156))*(rnom/0.024 < 300 ? 5.73 : (rnom/0.024 < 1500 ? 1.41 : 0.69))/325 - 0.247)}
xr2   node s2 vss sky130_fd_pr__res_high_po w={(rnom/0.048 < 300 ? 5.73 : (rnom/0.048 < 1500 ? 1.41 : 0.69))}
+ l={max(0.5, ((rnom/0.048 - 850/max(1.0, 2550*0.048/rnom)) - 345.8/((rnom/0.048 < 300 ? 5.73 : (rnom/0.048 < 1500 ? 1.41 : 0.69)) + 0.156))*(rnom/0.048 < 300 ? 5.73 : (rnom/0.048 < 1500 ? 1.41 : 0.69))/325 - 0.247)}
xr3   node s3 vss sky130_fd_pr__res_high_po w={(rnom/0.096 < 300 ? 5.73 : (rnom/0.096 < 1500 ? 1.41 : 0.69))}
+ l={max(0.5, ((rnom/0.096 - 850/max(1.0, 2550*0.096/rnom)) - 345.8/((rnom/0.096 < 300 ? 5.73 : (rnom/0.096 < 1500 ? 1.41 : 0.69)) + 0.156))*(rnom/0.096 < 300 ? 5.73 : (rnom/0.096 < 1500 ? 1.41 : 0.69))/325 - 0.247)}
xr4   node s4 vss sky130_fd_pr__res_high_po w={(rnom/0.192 < 300 ? 5.73 : (rnom/0.192 < 1500 ? 1.41 : 0.69))}
+ l={max(0.5, ((rnom/0.192 - 850/max(1.0, 2550*0.192/rnom)) - 345.8/((rnom/0.192 < 300 ? 5.73 : (rnom/0.192 < 1500 ? 1.41 : 0.69)) + 0.156))*(rnom/0.192 < 300 ? 5.73 : (rnom/0.192 < 1500 ? 1.41 : 0.69))/325 - 0.247)}

xm0   s0 c0 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*0.012/rnom)} l=0.15
+ ad={max(1.0, 2550*0.012/rnom)*0.29} as={max(1.0, 2550*0.012/rnom)*0.29} pd={2*max(1.0, 2550*0.012/rnom)+0.58} ps={2*max(1.0, 2550*0.012/rnom)+0.58}
xm1   s1 c1 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*0.024/rnom)} l=0.15
+ ad={max(1.0, 2550*0.024/rnom)*0.29} as={max(1.0, 2550*0.024/rnom)*0.29} pd={2*max(1.0, 2550*0.024/rnom)+0.58} ps={2*max(1.0, 2550*0.024/rnom)+0.58}
xm2   s2 c2 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*0.048/rnom)} l=0.15
+ ad={max(1.0, 2550*0.048/rnom)*0.29} as={max(1.0, 2550*0.048/rnom)*0.29} pd={2*max(1.0, 2550*0.048/rnom)+0.58} ps={2*max(1.0, 2550*0.048/rnom)+0.58}
xm3   s3 c3 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*0.096/rnom)} l=0.15
+ ad={max(1.0, 2550*0.096/rnom)*0.29} as={max(1.0, 2550*0.096/rnom)*0.29} pd={2*max(1.0, 2550*0.096/rnom)+0.58} ps={2*max(1.0, 2550*0.096/rnom)+0.58}
xm4   s4 c4 vss vss sky130_fd_pr__nfet_01v8 w={max(1.0, 2550*0.192/rnom)} l=0.15
+ ad={max(1.0, 2550*0.192/rnom)*0.29} as={max(1.0, 2550*0.192/rnom)*0.29} pd={2*max(1.0, 2550*0.192/rnom)+0.58} ps={2*max(1.0, 2550*0.192/rnom)+0.58}

* wiring estimate
cw    node vss 2f

.ends parray_dn
