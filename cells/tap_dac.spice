* ------------------------------------------------------------------------------
* tap_dac.spice    4-bit binary tail current DAC
* ------------------------------------------------------------------------------
* Tail current is base*50 uA plus code*50 uA. The base is one wide device,
* graded by tap through the parameter base; the fifteen LSB units are separate
* instances so that each draws its own mismatch. Every device's gate sits on
* gate, which follows nb through a resistor of its own.

.subckt tap_dac vdd vss nb tail d0 d1 d2 d3 base=15

* ------------------------------------------------------------------------------
* Gate filter
* ------------------------------------------------------------------------------
* A line driven on one side puts common mode on an on tap's tail, and Cgd
* couples it into the gates. The resistor keeps it off nb, and so off every
* other DAC, the balun and the output stage, and keeps their share on nb off
* this tail. Neither part carries DC current, so the bias is unchanged.
* 10 kohm at tt and 8.7 to 11.4 kohm over the corners. Above 5 kohm the value
* hardly moves the return ports.
xrg   nb gate vss sky130_fd_pr__res_high_po w=0.35 l=9.1
* 1 pF on nb in each slice stands in for the gate capacitance that the resistor
* hides, which held nb at AC ground against the balun's and the output stage's
* tails. A MIM on the gates instead leaves nb bare and the return ports negative.
xcnb  nb vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Base current
* ------------------------------------------------------------------------------
* same unit geometry as the bias reference, widened by the grading factor
xmb   tail gate vss vss sky130_fd_pr__nfet_01v8 w={4*base} l=0.5 nf={base} ad={4*base*0.29} as={4*base*0.29} pd={2*4*base+0.58*base} ps={2*4*base+0.58*base}

* ------------------------------------------------------------------------------
* Binary units
* ------------------------------------------------------------------------------
xu0   u0 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu1a  u1 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu1b  u1 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2a  u2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2b  u2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2c  u2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2d  u2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3a  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3b  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3c  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3d  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3e  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3f  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3g  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3h  u3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------------
* drain-side switches sized for under 15 mV drop at their bit current, so the
* units keep their saturation margin on a 0.25 V tail
xs0   tail d0 u0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1   tail d1 u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2   tail d2 u2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3   tail d3 u3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends tap_dac
