model tap delay: transconductance delay of each tap slice per DAC code
* ------------------------------------------------------------------------------
* tap_delay.sp    own delay of every tap slice per DAC code
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. Ideal sources drive the forward nodes and hold the return nodes
* at vdd, so the node capacitance drops out and the transfer from forward
* voltage to return current is the tap's own. Every node has its own source,
* which lets all eight taps run at once.

.include @HEADER@
.include @NETLIST@
.include cells/tap_array.spice

vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
ven   en    0 {vdd}

* zq at the code that the corner's calibration run found
@CODES@

* one code for all eight DACs
vd0   d0    0  0
vd1   d1    0  0
vd2   d2    0  0
vd3   d3    0  0

* ------------------------------------------------------------------------------
* Forward drive
* ------------------------------------------------------------------------------
vfp0  fp0   vdd dc 0 ac 0.5
vfn0  fn0   vdd dc 0 ac -0.5
vfp1  fp1   vdd dc 0 ac 0.5
vfn1  fn1   vdd dc 0 ac -0.5
vfp2  fp2   vdd dc 0 ac 0.5
vfn2  fn2   vdd dc 0 ac -0.5
vfp3  fp3   vdd dc 0 ac 0.5
vfn3  fn3   vdd dc 0 ac -0.5
vfp4  fp4   vdd dc 0 ac 0.5
vfn4  fn4   vdd dc 0 ac -0.5
vfp5  fp5   vdd dc 0 ac 0.5
vfn5  fn5   vdd dc 0 ac -0.5
vfp6  fp6   vdd dc 0 ac 0.5
vfn6  fn6   vdd dc 0 ac -0.5
vfp7  fp7   vdd dc 0 ac 0.5
vfn7  fn7   vdd dc 0 ac -0.5

* ------------------------------------------------------------------------------
* Return sense
* ------------------------------------------------------------------------------
vrp0  vdd   rp0 0
vrn0  vdd   rn0 0
vrp1  vdd   rp1 0
vrn1  vdd   rn1 0
vrp2  vdd   rp2 0
vrn2  vdd   rn2 0
vrp3  vdd   rp3 0
vrn3  vdd   rn3 0
vrp4  vdd   rp4 0
vrn4  vdd   rn4 0
vrp5  vdd   rp5 0
vrn5  vdd   rn5 0
vrp6  vdd   rp6 0
vrn6  vdd   rn6 0
vrp7  vdd   rp7 0
vrn7  vdd   rn7 0

xarray fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en en en en en en en en
+ d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3 d0 d1 d2 d3
+ zq0 zq1 zq2 zq3 zq4 nb vgp vcas bgood vdd 0 tap_array

.save v(vdd)
+ i(vrp0) i(vrp1) i(vrp2) i(vrp3) i(vrp4) i(vrp5) i(vrp6) i(vrp7)
+ i(vrn0) i(vrn1) i(vrn2) i(vrn3) i(vrn4) i(vrn5) i(vrn6) i(vrn7)

* the supply as a control vector, so that no operating point is spent on it
.csparam supply = {vdd}

.control
set num_threads=1
set hi = $&supply
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach i 0 1 2 3
    let bit = floor($code/2^$i) % 2
    alter vd$i dc = bit*$hi
  end
  ac lin 41 3.8e9 4.2e9
  let y0 = i(vrp0) - i(vrn0)
  let y1 = i(vrp1) - i(vrn1)
  let y2 = i(vrp2) - i(vrn2)
  let y3 = i(vrp3) - i(vrn3)
  let y4 = i(vrp4) - i(vrn4)
  let y5 = i(vrp5) - i(vrn5)
  let y6 = i(vrp6) - i(vrn6)
  let y7 = i(vrp7) - i(vrn7)
  wrdata @DIR@/tap_delay_{$code}.dat y0 y1 y2 y3 y4 y5 y6 y7
end

echo tap_delay finished
.endc

.end
