# parray: MSB leg of the 100 ohm arrays

When the code law widened to 0.75 + 0.018 code, the MSB leg of the 100 ohm arrays came down to 347 ohm. It kept the 1.41 um poly of the 300 to 1500 ohm class, whose heads alone are 221 ohm, and with the switch (116 ohm in parray_dn, 69 ohm in parray_up) its body length came out negative. The max(0.5, ...) floor drew it at 0.5 um, so the leg was about 509 ohm in parray_dn and 463 ohm in parray_up. At tt the MSB then added 11.2 LSB in term_far and 12.2 LSB in term_near instead of 16, and code 16 had less conductance than code 15. Wherever the zq search ends at 16 or above (the slow corners, and typical transistors at 85 C) the 100 ohm terminations sat several percent high. The zq replica was off for another reason. Its MSB switch sat at the 1 um minimum and took a quarter of its leg, and with 0.9 V across the array the switch's small-signal resistance is well above its zero-bias figure, so its MSB added 14.4 LSB at tt and 11.1 LSB at slow_hot.

Widening the MSB leg alone did not hold the law over the corners, because two smaller errors sat under the first. The switch's Ron*W was one figure (850 ohm*um NMOS, 3700 ohm*um PMOS), while the kit's switches at full drive run from 820 and 3620 ohm*um at 1 um down to 760 and 3260 ohm*um at 8 um and wider. The switch also took a third of each leg in parray_dn, and the fixed leg has none. The NMOS switch moves by up to a third against the poly over the corners, and from about 4 um it falls in model bins that move further at the fast corners. A trial with 5.73 um poly in every leg under 600 ohm, the kit's Ron*W and the old switch shares gave term_far a step of 2.39 LSB at code 16 at fast_cold and 0.42 LSB at fast_hot (trial cells in the working tree, schematic).

## 1. Fix

The arrays keep their structure. Four things changed in the sizes.

1. Every leg is widened until its heads take about 0.4 of it, close to the 0.44 of the 100 ohm fixed leg. The heads have no temperature coefficient and move less than the body over the corners, so an equal share keeps every leg drifting as the fixed leg does. Legs above about 1 kohm stay 0.69 um wide.
2. The length takes off the switch's on-resistance as Ron*W = 760 + 90/W ohm*um (NMOS) or 3240 + 380/W ohm*um (PMOS), with W in um, read from the kit at tt and full drive.
3. The switches take a smaller share of their legs, as the table below gives.
4. A switch of 4 um or more is split into an even number of fingers of 2 to 4 um with shared drains, so the wider switches hang no more drain junction on the node than the old ones did.

| Array | Below rnom = 300 ohm | From 300 ohm |
|---|---|---|
| parray_dn (NMOS) | about 1/7 (was 1/3) | about 1/12 (was 1/3) |
| parray_up (PMOS) | about 1/6 (was 1/5) | about 1/9 (was 1/5) |

The lower arrays terminate the line and their drain junctions load it, so their share is the larger one. The higher ones drop most of a volt, which raises a switch's small-signal resistance with its share of the drop. From 300 ohm the share still leaves every switch of the drawn bias arrays (2640 and 3900 ohm) at 1 um, and every leg there stays 0.69 um wide with Ron taken as 850 ohm as before, so the drawn array does not change. After `make layout` the extracted netlist was the same file and the GDS had the same geometry (KLayout layout compare), and `signoff run signoff/tap_array.toml` passed with a port capacitance change of 2.34 fF at fast_hot.

The MSB legs at rnom = 100 ohm are sized as follows.

| Array | Poly w (um) | Poly l (um) | Switch W (um) | Fingers |
|---|---|---|---|---|
| parray_dn, before | 1.41 | 0.5 (floor) | 7.34 | 1 |
| parray_dn, after | 2.335 | 0.90 | 15.84 | 6 |
| parray_up, before | 1.41 | 0.5 (floor) | 53.28 | 1 |
| parray_up, after | 2.335 | 0.81 | 53.28 | 26 |

## 2. Results

`make parray-law` runs the poly array block bench at the five locked corners and at typical transistors, 1.7 V and 85 C, on the schematic arrays. The arrays as they were ran at commit 6eb7add and the mended arrays at commit 32874f1. Bit 4 and the steps are in the law's LSB at nominal (0.018/rnom), so they carry the poly's drift at the corner. The bench also holds every step within 0.5 to 1.5 of the array's own LSB at the corner, where the mended arrays give 0.76 to 1.15. The law error is taken against the array's own Gnom at the corner. A miss is a step or a code outside its bound, out of 504 checks at each corner, and the misses were these.

