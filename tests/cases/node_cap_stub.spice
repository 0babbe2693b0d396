* ------------------------------------------------------------------------------
* node_cap_stub.spice    tap_array stand-in with known node capacitance
* ------------------------------------------------------------------------------
* Each forward side holds 80 fF to ground and 2.5 fF to its other side, so
* 85 fF per side in antiphase. Return sides hold 76 and 78 fF with 2 fF
* between them, 80 and 82 fF in antiphase, and rp3 gains 1.5 fF while tap 3
* is on.

.subckt tap_array fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ zq0 zq1 zq2 zq3 zq4 nb vgp vcas bgood vdd vss

cfp0  fp0  vss 80f
cfn0  fn0  vss 80f
cff0  fp0  fn0  2.5f
crp0  rp0  vss 76f
crn0  rn0  vss 78f
crr0  rp0  rn0  2f
cfp1  fp1  vss 80f
cfn1  fn1  vss 80f
cff1  fp1  fn1  2.5f
crp1  rp1  vss 76f
crn1  rn1  vss 78f
crr1  rp1  rn1  2f
cfp2  fp2  vss 80f
cfn2  fn2  vss 80f
cff2  fp2  fn2  2.5f
crp2  rp2  vss 76f
crn2  rn2  vss 78f
crr2  rp2  rn2  2f
cfp3  fp3  vss 80f
cfn3  fn3  vss 80f
cff3  fp3  fn3  2.5f
crp3  rp3  vss 76f
crn3  rn3  vss 78f
crr3  rp3  rn3  2f
cfp4  fp4  vss 80f
cfn4  fn4  vss 80f
cff4  fp4  fn4  2.5f
crp4  rp4  vss 76f
crn4  rn4  vss 78f
crr4  rp4  rn4  2f
cfp5  fp5  vss 80f
cfn5  fn5  vss 80f
cff5  fp5  fn5  2.5f
crp5  rp5  vss 76f
crn5  rn5  vss 78f
crr5  rp5  rn5  2f
cfp6  fp6  vss 80f
cfn6  fn6  vss 80f
cff6  fp6  fn6  2.5f
crp6  rp6  vss 76f
crn6  rn6  vss 78f
crr6  rp6  rn6  2f
cfp7  fp7  vss 80f
cfn7  fn7  vss 80f
cff7  fp7  fn7  2.5f
crp7  rp7  vss 76f
crn7  rn7  vss 78f
crr7  rp7  rn7  2f

* the extra capacitor sees its port's own voltage at its far end while off
ca    rp3 xa  1.5f
ba    xa  vss v = v(rp3, vss)*(1 - u(v(en3, vss) - 0.9))

rnb   nb    vss 10k
rvgp  vgp   vss 10k
rvcas vcas  vss 10k
rbg   bgood vss 10k

.ends tap_array
