# cal_ref: lq hold and comparator timing

A series switch between the array and Crep was tried first as the hold. A transmission gate of 20/40 um measured 0.5 kohm at tt and 4.7 kohm at slow_cold near 0.9 V, far over the 100 ohm that 2% of the 5 kohm array allows. The hold now releases the vdd side of Crep (plate b, caln) at the falling edge of clk and pulls plate a to vss, so the only switch in the charging path is a PMOS with its source at vdd.

With cal_clk rising at the falling edge of clk, the comparator read low at every code, because caln was still falling from vdd to the charged voltage for about 1 ns after the edge. cal_clk must rise 1 to 2.5 ns after the falling edge of clk, and the bench uses 2 ns.

The threshold chain first had a Thevenin resistance of 22 kohm and no capacitor. The comparator's input devices kicked calp down by 0.39 V at each evaluation while caln, held on Crep, moved by about 40 mV. A 2 pF MIM capacitor on calp, equal to Crep, a 2 kohm unit chain and a 20 um pull-down on plate a make the two kicks 22 and 25 mV.
