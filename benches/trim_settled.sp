trim_settled: det - detref held at the codes of one trim decision
* ------------------------------------------------------------------------------
* trim_settled.sp    settled detector at the codes of one trim decision
* ------------------------------------------------------------------------------
* tools/trim_decisions.py fills in the fields between at signs. The core sits
* on its board with the codes that the trim run held during one decision: the
* calibration codes, tap 7 alone on at its DAC code, every other DAC at mid
* code 8 as the controller leaves them, and the reference scale. det_en and
* trim_clk stay high, so the trim comparator fires once a cycle as it does in
* a strobe window. The bench tone (170 mV peak EMF behind 50 ohm at 4 GHz)
* runs from the operating point with the time step held to @STEP_PS@ ps, as in
* the trim run it is compared with. det - detref is read as the trim run reads
* it, over the tone period before each falling clk edge.

.include @HEADER@
.include @NETLIST@
.include benches/board.spice
.include @CONTROLS@

vdd   vdd   0 {vdd}

* 50 MHz clock through 50 ohm, falling edges at 15 ns + k * 20 ns
vclk  clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk  clk_src clk 50

* bench tone
vsrc  src   0 sin(0 0.17 4e9 0)

.options xtrtol=7 klu gminfactor=100
.save v(xcore.det) v(xcore.detref) v(cmp_trim) v(vdd)

.control
set num_threads=1
option bypass=0
tran @STEP_PS@p @STOP_NS@n 0 @STEP_PS@p
let diff = v(xcore.det) - v(xcore.detref)
* the tone period before each of the last falling clk edges, and the
* comparator's latched output 8 ns after it
meas tran supply find v(vdd) at=1n
let half = supply/2
foreach k @READS@
  let t_to = $k*1n
  let t_from = t_to - 250p
  let t_read = t_to + 8n
  meas tran held_mv avg diff from=$&t_from to=$&t_to
  meas tran held_cmp find v(cmp_trim) at=$&t_read
  let held_mv = held_mv*1000
  let held_above = held_cmp gt half
  echo held $k $&held_mv $&held_above
end
echo trim_settled finished
.endc

.end
