# tap: negative conductance at the return ports

On the extracted array the ports bench printed a negative shunt resistance for the return ports (rp, rn) of the taps that are on. The worst conductance was -1/41.6 kohm at slow_cold and -1/121.7 kohm at slow_hot, both at tap 7 rp, and the row's figure was -696 and -367 kohm there. Taps 2 to 7 went negative at slow_cold and taps 3 to 7 at slow_hot, while tt, fast_cold and fast_hot stayed positive. The input ports and every port of a tap that is off were positive at all five corners.

## Cause

The ports bench drives one port alone, so half of its signal is common mode to the tap. Through the cascode's drain to source coupling (the device's own capacitance and the drawn 2.8 fF from each return drain to its own cascode's source) that share reaches the cascode node and the tail of the on tap. The tail couples through the DAC's gate to drain capacitance into nb, which biases every DAC, the balun and the output stage. The return line also drives the output stage's input pair, whose tail hangs on nb as well. The tail currents follow nb, and the on tap sends its share back into the return port with a phase set by the line, so the sign of the conductance changes across the band. In differential operation the tails are virtual grounds and this path stays quiet.

Scratch runs of the ports deck at slow_cold with tap 7 on at code 8 (extracted array before the change, minimum over 3.1 to 4.8 GHz) separate the paths. The table below gives the conductance of tap 7's return ports in uS.

| Change to the extracted netlist | rp | rn |
|---|---|---|
| none | -22.1 | -10.2 |
| drawn drain to own source coupling removed | -8.9 | +6.2 |
| nb held at AC ground (1 nF) | +20.7 | +22.9 |
| 5 pF added on nb | -3.0 | +5.9 |
| 5 kohm from nb to each DAC's gates, with 1 pF on them | -2.2 | +14.2 |
| 50 ohm added from fp7, fn7, rp7, rn7, rp6 and rn6 to vdd | -14.6 | -7.6 |

At slow_hot, taking out rp's coupling to the cascode gates made no difference. With every line port on 50 ohm to vdd and without the balun and the output stage (a block run of the array alone), tap 7's own return conductance (port less bleed) stays positive, 41 uS at tt and 25 uS in a copy of that bench at slow_cold.

## Fix tried

In a copy of the design each return node got a bleed of high-resistance poly to vdd (xrlp and xrln in the tap, w = 0.35 um, l = 22.5 um). The array draws it in three stripes of 7.5 um in a row of its own under the cascode gate drivers, about 25 kohm or 40 uS at tt (37 uS at slow_cold, 43 uS at fast_hot). The return line sits at vdd, so the bleeds carry almost no current, and the power bench at tt gives 44.57 mW before and after.

The bleed row lengthened the return spines and added 4.8 fF to rp and 6.5 fF to rn in antiphase (node capacitance bench, tools/node_cap.py, at tt). In that copy the return MIM share cr went from 60.75 to 56.2 fF inside the array and from 18.35 to 13.9 fF at the ends, and rn's MIM was made 2.15 fF smaller than rp's. With the tap off, every interior return node then held 84.95 fF on rp and 85.06 fF on rn (84.74 and 85.21 fF before), and the end nodes 42.39 and 42.76 to 42.80 fF (42.04 and 42.83 to 42.84 fF before). The on state stayed 3.2 fF heavier.

A resistor between nb and each DAC's gates removes most of the cause without loss. In a scratch run of the ports deck at slow_cold with 10 kohm there and a 75 kohm bleed, the weakest on-state output conductance was 6 uS. It changes the load that the bias loop sees on nb, and it was not drawn.

## Results

The ports bench was run at all five corners on the extracted array (signoff sim, one corner each, codes 1, 8 and 14). The table below gives the worst shunt resistance in kohm over all taps, both states and the three codes. A negative value is the strongest negative conductance.

| Corner | Inputs, before | Inputs, after | Outputs, before | Outputs, after |
|---|---|---|---|---|
| tt | 24.7 | 24.7 | 16.9 | 10.0 |
| slow_cold | 29.2 | 29.3 | -41.6 | 12.9 |
| slow_hot | 28.2 | 28.2 | -121.7 | 13.4 |
| fast_cold | 20.0 | 20.0 | 9.7 | 6.6 |
| fast_hot | 21.7 | 21.7 | 10.6 | 7.1 |

The lowest output value is tap 0 (rp or rn, on, code 14) at every corner. The weakest positive conductance of an on tap's output after the change is 15 uS (65 kohm) at slow_cold. The largest capacitance change of the ports bench is 2.11 fF at fast_hot, and the array's own port_cap_change is 2.336 fF at fast_hot against 2.338 fF before.

The chain bench was run at tt and slow_hot with the codes found at each corner, before and after. The table below gives its figures.

| Figure | tt, before | tt, after | slow_hot, before | slow_hot, after |
|---|---|---|---|---|
| step_ps | 16.35 to 18.96 | 16.27 to 18.96 | 17.79 to 20.89 | 17.81 to 20.62 |
| isolation_db | 53.81 to 54.12 | 53.68 to 53.92 | 53.04 to 53.27 | 52.81 to 52.99 |
| tap7_code8_db | -16.86 | -16.99 | -17.20 | -17.32 |
| gain_db, trimmed | -17.10 to -16.89 | -17.19 to -17.02 | -17.32 to -17.22 | -17.44 to -17.33 |

The bleeds cost the far tap 0.11 to 0.14 dB and the isolation 0.1 to 0.3 dB. The trim bench, which judges the insertion gain, was not run.

The before figures come from a copy of the tree without this change, built with make layout and run the same way. The array's own configuration (DRC, LVS, extraction and array_ports at five corners) passes with the bleed row. The two planted faults that redraw the array still apply, and with either of them the chain bench at tt misses the isolation row (25.7 dB with the return tracks swapped, -3.3 dB with the cascodes swapped).

## Status

The bleeds held back while the slow_hot trim ended at code 0. The trim now lands inside the range there (scale 1, -17.34 dB in the clean-clone CI run of fb32726), so the bleeds are in the design, drawn again as above with 22.5 um of poly each and the return MIMs rebalanced (see "tap_array: line nodes heavier than the section on the extracted array"). The controller's far-end table takes the return share that they leave, 640 per mille.

The ports bench on the extracted array with the bleeds, one run a corner, gives the worst shunt resistance in kohm and the largest capacitance change in fF below.

| Corner | Inputs | Outputs | Largest dc_ff |
|---|---|---|---|
| tt | 25.2 | 10.18 | 1.58 |
| slow_cold | 29.7 | 13.14 | 1.50 |
| slow_hot | 28.7 | 13.06 | 1.63 |
| fast_cold | 20.7 | 6.73 | 1.68 |
| fast_hot | 22.1 | 6.95 | 2.10 |

The lowest output is tap 0, on, at every corner. The chain bench at tt gives steps of 16.80 to 18.51 ps, ripple up to 2.14 ps, isolation of 53.50 to 53.68 dB and -14.92 dB for tap 7 at code 8, with the far-end table of the earlier share.
