# trim: reference scale too short for fast_cold

The whole run of commit cabada8 ended the reference-scale search at code 15 with fault at fast_cold, in the trim bench and in the model alike, so function and gain_spread failed at that corner. The chain's gain at a fixed code lies about 4.6 dB above tt there (C2), and the detector's preamp adds about 1.8 dB more to the detector's conversion (5.5 mV of det - detref per mV of output at tt, 6.7 at fast_cold, model runs at the two corners). Tap 7 at code 10 then reads about 195 mV above the replica, and the scale, a base of 3.5 units plus binary units of 1/300k, reached only 128 mV at code 15 (model reference deck at fast_cold, design of 789be52).

## Fix: an upper half at 3.5 times the conductance

The scale bit sc3 no longer adds eight units. It switches in a copy of the three-bit array at 2.5 times its conductance, so codes 8 to 15 repeat codes 0 to 7 at 3.5 times. Codes 0 to 7 are as before, so every corner that trimmed below code 8 keeps its codes. At fast_cold the scale now spans 29.4 to 210.4 mV, and 29.0 to 207.5 mV at tt (model reference deck, schematic detector). The pair's own 1/gm compresses the upper half from 3.0 to 2.3 times.

## Then: weak taps at code 15

With the longer scale the model at fast_cold ended the scale search at code 13, 182 mV, about 0.1 dB below tap 7's level at code 10, and tap 7 trimmed to code 9. Taps 0 to 3 then ran out at code 15 and raised fault, because at fast_cold the taps lie 1.35 dB apart at code 8 (0.79 dB at tt) and tap 0 reaches only -10.99 dB at code 15 against tap 7's -11.05 dB at code 9. The scale search only puts the reference within one scale step below tap 7's level at code 10, so where the step is small and the spread large the weakest tap cannot follow.

The retry that raised the scale when tap 7 ran out at code 0 now covers every tap and both ends. Once in a trim, a tap search that ends at code 0 raises the scale one code, one that ends at code 15 lowers it one code, and every tap is searched again from tap 7. A second end code raises fault, as does an end code with the scale already at its own end. At fast_cold the model's tap 3 ran out at code 15, the scale fell to 12 (166 mV), and every tap then trimmed to codes 5 to 12 with a spread of 0.21 dB (model run at fast_cold, design of the fix, 280 strobes against 180 without the retry). The controller bench holds a case in which tap 0 runs out at code 15, one in which it runs out on the retry too and faults, and one in which tap 3 runs out at code 0. The earlier controller fails all three.

## Then: the scale at code 0 at a crossing

At slow_cold_fast_rc (ss, 1.7 V, -20 C, resistors and capacitors low) the scale's own resistors run low, so its reference at code 0 lies higher, while the chain's gain lies lower. In the ten mismatch samples of the model there (crossed-corner tool on commit d9aac7e), sample 5 ended the scale search at code 0, and at fast_hot_low_supply so did three samples. The scale search raised fault for an end code by itself, although tap 7 then trimmed to codes 3 to 6 and every tap lay inside its range. The scale search no longer raises fault. Where tap 7's level lies beyond the scale's reach, tap 7's own search ends at code 0 or 15 with the scale at that end, no retry can move it, and fault rises from there. The missing tone, the open reference and the detector far off either way still end with fault in the controller bench and the model's logic bench. On commit ce263b6 the model trims all ten samples at slow_cold_fast_rc (0.10 to 0.21 dB) and nine of ten at fast_hot_low_supply. The tenth, sample 5, has a detector offset of -5.3 mV, and tap 7 at code 15 still reads below the reference at code 0, so every tap ends at code 15 with fault (see detector_offset in the pending list).

## Run time of the model's detector deck

In the clean-clone CI run of fb32726 the model took 187 s at fast_cold against its 3 minutes. Its detector deck had grown from 33 s to 53 to 60 s at fast_cold with the new scale, while it stayed near 35 s at the other corners. The transient needed 4.9 Newton iterations a time point against 3.0 before, with the same time points and none rejected. The copy's sc3 switch was drawn as two fingers (w=8, nf=2). As one finger of 8 um it brought the detector deck back to 3.0 iterations a point, but the model's offset deck at fast_cold then took 76847 iterations against 52642 (39 s against 24 s). A switch of 4 um, one finger, kept both decks at their earlier counts (detector deck 32 s, offset deck 27 s, on the netlists of the fast_cold model run), and the switch is now 4 um. In the clean-clone run of b9ff6b3 the model still took 190 s at fast_cold, because its core_gain deck took 85 s on the loaded machine. That deck now starts each operating point with gmin stepping (see "model: run time").
