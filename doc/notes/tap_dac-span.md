# tap_dac: span and saturation margins at the five corners

Each tap's DAC holds a graded base device (14, 15, 16, 17, 19, 20, 22 and 25 units of 4/0.5 um for taps 0 to 7) and four bits of 1, 2, 4 and 8 such units behind drain-side switches. The bits are the same on every tap. The tsuru-tap architecture (sections 2, 4.6 and 4.8) asks for at least 3 dB of chain gain at 4 GHz from code 1 to code 14 with no step above 0.4 dB, at least 50 mV of Vds - Vdsat on every DAC unit and at least 0.1 V on every other device, at every corner.

The tap block bench (benches/blocks/tap.sp) places the schematic array in the whole core on its board. For each tap it reads the margins with that tap on and every DAC at full scale, and the chain gain at 4 GHz for codes 0 to 15 with the other DACs at full scale. `make tap-margins` first runs the chain bench at each corner for its calibration codes, then the tap bench at those codes, and writes a summary. The figures below come from one such run at tt, slow_cold, slow_hot, fast_cold and fast_hot. The extracted array carries no device names and was not run with this bench, so the gains here are those of the schematic array and were not compared with the extracted one. The runs were made on a copy of the array that also held the return-node bleeds of "tap: negative conductance at the return ports", which carry almost no current and touch neither the DACs nor the tails.

## 1. Calibration codes

The chain bench found these codes, and the tap bench read them back from its sources.

| Corner | zq | lq | lqf | lqr |
|---|---|---|---|---|
| tt | 13 | 19 | 13 | 13 |
| slow_cold | 24 | 23 | 26 | 26 |
| slow_hot | 24 | 27 | 27 | 28 |
| fast_cold | 5 | 6 | 3 | 2 |
| fast_hot | 7 | 7 | 5 | 4 |

At these codes the chain trims every tap to a code of 7 to 13, and its estimated trimmed tail currents of adjacent taps differ by at most 7.5, 8.1, 7.9, 7.0 and 8.0% at the five corners in the order above, inside the 10% that the grading must hold.

## 2. Span and largest step

The table gives each tap's span from code 1 to code 14 and the largest step between those codes, in dB.

| Tap | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0 | 3.26 / 0.37 | 3.23 / 0.37 | 2.40 / 0.30 | 3.60 / 0.41 | 2.90 / 0.34 |
| 1 | 3.04 / 0.34 | 3.02 / 0.34 | 2.18 / 0.27 | 3.37 / 0.38 | 2.69 / 0.31 |
| 2 | 2.84 / 0.32 | 2.82 / 0.31 | 1.99 / 0.25 | 3.16 / 0.35 | 2.50 / 0.29 |
| 3 | 2.67 / 0.29 | 2.65 / 0.29 | 1.81 / 0.23 | 2.97 / 0.32 | 2.32 / 0.27 |
| 4 | 2.36 / 0.25 | 2.34 / 0.25 | 1.49 / 0.19 | 2.63 / 0.28 | 2.02 / 0.23 |
| 5 | 2.22 / 0.24 | 2.21 / 0.24 | 1.34 / 0.17 | 2.49 / 0.26 | 1.89 / 0.21 |
| 6 | 1.98 / 0.21 | 1.97 / 0.21 | 1.08 / 0.14 | 2.23 / 0.23 | 1.65 / 0.18 |
| 7 | 1.68 / 0.17 | 1.68 / 0.17 | 0.74 / 0.11 | 1.91 / 0.20 | 1.37 / 0.15 |

Only taps 0 and 1 reach 3 dB, and only at tt, slow_cold and fast_cold (tap 2 also at fast_cold). Tap 7 falls short by 1.32 dB at tt and by 2.26 dB at slow_hot, where no tap reaches 3 dB. The gain rises with every code on every tap and corner. The largest step is the one from code 1 to code 2, and it misses only on tap 0 at fast_cold, by 0.008 dB.

## 3. Saturation margins

The first table gives the smallest Vds - Vdsat of the fifteen DAC units and of the base device of each tap, in mV. The base device has the unit's geometry and is judged against the units' 50 mV.

| Tap | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0 | 27.1 / 71.1 | 59.1 / 105.3 | 16.9 / 111.3 | 35.2 / 60.6 | -11.1 / 41.5 |
| 1 | 24.7 / 68.4 | 56.9 / 102.9 | 14.1 / 107.8 | 33.3 / 58.6 | -14.0 / 38.3 |
| 2 | 22.3 / 65.8 | 54.8 / 100.5 | 11.3 / 104.3 | 31.4 / 56.7 | -16.8 / 35.2 |
| 3 | 19.9 / 63.2 | 52.7 / 98.1 | 8.6 / 100.8 | 29.6 / 54.8 | -19.5 / 32.2 |
| 4 | 15.4 / 58.2 | 48.5 / 93.5 | 3.3 / 94.1 | 26.1 / 51.1 | -24.8 / 26.2 |
| 5 | 13.2 / 55.8 | 46.5 / 91.3 | 0.7 / 90.8 | 24.4 / 49.3 | -27.4 / 23.4 |
| 6 | 8.9 / 51.1 | 42.6 / 87.0 | -4.4 / 84.3 | 21.1 / 45.8 | -32.3 / 17.8 |
| 7 | 2.8 / 44.3 | 37.0 / 80.7 | -11.9 / 74.8 | 16.3 / 40.8 | -39.4 / 9.8 |

