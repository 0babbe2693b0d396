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

## Gate resistor and nb capacitor

Each DAC now takes its gates from nb through a resistor of its own (xrg, high-resistance poly, w = 0.35 um, l = 9.1 um, 10 kohm at tt and 8.7 to 11.4 kohm over the corners), and each slice carries a 1 pF MIM from nb to vss (xcnb, 22.2 um square). Neither part carries DC current, so the bias and the tail currents are unchanged.

A MIM on the DAC gates, as in the scratch runs above, was drawn first and did not meet the row. Tap 5's rp stayed at -8.1 uS at slow_cold, and taps 5 and 6 went down to -1.5 uS at slow_hot (ports bench, extracted array). Scratch runs of that ports deck at slow_cold, with taps 3, 5, 6 and 7 on in turn at code 8, then separated the parts. The gates' own 0.28 to 0.39 pF already hold them at AC ground in the band, so a MIM there changes nothing. The resistor hides that capacitance from nb, however, and nb then swings with the tails of the balun and the output stage. The table below gives the weakest rp conductance of the four taps in uS.

| Change to the extracted netlist as first drawn | Weakest rp |
|---|---|
| 1 pF MIM on each DAC's gates | -7.9 |
| gate MIMs removed | -7.7 |
| gate MIMs replaced by 1 nF | -8.0 |
| nb held at AC ground (1 nF) | +18.8 |
| gate MIMs removed, 4 pF on nb | +10.3 |
| gate MIMs removed, 8 pF on nb | +14.1 |
| as above, gate resistors at 5.4 kohm | +13.9 |
| as above, gate resistors shorted | +2.6 |

Both parts are needed, and the resistor's value matters little above 5 kohm, so the MIM was moved from the gates to nb.

The resistor is drawn in the first row of each slice beside xrbp and xrbn, and the DAC's gate net has a spine of its own between nb and vgp. The nb MIM stands in a column of its own right of the cascode gate decoupling and of every row, and its top plate rises on m3 straight to the nb bus, clear of the return tracks. The slice pitch grew from 56.6 to 83.9 um and the array from 122,800 to 174,100 um2.

The drawing added 0.26 to 0.29 fF to the return nodes and 0.07 to 0.19 fF to the forward nodes at tt (node capacitance bench, tools/node_cap.py). That lengthened every step of the chain bench at tt by about 0.06 ps and took the largest from 18.96 to 19.02 ps, over the row's 19 ps. The return MIM share cr was therefore lowered from 60.75 to 60.35 fF inside the array and from 18.35 to 17.95 fF at the ends, and cf by 0.2 fF inside. The end cf stay at the kit's smallest MIM. With the tap off, every interior node now holds within 0.11 fF of its value before the change (84.38 to 84.57 fF on fp, 85.25 to 85.44 on fn, 84.81 on rp and 85.25 on rn), the end return nodes 41.96 and 42.73 to 42.75 fF (42.04 and 42.83 to 42.84 before), and the end forward nodes sit 0.07 to 0.19 fF heavier.

Every figure below comes from the extracted array, one corner a run with signoff sim. The "before" runs used a copy of the tree without the change, built the same way. The ports bench gives the worst shunt resistance in kohm over every tap, both states and codes 1, 8 and 14, as the table below shows.

| Corner | Inputs, before | Inputs, after | Outputs, before | Outputs, after | Weakest on-state output, after |
|---|---|---|---|---|---|
| tt | 24.7 | 24.6 | 16.9 | 17.4 | 23.8 uS |
| slow_cold | 29.2 | 29.0 | -41.6 | 25.5 | 11.4 uS |
| slow_hot | 28.2 | 28.1 | -121.7 | 22.3 | 14.4 uS |
| fast_cold | 20.0 | 20.0 | 9.7 | 10.8 | 38.9 uS |
| fast_hot | 21.7 | 21.7 | 10.6 | 9.6 | 46.6 uS |

The lowest output value is now tap 7 (rp or rn, on, code 14) at every corner, and every port of every tap is positive. The largest capacitance change of the ports bench runs from 1.22 fF (slow_cold) to 2.43 fF (fast_cold), against 1.67 to 2.12 fF before. The array's own configuration passes (DRC, LVS, extraction and array_ports at five corners), with port_cap_change at 2.211 fF against 2.338 fF before.

The chain bench was run at tt and slow_hot with the codes found at each corner. The table below gives its figures.

| Figure | tt, before | tt, after | slow_hot, before | slow_hot, after |
|---|---|---|---|---|
| step_ps | 16.35 to 18.96 | 16.35 to 18.96 | 17.79 to 20.89 | 17.79 to 20.88 |
| isolation_db | 53.81 to 54.12 | 54.00 to 54.31 | 53.04 to 53.27 | 53.22 to 53.45 |
| tap7_code8_db | -16.86 | -16.85 | -17.20 | -17.20 |
| gain_db, trimmed | -17.10 to -16.89 | -17.08 to -16.88 | -17.32 to -17.22 | -17.31 to -17.21 |

The fix costs no gain. The table below gives the bias and settling benches. The loop bench runs the schematic slices, so it sees the new DAC netlist but none of the drawing.

| Bench | Corner | Before | After |
|---|---|---|---|
| loop, margin_db | slow_cold | 5.96 | 5.96 |
| loop, margin_db | fast_hot | 5.08 | 5.08 |
| startup, time_us | slow_cold | 0.43 | 0.76 |
| startup, time_us | fast_hot | 8.65 | 8.69 |
| settle, time_ns | tt | 10.83 | 13.82 |
| settle, time_ns | slow_cold | 16.09 | 17.59 |
| settle, time_ns | slow_hot | 18.59 | 19.59 |
| settle, time_ns | fast_hot | 9.31 | 11.31 |

The loop's margin is set at DC, and it has no later crossing of -360 degrees before or after. Settling after a tap change grew by 1 to 3 ns and stays under the 20 ns of its row. The figure counts the last excursion beyond 1 ps. At tt the delay dips below its final value about 2 ns after the change reaches the output, by 0.85 ps before and by 2.5 ps after, and comes back within 1 ps about 3 ns later. Scratch runs of the settle deck at tt on the drawn array gave 12.3 ns with the gate resistors shorted and the nb MIMs removed, 12.6 ns with the resistors shorted, 13.3 ns without the nb MIMs, and 13.1 ns with a further 1 pF on each DAC's gates, so no single part sets the increase. The trim, power and pulse benches were not run.

## Status

The gate resistors and nb capacitors are in the design and the drawn array, and port_shunt_resistance is met at all five corners on the extracted array. The bleeds are not used.
