# term_far: array capacitance tilts the delay steps

With the first term_far (an 8 pF MIM in series with parray_dn), the chain at tt gave steps from 12.8 to 20.7 ps and 7 ps of ripple on tap 0, where ideal 100 ohm plus 8 pF ends gave 16.6 to 17.5 ps. The array measured 97.7 - j13.6 ohm at 4 GHz against the 100.7 - j5.1 ohm that the lossy line needs. About 35 fF of poly-to-substrate and switch junction capacitance inside the array added -j8.6 ohm on top of the MIM's -j5.

The switched legs were narrowed to 0.69 and 1.41 um, which cuts their poly area about four times, the NMOS switches were sized for a third of each leg instead of a fifth, and the series MIM went to 16 pF. The far end now reads 100.5 - j5.3 ohm and the steps are 16.1 to 17.9 ps at tt.
