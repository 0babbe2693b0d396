detector block bench
* ------------------------------------------------------------------------------
* detector.sp    detector output, step, settling, ripple and current
* ------------------------------------------------------------------------------

.include build/dev/header_tt.spice
.include cells/parray_up.spice
.include cells/strongarm.spice
.include cells/detector.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* amp is the peak of each side, half the differential peak. The step adds 3.5%
* from step_at, which lies on a whole carrier period so the two tones add in phase.
.param amp      = 8m
.param step_at  = 175n
.param enable   = {vdd}

vdd    vdd   0     {vdd}
vmeas  vdd   vdet  0
ven    en    0     {enable}

* zq at mid code
vzq0   zq0   0     0
vzq1   zq1   0     {vdd}
vzq2   zq2   0     {vdd}
vzq3   zq3   0     {vdd}
vzq4   zq4   0     0

* nb from one unit device at 50 uA
ibias  vdd   nb    50u
xmb    nb    nb    0  0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* open-drain output: 2 mA a side into 50 ohm to vdd, tone as a drain current
rlp    vdd   inp   50
rln    vdd   inn   50
idcp   inp   0     dc 2m
idcn   inn   0     dc 2m
itonep inp   0     dc 0 sin(0 {amp/50} 4e9 0 0 0)
itonen inn   0     dc 0 sin(0 {-amp/50} 4e9 0 0 0)
istepp inp   0     dc 0 sin(0 {0.035*amp/50} 4e9 {step_at} 0 0)
istepn inn   0     dc 0 sin(0 {-0.035*amp/50} 4e9 {step_at} 0 0)

* reference off (equal pins) for the detector's own level, scale at code 6
vrefp  ref_p 0     1.0
vrefn  ref_n 0     1.0
vsc0   sc0   0     0
vsc1   sc1   0     {vdd}
vsc2   sc2   0     {vdd}
vsc3   sc3   0     0

xdut   vdet  0  inp inn en nb det detref ref_p ref_n sc0 sc1 sc2 sc3 zq0 zq1 zq2 zq3 zq4 detector

* ------------------------------------------------------------------------------
* Trim comparator load
* ------------------------------------------------------------------------------
* 50 MHz strobe; rising edges at 1 ns + k * 20 ns
vclk   clks  0     pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rclk   clks  clk   50
xcmp   clk   det  detref detref det outp outn vdd 0 strongarm

.control
set num_threads=1

* ------------------------------------------------------------------------------
* No tone
* ------------------------------------------------------------------------------
alterparam amp=0
reset
tran 2p 41n 0 2p
let diff = v(det) - v(detref)
meas tran quiet20 find diff at=20n
meas tran quiet40 find diff at=40n
let offset_mv = (quiet20 + quiet40) / 2 * 1e3
echo "offset_mv = $&offset_mv"

* ------------------------------------------------------------------------------
* Tone with a 3.5% step
* ------------------------------------------------------------------------------
alterparam amp=8m
reset
tran 2p 302n 0 2p
let diff = v(det) - v(detref)
meas tran tone_supply avg i(vmeas) from=141n to=161n
* four carrier periods, once the comparator's kickback has decayed
meas tran tone_ripple pp v(det) from=299n to=300n

* Levels are read at the decision instants, 1 ns before each strobe edge, as
* the comparator sees them. settle_ns resolves to one strobe period.
meas tran s140 find diff at=140n
meas tran s160 find diff at=160n
meas tran s180 find diff at=180n
meas tran s200 find diff at=200n
meas tran s220 find diff at=220n
meas tran s240 find diff at=240n
meas tran s260 find diff at=260n
meas tran s280 find diff at=280n
meas tran s300 find diff at=300n
let pre_step = (s140 + s160) / 2
let tone_final = (s260 + s280 + s300) / 3

* settled from the sample after the last one more than 0.5 mV off
let settled_at = 180n
if abs(s180 - tone_final) > 0.5m
  let settled_at = 200n
end
if abs(s200 - tone_final) > 0.5m
  let settled_at = 220n
end
if abs(s220 - tone_final) > 0.5m
  let settled_at = 240n
end
if abs(s240 - tone_final) > 0.5m
  let settled_at = 260n
end
if abs(s260 - tone_final) > 0.5m
  let settled_at = 280n
end
if abs(s280 - tone_final) > 0.5m
  let settled_at = 300n
end
if abs(s300 - tone_final) > 0.5m
  let settled_at = 302n
end

let det_mv = pre_step * 1e3
let step_mv = (tone_final - pre_step) * 1e3
let settle_ns = (settled_at - 175n) * 1e9
let ripple_mv = tone_ripple * 1e3
let current_ma = tone_supply * 1e3
echo "det_mv = $&det_mv"
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
echo "ripple_mv = $&ripple_mv"
echo "current_ma = $&current_ma"

* ------------------------------------------------------------------------------
* Reference shift
* ------------------------------------------------------------------------------
* the datasheet's 200 mV between the pins; detref rises above det by the
* scaled reference
alterparam amp=0
reset
alter vrefp dc=1.1
alter vrefn dc=0.9
op
let ref6_mv = (v(detref) - v(det)) * 1e3
echo "ref6_mv = $&ref6_mv"
alter vsc1 dc=0
alter vsc2 dc=0
op
let ref0_mv = (v(detref) - v(det)) * 1e3
echo "ref0_mv = $&ref0_mv"
alter vsc0 dc={vdd}
alter vsc1 dc={vdd}
alter vsc2 dc={vdd}
alter vsc3 dc={vdd}
op
let ref15_mv = (v(detref) - v(det)) * 1e3
echo "ref15_mv = $&ref15_mv"
alter vrefp dc=1.0
alter vrefn dc=1.0

* ------------------------------------------------------------------------------
* Enable low
* ------------------------------------------------------------------------------
alterparam enable=0
reset
tran 2p 41n 0 2p
meas tran off_supply avg i(vmeas) from=21n to=41n
let off_current_ma = off_supply * 1e3
echo "off_current_ma = $&off_current_ma"
.endc

.end
