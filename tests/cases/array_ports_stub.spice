* ------------------------------------------------------------------------------
* array_ports_stub.spice    tap_array stand-in with known port capacitance
* ------------------------------------------------------------------------------
* Every line port holds 30 fF. Three ports change with their tap's enable:
* rp2 gains change_a and fn5 gains change_b while their tap is on, and fp3
* holds change_c only while tap 3 is off.

.subckt tap_array fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ zq0 zq1 zq2 zq3 zq4 nb vgp vcas bgood vdd vss

cfp0  fp0  vss 30f
cfp1  fp1  vss 30f
cfp2  fp2  vss 30f
cfp3  fp3  vss 30f
cfp4  fp4  vss 30f
cfp5  fp5  vss 30f
cfp6  fp6  vss 30f
cfp7  fp7  vss 30f
cfn0  fn0  vss 30f
cfn1  fn1  vss 30f
cfn2  fn2  vss 30f
cfn3  fn3  vss 30f
cfn4  fn4  vss 30f
cfn5  fn5  vss 30f
cfn6  fn6  vss 30f
cfn7  fn7  vss 30f
crp0  rp0  vss 30f
crp1  rp1  vss 30f
crp2  rp2  vss 30f
crp3  rp3  vss 30f
crp4  rp4  vss 30f
crp5  rp5  vss 30f
crp6  rp6  vss 30f
crp7  rp7  vss 30f
crn0  rn0  vss 30f
crn1  rn1  vss 30f
crn2  rn2  vss 30f
crn3  rn3  vss 30f
crn4  rn4  vss 30f
crn5  rn5  vss 30f
crn6  rn6  vss 30f
crn7  rn7  vss 30f

* each extra capacitor sees its port's own voltage at its far end while off
ca    rp2 xa  {change_a}
ba    xa  vss v = v(rp2, vss)*(1 - u(v(en2, vss) - 0.9))
cb    fn5 xb  {change_b}
bb    xb  vss v = v(fn5, vss)*(1 - u(v(en5, vss) - 0.9))
cc    fp3 xc  {change_c}
bc    xc  vss v = v(fp3, vss)*u(v(en3, vss) - 0.9)

rnb   nb    vss 10k
rvgp  vgp   vss 10k
rvcas vcas  vss 10k
rbg   bgood vss 10k

.ends tap_array
