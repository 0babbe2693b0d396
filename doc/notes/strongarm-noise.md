# strongarm: input-referred noise

With 8/0.3 input devices and no added capacitance, the .noise estimate gave about 0.6 mV rms, because integration lasted only about 0.15 ns. The trim needs the comparator well under the 0.33 mV that a sixth of a 2 mV detector step allows. The estimate is the white input-referred density of both pairs over a noise bandwidth of 1/(2 Tint), where Tint runs from the clock edge until the internal outputs have fallen by 0.5 V.

The input devices are now 32/0.3 with a narrow 4 um tail switch, and each integration node carries 100 fF of MIM. The estimate is 0.20 mV at tt, 0.16 mV at slow_cold and 0.24 mV at fast_hot, and the clock-to-output delay is 0.67 to 1.06 ns. The larger integration capacitance costs speed at low common mode. At slow_cold the decision bench passes at 0.75 V common mode with a delay of 2.5 ns and fails at 0.65 V, so det, detref and the reference levels must sit at 0.75 V or above.

The model bench now takes Tint and the input pairs' density of the trim comparator at each corner and at the detector's own level, as Model: comparator noise from the circuit describes.
