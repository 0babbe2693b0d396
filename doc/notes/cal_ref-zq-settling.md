# cal_ref: zq search ahead of calp at slow_cold

In zq mode calp follows the replica through the input-select switches and carries the 2.3 pF of xcth, while caln follows rext, which does not move with the code. At slow_cold both legs sit near 0.9 V, where the PMOS switch hardly conducts and the 2 um NMOS has little overdrive. A transient of the block at slow_cold with the clocks stopped and the code stepped from 16 to 24 left 22.8 mV of the 56.3 mV step 70 ns after it, a time constant of about 77 ns. The controller strobes three settle cycles after each code change, about 70 ns, so every decision read a level still close to the previous code's. The search ended at zq 24 while the settled divider changes sign between codes 19 and 20, and at slow_cold_fast_rc it ended at 1 against 4. The cal_ref block bench did not show this, because it starts each trial from an operating point at that code.

## 1. Check

The chain bench now also runs a settled deck (zq_settled), which takes an operating point of the calibration path in zq mode at each of the 32 codes and prints the code that the search reaches on these settled levels as cal_zq_settled. While the divider falls monotonically this is the last code at which calp is above caln. A zq search that ends more than one code from it is a calibration miss, and the steps then print as 99, as they do after a calibration fault. The deck adds about 2 s to the bench.

## 2. Fix

Both NMOS switches (xmpn and xmnn) are now low-threshold devices of 4 um in two fingers. Their drain area is that of the former 2 um devices, so the junction load on caln, which adds to Crep in lq mode, is unchanged. The same transient leaves 1.5 uV of the step after 70 ns, a time constant near 7 ns. Other switches in the same transient left the residuals below. The controller's timing is unchanged.

| switches | residual after 70 ns |
|---|---|
| NMOS 2 um, PMOS 4 um (before) | 22.8 mV |
| PMOS 32 um, NMOS as before | 18.9 mV |
| NMOS 4 um | 6.6 mV |
| NMOS 8 um | 0.20 mV |
| low-threshold NMOS 2 um | 0.21 mV |
| NMOS 16 um | 0.2 uV |
| low-threshold NMOS 4 um (fix) | 1.5 uV |

The PMOS is nearly off at that level, so only the NMOS was changed.

## 3. Runs

The table below gives the codes of the calibration path before the fix (commit 9e4ed75) and after it (commit a488258). The slow_cold codes before and after and the tt codes after come from the chain bench through signoff sim. The other codes come from the chain bench's first step alone (the calibration deck and the settled deck), run with the corner's header from the kit header tool and the schematic calibration cells. The calibration path is schematic in every run.

| corner | before: zq, settled | lq | lqf, lqr | after: zq, settled | lq | lqf, lqr |
|---|---|---|---|---|---|---|
| tt | 13, 13 | 19 | 13, 13 | 13, 13 | 19 | 13, 13 |
| slow_cold | 24, 19 | 23 | 26, 26 | 19, 19 | 28 | 23, 23 |
| slow_hot | 24, 24 | 27 | 27, 28 | 24, 24 | 27 | 27, 28 |
| fast_cold | 5, 4 | 6 | 3, 2 | 4, 4 | 8 | 2, 2 |
| fast_hot | 7, 7 | 7 | 5, 4 | 7, 7 | 7 | 5, 4 |
| slow_cold_fast_rc | 1, 4 | 12 | 0, 0 | 3, 4 | 9 | 1, 1 |
| fast_hot_low_supply | 7, 7 | 7 | 5, 4 | 7, 7 | 7 | 5, 4 |
| res_high_cap_low | 21, 20 | 7 | 18, 18 | 21, 20 | 7 | 18, 18 |
| res_low_cap_high | 5, 5 | 28 | 8, 8 | 5, 5 | 28 | 8, 8 |
| typical_hot_low_supply | 16, 16 | 18 | 16, 16 | 16, 16 | 18 | 16, 16 |

At slow_cold_fast_rc the settled divider is 1.9 mV above zero at code 4, and at res_high_cap_low 0.4 mV below it at code 21, so a search one code off there is within the comparator's resolution.

lq moves only where zq moves. The cal_ref block bench, run at every corner with the corner's header, gives the same zq and lq before and after at nine of the ten corners (tt: zq 13, lq 20; slow_cold: 19, 28). At typical_hot_low_supply it gave zq 17 before and 16 after, where code 17 is 2.8 mV below zero. With the zq search held at 16 or 17 its lq search gives 19 or 18 with either switch, and at slow_cold with zq held at 24 it gives 24 with either. The chain's lq of 23 at slow_cold therefore came from the wrong zq, and 28 is the MIM's own factor at that corner.

## 4. Chain at tt and slow_cold

At tt the chain bench after the fix gives steps of 17.28 to 18.15 ps, ripple up to 2.23 ps and isolation of at least 53.75 dB, with no tap search at an end code.

With the codes now found at slow_cold the chain bench misses delay_step there by more than before. The far-end codes fall from 26 to 23 with lq, the steps run 16.89 to 21.64 ps and the DAC searches of taps 0 to 2 end at code 15 (tap 7 at code 8 -15.89 dB), against 17.69 to 19.62 ps and no end code before. The chain deck alone, on the netlist and header of the slow_cold run before the fix, was run at three sets of codes.

| zq, lq, lqf, lqr | steps (ps) | tap codes 0 to 7 |
|---|---|---|
| 19, 28, 23, 23 | 16.89 to 21.64 | 15 15 15 14 12 11 9 8 |
| 24, 28, 23, 23 | 16.92 to 21.69 | 15 15 15 14 12 11 9 8 |
| 19, 23, 26, 26 | 17.66 to 19.75 | 12 12 11 11 9 9 9 8 |

The first row equals the chain bench after the fix, so its figures follow from the codes alone, and the far-end codes, not zq, move the steps. This is not mended here.
