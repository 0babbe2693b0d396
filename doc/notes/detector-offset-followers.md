# Detector offset: follower size against preamp load

The offset that the trim sees is det - detref plus the trim comparator's own offset, both referred to det - detref. The offset bench (benches/offset.sp) measures it with no tone and zero reference, the detector and comparator where the core puts them, by a staircase in series with det. With the first-cut followers of 2 by 0.15 um, 29 of 30 fixed-seed samples at tt gave 14.0 mV at one sigma for det - detref and 14.2 mV in all. These ran in a development copy of the bench with the kit's tt mismatch models, and the thirtieth sample tripped outside that copy's staircase of +-6 mV.

The kit draws 11.2 mV of threshold at one sigma for a 2 by 0.15 um nfet, and det - detref moves by 0.43 mV for each millivolt at a follower gate, so the four followers made most of it. Their gate capacitance, however, loads the second stage through xc3p, and the detector's conversion falls quickly with it. The table below gives the threshold spread of one device by the kit's formula, the followers' share of det - detref, the follower gate drive at 4 GHz relative to the first cut (AC of the block at fast_hot) and the step of the detector block bench at fast_hot.

| Followers | Threshold (mV) | Share (mV) | Gate drive | step_mv at fast_hot |
|---|---|---|---|---|
| 2 by 0.15 um | 11.2 | 9.6 | 1.00 | 2.40 |
| 2 by 0.3 um | 6.2 | 5.3 | 0.96 | 2.23 |
| 3 by 0.25 um | 5.4 | 4.7 | 0.94 | 2.22 |
| 2 by 0.5 um | 4.3 | 3.7 | 0.92 | 1.99 |
| 2 by 0.7 um | 3.5 | 3.0 | 0.88 | 1.76 |
| 16 by 0.5 um | 1.3 | 1.1 | 0.47 | 0.71 |

The followers are now 3 by 0.25 um, the largest size that keeps the step above 2 mV at fast_hot with some margin. The offset bench's 30-sample run at tt through signoff then gave 7.0 mV at one sigma (mean 2.2 mV, worst sample 17.6 mV), of which det - detref is 6.4 mV and the comparator 2.3 mV.

The 3 mV of the architecture cannot be reached by the followers alone. Operating points of the same bench over the same 30 seeds, with followers of 100 by 1 um that add almost nothing, still gave 1.7 mV for det - detref. That part comes from the sink devices (0.12 mV per mV at their gates, 6.2 mV of threshold each) and the reference pair (0.16 mV per mV, 2.8 mV each). With the comparator's 2.3 mV the total is then 2.8 mV, so the comparator and the sinks must match better as well, and followers large enough for the rest need a second stage that can drive them.

Over seeds 1 to 30 the threshold draws of the detector and replica followers correlate at -0.1 to -0.4 and those on one side at +0.1 to +0.4, which widens det - detref by about a third against independent draws. Over seeds 1 to 80 the same correlations were about -0.1 and +0.1.

The longer followers also lower det by about 30 mV, to 0.69 V at slow_cold in the core. The trim runs on the extracted array then ended tap 7 at code 15 after a scale of 8 at slow_cold, and the scale at 0 at slow_hot, where the schematic runs with the first-cut followers had trimmed both corners (code_error 0). Below 0.75 V the StrongARM is too slow at slow_cold, so the common mode is the likely cause; raising the follower gate bias vbd by the added threshold was tried in a copy of the detector, and the trim bench with a corrected read instant later trimmed slow_cold without it (see "trim: the slow corners").
