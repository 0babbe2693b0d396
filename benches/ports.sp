ports: admittance of every tap port, on and off, in the line
* ------------------------------------------------------------------------------
* ports.sp    tap port admittance in the line
* ------------------------------------------------------------------------------
* The core is wired out here, block by block as in the core netlist, so that
* every port of the tap array can reach its line node through a zero-volt
* ammeter. Each port is driven in turn by an AC current into its line node,
* with its tap on and then with every tap off, and the admittance is port
* current over port voltage. Every DAC runs at codes 1, 8 and 14 in turn,
* calibration codes at their typical values.

* ------------------------------------------------------------------------------
* Supply, board and codes
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
rsrc  rf_in 0 50
rlp   out_p vdd 50
rln   out_n vdd 50

vc0   c0   0 0
vc1   c1   0 0
vc2   c2   0 0
vc3   c3   0 0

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
xbalun rf_in fp0 fn0 nb vdd 0 0 hi hi hi 0 balun
xlfp  fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 line
xlfn  fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 line
xlrp  rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 line
xlrn  rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 line
xarray p_inp0 p_inp1 p_inp2 p_inp3 p_inp4 p_inp5 p_inp6 p_inp7 p_inn0 p_inn1 p_inn2 p_inn3 p_inn4 p_inn5 p_inn6 p_inn7
+ p_outp0 p_outp1 p_outp2 p_outp3 p_outp4 p_outp5 p_outp6 p_outp7 p_outn0 p_outn1 p_outn2 p_outn3 p_outn4 p_outn5 p_outn6 p_outn7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ c0 c1 c2 c3 c0 c1 c2 c3 c0 c1 c2 c3 c0 c1 c2 c3 c0 c1 c2 c3 c0 c1 c2 c3 c0 c1 c2 c3 c0 c1 c2 c3
+ 0 hi hi hi 0 nb vgp vcas bgood vdd 0 tap_array
va_inp0 fp0 p_inp0 0
va_inn0 fn0 p_inn0 0
va_outp0 rp0 p_outp0 0
va_outn0 rn0 p_outn0 0
va_inp1 fp1 p_inp1 0
va_inn1 fn1 p_inn1 0
va_outp1 rp1 p_outp1 0
va_outn1 rn1 p_outn1 0
va_inp2 fp2 p_inp2 0
va_inn2 fn2 p_inn2 0
va_outp2 rp2 p_outp2 0
va_outn2 rn2 p_outn2 0
va_inp3 fp3 p_inp3 0
va_inn3 fn3 p_inn3 0
va_outp3 rp3 p_outp3 0
va_outn3 rn3 p_outn3 0
va_inp4 fp4 p_inp4 0
va_inn4 fn4 p_inn4 0
va_outp4 rp4 p_outp4 0
va_outn4 rn4 p_outn4 0
va_inp5 fp5 p_inp5 0
va_inn5 fn5 p_inn5 0
va_outp5 rp5 p_outp5 0
va_outn5 rn5 p_outn5 0
va_inp6 fp6 p_inp6 0
va_inn6 fn6 p_inn6 0
va_outp6 rp6 p_outp6 0
va_outn6 rn6 p_outn6 0
va_inp7 fp7 p_inp7 0
va_inn7 fn7 p_inn7 0
va_outp7 rp7 p_outp7 0
va_outn7 rn7 p_outn7 0
xtffp fp7 vdd 0 0 hi hi hi 0 term_far_strap
xtffn fn7 vdd 0 0 hi hi hi 0 term_far_strap
xtfrp rp7 vdd 0 0 hi hi hi 0 term_far
xtfrn rn7 vdd 0 0 hi hi hi 0 term_far
xtnp  rp0 vdd 0 0 hi hi hi 0 term_near
xtnn  rn0 vdd 0 0 hi hi hi 0 term_near
xout  rp0 rn0 out_p out_n nb vdd 0 out_stage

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

* Each sweep's plot is dropped once written, because 192 sweeps of every node
* fill the memory.
foreach code 1 8 14
  foreach i 0 1 2 3
    let bit = floor($code/2^$i) % 2
    alter vc$i dc = bit*$hi
  end
  foreach k 0 1 2 3 4 5 6 7
    alter ven{$k} dc = $hi
    foreach port inp inn outp outn
      alter ix_{$port}{$k} ac = 1
      ac lin 41 3e9 5e9
      let y = i(va_{$port}{$k})/v(p_{$port}{$k})
      wrdata port_{$k}_{$port}_on_{$code}.dat y
      destroy all
      alter ix_{$port}{$k} ac = 0
    end
    alter ven{$k} dc = 0
    foreach port inp inn outp outn
      alter ix_{$port}{$k} ac = 1
      ac lin 41 3e9 5e9
      let y = i(va_{$port}{$k})/v(p_{$port}{$k})
      wrdata port_{$k}_{$port}_off_{$code}.dat y
      destroy all
      alter ix_{$port}{$k} ac = 0
    end
  end
end
.endc

.end
