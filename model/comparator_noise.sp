model comparator noise: trim comparator integration time and input pair noise
* ------------------------------------------------------------------------------
* comparator_noise.sp    trim strongarm decision and input pair density
* ------------------------------------------------------------------------------
* run_model.py fills in the fields between at signs and runs the deck from the
* project root. detref sits where noise.sp finds it at the corner, which is
* where det stands when a search trips, and det 1 mV above. The strobe and
* comparator are wired as in the core, det on inp and refn, detref on inn and
* refp.

.include @HEADER@
.include @NETLIST@

.param common = @COMMON@
* decision input, det - detref
.param input = 1m
* Tint ends when an internal output has fallen by this much
.param fall = 0.5
.csparam fall_v = {fall}

vdd    vdd     0  {vdd}
vhi    hi      0  {vdd}
vdet   det     0  {common + input}
vref   detref  0  {common}

* ------------------------------------------------------------------------------
* One decision
* ------------------------------------------------------------------------------
* clk falls at 1 ns, and the strobe rises about 1.4 ns later
vclk   clk_src 0  pulse({vdd} 0 1n 100p 100p 18n 40n)
rclk   clk_src clk 50
xstb   clk hi trim_stb vdd 0 cal_strobe
xcmp   trim_stb det detref detref det cmp_trim cmp_trim_b vdd 0 strongarm

* ------------------------------------------------------------------------------
* Input pair replica
* ------------------------------------------------------------------------------
* The input pairs and tails of the cell in evaluation, tails on, as
* run_model.py copies them from the netlist. Sources hold the drains half way
* through the fall, and the noise is read as the difference of their currents.
* vnin drives the det side alone, so the input noise is referred to det - detref.
vnin   det_ac  det  dc 0 ac 1
@REPLICA@
vdrn   pair_n  0  {vdd - fall / 2}
vdrp   pair_p  0  {vdd - fall / 2}
hdrn   sense_n 0  vdrn 1
hdrp   sense_p 0  vdrp 1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Integration time
* ------------------------------------------------------------------------------
* The record runs to just before clk rises again. At slow_cold, with det near
* 0.68 V, one decision takes about 4 ns from the strobe.
tran 5p 18n
* either internal output may be the one that falls, with the sample's offset
let lower = (v(xcmp.on) + v(xcmp.op)) / 2 - abs(v(xcmp.on) - v(xcmp.op)) / 2
let half = v(vdd)[0] / 2
let low = v(vdd)[0] - fall_v
let tint = -1
meas tran tint trig v(trim_stb) val=$&half rise=1 targ lower val=$&low fall=1
echo comparator tint_s $&tint

* ------------------------------------------------------------------------------
* White density at the noise bandwidth
* ------------------------------------------------------------------------------
let bandwidth = 1 / (2 * tint)
let density = -1
noise v(sense_n, sense_p) vnin lin 1 $&bandwidth $&bandwidth
let density = noise1.inoise_spectrum
echo comparator density $&density

echo comparator_noise finished
.endc

.end
