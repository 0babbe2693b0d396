# bias: cascode gate too low for the tap pairs

With vcas at 1.50 V the tap pair drains sat at 0.55 V at tt and 0.49 V at slow_cold, only 0.25 to 0.3 V above the tails, which pushes the pairs toward triode. The 12 um cascodes need about 0.95 V of gate-source voltage at the pair current with their source near 0.6 V.

The diode that sets vcas above vx was narrowed from 8 to 3 um. vcas is now 1.60 V at tt and the pair drains sit at 0.62 to 0.68 V with the tails at 0.26 to 0.30 V.
