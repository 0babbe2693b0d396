# strongarm: decision memory from the hold latch

In the first cut the NAND latch hung directly on the internal outputs. The decision bench read +1 mV as 0 after a 0, and a net -1 mV as 1 after a 1, so the latch showed several millivolts of hysteresis. The input capacitance of each NAND depends on the state that it holds, which loads the two internal outputs unequally at the start of every evaluation and favours the previous decision.

Two minimum inverters now sit between each internal output and the NAND latch. Both sides present the same load in reset, and all five cases of the bench decide correctly at tt, slow_cold and fast_hot.