| Corner | Misses before | Misses after |
|---|---|---|
| tt | 132 | 0 |
| slow_cold | 128 | 0 |
| slow_hot | 132 | 0 |
| fast_cold | 100 | 0 |
| fast_hot | 132 | 0 |
| typical_hot_low_supply | 132 | 0 |

The bench gave these figures for each array.

| Corner | Array | Bit 4 before | Bit 4 after | Step 16 before | Step 16 after | Steps after | Law error before (%) | Law error after (%) |
|---|---|---|---|---|---|---|---|---|
| tt | term_near (up, 100) | 12.22 | 15.79 | -3.11 | 0.96 | 0.96 to 1.00 | 3.68 | 0.26 |
| tt | balun (up, 100) | 12.18 | 15.71 | -3.07 | 0.96 | 0.96 to 0.99 | 3.65 | 0.35 |
| tt | detector (up, 1400) | 15.77 | 15.72 | 1.06 | 0.91 | 0.91 to 1.00 | 0.29 | 0.29 |
| tt | term_far (dn, 100) | 11.20 | 15.99 | -4.23 | 0.95 | 0.95 to 1.01 | 4.72 | 0.05 |
| tt | zq replica (dn, 1000) | 14.35 | 15.85 | -0.50 | 0.93 | 0.93 to 1.00 | 1.46 | 0.17 |
| tt | bias core (dn, 2640) | 16.04 | 16.04 | 1.02 | 1.02 | 1.00 to 1.02 | 0.03 | 0.03 |
| tt | bias-good (dn, 3900) | 16.03 | 16.03 | 1.02 | 1.02 | 1.00 to 1.02 | 0.02 | 0.02 |
| tt | lq replica (dn, 4050) | 15.94 | 15.94 | 0.94 | 0.94 | 0.94 to 1.00 | 0.06 | 0.06 |
| slow_cold | term_near (up, 100) | 10.91 | 14.00 | -2.79 | 0.76 | 0.76 to 0.90 | 3.68 | 0.41 |
| slow_cold | balun (up, 100) | 10.86 | 13.89 | -2.73 | 0.75 | 0.75 to 0.89 | 3.63 | 0.53 |
| slow_cold | detector (up, 1400) | 13.85 | 14.07 | 0.91 | 0.81 | 0.81 to 0.91 | 0.72 | 0.44 |
| slow_cold | term_far (dn, 100) | 10.29 | 14.56 | -3.99 | 0.78 | 0.78 to 0.92 | 4.89 | 0.43 |
| slow_cold | zq replica (dn, 1000) | 13.04 | 14.54 | -0.55 | 0.89 | 0.88 to 0.91 | 1.45 | 0.15 |
| slow_cold | bias core (dn, 2640) | 14.68 | 14.68 | 0.97 | 0.97 | 0.91 to 0.97 | 0.27 | 0.27 |
| slow_cold | bias-good (dn, 3900) | 14.65 | 14.65 | 0.95 | 0.95 | 0.91 to 0.95 | 0.23 | 0.23 |
| slow_cold | lq replica (dn, 4050) | 14.57 | 14.57 | 0.88 | 0.88 | 0.88 to 0.91 | 0.16 | 0.16 |
| slow_hot | term_near (up, 100) | 10.67 | 13.67 | -2.58 | 0.80 | 0.80 to 0.86 | 3.55 | 0.29 |
| slow_hot | balun (up, 100) | 10.63 | 13.59 | -2.53 | 0.80 | 0.80 to 0.86 | 3.51 | 0.40 |
| slow_hot | detector (up, 1400) | 13.46 | 13.53 | 0.91 | 0.82 | 0.80 to 0.87 | 0.43 | 0.30 |
| slow_hot | term_far (dn, 100) | 9.48 | 13.55 | -3.17 | 0.73 | 0.73 to 0.89 | 4.61 | 0.46 |
| slow_hot | zq replica (dn, 1000) | 11.12 | 13.46 | -1.38 | 0.80 | 0.72 to 0.86 | 2.78 | 0.53 |
| slow_hot | bias core (dn, 2640) | 13.55 | 13.55 | 0.68 | 0.68 | 0.68 to 0.86 | 0.21 | 0.21 |
| slow_hot | bias-good (dn, 3900) | 13.64 | 13.64 | 0.74 | 0.74 | 0.74 to 0.86 | 0.13 | 0.13 |
| slow_hot | lq replica (dn, 4050) | 13.53 | 13.53 | 0.65 | 0.65 | 0.65 to 0.86 | 0.23 | 0.23 |
| fast_cold | term_near (up, 100) | 14.19 | 18.45 | -3.80 | 1.16 | 1.09 to 1.17 | 3.80 | 0.34 |
| fast_cold | balun (up, 100) | 14.15 | 18.36 | -3.76 | 1.15 | 1.09 to 1.17 | 3.77 | 0.41 |
| fast_cold | detector (up, 1400) | 18.66 | 18.51 | 1.31 | 1.04 | 1.04 to 1.18 | 0.32 | 0.37 |
| fast_cold | term_far (dn, 100) | 13.82 | 19.01 | -4.93 | 1.15 | 1.13 to 1.21 | 4.66 | 0.31 |
| fast_cold | zq replica (dn, 1000) | 18.03 | 18.86 | 0.25 | 1.08 | 1.08 to 1.20 | 0.69 | 0.08 |
| fast_cold | bias core (dn, 2640) | 19.16 | 19.16 | 1.37 | 1.37 | 1.18 to 1.37 | 0.15 | 0.15 |
| fast_cold | bias-good (dn, 3900) | 19.06 | 19.06 | 1.31 | 1.31 | 1.18 to 1.31 | 0.09 | 0.09 |
| fast_cold | lq replica (dn, 4050) | 18.98 | 18.98 | 1.24 | 1.24 | 1.18 to 1.24 | 0.05 | 0.05 |
| fast_hot | term_near (up, 100) | 13.83 | 17.96 | -3.48 | 1.21 | 1.10 to 1.21 | 3.64 | 0.33 |
| fast_hot | balun (up, 100) | 13.79 | 17.88 | -3.44 | 1.21 | 1.09 to 1.21 | 3.61 | 0.40 |
| fast_hot | detector (up, 1400) | 17.85 | 17.65 | 1.21 | 1.02 | 1.02 to 1.12 | 0.23 | 0.37 |
| fast_hot | term_far (dn, 100) | 11.98 | 17.75 | -4.76 | 1.18 | 1.09 to 1.18 | 4.97 | 0.57 |
| fast_hot | zq replica (dn, 1000) | 15.72 | 17.51 | -0.73 | 0.97 | 0.97 to 1.12 | 1.84 | 0.57 |
| fast_hot | bias core (dn, 2640) | 17.77 | 17.77 | 1.04 | 1.04 | 1.04 to 1.12 | 0.28 | 0.28 |
| fast_hot | bias-good (dn, 3900) | 17.81 | 17.81 | 1.07 | 1.07 | 1.07 to 1.12 | 0.25 | 0.25 |
| fast_hot | lq replica (dn, 4050) | 17.70 | 17.70 | 0.98 | 0.98 | 0.98 to 1.12 | 0.32 | 0.32 |
| typical_hot_low_supply | term_near (up, 100) | 11.94 | 15.37 | -2.89 | 0.98 | 0.96 to 0.98 | 3.54 | 0.47 |
| typical_hot_low_supply | balun (up, 100) | 11.90 | 15.28 | -2.85 | 0.97 | 0.95 to 0.98 | 3.51 | 0.56 |
| typical_hot_low_supply | detector (up, 1400) | 15.11 | 15.15 | 0.99 | 0.89 | 0.89 to 0.97 | 0.48 | 0.45 |
| typical_hot_low_supply | term_far (dn, 100) | 10.59 | 15.23 | -3.65 | 0.89 | 0.89 to 1.00 | 4.74 | 0.62 |
| typical_hot_low_supply | zq replica (dn, 1000) | 12.73 | 15.06 | -1.33 | 0.86 | 0.81 to 0.97 | 2.62 | 0.65 |
| typical_hot_low_supply | bias core (dn, 2640) | 15.24 | 15.24 | 0.80 | 0.80 | 0.80 to 0.97 | 0.28 | 0.28 |
| typical_hot_low_supply | bias-good (dn, 3900) | 15.32 | 15.32 | 0.85 | 0.85 | 0.85 to 0.97 | 0.20 | 0.20 |
| typical_hot_low_supply | lq replica (dn, 4050) | 15.21 | 15.21 | 0.76 | 0.76 | 0.76 to 0.97 | 0.29 | 0.29 |

