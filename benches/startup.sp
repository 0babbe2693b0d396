bias start-up after 10 ns and 100 us supply ramps
* ------------------------------------------------------------------------------
* startup.sp    bias start-up and bias-good after supply ramps
* ------------------------------------------------------------------------------

.include cells/tap_array.spice

.param tramp=10n

* ------------------------------------------------------------------------------
* Supply and codes
* ------------------------------------------------------------------------------
* The controller's outputs follow the supply through zero-volt links to vdd.
* They hold the reset codes of the bias wait: zq 16, every DAC at 8, every tap
* off, scale 8 and the detector on.
vsup  sup    0    pwl(0 0 {tramp} {vdd})
rsup  sup    vdd  1
vzq0  zq0    0    0
vzq1  zq1    0    0
vzq2  zq2    0    0
vzq3  zq3    0    0
vzq4  zq4    vdd  0
vdm   dmsb   vdd  0
vden  det_en vdd  0
vsc0  sc0    0    0
vsc1  sc1    0    0
vsc2  sc2    0    0
vsc3  sc3    vdd  0

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
rsrc  rf_in  0     50
rlp   out_p  vdd   50
rln   out_n  vdd   50
vrefn ref_n  0     0.9
vrefp ref_p  0     1.1

* ------------------------------------------------------------------------------
* Blocks on nb
* ------------------------------------------------------------------------------
* The tap array holds the bias and every DAC and tap on nb, vgp and vcas. The
* line nodes sit at vdd, where the terminations hold them.
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0
+ 0 0 0 dmsb 0 0 0 dmsb 0 0 0 dmsb 0 0 0 dmsb 0 0 0 dmsb 0 0 0 dmsb 0 0 0 dmsb 0 0 0 dmsb
+ zq0 zq1 zq2 zq3 zq4 nb vgp vcas bgood vdd 0 tap_array
xbalun rf_in bfp bfn nb vdd 0 zq0 zq1 zq2 zq3 zq4 balun
xout  vdd vdd out_p out_n nb vdd 0 out_stage
xdet  vdd 0 out_p out_n det_en nb det detref ref_p ref_n sc0 sc1 sc2 sc3
+     zq0 zq1 zq2 zq3 zq4 detector

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* one more bias unit, whose current shows the bias
xunit ud    nb  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vud   ud    0   0.6
* controller input
xlp   bgl   bgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln   bgl   bgood 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(sup) v(vdd) v(bgood) i(vud)

* Both figures count from the instant the ramp crosses 1.7 V, the lowest
* supply of the specification, which is the ramp's end at the slow corners.
* The bias is up once the probe current stays within 1% of its final value.
* An event before that instant counts as 0 only where the record shows the
* bias already up from it onwards; every failed measure stops the run.
let vlow = 1.7

* ------------------------------------------------------------------------------
* Fast ramp
* ------------------------------------------------------------------------------
let ramp = 10e-9
tran 0.2n 5u 0 2n
let tend = time[length(time)-1]
let vtop = v(sup)[length(time)-1]
if vtop lt vlow - 1e-6
  echo "startup: the supply ramps to $&vtop V, below 1.7 V"
  quit 1
end
let tlow = ramp*vlow/vtop
let iu = -i(vud)
let ifin = iu[length(iu)-1]
let err = abs(iu - ifin)/ifin
let half = v(vdd)[length(iu)-1]/2

* final current settled over the last microsecond
let tlate = tend - 1e-6
let late = 1
meas tran late max err from=$&tlate to=$&tend
if late gt 1e-3
  echo "startup: fast ramp, probe current still moves by $&late at the end"
  quit 1
end

let tset = -1
meas tran tset when err=0.01 cross=last
if tset lt 0
  echo "startup: fast ramp, probe current never reaches 1% of its final value"
  quit 1
end
if tset lt tlow
  let after = 1
  meas tran after max err from=$&tlow to=$&tend
  if after gt 0.01
    echo "startup: fast ramp, bias not shown up at the 1.7 V instant"
    quit 1
  end
  let time_us = 0
else
  let time_us = (tset - tlow)/1e-6
end
echo "time_us = $&time_us"

let tbg = -1
meas tran tbg when v(bgood)=$&half rise=last
if tbg lt 0
  echo "startup: fast ramp, bgood never rises"
  quit 1
end
if tbg lt tlow
  let low = -1
  meas tran low min v(bgood) from=$&tlow to=$&tend
  if low lt half
    echo "startup: fast ramp, bgood not shown high at the 1.7 V instant"
    quit 1
  end
  let bgood_us = 0
else
  let bgood_us = (tbg - tlow)/1e-6
end
echo "bgood_us = $&bgood_us"

* ------------------------------------------------------------------------------
* Slow ramp
* ------------------------------------------------------------------------------
reset
alterparam tramp=100u
reset
let ramp = 100e-6
tran 20n 150u 0 500n
let tend = time[length(time)-1]
let vtop = v(sup)[length(time)-1]
if vtop lt vlow - 1e-6
  echo "startup: the supply ramps to $&vtop V, below 1.7 V"
  quit 1
end
let tlow = ramp*vlow/vtop
let iu = -i(vud)
let ifin = iu[length(iu)-1]
let err = abs(iu - ifin)/ifin
let half = v(vdd)[length(iu)-1]/2

let tlate = tend - 10e-6
let late = 1
meas tran late max err from=$&tlate to=$&tend
if late gt 1e-3
  echo "startup: slow ramp, probe current still moves by $&late at the end"
  quit 1
end

let tset = -1
meas tran tset when err=0.01 cross=last
if tset lt 0
  echo "startup: slow ramp, probe current never reaches 1% of its final value"
  quit 1
end
if tset lt tlow
  let after = 1
  meas tran after max err from=$&tlow to=$&tend
  if after gt 0.01
    echo "startup: slow ramp, bias not shown up at the 1.7 V instant"
    quit 1
  end
  let time_us = 0
else
  let time_us = (tset - tlow)/1e-6
end
echo "time_us = $&time_us"

let tbg = -1
meas tran tbg when v(bgood)=$&half rise=last
if tbg lt 0
  echo "startup: slow ramp, bgood never rises"
  quit 1
end
if tbg lt tlow
  let low = -1
  meas tran low min v(bgood) from=$&tlow to=$&tend
  if low lt half
    echo "startup: slow ramp, bgood not shown high at the 1.7 V instant"
    quit 1
  end
  let bgood_us = 0
else
  let bgood_us = (tbg - tlow)/1e-6
end
echo "bgood_us = $&bgood_us"
.endc
.end
