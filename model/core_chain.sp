model core chain: transfer of every tap at the model's trimmed codes
* ------------------------------------------------------------------------------
* core_chain.sp    chain transfer per tap at the model's trimmed codes
* ------------------------------------------------------------------------------
* run_model.py fills in the @NAME@ fields and runs the deck from the project
* root. The circuit lines match core_gain.sp.

.include @HEADER@
.include @NETLIST@
.include benches/board.spice
.include benches/controls.spice

* Go straight to gmin stepping. With det_en high, plain Newton uses up its 100
* iterations at every operating point before it falls back to the same steps.
.options noopiter

vdd   vdd   0 {vdd}
vsrc  src   0 dc 0 ac 1

.control
set num_threads=1
op
let supply = v(vdd)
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
  alter ven$k dc = 0
end

echo core_chain finished
.endc

.end
