offset: detector and trim comparator offset with no tone and zero reference
* ------------------------------------------------------------------------------
* offset.sp    detector and trim comparator offset by staircase
* ------------------------------------------------------------------------------
* The detector and the crossed trim comparator sit as in the core, on the real
* bias at zq 14, with the output stage idle behind the board's 50 ohm loads,
* equal reference pins at 1.0 V and the scale at code 6. Two sources in series
* with det feed the comparator: vbal cancels det - detref at the operating
* point, and a fixed staircase steps from -8 to +8 mV by 0.5 mV, one strobe a
* level, after one strobe at its first level. tools/offset_post.py reads
* offset.dat, takes the first high decision as the trip point and prints
* det - detref at the trip and the offsets referred to it.

* The bias is drawn inside the tap array, so its schematic feeds nb here
.include cells/bias.spice

* ------------------------------------------------------------------------------
* Supply and codes
* ------------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vhi    hi      0  {vdd}
vdeten det_en  hi 0

* zq at 14
vzq0   zq0     0  0
vzq1   zq1     hi 0
vzq2   zq2     hi 0
vzq3   zq3     hi 0
vzq4   zq4     0  0

* scale at code 6
vsc0   sc0     0  0
vsc1   sc1     hi 0
vsc2   sc2     hi 0
vsc3   sc3     0  0

xbias  vdd 0 nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias

* ------------------------------------------------------------------------------
* Idle output stage on its board loads
* ------------------------------------------------------------------------------
* the return line holds the inputs at vdd, and they are AC coupled
vrp    rp      vdd 0
vrn    rn      vdd 0
xout   rp rn out_p out_n nb vgp vdd 0 out_stage
rlp    out_p   vdd 50
rln    out_n   vdd 50

* ------------------------------------------------------------------------------
* Detector with zero reference
* ------------------------------------------------------------------------------
vrefp  ref_p   0  1.0
vrefn  ref_n   0  1.0
xdet   vdd 0 out_p out_n det_en nb det detref ref_p ref_n sc0 sc1 sc2 sc3 zq0 zq1 zq2 zq3 zq4 detector

* ------------------------------------------------------------------------------
* Trim comparator and strobe
* ------------------------------------------------------------------------------
* The window stays open, so the strobe fires 1 to 2.5 ns after each falling
* clk edge (18 ns + k 20 ns), as in a tap search.
vclk   clk_src 0  pulse(0 {vdd} 8n 100p 100p 9.9n 20n)
rclk   clk_src clk 50
xstb   clk hi trim_stb vdd 0 cal_strobe

* level k holds from 28 + 20 k ns and is decided by the strobe after
* 38 + 20 k ns
vbal   dbal    det  0
vstair dets    dbal pwl(0 -8m
+ 48n -8m 48.1n -7.5m 68n -7.5m 68.1n -7m 88n -7m 88.1n -6.5m 108n -6.5m 108.1n -6m
+ 128n -6m 128.1n -5.5m 148n -5.5m 148.1n -5m 168n -5m 168.1n -4.5m 188n -4.5m 188.1n -4m
+ 208n -4m 208.1n -3.5m 228n -3.5m 228.1n -3m 248n -3m 248.1n -2.5m 268n -2.5m 268.1n -2m
+ 288n -2m 288.1n -1.5m 308n -1.5m 308.1n -1m 328n -1m 328.1n -0.5m 348n -0.5m 348.1n 0
+ 368n 0 368.1n 0.5m 388n 0.5m 388.1n 1m 408n 1m 408.1n 1.5m 428n 1.5m 428.1n 2m
+ 448n 2m 448.1n 2.5m 468n 2.5m 468.1n 3m 488n 3m 488.1n 3.5m 508n 3.5m 508.1n 4m
+ 528n 4m 528.1n 4.5m 548n 4.5m 548.1n 5m 568n 5m 568.1n 5.5m 588n 5.5m 588.1n 6m
+ 608n 6m 608.1n 6.5m 628n 6.5m 628.1n 7m 648n 7m 648.1n 7.5m 668n 7.5m 668.1n 8m)
xcmp   trim_stb dets detref detref dets cmp_trim cmp_trim_b vdd 0 strongarm

.save v(det) v(detref) v(dets) v(cmp_trim) v(cmp_trim_b)

.control
set num_threads=1
op
let balance = v(detref) - v(det)
alter vbal dc = $&balance

* The step is held to 0.1 ns so that the comparator's regeneration is
* resolved. At 0.2 ns its decisions scattered over a few millivolts about the
* trip point.
tran 10p 688n 0 100p
let level = v(det) - v(detref)
let applied = v(dets) - v(det)
let decision = v(cmp_trim) - v(cmp_trim_b)
set wr_singlescale
set wr_vecnames
wrdata offset.dat level applied decision
.endc

.end
