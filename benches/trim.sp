trim: start-up calibration and the tap 7 search with the controller in the loop
* ------------------------------------------------------------------------------
* trim.sp    power-up, calibration and tap 7 trim on transistors
* ------------------------------------------------------------------------------
* The supply ramps in 10 ns and the bench holds rst_n low until 100 ns. The
* 4 GHz bench tone, 170 mV peak EMF behind 50 ohm (-11.4 dBm available), starts
* with the reference-scale search, as the detector does. The bench reference is
* 200 mV between ref_p and ref_n at a common mode of 1.0 V, the datasheet's
* level. After the search on tap 7 the code probe steps the held code until the
* comparator's majority changes; code_error is |F - (T - 1)|, and a run that
* ends with fault high or without a probe result fails with code_error = 99.
* gain_db is the transducer gain on tap 7 at code F once the trim is over.

.include cells/tap_array.spice
.include cells/tsuru_tap_core.spice
.include cells/tsuru_tap.spice

.param ref_mv = 200

* ngspice cuts trtol to 1 for XSPICE devices unless told otherwise; the
* controller's events are breakpoints anyway, so the analog step keeps the
* default truncation tolerance
.options xtrtol=7 klu

* ------------------------------------------------------------------------------
* Supply, reset, clock and static inputs
* ------------------------------------------------------------------------------
vdd   vdd     0 pwl(0 0 10n {vdd})
vrst  rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst  rst_src rst_n 100
vclk  clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk  clk_src clk 50
ven   en_src  0 pwl(0 0 10n {vdd})
ren   en_src  en 100
rsel0 en sel0 100
rsel1 en sel1 100
rsel2 en sel2 100
rprb  en probe_en 100

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
* bench tone generator, started by the control script
vsrc  src   0 sin(0 0.17 4e9 10u)

* Step pacer, started with the tone. It drives only its own resistor. ngspice
* does not stop at the corners of a pulse of no width, so it does not hold the
* step: the truncation error sets it under the tone, up to about 31 ps (trim
* decisions bench at slow_hot).
vpace pace  0 pulse(0 1 10u 20p 20p 0 40p)
rpace pace  0 1k
rsrc  src   rf_in 50
rlp   out_p vdd 50
rln   out_n vdd 50
rext  rext  0 1k
vrefn ref_n 0 {1.0 - ref_mv/2000}
vrefp ref_p 0 {1.0 + ref_mv/2000}

xtop  rf_in out_p out_n ref_p ref_n rext clk rst_n en sel0 sel1 sel2
+     done fault probe_en probe_done found0 found1 found2 found3
+     threshold0 threshold1 threshold2 threshold3 threshold4 vdd 0 tsuru_tap

.control
set num_threads=1
* No device bypass: with it, det read about 12 mV low under the tone at tt and
* the transducer gain 0.5 dB low
option bypass=0
* the top cell reads the compiled controller from ./cosim
shell ln -sfn $ROOT/build/cosim cosim

* The comparators regenerate in about 0.5 ns. With 1 ns steps the first zq
* decision at tt went the wrong way, three codes off.
*
* The run pauses when the scale phase starts, turns the tone and the pacer on
* from that instant, and ends 100 ns after the probe is done, with tap 7 at its
* found code and the detector off, about 3.4 us from power-up, or 4.2 us where
* tap 7 is searched a second time. 4.6 us is the bound for a controller or
* probe that never gets there.
stop when v(xtop.phase2) > 0.9
tran 20p 4.6u 0 0.1n
let tone_start = time[length(time) - 1]
delete all
stop when v(probe_done) > 0.9
alter @vsrc[sin] = [ 0 0.17 4e9 $&tone_start ]
alter @vpace[pulse] = [ 0 1 $&tone_start 20p 20p 0 40p ]
resume
let probe_end = time[length(time) - 1]
let t_stop = probe_end + 100n
delete all
stop when time > $&t_stop
resume
let t_end = time[length(time) - 1]
let read_at = probe_end + 10n
if read_at gt t_end
  let read_at = t_end
end
echo tone from $&tone_start to $&t_end

* run time of the whole transient, for the record
rusage elapsed

* ------------------------------------------------------------------------------
* Controller results
* ------------------------------------------------------------------------------
let half = 0.9
meas tran v_done     find v(done)       at=$&read_at
meas tran v_fault    find v(fault)      at=$&read_at
meas tran v_pdone    find v(probe_done) at=$&read_at
let found = 0
let threshold = 0
foreach i 0 1 2 3
  meas tran v_bit find v(found$i) at=$&read_at
  let found = found + (v_bit gt half)*2^$i
end
foreach i 0 1 2 3 4
  meas tran v_bit find v(threshold$i) at=$&read_at
  let threshold = threshold + (v_bit gt half)*2^$i
end
let zq = 0
let lq = 0
foreach i 0 1 2 3 4
  meas tran v_bit find v(xtop.zq$i) at=$&read_at
  let zq = zq + (v_bit gt half)*2^$i
  meas tran v_bit find v(xtop.lq$i) at=$&read_at
  let lq = lq + (v_bit gt half)*2^$i
end
let scale = 0
foreach i 0 1 2 3
  meas tran v_bit find v(xtop.sc$i) at=$&read_at
  let scale = scale + (v_bit gt half)*2^$i
end
echo calibration codes zq $&zq lq $&lq, reference scale $&scale, tap 7 found $&found threshold $&threshold
echo scale_code = $&scale
echo done $&v_done fault $&v_fault probe_done $&v_pdone

* the tone runs from the start of the scale phase
meas tran t_trim when v(xtop.phase2)=0.9 rise=1
echo scale phase starts at $&t_trim

if (v_pdone gt half) & (v_fault lt half) & (tone_start lt t_trim + 1n)
  let code_error = abs(found - (threshold - 1))
else
  let code_error = 99
end
echo code_error = $&code_error

* ------------------------------------------------------------------------------
* Gain at the trimmed code
* ------------------------------------------------------------------------------
* the preamp's tail settles for 60 ns once the detector is off
let gain_from = probe_end + 60n
* The 4 GHz amplitude is the fundamental over 160 carrier periods. The peak
* to peak of the time points, which fall about 22 ps apart on a 250 ps period,
* reads up to 4% low, and counts the harmonics of the output.
let gain_to = gain_from + 40n
let vod = v(out_p) - v(out_n)
let phase = 2*pi*4e9*time
let vod_cos = vod*cos(phase)
let vod_sin = vod*sin(phase)
meas tran vod_c integ vod_cos from=$&gain_from to=$&gain_to
meas tran vod_s integ vod_sin from=$&gain_from to=$&gain_to
let vod_amp = 2*sqrt(vod_c^2 + vod_s^2)/40n
let gain_db = 20*log10(vod_amp/0.085) - 3
echo gain_db = $&gain_db

* detector against the scaled reference during the probe's first reading, at
* the found code, from the end of its four settle cycles
meas tran t_probe when v(xtop.tap0)=0.9 fall=1
let read_from = t_probe + 80n
let read_to = t_probe + 180n
meas tran det_avg avg v(xtop.xcore.det) from=$&read_from to=$&read_to
meas tran ref_avg avg v(xtop.xcore.detref) from=$&read_from to=$&read_to
let det_minus_ref_mv = (det_avg - ref_avg)*1000
echo det_minus_ref_mv = $&det_minus_ref_mv
.endc

.end
