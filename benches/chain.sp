chain: AC transfer of every tap setting at the codes found at the corner
* ------------------------------------------------------------------------------
* chain.sp    AC transfer of the whole chain per tap
* ------------------------------------------------------------------------------
* tools/chain_bench.py fills in the fields between at signs, with the
* calibration codes that chain_cal.sp found at the same corner. Tap 7 at DAC
* code 8 sets the level, as the reference scale does in the part, and every
* tap is then set by the controller's MSB-first search to the code that
* brings its 4 GHz gain to that level.

.include @HEADER@
.include @NETLIST@
.include benches/board.spice
.include @CONTROLS@

vdd   vdd   0 {vdd}

vsrc  src   0 dc 0 ac 1

* At the cold corners Newton gives up on every operating point, and gmin
* stepping in factors of 100 then finds the same point in about a third of
* the time.
.options klu gminfactor=100

* Every analysis keeps only what the deck reads. Building plots of all the
* core's vectors cost more than solving them.
.save v(out_p) v(out_n) v(vdd) i(vdd) v(rf_in) v(src)

.control
set num_threads=1
op
let supply = v(vdd)
set hi = $&supply

* tap 7 at code 8
alter ven7 dc = $hi
alter vd31 dc = $hi
ac lin 1 4e9 4e9
let gain = db(v(out_p)-v(out_n)) + 3
set target = $&gain
echo "tap7_code8_db = $target"
alter vd31 dc = 0
alter ven7 dc = 0

* trim search per tap
* set variables carry the codes, because a let vector stays behind in the plot
* of the analysis that made it
foreach k 0 1 2 3 4 5 6 7
  alter ven$k dc = $hi
  set code = 0
  foreach b 3 2 1 0
    let trial = $code + 2^$b
    foreach i 0 1 2 3
      let idx = 4*$k + $i
      let bit = floor(trial/2^$i) % 2
      alter vd$&idx dc = bit*$hi
    end
    set trial = $&trial
    ac lin 1 4e9 4e9
    let gain = db(v(out_p)-v(out_n)) + 3
    if gain < $target
      set code = $trial
    end
  end
  foreach i 0 1 2 3
    let idx = 4*$k + $i
    let bit = floor($code/2^$i) % 2
    alter vd$&idx dc = bit*$hi
  end
  echo "trimmed_code $k $code"

  * DAC unit current from the supply current at codes 0 and 15, since the
  * extracted array has no device names to probe
  foreach i 0 1 2 3
    let idx = 4*$k + $i
    alter vd$&idx dc = 0
  end
  op
  let low = -i(vdd)
  set low = $&low
  foreach i 0 1 2 3
    let idx = 4*$k + $i
    alter vd$&idx dc = $hi
  end
  op
  let unit = (-i(vdd) - $low)/15
  echo "dac_unit $k $&unit"
  foreach i 0 1 2 3
    let idx = 4*$k + $i
    let bit = floor($code/2^$i) % 2
    alter vd$&idx dc = bit*$hi
  end
  alter ven$k dc = 0
end

* transfer and input voltage per setting
foreach k 0 1 2 3 4 5 6 7
  alter ven$k dc = $hi
  ac lin 201 3e9 5e9
  let h = v(out_p)-v(out_n)
  wrdata @DIR@/chain_{$k}.dat h
  wrdata @DIR@/input_{$k}.dat v(rf_in) v(src)
  alter ven$k dc = 0
end
ac lin 201 3e9 5e9
let h = v(out_p)-v(out_n)
wrdata @DIR@/chain_off.dat h
wrdata @DIR@/input_off.dat v(rf_in) v(src)
echo "chain finished"
.endc

.end
