* ------------------------------------------------------------------------------
* tap_array.spice    eight tap slices with their DACs and the bias
* ------------------------------------------------------------------------------
* Tap k joins node k of both lines. The MIM share of each node is the 85 fF
* section capacitance less the tap's ports and wiring; the far-end slice holds
* half-section values. DAC bases rise from 14 to 25 units toward tap 7 to offset
* the line loss of the longer paths, so that every tap trims near code 8 at the
* five corners when tap 7 sets the level.

.subckt tap_array fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ zq0 zq1 zq2 zq3 zq4 nb vgp vcas bgood vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias vdd vss nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
xtap0  fp0 fn0 rp0 rn0 tail0 en0 vgp vcas vdd vss tap cf=9.25 cr=13.4 skew=2.8
xdac0  vdd vss nb tail0 d0 d1 d2 d3 tap_dac base=14
xtap1  fp1 fn1 rp1 rn1 tail1 en1 vgp vcas vdd vss tap cf=39.9 cr=55.65 skew=2.6
xdac1  vdd vss nb tail1 d4 d5 d6 d7 tap_dac base=15
xtap2  fp2 fn2 rp2 rn2 tail2 en2 vgp vcas vdd vss tap cf=39.85 cr=55.65 skew=2.6
xdac2  vdd vss nb tail2 d8 d9 d10 d11 tap_dac base=16
xtap3  fp3 fn3 rp3 rn3 tail3 en3 vgp vcas vdd vss tap cf=39.75 cr=55.65 skew=2.6
xdac3  vdd vss nb tail3 d12 d13 d14 d15 tap_dac base=17
xtap4  fp4 fn4 rp4 rn4 tail4 en4 vgp vcas vdd vss tap cf=39.55 cr=55.65 skew=2.6
xdac4  vdd vss nb tail4 d16 d17 d18 d19 tap_dac base=19
xtap5  fp5 fn5 rp5 rn5 tail5 en5 vgp vcas vdd vss tap cf=39.5 cr=55.65 skew=2.6
xdac5  vdd vss nb tail5 d20 d21 d22 d23 tap_dac base=20
xtap6  fp6 fn6 rp6 rn6 tail6 en6 vgp vcas vdd vss tap cf=39.4 cr=55.65 skew=2.6
xdac6  vdd vss nb tail6 d24 d25 d26 d27 tap_dac base=22
xtap7  fp7 fn7 rp7 rn7 tail7 en7 vgp vcas vdd vss tap cf=9.25 cr=13.4 skew=2.8
xdac7  vdd vss nb tail7 d28 d29 d30 d31 tap_dac base=25

.ends tap_array
