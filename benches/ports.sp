ports: admittance of every tap port, on and off, in the line
* ------------------------------------------------------------------------------
* ports.sp    tap port admittance in the line
* ------------------------------------------------------------------------------
* The core is wired out here, block by block as in the core netlist, so that
* every tap port can reach its line node through a zero-volt ammeter. Each
* port is driven in turn by an AC current into its line node, with its tap
* on and then with every tap off, and the admittance is port current over
* port voltage. DACs sit at mid code, calibration codes at 16. The slices
* repeat tap_array's node capacitors and DAC bases.

* ------------------------------------------------------------------------------
* Supply, board and codes
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
rsrc  rf_in 0 50
rlp   out_p vdd 50
rln   out_n vdd 50

ven0  en0  0 0
ven1  en1  0 0
ven2  en2  0 0
ven3  en3  0 0
ven4  en4  0 0
ven5  en5  0 0
ven6  en6  0 0
ven7  en7  0 0

* ------------------------------------------------------------------------------
* Core, wired out
* ------------------------------------------------------------------------------
xbalun rf_in fp0 fn0 nb vgp vdd 0 0 0 0 0 hi balun
xlfp  fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 line
xlfn  fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 line
xlrp  rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 line
xlrn  rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 line
xbias vdd 0 nb vgp vcas bgood 0 0 0 0 hi bias
xtap0  p_inp0 p_inn0 p_outp0 p_outn0 tail0 en0 vgp vcas vdd 0 tap cf=9.5 cr=31.5
xdac0  vdd 0 nb tail0 0 0 0 hi tap_dac base=18
va_inp0 fp0 p_inp0 0
va_inn0 fn0 p_inn0 0
va_outp0 rp0 p_outp0 0
va_outn0 rn0 p_outn0 0
xtap1  p_inp1 p_inn1 p_outp1 p_outn1 tail1 en1 vgp vcas vdd 0 tap cf=50 cr=72
xdac1  vdd 0 nb tail1 0 0 0 hi tap_dac base=19
va_inp1 fp1 p_inp1 0
va_inn1 fn1 p_inn1 0
va_outp1 rp1 p_outp1 0
va_outn1 rn1 p_outn1 0
xtap2  p_inp2 p_inn2 p_outp2 p_outn2 tail2 en2 vgp vcas vdd 0 tap cf=50 cr=72
xdac2  vdd 0 nb tail2 0 0 0 hi tap_dac base=20
va_inp2 fp2 p_inp2 0
va_inn2 fn2 p_inn2 0
va_outp2 rp2 p_outp2 0
va_outn2 rn2 p_outn2 0
xtap3  p_inp3 p_inn3 p_outp3 p_outn3 tail3 en3 vgp vcas vdd 0 tap cf=50 cr=72
xdac3  vdd 0 nb tail3 0 0 0 hi tap_dac base=21
va_inp3 fp3 p_inp3 0
va_inn3 fn3 p_inn3 0
va_outp3 rp3 p_outp3 0
va_outn3 rn3 p_outn3 0
xtap4  p_inp4 p_inn4 p_outp4 p_outn4 tail4 en4 vgp vcas vdd 0 tap cf=50 cr=72
xdac4  vdd 0 nb tail4 0 0 0 hi tap_dac base=22
va_inp4 fp4 p_inp4 0
va_inn4 fn4 p_inn4 0
va_outp4 rp4 p_outp4 0
va_outn4 rn4 p_outn4 0
xtap5  p_inp5 p_inn5 p_outp5 p_outn5 tail5 en5 vgp vcas vdd 0 tap cf=50 cr=72
xdac5  vdd 0 nb tail5 0 0 0 hi tap_dac base=23
va_inp5 fp5 p_inp5 0
va_inn5 fn5 p_inn5 0
va_outp5 rp5 p_outp5 0
va_outn5 rn5 p_outn5 0
xtap6  p_inp6 p_inn6 p_outp6 p_outn6 tail6 en6 vgp vcas vdd 0 tap cf=50 cr=72
xdac6  vdd 0 nb tail6 0 0 0 hi tap_dac base=24
va_inp6 fp6 p_inp6 0
va_inn6 fn6 p_inn6 0
va_outp6 rp6 p_outp6 0
va_outn6 rn6 p_outn6 0
xtap7  p_inp7 p_inn7 p_outp7 p_outn7 tail7 en7 vgp vcas vdd 0 tap cf=9.5 cr=31.5
xdac7  vdd 0 nb tail7 0 0 0 hi tap_dac base=25
va_inp7 fp7 p_inp7 0
va_inn7 fn7 p_inn7 0
va_outp7 rp7 p_outp7 0
va_outn7 rn7 p_outn7 0
xtffp fp7 vdd 0 0 0 0 0 hi term_far
xtffn fn7 vdd 0 0 0 0 0 hi term_far
xtfrp rp7 vdd 0 0 0 0 0 hi term_far
xtfrn rn7 vdd 0 0 0 0 0 hi term_far
xtnp  rp0 vdd 0 0 0 0 0 hi term_near
xtnn  rn0 vdd 0 0 0 0 0 hi term_near
xout  rp0 rn0 out_p out_n nb vgp vdd 0 out_stage

