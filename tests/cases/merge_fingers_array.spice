* three-finger pair and its neighbours, written in Magic's form
.subckt pair a b g s vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 as=4.2 ps=30 w=9 l=0.15
X1 a g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=8.0 as=2.0 ps=12.0 w=4 l=0.15
X2 s g a vss sky130_fd_pr__nfet_01v8 ad=3.0 pd=14.0 as=1.5 ps=9.0 w=4 l=0.15
X3 a g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=8.0 as=2.0 ps=12.0 w=4 l=0.15
X4 b g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=8.0 as=2.0 ps=12.0 w=4 l=0.15
X5 a vdd s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=8.0 as=2.0 ps=12.0 w=4 l=0.15
X6 a g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=8.0 as=2.0 ps=12.0 w=2 l=0.15
X7 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=8.0 as=2.0 ps=12.0 w=4 l=0.15
X8 a vss sky130_fd_pr__cap_mim_m3_1 l=5.85 w=5.85
X9 vdd b vss sky130_fd_pr__res_high_po_0p35 l=3.15
C0 a vss 1.5f
.ends
