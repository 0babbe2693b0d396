# balun and out_stage: gain at 1.7 V and 85 C, and the input match

At ff, 1.7 V and 85 C with the passives low (the crossed corner fast_hot_low_supply) the trim ends its reference-scale search at code 0 and raises fault, and tap 7 gives -19.06 dB at DAC code 8 and -18.34 dB at code 15. Since the 100 ohm arrays got a binary MSB, slow_hot fails in the same way (-18.59 dB, tap 7 at code 0). The input is not matched to 50 ohm. With the whole core at the calibrated codes and a 50 ohm source the worst S11 over 3.1 to 4.8 GHz is -6.90 dB (fast_cold) to -8.07 dB (slow_hot), and the input impedance at 4 GHz is 33.7 - j32.4 ohm at tt. No change to the circuit is in the design yet. Both faults stand in signoff/pending.

## 1. Cause

The balun's common-gate device and the output pair take their gates from vgp, the taps' gate bias, which sits a gate-source voltage above 0.25 V at the taps' current density. Both run at that density, so the CG source and the output tail stand at 0.25 V. Their mirrors (40 and 80 bias units, L = 0.5 um) need about 0.19 V at tt and 0.23 V at ff and 85 C, so they stand 59 mV above saturation at tt and 25 mV at fast_hot_low_supply. The cascodes are standard devices with their gates at vdd, which leaves the pair drains at 0.75 V at 1.7 V. Of the 1.43 dB lost between 1.9 and 1.7 V at fast_hot_low_supply, node voltages in AC put 0.61 dB in the balun, 0.28 dB in the tap and 0.58 dB in the output stage. Most of what remains once the headroom is restored is current. At ff and 85 C the bias unit current on nb is 7% higher at 1.9 V than at 1.7 V, and the common-source side of the balun, biased by a replica, moves by 18%.

The input impedance has three parts. The 2 pF series MIM gives -j20 ohm. The CG source carries about 150 fF and the CS gate branch about 135 fF across the input. The CG device's gm and gmb and its mirror's output conductance come to about 24 mS at 2 mA, so the real part stays under 50 ohm.

## 2. Why the trim window limits the fix

The trim sets every tap to the level of tap 7 at DAC code 8, read against the reference at one of sixteen scale codes. At tt the reference runs from 29.1 mV at code 0 to 89.6 mV at code 15 (detector block bench), and the detector is close to square law there, so the codes span about 4.9 dB of output amplitude. The top codes are compressed: codes 11 to 15 together cover 0.5 dB. Every corner has to land inside that window in both the trim bench, a transient of the whole core under the bench tone, and the model, which reads the detector at the chain's small-signal gain. A change that lifts the low-supply hot corners off code 0 lifts tt by about as much. Two further offsets use up the rest of the window.

1. The model's level at tt sits 5 to 6 scale codes above the trim bench's on the attempts below (model at scale 14 or 15 where the bench finds 8 or 9), and about 2 codes above it at slow_hot, while on the design as it stands it sits one code below (5 against 6). In the 2.3 mA tree the chain's small-signal gain at tt rose by 2.7 dB and the trim bench's insertion gain by 1.5 dB, so the new input compresses under the tone by several tenths of a dB, and the trim bench's device bypass moves its reading by a few tenths of a dB in a direction that depends on the design.
2. The ten mismatch samples of the model at tt spread over about seven scale codes. The chain gain at tap 7 varies by 0.54 to 0.67 dB at one sigma, the detector and comparator offset by about 5 mV, and the reference pair's mismatch moves the top of one sample's scale from 115 to 105 mV.

## 3. Attempts

Each attempt below was run on a working tree with the extracted tap array. The first three and the last came before the 100 ohm arrays were mended and used a trial copy of them that gave the MSB its binary weight. The other four used the mended arrays. None is in the design.

