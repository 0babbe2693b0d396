# trim: run time of the whole-core transient

The first trim run, 3.2 us of the whole core with a maximum step of 20 ps throughout, passed signoff's 60-minute limit at tt without finishing. The core costs about 20 ms of CPU for each time point with some 560 MOSFETs, and the fixed 20 ps step also applied to the first microsecond, in which no tone runs. A run of the calibrations alone, 1.2 us with a 1 ns maximum step, still took 14 minutes, because every strobe of the comparators and every code change forces short steps.

The bench now lets ngspice choose long steps until the tone starts and holds them to 20 ps only while the tone runs, through a pulse source on its own resistor whose corners fall every 20 ps. Device bypass (option bypass=1) skips the evaluation of blocks whose terminals stand still, which saved a quarter of the time in a 30 ns test with the same detector output to 0.2%. The record ends at 2.85 us, which leaves room for three probe readings after the search on tap 7. The bench is allowed 100 minutes.

A maximum step of 50 ps during the tone would halve the time again, but it read the detector 20% low against a 10 ps reference, where 20 ps reads 4% low.

The largest cost turned out to be ngspice itself: with any XSPICE device in the deck it cuts the truncation tolerance trtol from 7 to 1 and says so in its log, which shortened every step of the whole core. A whole CI run with that setting took more than 95 minutes for each trim run. The bench now sets xtrtol=7, which keeps the default tolerance; the controller's events still place breakpoints of their own.
