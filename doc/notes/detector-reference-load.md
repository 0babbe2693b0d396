# Detector: reference pair pulling the follower bias down

The reference enters the detector as a current. A source-degenerated pair, driven by ref_p and ref_n, loads the follower gate resistors, ref_p's side those of the detector and ref_n's side those of the replica, so the replica gates sit above the detector's by the scaled reference. In the first version the pair's tail took 20 uA through 20 kohm gate resistors from vbd, which hung on a 10 uA resistor string. vbd fell from 1.35 V to 0.96 V at tt, the gates to 0.88 V and det to 0.24 V, far below the trim comparator's working range.

The string now carries 40 uA, the gate resistors are 40 kohm and the tail 10 uA, so the same shift needs half the current. vbd sits at 1.62 V at tt loaded, and det lies between 0.66 V (slow_cold) and 0.96 V (fast_hot) with no tone. With 100 mV between the pins the shift at det was 31 to 33 mV at code 6 over the five corners, 15 mV at code 0 and 46 to 50 mV at code 15 (operating points of the block at each corner). A first trim run with 150 mV at tt found scale code 11, only four codes from the top. The datasheet reference is therefore 200 mV, with which the same run found code 5.
