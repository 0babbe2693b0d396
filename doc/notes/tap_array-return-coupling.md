# tap_array: return nodes coupled to each other and to the pair

The first slice placed the return nodes' spines over the cascodes, straight above their capacitors. Its extraction showed 3.2 fF from each return node to its cascode's source, xp or xn, and with the capacitors moved aside rn and rp still shared 3.4 fF. Moving both spines to the free column at the slice's edge, side by side, raised rn to rp to 5.0 fF.

The rn and rp spines now sit at the left with vss, vdd, vcas and both cascode gates between them, their tracks in the cascode row are separated by vdd and vss, and their straps to the capacitors run 2 um apart. rn to rp fell to 1.1 to 1.2 fF. Each return node still sees 3.1 to 3.3 fF to its cascode's source, against the 1 fF per side that the architecture allows. About 2 fF of it is the two 6 um cascode units themselves, whose drain and source stripes lie 0.21 um apart in the kit's generator, and the rest is their m1 on the way to the tracks.

Keeping m1 only on the top quarter of the return drains cut that coupling to 2.1 fF, but it raised the capacitance change of the return ports from 1.3 to 2.1 fF at tt, so the drains keep their full m1.

On the extracted array this coupling dropped the isolation at tt to 25.5 dB, and the cascode row was rearranged so that it cancels (see "tap_array: off cascodes leak through their drain to source coupling").
