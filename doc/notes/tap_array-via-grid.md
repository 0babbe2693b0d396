# tap_array: a via lost its cut at an odd MIM side

With cf = 39.55 fF the forward MIM is drawn 4.295 um square, so its centre fell 2.5 nm off the kit's 5 nm grid. The via4 at the top of its riser was placed around that centre, its two edges rounded apart to a 1.175 um box, and the kit's via4 generator drew no cut in a box that small. LVS then found the top plate of fp4's capacitor open.

Every via centre is now snapped to the grid before its box is placed, so both edges round the same way.
