* ------------------------------------------------------------------------------
* term_far_strap.spice    forward far end, a strap before term_far
* ------------------------------------------------------------------------------
* The forward end node holds about 12 fF more than half a section, because the
* tap's input port and the smallest MIM already exceed it. A strap of 240 pH
* before the termination takes that excess up as a matched section, and
* narrows the bow of the steps along the line. It carries the line inductors'
* Q of 10.

.subckt term_far_strap node vdd vss c0 c1 c2 c3 c4

lst   node a    240p
rst   a    end  0.6
xterm end vdd vss c0 c1 c2 c3 c4 term_far

.ends term_far_strap
