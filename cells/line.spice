* ------------------------------------------------------------------------------
* line.spice    seven inductor sections of one line side
* ------------------------------------------------------------------------------
* Lumped model of the off-core inductors: 0.85 nH with 2.14 ohm in series, a Q
* of 10 at 4 GHz. The node capacitance sits in the tap slices and end cells.

.subckt line n0 n1 n2 n3 n4 n5 n6 n7

l1    n0 a1  0.85n
r1    a1 n1  2.14
l2    n1 a2  0.85n
r2    a2 n2  2.14
l3    n2 a3  0.85n
r3    a3 n3  2.14
l4    n3 a4  0.85n
r4    a4 n4  2.14
l5    n4 a5  0.85n
r5    a5 n5  2.14
l6    n5 a6  0.85n
r6    a6 n6  2.14
l7    n6 a7  0.85n
r7    a7 n7  2.14

.ends line
