# trim: run time of the whole-core transient

The first trim run, 3.2 us of the whole core with a maximum step of 20 ps throughout, passed signoff's 60-minute limit at tt without finishing. The core costs about 20 ms of CPU for each time point with some 560 MOSFETs, and the fixed 20 ps step also applied to the first microsecond, in which no tone runs. A run of the calibrations alone, 1.2 us with a 1 ns maximum step, still took 14 minutes, because every strobe of the comparators and every code change forces short steps.

The bench now lets ngspice choose long steps until the tone starts and holds them to 20 ps only while the tone runs, through a pulse source on its own resistor whose corners fall every 20 ps. Device bypass (option bypass=1) skips the evaluation of blocks whose terminals stand still, which saved a quarter of the time in a 30 ns test with the same detector output to 0.2%. The record ends at 2.85 us, which leaves room for three probe readings after the search on tap 7. The bench is allowed 100 minutes.

A maximum step of 50 ps during the tone would halve the time again, but it read the detector 20% low against a 10 ps reference, where 20 ps reads 4% low.

The largest cost turned out to be ngspice itself: with any XSPICE device in the deck it cuts the truncation tolerance trtol from 7 to 1 and says so in its log, which shortened every step of the whole core. A whole CI run with that setting took more than 95 minutes for each trim run. The bench now sets xtrtol=7, which keeps the default tolerance; the controller's events still place breakpoints of their own.

## Extracted array

On the extracted array each trim run took 48 to 60 minutes of one core in a whole CI run. Magic extracts every finger of a transistor as its own device, 607 of them in the array where the schematic has 181 distinct ones, and the shorted dummies on vss add 78 more. The array's netlist is now written with the fingers that share all four nets and their size as one instance with m and mult set to the count (tools/merge_fingers.py, run by make layout). The simulator solves this exactly as before: a 1.1 us run of the trim deck at tt went from 444 to 240 s of analysis with det within 0.03 mV and the output swing within 0.3%, at the same number of time points (17923 and 17900).

The tone now starts when the scale phase starts, and the run ends 100 ns after the probe is done, through ngspice's stop and resume, where it used to run a fixed tone from 0.9 to 3.1 us. The controller waits three quiet cycles after a code change in place of four; at tt the run with three found the same scale (6), code (9) and threshold (10) as the run with four, and the detector read 0.16 mV under the reference against 0.22 mV. Single trim runs at tt on a machine shared with other runs (load average 5 to 20 on 8 cores) took 28.3 minutes of user time with four quiet cycles and 25.7 minutes with three, both with code_error 0 and -15.96 dB, against about 55 minutes in the last CI run. A pacer with corners every 25 ps gave the same number of time points as the one at 20 ps, so the truncation error, not the pacer, sets the step under the tone, about 22 ps on average.
