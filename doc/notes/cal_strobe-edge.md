# cal_strobe: the calibration comparator fired on the wrong edge

The lq replica holds its sample only after the falling edge of clk, and cal_ref needs the comparator to fire 1 to 2.5 ns after that edge. The controller's cal_clk is a register output that rises with clk, so the comparator, clocked by cal_clk directly, would have decided while the replica was still charging.

A gate now makes the strobe from cal_clk, the inverted clk and a delayed copy of it. A first version with only the delayed copy let a 0.7 ns pulse through whenever cal_clk rose just after clk, because the delayed inverse was still high. The direct inverted clk in the three-input gate closes that window. The strobe rises 1.4 ns after the falling edge at tt, 2.4 ns at slow_cold and 1.0 ns at fast_hot.
