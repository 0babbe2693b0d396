# Calibration decisions lost to the time step

The chain bench's first transistor calibration at tt ended at zq 16 and lq 14, where the block bench of cal_ref found 13 and 20. The first zq decision read calp above caln with calp 15.5 mV below it, and every later bit followed from that. The deck ran with a 1 ns maximum step and the relaxed truncation tolerance that XSPICE devices need, so the solver stepped across the StrongARM's 0.5 ns regeneration whenever no controller event set a breakpoint near the strobe.

The calibration deck and the trim bench now cap the step at 0.1 ns. At tt the codes are then 13 and 19 with either 0.1 or 0.05 ns. In the trim bench the cap costs only the 0.9 us before the tone, where the tone does not already force short steps.
