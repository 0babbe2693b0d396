model reference: comparator reference shift at each scale code
* ------------------------------------------------------------------------------
* reference.sp    detref - det per scale code, by operating points
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The detector sits as in detector.sp with no tone, and the
* reference pins carry the datasheet's 200 mV at a common mode of 1.0 V, as the
* trim bench applies them.

.include @HEADER@
.include @NETLIST@
* the bias is drawn inside the tap array, so its schematic feeds nb here
.include cells/bias.spice

.param ref_mv = 200

vdd    vdd     0  {vdd}
vhi    hi      0  {vdd}
vdeten det_en  0  {vdd}

* zq at the code that the corner's calibration run found
@CODES@

xbias  vdd 0 nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias

* ------------------------------------------------------------------------------
* Idle output stage and board loads
* ------------------------------------------------------------------------------
* the return line's near end holds the stage inputs at vdd
vrp    rp      vdd 0
vrn    rn      vdd 0
xout   rp rn out_p out_n nb vdd 0 out_stage
rlp    out_p   vdd 50
rln    out_n   vdd 50

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
* The trim comparator's gates draw no current, so it is left out of the
* operating points.
vrefn  ref_n   0  1.0
vrefp  ref_p   0  1.0
vsc0   sc0     0  0
vsc1   sc1     0  0
vsc2   sc2     0  0
vsc3   sc3     0  0
xdet   vdd 0 out_p out_n det_en nb det detref ref_p ref_n sc0 sc1 sc2 sc3 zq0 zq1 zq2 zq3 zq4 detector

.save v(det) v(detref)

.options klu

* supply and reference pins as control vectors
.csparam supply = {vdd}
.csparam ref_high = {1.0 + ref_mv / 2000}
.csparam ref_low = {1.0 - ref_mv / 2000}

.control
set num_threads=1
set hi = $&supply

* ------------------------------------------------------------------------------
* Zero reference
* ------------------------------------------------------------------------------
* Equal pins at scale code 6, as the offset bench holds them, so the
* detector's own offset in a mismatch sample is taken out here once.
alter vsc1 dc = $hi
alter vsc2 dc = $hi
op
let difference = v(detref) - v(det)
echo reference zero $&difference
destroy all

* ------------------------------------------------------------------------------
* Reference at each scale code
* ------------------------------------------------------------------------------
alter vrefp dc = $&ref_high
alter vrefn dc = $&ref_low
@POINTS@

echo reference finished
.endc

.end
