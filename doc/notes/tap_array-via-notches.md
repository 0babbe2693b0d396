# tap_array: notches between vias of one net

Two stripes of one net that sit 0.44 um apart, as in the dummies, each got a via pad on the same track, and the 0.08 um gap between the pads failed m1 spacing. On m2 the same happened where a terminal's via1 and its spine's via2 met on one track about 0.3 um apart, because the 0.3 um track was narrower than the 0.36 and 0.38 um pads.

Pads of one net closer than 0.7 um are now bridged on m1, and every m2 track is 0.38 um wide, the height of the larger pad. KLayout and Magic both report no violation on the array.
