# trim: the slow corners

With the 3 by 0.25 um followers the trim bench on the extracted array failed at both slow corners. At slow_cold tap 7 ended at code 15 after a scale of 8, and at slow_hot the scale search ended at 0 and tap 7 at code 0.

## 1. slow_cold: comparator common mode

The longer followers lowered det, and the reference pair lowers it further as the scale code rises. The detector block with the core's bias at zq 24 gave det at 0.653 V with no tone and no reference at slow_cold, and 0.604 V with the reference at code 15. The StrongARM decision bench, moved to other common modes at the corner, decided all five cases at 0.70 V with a delay of 4.4 ns and got four of them wrong at 0.65 V, where it does not resolve before the strobe ends. The trim comparator was therefore deciding at or below the point where it stops resolving.

In a copy of the detector the follower gate bias vbd was raised to 0.95 vdd from 0.90 vdd with the reference applied (1.617 V against 1.529 V at slow_cold), which raises det by 84 mV. xrd1 went from 3.15 to 1 um and xrd2 took the difference, so the string kept its 45 kohm and vb moved by only 9 mV. In the trim runs det then read 0.757 V during the probe at slow_cold and 0.795 V at slow_hot, and the comparator decided consistently at both corners.

## 2. slow_hot: tap 7 cannot span a scale step

With the common mode mended, slow_hot still ends with fault high. The scale search stops at code 1 and the tap search then runs to code 0, where det still reads 2.9 mV above the reference. A run of the core with fixed codes (zq and far-end codes from the chain bench, scale at code 1, the bench tone) stepped tap 7 through codes 10, 0, 5 and 15. The output swing moved only from 28.3 to 30.5 mV peak to peak, 0.65 dB over the whole DAC, and det - detref spanned less than 7 mV, with the 10 and 15 readings equal in swing. The DAC is meant to move the gain by about 0.2 dB a code, so tap 7 compresses at the bench tone at this corner. One scale step at the bottom codes is 6 to 10 mV at slow_hot, so the tap search cannot reach the reference that the scale search picked.

The copy's gate resistors of the detector and replica were 36 kohm instead of 40 kohm, which lowers the reference by a tenth and so raises the scale code. That moved slow_cold from scale 6 to 8, put tt at 7 and left slow_hot at scale 1, which is not enough. The compression lies in the tap array or the output stage at slow_hot, and it has not been mended here.

## 3. Trim bench read instant

The trim bench as it stood for these runs stopped when probe_done rose and read its results 0.5 ns earlier. The probe sets probe_done and its threshold in the same clock edge, so every run read probe_done low and the threshold as 0 and reported code_error 99, whatever the circuit did. The bench now reads 10 ns after probe_done. The figures below marked as a copy come from a copy of the generated deck that runs 3 ns past probe_done before it reads; everything else in that copy is the bench as generated.

## 4. Runs

Every run below used the extracted tap array. The runs are listed in order, with the detector as it stood at the time.

| Run | Corner | Detector | zq, lq | Scale | Found, threshold | code_error | gain_db | det - detref at F (mV) |
|---|---|---|---|---|---|---|---|---|
| trim bench | slow_cold | vbd raised, 40k | 24, 23 | 6 | 8, not read | 99 | -15.67 | -1.15 |
| trim bench | slow_hot | vbd raised, 36k | 24, 27 | 1 | 0 (fault), not read | 99 | -18.41 | +2.93 |
| copy | slow_cold | vbd raised, 36k | 24, 23 | 8 | 8, 9 | 0 | -15.68 | -0.80 |
| copy, 1.7 V | tt | vbd raised, 36k | 13, 19 | 4 | 6, 7 | 0 | -17.19 | -1.24 |
| copy | tt | vbd raised, 36k | 13, 19 | 7 | 9, 10 | 0 | -16.30 | +0.22 |
| trim bench | tt | vbd raised, 36k | 13, 19 | 7 | 7, not read | 99 | -16.59 | -1.47 |

The first tt copy ran with the tt models at 1.7 V, because the generated deck sets vdd again after the corner header, and the second at 1.8 V. The tt copy and the tt bench run hold the same netlist in a different order, and tap 7 ended two codes apart (9 and 7) after the same scale code, so a decision within about a millivolt of the reference can go either way between such runs.

The block and chain runs behind the causes are listed in the next table.

| Run | Corner | Result |
|---|---|---|
| chain bench | slow_cold | zq 24, lq 23, tap7_code8_db -15.51 |
| chain bench | slow_hot | zq 24, lq 27, tap7_code8_db -17.20 |
| StrongARM decision bench at 0.65 V | slow_cold | four of five decisions wrong |
| StrongARM decision bench at 0.70 V | slow_cold | five correct, delay 4.4 ns |
| StrongARM decision bench at 0.68 V | slow_hot | five correct, delay 2.7 ns |
| detector block, core bias at zq 24 | slow_cold | det 0.653 V no tone, 0.604 V at scale 15 |
| detector block, core bias at zq 24 | slow_hot | det 0.681 V no tone, 0.620 V at scale 15 |
| detector block, core bias at zq 24, reference at scale 8 | slow_cold | det 0.617 V before, 0.700 V after |
| detector block, core bias at zq 24, reference at scale 8 | tt | det 0.693 V before, 0.787 V after |
| core at fixed codes, scale 1 | slow_hot | swing 28.3 to 30.5 mV over tap codes 0 to 15 |

## 5. Status

The detector change is not in the design yet: it was run at slow_cold and tt only. The trim bench with the corrected read instant, on the design without it, trims slow_cold to code_error 0 (scale 6, code 9, threshold 10, det 0.55 mV under the reference), so the comparator resolves there, though with the small common-mode margin that section 1 shows. The same bench at slow_hot ends with the scale at 0, tap 7 at code 0 and fault high, and -18.04 dB. The compression of tap 7 at slow_hot agrees with the tap block bench, where the DAC units of tap 7 sit 12 mV inside triode at full scale at that corner (see "tap_dac: span and saturation margins at the five corners").
