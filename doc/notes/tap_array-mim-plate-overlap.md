# tap_array: Magic counts metal4 over the MIM plates

Magic extracts the overlap between a MIM's top-plate metal4 and its own metal3 bottom plate as wiring capacitance, on top of the device. A 4.85 um plate of the kit's generator, extracted alone, shows 2.47 fF beside its 50 fF. Over plates of 2 to 15.6 um the overlap is 84.03 aF/um2 of plate plus 57.1 aF/um of width and length together, less 0.06 fF.

This overlap is not counted as real. The capm top plate lies between metal3 and metal4 and is tied to the metal4 above it through its own vias, so over the plate metal4 sees its own potential below it and no field reaches metal3. The kit's model, 2 fF/um2 over a plate 0.15 um wider each way than drawn, already holds the plate and its fringe. Magic keeps capm on a plane outside the metal stack order, so it never shields metal4 from metal3. Straps and risers beyond the plates do count.

The line nodes are therefore measured on a copy of the extracted netlist in which a negative capacitor of the fitted value sits across every MIM (tools/node_cap.py). Magic's own netlist, which every sign-off bench simulates, holds about 2.8 fF more on each line node, 3.3% of the section. On it the chain's steps at tt read 16.6 to 19.0 ps, against 16.0 to 18.5 ps with the overlap taken out (one run each at the same codes).
