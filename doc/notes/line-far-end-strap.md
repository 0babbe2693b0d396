# line: a strap at the forward far end

The chain's steps bowed along the line at every corner. At tt on the extracted array they ran 16.35, 17.58, 18.31, 18.96, 18.94, 18.46 and 17.80 ps, low at both ends and 2.6 ps apart, with a mean of 18.06 ps. A bow that spans the line with one hump is what an echo from a line end gives: the echo's delay grows with the distance from tap k to the end, and at 4 GHz with 8.5 ps sections its phase turns by half a cycle over the seven steps.

The forward end node F7 holds 11 to 13 fF more than half a section (see "tap_array: line nodes heavier than the section on the extracted array"), because the tap's input port and the kit's smallest MIM already exceed it. That excess is a shunt capacitance in front of a matched termination, a reflection of about 0.015 to 0.025 with a phase near -90 degrees, which is what the model's line fit found at the forward far end. The return end node R7 meets its half section within 0.5 fF.

## Fix

A series inductance between F7 and the termination takes the excess up as part of a section, as L = C Z0^2 would for an ideal line (about 120 pH for 12 fF at 100 ohm). term_far_strap places 240 pH with the line inductors' Q of 10 (0.6 ohm) before term_far on each side of the forward line. The core, the ports bench and the model's line-load deck use it. The return line's far ends keep term_far alone.

## Runs

The chain bench ran on the extracted array with the codes found at each corner (signoff sim, one corner each). The first runs placed the strap, without its resistance, in a copy of the core at four values, at tt.

| Strap | Steps at tt (ps) | Range (ps) |
|---|---|---|
| none | 16.35, 17.58, 18.31, 18.96, 18.94, 18.46, 17.80 | 2.61 |
| 120 pH | 16.87, 17.74, 18.24, 18.45, 18.36, 18.01, 17.52 | 1.58 |
| 200 pH | 17.39, 17.68, 18.11, 18.15, 18.00, 17.71, 17.39 | 0.76 |
| 240 pH | 17.56, 17.89, 18.03, 17.99, 17.67, 17.57, 17.32 | 0.71 |
| 300 pH | 17.81, 17.97, 17.94, 17.78, 17.55, 17.20, 17.21 | 0.77 |

With 240 pH and 0.6 ohm at four corners the steps and the largest delay ripple of the eight taps read as below, against the design without the strap.

| Corner | Steps (ps) | Before (ps) | Largest ripple (ps) | Before (ps) |
|---|---|---|---|---|
| tt | 17.28 to 18.15 | 16.35 to 18.96 | 2.23 | 2.61 |
| slow_cold | 17.69 to 19.62 | 17.95 to 19.87 | 2.36 | 2.68 |
| slow_hot | 17.13 to 20.91 | 17.79 to 20.89 | 3.45 | 3.62 |
| fast_cold | 16.37 to 17.75 | 15.79 to 18.58 | 1.84 | 3.34 |

The strap removes most of the bow at tt and at fast_cold. At the slow corners, where the MIM is 14.8% above nominal, the steps instead fall from the near end to the far end, from 19.3 to 17.7 ps at slow_cold and from 20.9 to 17.1 ps at slow_hot, so delay_step still misses there. tap 7's gain at code 8 did not move by more than 0.03 dB.

## Mean step

The mean step at tt stays near 17.7 ps against the 17 ps of two 8.5 ps sections. Two scratch runs at tt bound the levers. With the 240 pH strap, taking 6 fF off every interior node (3 fF off the end nodes) with negative capacitors brought the mean to 16.55 ps and taking 9 fF off to 15.96 ps, both with the steps rising toward the far end, so the mean moves by about 0.19 ps per fF of node capacitance. Lowering the line inductors from 0.85 to 0.80 and 0.78 nH, with straps of 200 to 280 pH, left the mean at 17.64 to 17.76 ps and tilted the steps by 2.4 to 3.2 ps. The node capacitors of the drawn array, and with them the strap, are the lever for the mean and for the slow corners. Neither has been changed yet.
