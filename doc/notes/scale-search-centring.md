# Reference scale: one-sided search

The scale search keeps a bit while tap 7 reads above the reference, so it stops at the largest reference below tap 7's level, up to one scale step (0.7 to 1.9 dB) under it. Every tap search then trims to that reference. With tap 7 held at code 8 during the scale search, tap 7 therefore ended between code 8 and about four codes lower, and in the model at tt all eight taps ended at codes 2 and 3, with six of ten mismatch samples reaching code 0.

Tap 7 is now held at code 10 during the scale search, about half a scale step above code 8 at the DAC's 0.2 dB per code, and starts its own search from code 8 as before. Its trimmed code then lies near 8 on average.

Where one scale step is more than tap 7's DAC moves from code 10 down to code 1, as near scale 1 at slow_hot, tap 7's search can still run out at code 0. The controller then raises the scale one code and searches tap 7 once more (see "trim: scale decisions on an unsettled detector at slow_hot"). The same retry now lowers the scale where a weaker tap runs out at code 15, as at fast_cold (see "trim: reference scale too short for fast_cold").
