# Model: trim range at fast_hot

At fast_hot the gain at the reset code falls from -15.18 dB on tap 0 to -18.70 dB on tap 7, a spread of 3.52 dB before trim, while one DAC covers 2.7 dB on tap 0 and 1.6 dB on tap 7. The model's trim ends with taps 0 and 1 at code 0 and taps 5 to 7 at code 15, fault rises, and the bench prints spread_db = 99. The spread before trim is 0.63 dB at tt and 1.92 dB at slow_cold, and both trim to 0.17 and 0.20 dB.

The run holds every calibration code at 16, which no calibration would find at fast_hot, so neither the poly arrays nor the far ends are corrected there. Whether the corner's own codes remove the tilt was not run. No fix lies in the model.
