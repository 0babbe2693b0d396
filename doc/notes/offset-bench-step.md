# Offset staircase: decisions lost to the time step

The offset bench first took 277 s a sample with a 10 ps step, far too long for 30 samples and a model run. With the step capped at 1 ns the comparator's decisions came out at random near the trip point, and at 0.2 ns they turned high at -3 mV and low again at -1.5 mV on the nominal run. The StrongARM regenerates within about 0.5 ns of the strobe, which no breakpoint marks because the strobe comes from cal_strobe's own delay, and a long step across it leaves the latch near its balance. Dummy breakpoints every 0.2 ns around each strobe saved only a fifth of the time, and at 0.3 ns they lost decisions again.

The bench caps the step at 0.1 ns. It then finds the same trip point as a 10 ps step on the nominal run and a 25 ps step on two mismatch samples, and takes 20 to 35 s a sample.

A staircase fixed in absolute terms had to span the detector's own offset as well as the comparator's. A source in series with det now cancels det - detref at the operating point, so that the staircase of +-8 mV spans the comparator alone, whose offset was 2.3 mV at one sigma. The operating point and the settled transient agree within about 0.4 mV, which is the comparator's kickback.
