# balun and out_stage: gain at 1.7 V and 85 C, and the input match

At ff, 1.7 V and 85 C with the passives low (the crossed corner fast_hot_low_supply) the trim ended its reference-scale search at code 0 and raised fault, and tap 7 gave -19.06 dB at DAC code 8 and -18.34 dB at code 15. Once the 100 ohm arrays got a binary MSB, slow_hot failed in the same way (-18.59 dB, tap 7 at code 0). The input was not matched to 50 ohm: with the whole core at the calibrated codes and a 50 ohm source the worst S11 over 3.1 to 4.8 GHz was -6.90 dB (fast_cold) to -8.07 dB (slow_hot), and the input impedance at 4 GHz 33.7 - j32.4 ohm at tt (clean-clone CI run of 05a89c9).

## 1. Cause

The balun's common-gate device and the output pair took their gates from vgp, the taps' gate bias, which sits a gate-source voltage above 0.25 V at the taps' current density. Both ran at that density, so the CG source and the output tail stood at 0.25 V. Their mirrors (40 and 80 bias units, L = 0.5 um) need about 0.19 V at tt and 0.23 V at ff and 85 C, so they stood 59 mV above saturation at tt and 25 mV at fast_hot_low_supply. The cascodes were standard devices with their gates at vdd, which left the pair drains at 0.75 V at 1.7 V. Of the 1.43 dB lost between 1.9 and 1.7 V at fast_hot_low_supply, node voltages in AC put 0.61 dB in the balun, 0.28 dB in the tap and 0.58 dB in the output stage.

The input impedance had three parts. The 2 pF series MIM gave -j20 ohm. The CG source carries about 150 fF and the CS gate branch about 135 fF across the input. The CG device's gm and gmb and its mirror's output conductance came to about 24 mS at 2 mA, so the real part stayed under 50 ohm.

## 2. Fix

