# tap_array: off cascodes leak through their drain to source coupling

With the drawn array in the chain, the isolation at tt fell to 25.5 dB against the 35 dB required (84 dB on the schematic). Taking the wiring capacitance between the return nodes and the cascode sources xp and xn out of the extracted netlist gave 97 dB, and taking out only each return drain's coupling to its own source gave 34.9 dB (scratch runs at tt, codes at 8).

Every pair runs at all times, and an off tap's cascodes carry its signal current into vdd, so xp and xn swing in antiphase with a large share of the forward signal. Each return drain saw 3.1 to 3.3 fF to its own cascode's source and only 0.8 to 0.9 fF to the other side's, which left about 2.3 fF net per side in each of the eight slices.

The cascode units are now placed xm5, xm4, xm3, xm6 and then mirrored with their stripes flipped, so that every gap between units puts a return drain beside the other side's source. The cascode row's tracks run vdd, xp, rp, vss, rn, xn, so that each return track lies between vss and the other side's source track. Each return node now sees 2.6 to 2.8 fF to its own source and 2.7 to 2.9 fF to the other, the two cancel, and the isolation at tt is 54.0 dB. The coupling to the own source still exceeds the 1 fF per side that the architecture allows, but the net coupling is 0.1 to 0.3 fF per side.

In the on state the cross coupling reaches the other return side through the conducting cascode. The return node's capacitance in antiphase therefore changes by 3.2 fF between on and off, against 1.1 to 1.3 fF before, while the single-side change that port_cap_change judges stays at 1.5 fF at tt and 2.3 fF at fast_hot.