The bias arrays and the lq replica have the same sizes as before and give the same figures. The detector loads were already within bounds but only just at slow_cold (a step of 0.64 LSB and an error of 0.72%), and now have margin.

## 3. Node capacitance and the far-end reactance

The bench gives the node capacitance at 4 GHz in fF at codes 0 and 31, each cell reading before to after (commits 6eb7add and 32874f1).

| Corner | term_near 0 | term_near 31 | balun 0 | balun 31 | term_far 0 | term_far 31 |
|---|---|---|---|---|---|---|
| tt | 65.2 to 49.8 | 10.1 to 10.2 | 61.8 to 46.8 | 10.2 to 10.3 | 17.5 to 26.4 | 3.7 to 3.0 |
| slow_cold | 66.1 to 51.2 | 10.8 to 11.0 | 62.6 to 48.0 | 11.0 to 11.2 | 19.1 to 28.3 | 4.1 to 3.4 |
| slow_hot | 67.7 to 52.1 | 10.8 to 10.9 | 63.7 to 48.6 | 10.9 to 11.1 | 19.5 to 29.8 | 4.8 to 3.8 |
| fast_cold | 62.0 to 47.0 | 9.4 to 9.5 | 59.1 to 44.6 | 9.5 to 9.6 | 15.0 to 23.3 | 2.8 to 2.3 |
| fast_hot | 63.8 to 48.0 | 9.5 to 9.5 | 60.2 to 44.9 | 9.5 to 9.6 | 15.9 to 26.3 | 3.5 to 2.7 |
| typical_hot_low_supply | 66.1 to 50.2 | 10.3 to 10.4 | 62.3 to 47.0 | 10.5 to 10.6 | 17.8 to 27.1 | 4.2 to 3.3 |

