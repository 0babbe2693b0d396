model core gain: tap gain table and line node transfers
* ------------------------------------------------------------------------------
* core_gain.sp    tap gains per DAC code and line node transfers
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The circuit lines match core_chain.sp, so that a mismatch
* sample draws the same devices in both decks.

.include @HEADER@
.include @NETLIST@
.include benches/board.spice
.include @CONTROLS@

* KLU, and gmin stepping in factors of 100 from the start. Sparse factors each
* point about 1.4 times slower. Plain Newton ahead of the stepping fails on
* most points at the hot corners and at fast_cold, and the deck took 14, 13,
* 38, 67 and 44 s at tt, slow_cold, slow_hot, fast_cold and fast_hot with it
* against 18, 16, 20, 48 and 26 s without, with the same gain table.
.options klu gminfactor=100 noopiter

* Save only the nets that the control block reads. A full AC plot of the core
* costs more than its analysis.
.save v(vdd) v(out_p) v(out_n)
+ v(xcore.fp0) v(xcore.fp1) v(xcore.fp2) v(xcore.fp3) v(xcore.fp4) v(xcore.fp5) v(xcore.fp6) v(xcore.fp7)
+ v(xcore.fn0) v(xcore.fn1) v(xcore.fn2) v(xcore.fn3) v(xcore.fn4) v(xcore.fn5) v(xcore.fn6) v(xcore.fn7)
+ v(xcore.rp0) v(xcore.rp1) v(xcore.rp2) v(xcore.rp3) v(xcore.rp4) v(xcore.rp5) v(xcore.rp6) v(xcore.rp7)
+ v(xcore.rn0) v(xcore.rn1) v(xcore.rn2) v(xcore.rn3) v(xcore.rn4) v(xcore.rn5) v(xcore.rn6) v(xcore.rn7)

vdd   vdd   0 {vdd}
vsrc  src   0 dc 0 ac 1

* the supply as a control vector, so that no operating point is spent on it
.csparam supply = {vdd}

.control
set num_threads=1
set hi = $&supply

* every DAC at its reset code, as the controller leaves the taps not yet trimmed
foreach k 0 1 2 3 4 5 6 7
  let idx = 4*$k + 3
  alter vd$&idx dc = $hi
end

* ------------------------------------------------------------------------------
* Line nodes
* ------------------------------------------------------------------------------
* tap 7 drives the return line from its far end, with the detector off as after
* the trim
alter ven7 dc = $hi
ac lin 41 3.8e9 4.2e9
let f0 = v(xcore.fp0) - v(xcore.fn0)
let f1 = v(xcore.fp1) - v(xcore.fn1)
let f2 = v(xcore.fp2) - v(xcore.fn2)
let f3 = v(xcore.fp3) - v(xcore.fn3)
let f4 = v(xcore.fp4) - v(xcore.fn4)
let f5 = v(xcore.fp5) - v(xcore.fn5)
let f6 = v(xcore.fp6) - v(xcore.fn6)
let f7 = v(xcore.fp7) - v(xcore.fn7)
let r0 = v(xcore.rp0) - v(xcore.rn0)
let r1 = v(xcore.rp1) - v(xcore.rn1)
let r2 = v(xcore.rp2) - v(xcore.rn2)
let r3 = v(xcore.rp3) - v(xcore.rn3)
let r4 = v(xcore.rp4) - v(xcore.rn4)
let r5 = v(xcore.rp5) - v(xcore.rn5)
let r6 = v(xcore.rp6) - v(xcore.rn6)
let r7 = v(xcore.rp7) - v(xcore.rn7)
let out = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata @DIR@/line_nodes.dat f0 f1 f2 f3 f4 f5 f6 f7 r0 r1 r2 r3 r4 r5 r6 r7 out
alter ven7 dc = 0

* ------------------------------------------------------------------------------
* Gain table
* ------------------------------------------------------------------------------
* detector on, as during the trim
alter vdeten dc = $hi
foreach k 0 1 2 3 4 5 6 7
  alter ven$k dc = $hi
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach i 0 1 2 3
      let idx = 4*$k + $i
      let bit = floor($code/2^$i) % 2
      alter vd$&idx dc = bit*$hi
    end
    ac lin 1 4e9 4e9
    let gain = db(v(out_p) - v(out_n)) + 3
    echo gain $k $code $&gain
    destroy all
  end
  foreach i 0 1 2 3
    let idx = 4*$k + $i
    let bit = floor(8/2^$i) % 2
    alter vd$&idx dc = bit*$hi
  end
  alter ven$k dc = 0
end

echo core_gain finished
.endc

.end
