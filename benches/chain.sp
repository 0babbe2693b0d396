chain: AC transfer of every tap setting at trimmed codes
* ------------------------------------------------------------------------------
* chain.sp    AC transfer of the whole chain per tap
* ------------------------------------------------------------------------------
* Each tap is first set to the DAC code that brings its 4 GHz transducer gain
* to the trim target, by the same MSB-first search the controller runs.

.include benches/board.spice
.include benches/controls.spice

vdd   vdd   0 {vdd}

vsrc  src   0 dc 0 ac 1

.control
set num_threads=1
let target_db = -15.5
op
let supply = v(vdd)
set hi = $&supply
set target = $&target_db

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
  echo tap $k trimmed to code $code
  alter ven$k dc = 0
end

* transfer per setting
foreach k 0 1 2 3 4 5 6 7
  alter ven$k dc = $hi
  ac lin 201 3e9 5e9
  let h = v(out_p)-v(out_n)
  wrdata chain_{$k}.dat h
  alter ven$k dc = 0
end
ac lin 201 3e9 5e9
let h = v(out_p)-v(out_n)
wrdata chain_off.dat h
.endc

.end
