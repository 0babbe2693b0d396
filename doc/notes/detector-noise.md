# Detector noise estimate

ngspice runs no periodic noise analysis, so the noise at the comparator input is an estimate from two .noise runs at the typical corner with no tone, and not a simulation of the detector in operation.

| Source | Run | Result |
|---|---|---|
| preamp, at the follower gates | .noise of v(gdp, gdn), 3.6 to 4.4 GHz | 0.54 mV rms, 19 nV/sqrt(Hz) |
| detector and replica | .noise of v(det, detref), 1 kHz to 100 MHz | 0.21 mV rms |

The detector follows the envelope with a time constant of about 20 ns, so only the preamp noise within about 8 MHz of the carrier, in phase with it, moves det. That is about 54 uV against a differential swing of 88 mV at the follower gates, which at 63 mV of det per unit of ln(amplitude) gives about 40 uV at det. The total at the comparator input is therefore about 0.21 mV rms, set by the followers, sinks and averaging resistors, or about a tenth of the 2.2 mV step. The comparator's own noise adds to this.

The model bench now runs the detector's .noise at each corner and calibration code, with the reference applied, as Model: comparator noise from the circuit describes.
