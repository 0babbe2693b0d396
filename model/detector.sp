model detector: detector output against output amplitude at 4 GHz
* ------------------------------------------------------------------------------
* detector.sp    detector transfer in its core surroundings
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. The tone steps up at whole carrier periods, so that each step
* adds in phase to the tone already running.

.include @HEADER@
.include @NETLIST@

vdd    vdd     0  {vdd}
vhi    hi      0  {vdd}
vdeten det_en  0  {vdd}

* zq at the nominal code 16
vzq0   zq0     0  0
vzq1   zq1     0  0
vzq2   zq2     0  0
vzq3   zq3     0  0
vzq4   zq4     hi 0

xbias  vdd 0 nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias

* ------------------------------------------------------------------------------
* Output stage and board loads
* ------------------------------------------------------------------------------
* the return line's near end sits at vdd through term_near
@DRIVE@
xout   rp rn out_p out_n nb vgp vdd 0 out_stage
rlp    out_p   vdd 50
rln    out_n   vdd 50

* ------------------------------------------------------------------------------
* Detector and trim comparator
* ------------------------------------------------------------------------------
xdet   vdd 0 out_p out_n det_en nb det detref zq0 zq1 zq2 zq3 zq4 detector

* trim_clk as in a tap search: high for one 50 MHz cycle in two, through the
* controller's output resistance
vclk   clk_src 0  pulse(0 {vdd} 19.5n 100p 100p 19.9n 40n)
rclk   clk_src trim_clk 50
vrefn  ref_n   0  0.8
vrefp  ref_p   0  0.8
xcmp   trim_clk det detref ref_p ref_n cmp_trim cmp_trim_b vdd 0 strongarm

.save v(det) v(detref) v(out_p) v(out_n)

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
