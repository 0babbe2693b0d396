# trim: scale decisions on an unsettled detector at slow_hot

The whole top level at slow_hot, with the time step held under 10 ps, ended its trim with tap 7 at code 0 and fault. The scale search had dropped scale 2, whose settled level lay above the reference, and stopped at scale 1. There tap 7's level at code 1 still lay above the reference, so its search ran out.

## 1. Cause

det - detref settles after a code change with a time constant of about 43 ns at slow_hot, 39 ns at slow_cold, 31 ns at tt, 27 ns at fast_hot and 24 ns at fast_cold (detector block deck with the scale stepped from 4 to 2 under a tone, outside the project's benches). The slow part is the followers' hold nodes with det's 1 pF behind them, and the 40 kohm follower gate resistors against the 300 fF coupling capacitors. The controller waited three quiet cycles after every code change and took its five strobes 60 to 140 ns after it. A scale step moves the detector by up to about 25 mV at the bottom of the scale, so the first three strobes still lay several millivolts short of the settled level, and a scale code whose settled level was up to about 2.5 mV above the reference was dropped.

At scale 1 tap 7's level at code 10 lay 10 mV above the reference, while tap 7's DAC moves the detector by only about 7 mV from code 10 to code 1 at slow_hot, so its search could not reach the reference. Even on settled decisions one scale step near the bottom of the scale (about 7 mV there) is more than that, so a part whose level falls in the last millivolt of a step runs out at code 0 as well.

The trim bench did not show it: it reads only the final codes and fault, and its step under the tone is set by the truncation error, up to about 31 ps, which reads det lower. In the CI run of 3bb9ff0 its search ended at scale 1 with tap 7 two codes from the end of its range. The model decides on settled levels.

## 2. Check

`make trim-decisions CORNER=...` (tools/trim_decisions.py, outside CI) runs the trim bench's own deck with a maximum step of 9.5 ps from power-up and writes det, detref, the clocks, the comparator and the codes. Each trim_clk window is one decision. A second deck (benches/trim_settled.sp) holds the core at each decision's codes with the tone for 410 ns and reads det - detref and the comparator's latched output at the last five falling clk edges; the reads must agree within 0.05 mV. A decision is wrong when its majority differs from the comparator's majority on the settled detector, which is the sign of the settled level as the comparator sees it, its own offset included. Where the comparator's readings on the held codes are mixed, the settled level lies inside its decision band and each reading's kickback moves the next read; the reads must then agree within 0.5 mV, and a decision that went the other way is counted as at threshold, not as wrong. A maximum step of exactly 10 ps, and of 5 ps, stopped the trim run at slow_hot with "timestep too small" where a step met a clock breakpoint in the zq search; 9.5 ps runs through.

On the design of b50154c at slow_hot (extracted array, zq 22, lq 29, far ends 26):

| # | Decision | Scale | Tap 7 code | Strobes (mV) | Majority | Settled (mV) | Verdict |
|---|---|---|---|---|---|---|---|
| 0 | scale | 8 | 10 | -39.99 to -39.07 | below | -38.37 | right |
| 1 | scale | 4 | 10 | -23.56, -19.18, -16.76, -15.23, -14.26 | below | -11.64 | right |
| 2 | scale | 2 | 10 | -5.34, -2.46, -0.87, +0.18, +0.60 | below | +2.43 | wrong |
| 3 | scale | 1 | 10 | +5.28 to +8.65 | above | +10.01 | right |
| 4 to 7 | tap 7 | 1 | 8, 4, 2, 1 | +8.52 to +2.20 | above | +8.74, +5.49, +3.51, +2.43 | right |

The trim ended at scale 1 with tap 7 at code 0, fault high and code_error 99.

## 3. Fix

trim_ctrl waits eight quiet cycles before a strobe window after the scale code changes, after a change of tap, and at the start of the scale search, and four after a change of a DAC code within a tap's search. The third strobe, which decides a majority whose strobes approach the settled level from one side, then comes 200 ns after a scale or tap change and 120 ns after a DAC change. A single time constant of 43 ns would leave about 0.3 mV of a 25 mV scale step and about 0.2 mV of a 4 mV DAC step there, near the comparator's noise of about 0.2 mV. The bench's code probe reads with four quiet cycles as well.

Where tap 7's search still ends at code 0, the scale rises one code, to the first reference above tap 7's level at code 10, and tap 7 is searched once more from code 8. Tap 7's DAC then needs to span one scale step from code 1 to code 14, not from code 1 to code 10. fault rises if the second search ends at code 0 or 15 too, or if the scale is already at 15.

A trim now takes 372 cycles after the calibrations in place of 291, and 40 more where tap 7 is searched twice. The transistor trim bench carries the tone for about 2.3 us in place of 1.8 us.

## 4. Attempts left out

Faster detector settling was tried on the detector block deck at slow_hot, which gave 43 ns as built. Four times the follower sink current gave 25 ns, but moved det - detref at scale 2 under the tone from -12 to -22 mV, which would move every corner's scale code and put slow_hot at the bottom of the scale. A quarter of det's and detref's capacitance gave 31 ns and a third of the follower gate coupling capacitance about 35 ns, each with a slow tail, and the smaller det capacitance lets more comparator kickback into the hold nodes. None of them is in the design.

## 5. Runs

All runs below are of the trim decisions bench, on the extracted array with a maximum step of 9.5 ps, outside CI. The design of b50154c is the one before the fix, that of 4080441 the one after it (the commits after it change no circuit, controller or bench deck). The tool's handling of mixed held readings (section 2) came after the runs marked with a star, whose held readings were all unanimous, so their verdicts are the same. The first slow_cold run stopped on the mixed readings of tap 7 at code 9; the row gives its rerun, whose held readings there are mixed (level +0.18 mV) and whose decisions there went below, as the comparator's majority did.

| Corner | Design | Scale | Tap 7 found, threshold | fault | gain_db | Decisions: scale, tap 7, probe | Wrong |
|---|---|---|---|---|---|---|---|
| slow_hot | b50154c | 1 | 0, 0 | high | -17.49 | 4, 4, 1 | 1 (scale 2)* |
| slow_hot | 4080441 | 2 | 6, 7 | low | -16.76 | 4, 4, 2 | 0* |
| tt | 4080441 | 6 | 7, 8 | low | -15.21 | 4, 4, 2 | 0* |
| slow_cold | 4080441 | 4 | 9, 10 | low | -15.53 | 4, 4, 2 | 0 |
| fast_cold | 4080441 | 15 | 0, 0 | high | -12.33 | 4, 4, 1 | 0* |
| fast_hot | 4080441 | 4 | 6, 7 | low | -15.48 | 4, 4, 2 | 0* |

fast_cold still ends at scale 15 with fault, as the trim bench does in CI there (C2 in signoff/pending); every decision there was right, but the detector lies above every reference.

At slow_hot after the fix:

| # | Decision | Scale | Tap 7 code | Strobes (mV) | Majority | Settled (mV) | Settled reading |
|---|---|---|---|---|---|---|---|
| 0 | scale | 8 | 10 | -38.71 to -38.92 | below | -38.37 | below |
| 1 | scale | 4 | 10 | -13.57, -13.17, -13.05, -12.86, -12.66 | below | -11.64 | below |
| 2 | scale | 2 | 10 | +1.27, +1.35, +1.38, +1.52, +1.67 | above | +2.43 | above |
| 3 | scale | 3 | 10 | -4.44 to -4.76 | below | -4.58 | below |
| 4 | tap 7 | 2 | 8 | +0.70 to +0.53 | above | +1.17 | above |
| 5 | tap 7 | 2 | 4 | -1.64 to -1.93 | below | -1.57 | below |
| 6 | tap 7 | 2 | 6 | -0.31 to -0.12 | below | +0.15 | below |
| 7 | tap 7 | 2 | 7 | +0.65 to +0.21 | above | +0.42 | above |

Three things the runs show beyond the verdicts:

- The last strobes still lie 0.2 to 1.0 mV from the held level after a scale step at slow_hot (decisions 1 and 2) and up to 0.5 mV after a DAC step, more than a single 43 ns time constant leaves. Part of it is a slower tail, or a difference between the trim run's bias and the held run's, which was not examined further. At slow_cold the scale-4 decision's strobes lay 0.8 to 1.4 mV under its held level of +1.19 mV and it was kept by three strobes of five. A scale or tap code whose settled level lies within about 1 mV of the reference can therefore still be decided from the side it was approached.
- At slow_hot the comparator reads below on a settled level of +0.15 mV and above on +0.42 mV, so its offset in the core lies between those; the bench counts it as the comparator's own reading.
- At tt and fast_hot the first strobe of each window reads up to about 1.4 mV away from the four after it, which the majority outvotes.

The CI trim bench, whose step under the tone reaches about 31 ps, ends at slow_hot at scale 1 with tap 7 at code 2 against threshold 3 (-17.34 dB, clean-clone run of cabada8), where the 9.5 ps run ends at scale 2: the coarser step reads the detector lower, as "trim: device bypass read the detector low under the tone" found at tt.
