node_cap: line node capacitance of the drawn array at 4 GHz
* ------------------------------------------------------------------------------
* node_cap.sp    line node capacitance of the extracted array
* ------------------------------------------------------------------------------
* tools/node_cap.py fills in the fields between at signs. The array runs from
* its own bias with the DACs at mid code (8) and zq at 16, and every line port
* is terminated in 50 ohm to vdd, the two line halves that meet at a node. The
* two sides of one node are driven in antiphase, as the line carries its
* signal, with the node's tap on and then with every tap off. The node
* capacitance is Im(I/V)/(2 pi f) at 4 GHz on each side.

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vhi   hi  0 {vdd}
ven0  en0 0 0
ven1  en1 0 0
ven2  en2 0 0
ven3  en3 0 0
ven4  en4 0 0
ven5  en5 0 0
ven6  en6 0 0
ven7  en7 0 0

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xarray fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ 0 0 0 hi 0 0 0 hi 0 0 0 hi 0 0 0 hi 0 0 0 hi 0 0 0 hi 0 0 0 hi 0 0 0 hi
+ 0 0 0 0 hi nb vgp vcas bgood vdd 0 tap_array

* ------------------------------------------------------------------------------
* Line terminations, ammeters and excitation
* ------------------------------------------------------------------------------
rt_fp0 l_fp0 vdd 50
va_fp0 l_fp0 fp0 0
ix_fp0 0 l_fp0 dc 0 ac 0
rt_fn0 l_fn0 vdd 50
va_fn0 l_fn0 fn0 0
ix_fn0 0 l_fn0 dc 0 ac 0
rt_rp0 l_rp0 vdd 50
va_rp0 l_rp0 rp0 0
ix_rp0 0 l_rp0 dc 0 ac 0
rt_rn0 l_rn0 vdd 50
va_rn0 l_rn0 rn0 0
ix_rn0 0 l_rn0 dc 0 ac 0
rt_fp1 l_fp1 vdd 50
va_fp1 l_fp1 fp1 0
ix_fp1 0 l_fp1 dc 0 ac 0
rt_fn1 l_fn1 vdd 50
va_fn1 l_fn1 fn1 0
ix_fn1 0 l_fn1 dc 0 ac 0
rt_rp1 l_rp1 vdd 50
va_rp1 l_rp1 rp1 0
ix_rp1 0 l_rp1 dc 0 ac 0
rt_rn1 l_rn1 vdd 50
va_rn1 l_rn1 rn1 0
ix_rn1 0 l_rn1 dc 0 ac 0
rt_fp2 l_fp2 vdd 50
va_fp2 l_fp2 fp2 0
ix_fp2 0 l_fp2 dc 0 ac 0
rt_fn2 l_fn2 vdd 50
va_fn2 l_fn2 fn2 0
ix_fn2 0 l_fn2 dc 0 ac 0
rt_rp2 l_rp2 vdd 50
va_rp2 l_rp2 rp2 0
ix_rp2 0 l_rp2 dc 0 ac 0
rt_rn2 l_rn2 vdd 50
va_rn2 l_rn2 rn2 0
ix_rn2 0 l_rn2 dc 0 ac 0
rt_fp3 l_fp3 vdd 50
va_fp3 l_fp3 fp3 0
ix_fp3 0 l_fp3 dc 0 ac 0
rt_fn3 l_fn3 vdd 50
va_fn3 l_fn3 fn3 0
ix_fn3 0 l_fn3 dc 0 ac 0
rt_rp3 l_rp3 vdd 50
va_rp3 l_rp3 rp3 0
ix_rp3 0 l_rp3 dc 0 ac 0
rt_rn3 l_rn3 vdd 50
va_rn3 l_rn3 rn3 0
ix_rn3 0 l_rn3 dc 0 ac 0
rt_fp4 l_fp4 vdd 50
va_fp4 l_fp4 fp4 0
ix_fp4 0 l_fp4 dc 0 ac 0
rt_fn4 l_fn4 vdd 50
va_fn4 l_fn4 fn4 0
ix_fn4 0 l_fn4 dc 0 ac 0
rt_rp4 l_rp4 vdd 50
va_rp4 l_rp4 rp4 0
ix_rp4 0 l_rp4 dc 0 ac 0
rt_rn4 l_rn4 vdd 50
va_rn4 l_rn4 rn4 0
ix_rn4 0 l_rn4 dc 0 ac 0
rt_fp5 l_fp5 vdd 50
va_fp5 l_fp5 fp5 0
ix_fp5 0 l_fp5 dc 0 ac 0
rt_fn5 l_fn5 vdd 50
va_fn5 l_fn5 fn5 0
ix_fn5 0 l_fn5 dc 0 ac 0
rt_rp5 l_rp5 vdd 50
va_rp5 l_rp5 rp5 0
ix_rp5 0 l_rp5 dc 0 ac 0
rt_rn5 l_rn5 vdd 50
va_rn5 l_rn5 rn5 0
ix_rn5 0 l_rn5 dc 0 ac 0
rt_fp6 l_fp6 vdd 50
va_fp6 l_fp6 fp6 0
ix_fp6 0 l_fp6 dc 0 ac 0
rt_fn6 l_fn6 vdd 50
va_fn6 l_fn6 fn6 0
ix_fn6 0 l_fn6 dc 0 ac 0
rt_rp6 l_rp6 vdd 50
va_rp6 l_rp6 rp6 0
ix_rp6 0 l_rp6 dc 0 ac 0
rt_rn6 l_rn6 vdd 50
va_rn6 l_rn6 rn6 0
ix_rn6 0 l_rn6 dc 0 ac 0
rt_fp7 l_fp7 vdd 50
va_fp7 l_fp7 fp7 0
ix_fp7 0 l_fp7 dc 0 ac 0
rt_fn7 l_fn7 vdd 50
va_fn7 l_fn7 fn7 0
ix_fn7 0 l_fn7 dc 0 ac 0
rt_rp7 l_rp7 vdd 50
va_rp7 l_rp7 rp7 0
ix_rp7 0 l_rp7 dc 0 ac 0
rt_rn7 l_rn7 vdd 50
va_rn7 l_rn7 rn7 0
ix_rn7 0 l_rn7 dc 0 ac 0

