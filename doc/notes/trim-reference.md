# trim: reference level above the detector's reach

The first trim run at tt that finished (29 minutes with xtrtol=7) calibrated to zq = 15 and lq = 14, searched tap 7 and ended at code 15 with fault high; the code probe found no code that reads above the reference, so code_error is 99. The output at code 15 was 21.5 mV peak (transducer gain -14.9 dB), yet det - detref stayed below the 36 mV reference. The reference had been set from the detector's block bench, where the detector is driven through 50 ohm from an ideal source; inside the core it sees the open drains and the output stage, and gives less.

The reference must be set from the detector's level inside the core at the trim target, as the model bench already does for its own runs (22.6 mV at tt for a 100 mV tone). This is not done yet.