- The CG gate and the output pair's gates sit a replica's gate-source voltage above 7.2 kohm at 50 uA, so the CG source and the output tail stand near 0.35 V. The cascodes of both are low-threshold devices.
- A 0.3 nH series inductor (lumped, a Q of 10 at 4 GHz) and 4 pF coupling MIMs take up part of the capacitance across the input, and the CG mirror runs at 1.6 mA, where gm, gmb and the mirror's output conductance add to about 20 mS. A larger inductor matched better but raised tap 0's group-delay ripple (see "balun: the input match's group delay raised tap 0's ripple").
- The output pair runs at 2.0 mA a side, with 1.35 pF coupling caps.
- The reference scale of the detector has units of 1/300k over a base of 3.5 units and a 50 uA pair tail, so the reference runs from 29.0 to 125.8 mV at tt (model reference deck) where it ran from 29.1 to 89.6 mV. The follower gate string has 0.7 kohm at vbd, so the larger pair current leaves det and detref about where the 10 uA pair left them (detref 715 mV at slow_cold in the model's noise deck, against 693 mV before and 618 mV with the 50 uA tail on the old string).
- The trim bench runs without device bypass, and the model decides on the chain's gain under the bench tone (see "trim: device bypass read the detector low under the tone" and "Model: gain under the bench tone").

## 3. Why the trim window limits the fix

The trim sets every tap to the level of tap 7 read against the reference at one of sixteen scale codes, and a search that ends at either end raises fault. Every corner has to land inside that window in the trim bench and in the model, and the model's ten mismatch samples at tt spread over about ten scale codes (the chain gain at tap 7 varies by 0.5 to 0.7 dB at one sigma, the detector and comparator offset by about 5 mV, and the reference pair's mismatch moves one sample's whole scale by 9%). A change that lifts the low-supply hot corners off code 0 lifts tt by about as much. At slow_hot tap 7's DAC moves the detector by less than one scale step at the bottom of the range, so there the scale search must not end at 0 and its first steps must stay small (see "trim: insertion gain at slow_hot under -18 dB").

The old reference, 29.1 to 89.6 mV with the top codes compressed by the pair's 1/gm at 10 uA, could not hold tt's samples and the hot corners at once. Two further things moved the window: the trim bench read the detector about 12 mV low at tt with device bypass on, and the model read it high by using the small-signal gain.

## 4. Attempts

Each attempt below was run on a working tree with the extracted tap array. The first three and the last came before the 100 ohm arrays were mended and used a trial copy of them that gave the MSB its binary weight. The rows before the trim bench lost its bypass ran the trim bench with bypass on, which read about 0.5 dB low.

| Attempt | Result | Outcome |
|---|---|---|
| 2.9 nH shunt inductor at rf_in, 2 pF coupling MIMs, output stage at 2 mA with 1 pF coupling | S11 -16.7 dB at tt, but the chain bench's group-delay ripple rose to 10.1 to 11.7 ps at tt against 5 ps | left out, the shunt inductor and the input capacitance form a resonance of low Q |
| 6 pF coupling MIMs and a 32-unit CG mirror without an inductor | worst S11 -9.3 to -10.2 dB over the corners in block AC decks | left out, no margin |
| the balun and output-stage changes of section 2 with the output stage at 2 mA, old reference | trim at fast_hot_low_supply: scale code 0, tap 7 at code 4, fault | left out, not enough gain at fast_hot_low_supply |
| as above, output stage at 2.3 mA a side | worst S11 -14.1 to -16.8 dB; trim met at tt (scale 9), slow_cold, slow_hot (-16.42 dB), fast_hot and both low-supply hot crossings; model at tt ends its scale search at 15 with fault | left out, gain_spread at tt fails |
| as above, output stage at 2.2 mA a side | model at tt at scale 14, but six of its ten mismatch samples end at 15 with fault | left out, gain_spread_mismatch fails |
| 2.2 mA, and a reference scale of three base units with a 20 uA pair tail and 45.7 kohm loads (25.5 to 118.2 mV) | one mismatch sample of ten at 15; trim at slow_hot ends with fault, because the first scale step of 33% is larger than tap 7's DAC moves the detector there | left out |
| 2.2 mA, and a 30 uA pair tail alone (30.0 to 115.2 mV) | one mismatch sample of ten at 15 (det about 10 mV above its top code, with 9.5 mV of offset) | left out, gain_spread_mismatch fails |
| detector preamp gates at 0.70 vdd instead of 0.64 vdd | the preamp tails gain 0.1 V of margin at fast_hot_low_supply, but the preamp's gain falls by 0.3 dB | left out |
| 2.0 mA, 30 uA pair tail, trim bench without bypass, model under the tone | trim met at slow_hot (scale 1, -17.18 dB), fast_hot_low_supply (scale 1, -16.74 dB) and typical_hot_low_supply (scale 2, -16.78 dB); model at tt scale 7, but one mismatch sample of ten at 15 | left out, gain_spread_mismatch fails |
| as above with a 50 uA tail and units of 1/300k over a base of 4 units of 1/330k (30.1 to 125.9 mV) | every mismatch sample met (scale 2 to 13); trim at slow_hot and fast_hot_low_supply end the scale search at 0 with fault (-17.71 and -17.70 dB), since the first step grew to 26%; detref at slow_cold fell to 618 mV, and the model's comparator noise deck there saw no decision within its window | left out |
| as above with a base of 3.5 units (28.8 to 125.0 mV) | every mismatch sample met (scale 2 to 13, spread 0.05 to 0.20 dB); trim met at slow_hot (scale 1, -17.30 dB), fast_hot_low_supply (scale 1, -16.74 dB) and typical_hot_low_supply (scale 2, -16.78 dB) | kept, with the stiffer gate string of section 2 |
| the design above with a 0.9 nH series inductor (commit 3bb9ff0) | every row held at the locked corners, S11 -14.06 to -16.83 dB; at slow_cold_fast_rc tap 0's group-delay ripple rose from 4.39 to 5.39 ps, a listed miss worsened by more than a tenth | left out; the inductor is 0.3 nH |

## 5. Runs

The figures below come from the design of commit 3bb9ff0 (0.9 nH input inductor, 1.1 pF output coupling caps), on the extracted tap array: the clean-clone CI run of 3bb9ff0 at the locked corners, which gave the same trim, chain and mismatch-sample figures as the runs before it, and the crossed-corner tool at the crossings, one run each on 2026-12-22. The design before the fix is the clean-clone CI run of 05a89c9 (trim bench with bypass on) and the crossed-corner runs on it.

| Bench and corner | Before the fix | Commit 3bb9ff0 |
|---|---|---|
| chain: tap 7 at code 8, tt / slow_hot / fast_cold | -16.58 / -17.86 / -12.03 dB | -14.92 / -16.47 / -10.36 dB |
| chain: worst S11 over 3.1 to 4.8 GHz | -6.90 to -8.07 dB | -14.06 (fast_cold) to -16.83 dB (slow_hot) |
| trim tt: scale, insertion gain | 6, -16.10 dB | 5, -15.54 dB |
| trim slow_cold | 3, -16.43 dB | 3, -16.15 dB |
| trim slow_hot | 0, fault, -18.59 dB | 1, -17.43 dB |
| trim fast_hot_low_supply | 0, fault, -18.07 dB | 1, -16.74 dB |
| trim typical_hot_low_supply | 2, -17.33 dB | 2, -16.78 dB |
| model tt: scale, spread | 5, 0.07 dB | 6, 0.17 dB |
| model tt, ten mismatch samples | 0.08 to 0.22 dB | 0.05 to 0.18 dB, scale 2 to 13 |
| model slow_cold / slow_hot / fast_hot: scale, spread | 3 / 0, fault / 2 | 4, 0.09 / 2, 0.09 / 4, 0.16 dB |

The slow_hot trim and the tt mismatch samples were also run with the base of 3.5 units on the old gate string, with the same outcome (slow_hot scale 1, -17.30 dB; samples 0.05 to 0.20 dB). fast_cold still ends its scale search at 15 with fault in the trim bench and the model, as before: its chain gain at a fixed code lies 4.6 dB above tt. At slow_cold_fast_rc tap 0's group-delay ripple rose from 4.39 to 5.39 ps with the 0.9 nH inductor; the 0.3 nH inductor and the 1.35 pF output coupling caps that replaced it, and their figures, are in "balun: the input match's group delay raised tap 0's ripple". The table above holds 3bb9ff0's figures; those of the present design are in the README's results (clean-clone CI run of 5ce4ff0).
