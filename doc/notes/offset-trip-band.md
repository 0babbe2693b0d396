# offset bench: decisions that flip back near the trip point

With the model's block decks on the corner's own calibration codes, the offset bench at fast_cold (zq 5) decided high at -0.5 mV, low again at +0.5 mV and high from +1.0 mV on. The post took any low decision two levels above the first high one as a fault, so the model run stopped there. The bench has no noise source, so the flip is the comparator's own memory: near the trip point its last decision tips the next one.

The trip point is now the middle of the band between the last low level below it and the first high level above it, -1.0 and +1.0 mV in this case, which gives 0.0 mV. A clean step gives the same midpoint as before, and a band wider than 3 mV, or one that runs to the end of the staircase, still fails. The run of the offset bench at tt reads 0.25 mV as before, and at slow_cold -9.25 mV.
