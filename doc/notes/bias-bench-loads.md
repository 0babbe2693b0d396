# bias: start-up time reference and loads on nb

The start-up bench counted its time from the end of the supply ramp. On the 100 us ramp the bias current is within 1% of its final value about 2 us before the ramp ends, so the figures came out at -1.95 to -2.27 us. The time now counts from the instant the ramp crosses 1.7 V, the lowest supply of the specification, which is the ramp's end at the slow corners. An event before that instant counts as 0 only when the record shows the probe current within 1% (or bgood high) from that instant to the end. A probe current that still moves by more than 0.1% at the end of the record, a measure that finds no crossing, or a supply that never reaches 1.7 V stops the run with a message and a non-zero exit.

Both the start-up and the loop bench hung a single bias unit (and 78 fF in the loop bench) on nb, where the core puts the gates of the eight DACs (base 18 to 25 units plus 15 LSB units each), 41 units in the balun, 80 in the output stage and the detector's tails behind 20 kohm, roughly 6 pF by unit count. The start-up bench now instantiates tap_array (bias, slices and DACs) with the balun, the output stage and the detector, and the loop bench the same slices, DACs and blocks around the opened bias. The codes are those of the bias wait: DACs at 8, every tap off, the detector on at scale 8 and zq at 16. The real taps also load vgp and vcas, so the capacitors that stood in for them are gone. The 78 fF in the loop bench stays, because it stands for the eight core gates that the loop break hides from nb.

The table below compares the old and new benches (schematic, signoff sim at one corner).

| Figure | Corner | Single unit, from ramp end | Real loads, from 1.7 V |
|---|---|---|---|
| time_us, 10 ns ramp | tt | 0.043 | 0.268 |
| time_us, 100 us ramp | tt | -2.05 | 3.61 |
| time_us, 10 ns ramp | slow_cold | 0.074 | 0.385 |
| time_us, 100 us ramp | slow_cold | -1.95 | 0 |
| time_us, 10 ns ramp | slow_hot | 0.049 | 0.256 |
| time_us, 100 us ramp | slow_hot | -2.27 | 0 |
| margin_db | tt | 5.56 | 5.56 |
| margin_db | slow_hot | 5.58 | 5.58 |

The load slows the start-up on the fast ramp by a factor of about six and moves the loop's -3 dB point from 139 MHz to 11 MHz at tt. The gain margin is set by the loop gain at DC, which the load does not change, and no -360 degree crossing appears. At tt the 100 us ramp still climbs from 1.7 to 1.8 V for 5.6 us after the reference instant, and the probe current follows the supply by more than 1% over that span, so its 3.6 us is the end of the ramp rather than the start of the loop.
