offset: detector and trim comparator offset with no tone and zero reference
* ------------------------------------------------------------------------------
* offset.sp    detector and trim comparator offset by staircase
* ------------------------------------------------------------------------------
* The detector and the crossed trim comparator sit as in the core, on the real
* bias at zq 14, with the output stage idle behind the board's 50 ohm loads,
* equal reference pins at 1.0 V and the scale at code 6. Two sources in series
* with det feed the comparator: vbal cancels det - detref at the operating
* point, and a fixed staircase steps from -16 to +16 mV by 0.5 mV, one strobe a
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
xout   rp rn out_p out_n nb vdd 0 out_stage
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
vstair dets    dbal pwl(0 -16m
+ 48n -16m 48.1n -15.5m 68n -15.5m 68.1n -15m 88n -15m 88.1n -14.5m 108n -14.5m 108.1n -14m 128n -14m 128.1n -13.5m
+ 148n -13.5m 148.1n -13m 168n -13m 168.1n -12.5m 188n -12.5m 188.1n -12m 208n -12m 208.1n -11.5m 228n -11.5m 228.1n -11m
+ 248n -11m 248.1n -10.5m 268n -10.5m 268.1n -10m 288n -10m 288.1n -9.5m 308n -9.5m 308.1n -9m 328n -9m 328.1n -8.5m
+ 348n -8.5m 348.1n -8m 368n -8m 368.1n -7.5m 388n -7.5m 388.1n -7m 408n -7m 408.1n -6.5m 428n -6.5m 428.1n -6m
+ 448n -6m 448.1n -5.5m 468n -5.5m 468.1n -5m 488n -5m 488.1n -4.5m 508n -4.5m 508.1n -4m 528n -4m 528.1n -3.5m
+ 548n -3.5m 548.1n -3m 568n -3m 568.1n -2.5m 588n -2.5m 588.1n -2m 608n -2m 608.1n -1.5m 628n -1.5m 628.1n -1m
+ 648n -1m 648.1n -0.5m 668n -0.5m 668.1n 0 688n 0 688.1n 0.5m 708n 0.5m 708.1n 1m 728n 1m 728.1n 1.5m
+ 748n 1.5m 748.1n 2m 768n 2m 768.1n 2.5m 788n 2.5m 788.1n 3m 808n 3m 808.1n 3.5m 828n 3.5m 828.1n 4m
+ 848n 4m 848.1n 4.5m 868n 4.5m 868.1n 5m 888n 5m 888.1n 5.5m 908n 5.5m 908.1n 6m 928n 6m 928.1n 6.5m
+ 948n 6.5m 948.1n 7m 968n 7m 968.1n 7.5m 988n 7.5m 988.1n 8m 1008n 8m 1008.1n 8.5m 1028n 8.5m 1028.1n 9m
+ 1048n 9m 1048.1n 9.5m 1068n 9.5m 1068.1n 10m 1088n 10m 1088.1n 10.5m 1108n 10.5m 1108.1n 11m 1128n 11m 1128.1n 11.5m
+ 1148n 11.5m 1148.1n 12m 1168n 12m 1168.1n 12.5m 1188n 12.5m 1188.1n 13m 1208n 13m 1208.1n 13.5m 1228n 13.5m 1228.1n 14m
+ 1248n 14m 1248.1n 14.5m 1268n 14.5m 1268.1n 15m 1288n 15m 1288.1n 15.5m 1308n 15.5m 1308.1n 16m)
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
tran 10p 1348n 0 100p
let level = v(det) - v(detref)
let applied = v(dets) - v(det)
let decision = v(cmp_trim) - v(cmp_trim_b)
set wr_singlescale
set wr_vecnames
wrdata offset.dat level applied decision
.endc

.end