* ------------------------------------------------------------------------------
* Excitation
* ------------------------------------------------------------------------------
ix_inp0 0 fp0 dc 0 ac 0
ix_inn0 0 fn0 dc 0 ac 0
ix_outp0 0 rp0 dc 0 ac 0
ix_outn0 0 rn0 dc 0 ac 0
ix_inp1 0 fp1 dc 0 ac 0
ix_inn1 0 fn1 dc 0 ac 0
ix_outp1 0 rp1 dc 0 ac 0
ix_outn1 0 rn1 dc 0 ac 0
ix_inp2 0 fp2 dc 0 ac 0
ix_inn2 0 fn2 dc 0 ac 0
ix_outp2 0 rp2 dc 0 ac 0
ix_outn2 0 rn2 dc 0 ac 0
ix_inp3 0 fp3 dc 0 ac 0
ix_inn3 0 fn3 dc 0 ac 0
ix_outp3 0 rp3 dc 0 ac 0
ix_outn3 0 rn3 dc 0 ac 0
ix_inp4 0 fp4 dc 0 ac 0
ix_inn4 0 fn4 dc 0 ac 0
ix_outp4 0 rp4 dc 0 ac 0
ix_outn4 0 rn4 dc 0 ac 0
ix_inp5 0 fp5 dc 0 ac 0
ix_inn5 0 fn5 dc 0 ac 0
ix_outp5 0 rp5 dc 0 ac 0
ix_outn5 0 rn5 dc 0 ac 0
ix_inp6 0 fp6 dc 0 ac 0
ix_inn6 0 fn6 dc 0 ac 0
ix_outp6 0 rp6 dc 0 ac 0
ix_outn6 0 rn6 dc 0 ac 0
ix_inp7 0 fp7 dc 0 ac 0
ix_inn7 0 fn7 dc 0 ac 0
ix_outp7 0 rp7 dc 0 ac 0
ix_outn7 0 rn7 dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set hi = $&supply

foreach k 0 1 2 3 4 5 6 7
  alter ven{$k} dc = $hi
  foreach port inp inn outp outn
    alter ix_{$port}{$k} ac = 1
    ac lin 41 3e9 5e9
    let y = i(va_{$port}{$k})/v(p_{$port}{$k})
    wrdata port_{$k}_{$port}_on.dat y
    alter ix_{$port}{$k} ac = 0
  end
  alter ven{$k} dc = 0
  foreach port inp inn outp outn
    alter ix_{$port}{$k} ac = 1
    ac lin 41 3e9 5e9
    let y = i(va_{$port}{$k})/v(p_{$port}{$k})
    wrdata port_{$k}_{$port}_off.dat y
    alter ix_{$port}{$k} ac = 0
  end
end
.endc

.end
