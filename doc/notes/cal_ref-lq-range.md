# cal_ref: lq search range

The first lq replica charged a 2 pF square MIM through an lq-coded poly array, so the search measured poly times MIM. That product moves from -21% (fast_hot) to +24% (slow_cold), or +30% at slow_hot, against the array's -19% to +18%, and the search ended at 31 at both slow corners and at 0 at both fast corners. The controller's far-end table then had to take the poly factor back out, which it did with the wrong sign.

The replica is now charged through an array that carries the zq code, so its resistance is the poly's nominal value at every corner, and lq switches Crep itself. Crep is 27 units of 72 fF plus binary units of 36 to 576 fF, each switched by a PMOS on the caln side whose on-resistance times its unit stays near 100 ps. The 72 fF unit is the line's return-node MIM, because the kit's MIM grows by its edge (dw of +-0.095 um over the corners) as well as by its area, so a large square moves about 3% less than the line's nodes.

Two sizings came first. With 1.6 pF fixed and 25 fF steps the block bench put tt at code 12 instead of 16. With 1.92 pF fixed and 30 fF steps the whole calibration path (chain bench) used codes 0 to 26 over the five corners and ended at 0 at fast_cold, because the span was too narrow. The present steps span 0.79 to 1.24 of nominal.

The zq law of every poly array went from 0.81 to 1.18 of nominal to 0.75 to 1.31 at the same time, because zq reached 30 and 31 at slow_hot.

The chain bench's calibration path (cal_ref, cal_strobe, the StrongARM and the controller in d_cosim) now finds these codes:

| corner | zq | lq | lqf | lqr |
|---|---|---|---|---|
| tt | 13 | 19 | 13 | 13 |
| slow_cold | 24 | 23 | 26 | 26 |
| slow_hot | 24 | 27 | 27 | 28 |
| fast_cold | 5 | 6 | 3 | 2 |
| fast_hot | 7 | 7 | 5 | 4 |

The block bench also counted a low comparator output that read -0.1 uV as a failed run, at slow_cold. It now fails only below -0.5 V.