* ------------------------------------------------------------------------------
* Saved vectors
* ------------------------------------------------------------------------------
.save v(vdd)
+ v(fp0) i(va_fp0) v(fn0) i(va_fn0) v(rp0) i(va_rp0) v(rn0) i(va_rn0)
+ v(fp1) i(va_fp1) v(fn1) i(va_fn1) v(rp1) i(va_rp1) v(rn1) i(va_rn1)
+ v(fp2) i(va_fp2) v(fn2) i(va_fn2) v(rp2) i(va_rp2) v(rn2) i(va_rn2)
+ v(fp3) i(va_fp3) v(fn3) i(va_fn3) v(rp3) i(va_rp3) v(rn3) i(va_rn3)
+ v(fp4) i(va_fp4) v(fn4) i(va_fn4) v(rp4) i(va_rp4) v(rn4) i(va_rn4)
+ v(fp5) i(va_fp5) v(fn5) i(va_fn5) v(rp5) i(va_rp5) v(rn5) i(va_rn5)
+ v(fp6) i(va_fp6) v(fn6) i(va_fn6) v(rp6) i(va_rp6) v(rn6) i(va_rn6)
+ v(fp7) i(va_fp7) v(fn7) i(va_fn7) v(rp7) i(va_rp7) v(rn7) i(va_rn7)

.control
set num_threads=1
op
let supply = v(vdd)
set hi = $&supply

* Each analysis makes a plot of its own, so values pass between them as text.
foreach k 0 1 2 3 4 5 6 7
  foreach line f r
    foreach state 1 0
      let level = $state*$hi
      alter ven{$k} dc = $&level
      alter ix_{$line}p{$k} ac = 1
      alter ix_{$line}n{$k} ac = -1
      ac lin 1 4e9 4e9
      let cp = imag(i(va_{$line}p{$k})/v({$line}p{$k}))/(2*pi*4e9)*1e15
      let cn = imag(i(va_{$line}n{$k})/v({$line}n{$k}))/(2*pi*4e9)*1e15
      echo "node $k $line $state $&cp $&cn"
      alter ix_{$line}p{$k} ac = 0
      alter ix_{$line}n{$k} ac = 0
      alter ven{$k} dc = 0
      destroy all
    end
  end
end
echo "node_cap finished"
.endc

.end