The capacitance of an off leg is mostly its switch's drain junction, so term_far's reactance falls with the code. term_far alone (series MIM and array, tt, 4 GHz, a scratch deck) gave the impedances below.

| Code | Before (ohm) | Single-finger switches (ohm) | After (ohm) |
|---|---|---|---|
| 5 | 118.2 - j7.5 | 117.2 - j11.7 | 117.9 - j9.9 |
| 13 | 100.6 - j5.3 | 100.7 - j7.5 | 101.0 - j6.6 |
| 16 | 104.8 - j5.4 | 95.6 - j6.5 | 95.8 - j6.1 |

With single-finger switches the chain's steps (chain bench, extracted array, with the calibration path of commit a488258) bowed to 16.85 to 18.77 ps at tt, 15.70 to 18.97 ps at fast_cold and 15.27 to 18.39 ps at fast_hot, where the design before the fix gave 17.28 to 18.15, 16.37 to 17.75 and 16.52 to 17.49 ps. With the fingers they run 17.23 to 18.56, 16.16 to 18.79 and 15.58 to 18.14 ps, and 18.00 to 18.69 ps at slow_hot and 18.04 to 18.74 ps at slow_cold. A switch share of 4000 ohm*um instead of 5500 below 300 ohm, with fingers, took term_far to -j5.7 at code 13 and kept the law, but lifted slow_hot's second step to 19.13 ps, so it was left out. A series inductor of 80 or 160 pH in term_far flattened the fast corners and took slow_hot to 19.50 and 20.66 ps, because the reactance it cancels is the array's, which changes with the code.

## 4. Gain after the fix

The correct 100 ohm terminations take gain wherever the codes reach 16. In the clean-clone CI run of 05a89c9, tap 7 at DAC code 8 gives -17.86 dB at slow_hot in the chain bench, and the trim there ends its scale search at 0 with fault and tap 7 at -18.59 dB, against -18.07 dB before the fix. The model's scale search at slow_hot now also ends at 0, so gain_spread, which was met there before, misses at slow_hot as well. At typical transistors, 1.7 V and 85 C the trim still finds scale 2 with code_error 0 (-17.33 dB, crossed-corner tool). The balun and output-stage change of "balun and out_stage: gain at 1.7 V and 85 C, and the input match" restores both: in the clean-clone CI run of 3bb9ff0 tap 7 at code 8 gives -16.47 dB at slow_hot in the chain bench, the trim there finds scale 1 with code_error 0 at -17.43 dB, and the model at slow_hot trims to a spread of 0.09 dB.
