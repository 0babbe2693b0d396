model tone gain: the chain's gain under the bench tone
* ------------------------------------------------------------------------------
* tone_gain.sp    tap 7 at the scale search's code, small signal and under the tone
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The circuit lines match core_gain.sp, so that a mismatch
* sample draws the same devices in both decks. The deck prints tap 7's
* small-signal gain, which must match the gain table, and writes the output
* under the bench tone from the operating point on.

.include @HEADER@
.include @NETLIST@
.include benches/board.spice
.include @CONTROLS@

* as in core_gain.sp
.options klu gminfactor=100 noopiter

.save v(out_p) v(out_n)

vdd   vdd   0 {vdd}
vsrc  src   0 dc 0 ac 1 sin(0 @TONE@ 4e9 0)

* the supply as a control vector, so that no operating point is spent on it
.csparam supply = {vdd}

.control
set num_threads=1
set hi = $&supply

* tap 7 on at the code that the controller holds during the scale search, with
* the detector on
alter vdeten dc = $hi
alter ven7 dc = $hi
@TAP_SETUP@

ac lin 1 4e9 4e9
let gain = db(v(out_p) - v(out_n)) + 3
echo small_signal 7 @CODE@ $&gain
destroy all

* 10 ps, as in detector.sp; the output settles within a few ns of the tone's
* start, as a 110 ns run at tt showed (0.004 dB between 10 and 50 ns)
tran 10p @STOP@ 0 10p
let vod = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata @DIR@/tone_gain.dat vod

echo tone_gain finished
.endc

.end
