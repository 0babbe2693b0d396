# tap_array: line nodes heavier than the section on the extracted array

The node MIMs were first sized from estimated ports (cf = 50 fF, cr = 72 fF inside, 9.5 and 31.5 fF at the ends). On the extracted array the interior nodes held 97.9 to 99.6 fF forward and 99.8 to 102.0 fF return at tt, against 85 fF, and 94.6 to 96.2 and 96.3 to 98.5 fF once Magic's metal4 over the MIM plates is taken out (see "tap_array: Magic counts metal4 over the MIM plates").

The nodes are measured by tools/node_cap.py with benches/node_cap.sp: the array runs from its own bias with the DACs at code 8 and zq at 16, every line port sits on 50 ohm to vdd, and the two sides of one node are driven in antiphase, as the line carries its signal, with the node's tap on and then with every tap off. The capacitance is Im(I/V)/(2 pi f) at 4 GHz. In antiphase the pair's tail is a virtual ground and each gate loads its node through the coupling capacitor with its whole capacitance, so one side driven alone reads the forward node 6.4 fF lower. On the schematic array the antiphase values, 84.9 fF forward and 77.1 fF return with the tap off, plus the 3 fF wiring estimates of the time match within 0.5 fF the 88.3 and 80.6 fF of the model's line fit in "tap_array: forward and return nodes out of balance", and the single-side values do not.

rn's spine stood 1.6 um from the previous slice's capacitor floor and added 0.3 fF to rn alone, so the spines now start 1.8 um into the slice. The node MIMs were then set per slice from the off state, which seven of the eight nodes of a line present at any time. The on state of the return node is 3.2 fF heavier (see "tap_array: off cascodes leak through their drain to source coupling"). Only the selected tap's node is on, the same for every setting, so it moves all tap delays alike, by an estimated 0.15 ps.

The table below gives the MIM values in fF and the node capacitance in fF at tt without the plate overlap, the mean of both sides, and in brackets the side furthest from the target.

| Slice | cf | cr | Target | Forward, off | Forward, on | Return, off | Return, on |
|---|---|---|---|---|---|---|---|
| 0 | 9.25 | 18.35 | 42.5 | 53.97 (54.38) | 54.01 (54.41) | 42.44 (42.04) | 45.60 (45.99) |
| 1 | 39.9 | 60.75 | 85 | 84.98 (84.54) | 85.01 (85.45) | 84.98 (84.74) | 88.14 (88.37) |
| 2 | 39.85 | 60.75 | 85 | 85.07 (85.52) | 85.10 (85.56) | 84.98 (84.74) | 88.15 (88.37) |
| 3 | 39.75 | 60.75 | 85 | 84.98 (84.49) | 85.02 (85.51) | 84.98 (84.74) | 88.16 (88.38) |
| 4 | 39.55 | 60.75 | 85 | 84.98 (84.43) | 85.02 (85.57) | 84.98 (84.74) | 88.17 (88.39) |
| 5 | 39.5 | 60.75 | 85 | 85.05 (85.60) | 85.09 (85.64) | 84.98 (84.74) | 88.17 (88.40) |
| 6 | 39.4 | 60.75 | 85 | 84.98 (84.42) | 85.03 (85.59) | 84.98 (84.74) | 88.18 (88.41) |
| 7 | 9.25 | 18.35 | 42.5 | 54.71 (55.20) | 54.75 (55.25) | 42.43 (42.04) | 45.65 (46.04) |

Every interior node and both end return nodes hold their value within 0.6 fF with the tap off. The forward end nodes F0 and F7 stay 11 to 13 fF above 42.5 fF with the kit's smallest MIM, 2 um square (9.25 fF). The pair's input port alone shows 34.9 fF in antiphase on the schematic and the drawn wiring adds about 10 fF, so no node MIM can meet the half-section there. F0 may exceed it, but F7 may not, and a scratch chain run at tt with 11.7 fF taken off F7 narrowed the steps from 16.0 to 18.5 ps to 16.5 to 18.0 ps.

The MIM share of the interior nodes, cf or cr over the off-state node capacitance, was 467 per mille forward and 715 per mille return. Runs with every MIM scaled by 0.85 and 1.15 show that the forward node moves with 684 per mille of its capacitance, because the coupling capacitor sets a third of the input port, while the return node moved with 715 per mille.

## With the return node bleeds

The bleeds of "tap: negative conductance at the return ports" sit in a row of their own under the cascode gate drivers, and their wiring loads the return nodes, rn by about 2.5 fF more than rp, because it runs further. The return MIMs were set again from the off state, with rn's MIM smaller than rp's by skew fF. The table below gives the values in fF at tt without the plate overlap (tools/node_cap.py on the extracted array).

| Slice | cf | cr | skew | fp off | fn off | rp off | rn off | rp on | rn on |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 9.25 | 13.4 | 2.8 | 53.51 | 54.33 | 42.43 | 42.55 | 45.60 | 45.71 |
| 1 | 39.9 | 55.65 | 2.6 | 84.49 | 85.36 | 85.09 | 85.00 | 88.26 | 88.16 |
| 2 | 39.85 | 55.65 | 2.6 | 84.56 | 85.47 | 85.09 | 85.00 | 88.27 | 88.17 |
| 3 | 39.75 | 55.65 | 2.6 | 84.44 | 85.42 | 85.09 | 85.00 | 88.28 | 88.18 |
| 4 | 39.55 | 55.65 | 2.6 | 84.38 | 85.47 | 85.09 | 85.00 | 88.29 | 88.19 |
| 5 | 39.5 | 55.65 | 2.6 | 84.44 | 85.55 | 85.09 | 85.00 | 88.30 | 88.20 |
| 6 | 39.4 | 55.65 | 2.6 | 84.37 | 85.49 | 85.09 | 85.00 | 88.31 | 88.21 |
| 7 | 9.25 | 13.4 | 2.8 | 54.16 | 55.15 | 42.43 | 42.52 | 45.66 | 45.74 |

Every return node holds its target within 0.1 fF with the tap off. The forward nodes moved by about -0.05 fF, which leaves F4 and F6 on fp 0.62 and 0.63 fF under 85 fF. The MIM generator rounds sides to 10 nm, so cf moves in steps of about 0.18 fF, and the next step overshoots on fn. The return node now moves with 640 per mille of its capacitance under the 0.85 and 1.15 MIM runs (the forward one with 684), and the controller's far-end table takes that share.
