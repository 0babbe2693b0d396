* ------------------------------------------------------------------------------
* term_far.spice    far-end termination, coded poly in series with MIM
* ------------------------------------------------------------------------------
* The line impedance is about 100.7 - j5.1 ohm at 4 GHz because of the inductor
* loss. The poly array's own capacitance already gives it about -j4 ohm at
* code 13 (tt) and more at lower codes, so the series MIM is 16 pF (-j2.5 ohm)
* rather than the 8 pF of 2L/(R*Z0). It also blocks the line's DC.

.subckt term_far node vdd vss c0 c1 c2 c3 c4

* 16 pF, about 89 um square
xcs   node mid sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
xr    mid vdd vss c0 c1 c2 c3 c4 parray_dn rnom=100

.ends term_far

