# Model: gain under the bench tone

The model decided every search on the chain's small-signal gain table, and read the detector at output amplitudes that the table predicted for the 170 mV bench tone. The taps and the output stage compress under that tone. On a working tree with the balun and output-stage changes of "balun and out_stage: gain at 1.7 V and 85 C, and the input match" (output stage at 2.2 mA a side), a transient of the core at tt with tap 7 at code 8 gave -14.80 dB at the output where AC gave -14.59 dB, so the model's scale search at tt ended three codes above that of the trim bench run without bypass (14 against 11, see "trim: device bypass read the detector low under the tone").

The model now runs a deck of its own, model/tone_gain.sp, on the same circuit lines as the gain table: tap 7 at the code that trim_ctrl holds during the scale search (SCALE_TAP_CODE, read from the RTL), the detector on, AC at 4 GHz and then 16 ns of transient under the bench tone. The 4 GHz amplitude over the last 8 ns gives the gain under the tone, and the run fails if the deck's own small-signal gain differs from the table's by more than 0.002 dB. The difference, tone_compression_db, moves the whole table that the controller model decides on. The spreads are still taken from the small-signal table, which one uniform shift does not change.

The deck adds about 40 s of one core to a model run. At tt it gives -0.227 dB, and over the ten mismatch samples at tt -0.180 to -0.263 dB (signoff sim of the model bench on the extracted array, with the output stage at 2.0 mA). A shift of one figure for every tap and code leaves out how the compression varies with the tap's current; over the DAC codes that the trims use this is a small part of the 0.2 dB.
