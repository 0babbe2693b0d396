* ------------------------------------------------------------------------------
* tap_dac.spice    4-bit binary tail current DAC
* ------------------------------------------------------------------------------
* Tail current is base*50 uA plus code*50 uA. The base is one wide device,
* graded by tap through the parameter base; the fifteen LSB units are separate
* instances so that each draws its own mismatch.

.subckt tap_dac vdd vss nb tail d0 d1 d2 d3 base=15

* ------------------------------------------------------------------------------
* Base current
* ------------------------------------------------------------------------------
* same unit geometry as the bias reference, widened by the grading factor
xmb   tail nb vss vss sky130_fd_pr__nfet_01v8 w={4*base} l=0.5 nf={base} ad={4*base*0.29} as={4*base*0.29} pd={2*4*base+0.58*base} ps={2*4*base+0.58*base}

* ------------------------------------------------------------------------------
* Binary units
* ------------------------------------------------------------------------------
xu0   u0 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu1a  u1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu1b  u1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2a  u2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2b  u2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2c  u2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2d  u2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3a  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3b  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3c  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3d  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3e  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3f  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3g  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3h  u3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
