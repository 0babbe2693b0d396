# trim: device bypass read the detector low under the tone

The trim bench ran with ngspice's device bypass on, to save run time in the blocks that stand still. On a working tree with the balun and output-stage changes of "balun and out_stage: gain at 1.7 V and 85 C, and the input match" (output stage at 2.2 mA a side), the trim bench at tt with bypass found reference scale 8, tap 7 at code 9 and -14.97 dB, while the model at the same corner ended its scale search at 14. Without bypass the same bench found scale 11, tap 7 at code 9 and -14.48 dB (signoff sim of the trim bench at tt on the extracted array, one run each).

A transient of the core alone under the bench tone, with tap 7 at code 8, the reference at scale 8 and no bypass, settled det - detref at +8.5 mV with 20 ps steps and at about +11 mV with 10 ps steps. The bench with bypass read about -3 mV at that point (it read -1.1 mV at code 9 and tap 7 moves about 2 mV a code there). Bypass therefore held the detector about 12 mV low and the output 0.5 dB low. The output's own gain under the tone moved by under 0.01 dB between 10 ns and 1 us of that run, so the loss came from the bench's solver and not from a slow bias shift.

Bypass is now off in the trim bench. The tt run took 29.7 minutes without it against 25.1 with it, each while two other simulations shared the machine. The figures that the trim bench gave before with bypass on, among them -18.59 dB at slow_hot in the clean-clone run of 05a89c9, read low by about the same margin.
