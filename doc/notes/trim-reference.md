# trim: reference level above the detector's reach

The first trim run at tt that finished (29 minutes with xtrtol=7) calibrated to zq = 15 and lq = 14, searched tap 7 and ended at code 15 with fault high; the code probe found no code that reads above the reference, so code_error was 99. The output at code 15 was 21.5 mV peak (transducer gain -14.9 dB). The 36 mV reference had been taken from the detector's block bench, and the comparator's two input pairs, each with its own tail, sat at different common modes (det near 0.6 V, the reference pins at 0.8 V), so the trip point lay near 98 mV instead of 36 mV.

The reference now enters the detector as a current into its replica, so the comparator decides det against detref at one common mode, and the controller scales the reference to tap 7's own level before the tap searches. With the datasheet's 200 mV reference the trim bench at tt found a scale code of 5, tap 7 at code 7 against a threshold of 8 (code_error 0) and a trimmed gain of -15.8 dB (signoff sim of the trim bench at tt, schematic).
