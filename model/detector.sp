model detector: detector output against output amplitude at 4 GHz
* ------------------------------------------------------------------------------
* detector.sp    detector transfer in its core surroundings
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The tone steps up at whole carrier periods, so that each step
* adds in phase to the tone already running.

.include @HEADER@
.include @NETLIST@
* the bias is drawn inside the tap array, so its schematic feeds nb here
.include cells/bias.spice

vdd    vdd     0  {vdd}
vhi    hi      0  {vdd}
vdeten det_en  0  {vdd}

* zq at the code that the corner's calibration run found
@CODES@

xbias  vdd 0 nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias

* ------------------------------------------------------------------------------
* Output stage and board loads
* ------------------------------------------------------------------------------
* the return line's near end sits at vdd through term_near
@DRIVE@
xout   rp rn out_p out_n nb vdd 0 out_stage
rlp    out_p   vdd 50
rln    out_n   vdd 50

* ------------------------------------------------------------------------------
* Detector and trim comparator
* ------------------------------------------------------------------------------
* Equal reference pins leave detref at the detector's quiet level, so the
* deck reads the detector's own conversion. The scale sits at its nominal code.
vrefn  ref_n   0  1.0
vrefp  ref_p   0  1.0
vsc0   sc0     0  0
vsc1   sc1     hi 0
vsc2   sc2     hi 0
vsc3   sc3     0  0
xdet   vdd 0 out_p out_n det_en nb det detref ref_p ref_n sc0 sc1 sc2 sc3 zq0 zq1 zq2 zq3 zq4 detector

* The strobe window stays open, so the comparator fires as in a tap search,
* once a cycle about 1.4 ns after each falling clk edge (19.5 ns + k 20 ns).
vclk   clk_src 0  pulse(0 {vdd} 8n 100p 100p 9.9n 20n)
rclk   clk_src clk 50
xstb   clk hi trim_stb vdd 0 cal_strobe
xcmp   trim_stb det detref detref det cmp_trim cmp_trim_b vdd 0 strongarm

.save v(det) v(detref) v(out_p) v(out_n)

* KLU loads and factors each step about 1.4 times faster than Sparse
.options klu

.control
set num_threads=1
* 10 ps gives 25 points a carrier period, and det moves by under 1.5% at 2 ps
tran 10p @STOP@ 0 10p
let level = v(det) - v(detref)
let vod = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata @DIR@/detector.dat level vod

echo detector finished
.endc

.end