The second table gives the smallest margin over the eight taps for each device group, in mV, with the tap that sets it. The dump cascodes are read while their own tap is off and the next tap is on.

| Devices | Floor | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| DAC units | 50 | 2.8 (tap 7) | 37.0 (tap 7) | -11.9 (tap 7) | 16.3 (tap 7) | -39.4 (tap 7) |
| DAC base | 50 | 44.3 (tap 7) | 80.7 (tap 7) | 74.8 (tap 7) | 40.8 (tap 7) | 9.8 (tap 7) |
| pair | 100 | 346.6 (tap 7) | 334.7 (tap 7) | 101.1 (tap 7) | 488.8 (tap 7) | 276.5 (tap 7) |
| on cascodes | 100 | 801.0 (tap 7) | 748.9 (tap 7) | 699.2 (tap 7) | 914.8 (tap 7) | 867.4 (tap 7) |
| dump cascodes | 100 | 869.7 (tap 0) | 814.1 (tap 0) | 787.3 (tap 0) | 972.8 (tap 0) | 946.9 (tap 0) |

The DAC units miss at every corner, worst on tap 7, which is 47 mV short at tt and 89 mV short at fast_hot. They are in triode on every tap at fast_hot and on taps 6 and 7 at slow_hot. The base device misses on tap 7 at tt, on taps 5 to 7 at fast_cold and on every tap at fast_hot, down to 9.8 mV. The pair holds its 0.1 V by 1.1 mV on tap 7 at slow_hot. The cascodes have more than 0.69 V everywhere.

## 4. Causes and possible fixes

The overdrives, switch drops, Vdsat and tail voltages quoted here are operating-point reads of the same core deck at each corner's codes, taken beside the bench (tap 0 at codes 1 and 14 at tt and slow_hot, tap 7 at full scale at all five corners).

The bits add the same current to every tap, so the relative step shrinks as the base grows, and the span falls from tap 0 to tap 7 at every corner. Bits scaled with each tap's base (4 um times base/14, or whole devices to the same effect) would give every tap about tap 0's column. That meets 3 dB at tt, slow_cold and fast_cold, but tap 0 itself spans only 2.40 dB at slow_hot and 2.90 dB at fast_hot, and its first step is already 0.41 dB at fast_cold. At slow_hot the pair runs at a larger overdrive (0.09 to 0.15 V from code 1 to 14 on tap 0, against 0.03 to 0.08 V at tt), and its gm grows as about I^0.56 against I^0.69 at tt. On tap 0 the first step is 0.11 to 0.13 of the span at every corner, and a smaller base raises that share, so a base ratio that gave 3 dB at slow_hot would put about 0.5 dB or more on the first step at fast_cold (an estimate from the spans above). Scaled bits therefore fix the grading but not the corners. The spread of the pair's gm law over the corners must shrink as well, for example with a lower overdrive at the hot corners, or the code steps must be made more even in dB.

The unit margins are lost in two places. At full scale the bit switches of tap 7 drop 32 to 35 mV at tt, 68 to 80 mV at slow_hot, 40 to 42 mV at fast_hot and 13 to 19 mV at fast_cold, against the 10 mV that the architecture allows. The units' Vdsat is 0.184 V at tt and 0.235 to 0.243 V at the hot corners, above the 0.2 V allowed at slow_hot, while the tail node on tap 7 sits at 0.19 V (fast_cold) to 0.32 V (slow_hot). The tail also falls by about 27 mV from tap 0 to tap 7 at tt, because the larger tails need more pair gate-source voltage from the shared vgp. Switches about eight times wider would bring the drops to about 10 mV and lift the units close to the base device's column, which still leaves tap 7 short at tt, fast_cold and fast_hot. A lower Vdsat for units and mirror reference together (a larger W/L) would cover the rest. A higher tail is not available at slow_hot, where the pair keeps only 101 mV.

## 5. Not run

The extracted array, mismatch samples and the crossed corners were not run with this bench. The margins are taken at full scale only, and the gains with the other DACs at full scale.

## Recorded attempt: wider bit switches

A scratch copy of tap_dac with bit switches eight times wider (8, 16, 32 and 64 um) was run through the tap block bench at slow_hot with the chain bench's codes there (zq 24, lq 27, lqf 27, lqr 28), beside the design as it stands. The DAC unit margin of tap 7 went from -11.9 to +63.5 mV and that of tap 0 from 16.9 to 99.7 mV, while the pair margin of tap 7 fell from 100.8 to 97.8 mV. The spans did not move: tap 7 spans 0.74 dB and tap 0 2.44 dB either way. The switches therefore mend the units' headroom but not the span, which the graded base sets against a fixed LSB. Bits scaled with each tap's base would give tap 7 about tap 0's span, which the trim at slow_hot needs to cross one scale code (see "trim: insertion gain at slow_hot under -18 dB"). Neither change is in the design.
