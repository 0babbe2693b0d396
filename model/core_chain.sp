model core chain: transfer of every tap at the model's trimmed codes
* ------------------------------------------------------------------------------
* core_chain.sp    chain transfer per tap at the model's trimmed codes
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The circuit lines match core_gain.sp.

.include @HEADER@
.include @NETLIST@
.include benches/board.spice
.include @CONTROLS@

* as in core_gain.sp, so that both decks reach the same operating point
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

* ------------------------------------------------------------------------------
* Repeat of one gain table point
* ------------------------------------------------------------------------------
* Tap 7 at its trimmed code with every other DAC at code 8, detector on, as in
* the first search. It must give the gain table's value, which shows that this
* run holds the same circuit and the same mismatch draw.
@CHECK_SETUP@
alter vdeten dc = $hi
alter ven7 dc = $hi
ac lin 1 4e9 4e9
let gain = db(v(out_p) - v(out_n)) + 3
echo check 7 @CHECK_CODE@ $&gain
alter ven7 dc = 0
alter vdeten dc = 0

* ------------------------------------------------------------------------------
* Transfer per tap
* ------------------------------------------------------------------------------
* every DAC at its trimmed code and the detector off, as after the trim
@TRIM_SETUP@
foreach k 0 1 2 3 4 5 6 7
  alter ven$k dc = $hi
  ac lin 41 3.8e9 4.2e9
  let h = v(out_p) - v(out_n)
  wrdata @DIR@/chain_{$k}.dat h
  destroy all
  alter ven$k dc = 0
end

echo core_chain finished
.endc

.end
