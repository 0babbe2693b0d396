model noise: detector and replica noise at the trim comparator input
* ------------------------------------------------------------------------------
* noise.sp    noise of det - detref, no tone, reference applied
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The detector sits as in reference.sp, with the datasheet's
* 200 mV on the reference pins at the nominal scale code. In a search the
* comparator trips where the tone has lifted det to the level that the
* reference gives detref, so the reference path carries its trim current here.
* ngspice has no periodic noise analysis, so the tone itself is left out.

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
* The trim comparator's gates draw no current, and its noise comes from
* comparator_noise.sp, so it is left out here. vrefp only names the input
* of the noise analysis, whose output noise alone is read.
vrefn  ref_n   0  {1.0 - ref_mv / 2000}
vrefp  ref_p   0  dc {1.0 + ref_mv / 2000} ac 1
vsc0   sc0     0  0
vsc1   sc1     hi 0
vsc2   sc2     hi 0
vsc3   sc3     0  0
xdet   vdd 0 out_p out_n det_en nb det detref ref_p ref_n sc0 sc1 sc2 sc3 zq0 zq1 zq2 zq3 zq4 detector

* KLU gives wrong .noise results in ngspice, so the deck keeps Sparse

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Comparator common mode
* ------------------------------------------------------------------------------
op
let level = 1000 * v(detref)
echo noise detref_mv $&level
destroy all

* ------------------------------------------------------------------------------
* Output noise of det - detref
* ------------------------------------------------------------------------------
noise v(det, detref) vrefp dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata @DIR@/noise.dat noise1.onoise_spectrum

echo noise finished
.endc

.end