| Attempt | Result | Outcome |
|---|---|---|
| 2.9 nH shunt inductor at rf_in, 2 pF coupling MIMs, output stage at 2 mA with 1 pF coupling | S11 -16.7 dB at tt, but the chain bench's group-delay ripple rose to 10.1 to 11.7 ps at tt against 5 ps | left out, the shunt inductor and the input capacitance form a resonance of low Q |
| 6 pF coupling MIMs and a 32-unit CG mirror without an inductor | worst S11 -9.3 to -10.2 dB over the corners in block AC decks | left out, no margin |
| CG gate and output pair from their own replicas (sources near 0.35 V), low-threshold cascodes, a 0.9 nH series input inductor (Q of 10) with 4 pF coupling MIMs and the CG mirror at 1.6 mA, output stage at 2 mA | trim at fast_hot_low_supply: scale code 0, tap 7 at code 4, fault | left out, not enough gain at fast_hot_low_supply |
| as above, output stage at 2.3 mA a side | worst S11 -14.1 to -16.8 dB; steps 15.58 to 18.80 ps at the five corners; trim met at tt (scale 9), slow_cold, slow_hot (-16.42 dB), fast_hot and both low-supply hot crossings (-16.14 dB); model at tt ends its scale search at 15 with fault | left out, gain_spread at tt fails |
| as above, output stage at 2.2 mA a side | model at tt at scale 14 (spread 0.13 dB), but six of its ten mismatch samples end at 15 with fault; trim at slow_hot and fast_hot_low_supply at scale 1 (-17.19 and -16.92 dB) | left out, gain_spread_mismatch fails |
| 2.2 mA, and a reference scale of three base units with a 20 uA pair tail and 45.7 kohm loads (25.5 to 118.2 mV) | one mismatch sample of ten at 15; trim at slow_hot ends with fault, because the first scale step of 33% is larger than tap 7's DAC moves the detector there | left out |
| 2.2 mA, and a 30 uA pair tail alone (30.0 to 115.2 mV) | one mismatch sample of ten at 15 (det about 10 mV above its top code, with 9.5 mV of offset); trim at slow_hot and fast_hot_low_supply at scale 1 (-16.91 and -16.64 dB) | left out, gain_spread_mismatch fails |
| detector preamp gates at 0.70 vdd instead of 0.64 vdd | the preamp tails gain 0.1 V of margin at fast_hot_low_supply, but the preamp's gain falls by 0.3 dB | left out |

The faults therefore need a wider trim window rather than more gain alone: a detector offset near the 3 mV that the specification asks for (it is 7.0 mV at one sigma, and listed), a reference scale whose top codes are not compressed, and a model that reads the detector at the chain's gain under the tone.

## 4. Runs

The figures in the table come from the trim, chain and model benches with the extracted tap array on 2026-12-21. For the design as it stands the locked corners come from the clean-clone CI run of 05a89c9 and the crossings from the crossed-corner tool on the same design. The 2.3 mA tree is that design with the balun and output-stage changes of the fourth attempt, and the 2.2 mA tree the same with the smaller output stage; both ran through signoff sim and the crossed-corner tool, one run a corner.

| Bench and corner | Design as it stands | 2.3 mA tree | 2.2 mA tree |
|---|---|---|---|
| chain tt: tap 7 at code 8 | -16.58 dB | -13.91 dB | -14.36 dB (model) |
| chain tt: worst S11 | -7.71 dB | -16.58 dB | not run |
| trim tt: scale, insertion gain | 6, -16.10 dB | 9, -14.61 dB | 8, -14.97 dB |
| trim slow_hot | 0, fault, -18.59 dB | 2, -16.42 dB | 1, -17.19 dB |
| trim fast_hot_low_supply | 0, fault, -18.07 dB | 2, -16.14 dB | 1, -16.92 dB |
| trim typical_hot_low_supply | 2, -17.33 dB | 3, -16.14 dB | 3, -16.14 dB |
| model tt: scale, spread | 5, 0.07 dB | 15, fault | 14, 0.13 dB |
| model tt, ten mismatch samples | 0.08 to 0.22 dB, none at an end | not run | six at 15 with fault |
