# tap: cascode headroom at slow_hot

With each corner's own calibration codes, every tap search at slow_hot ended at code 0 even though tap 7 gave -18.4 dB at code 8. The tail sat at 0.33 V, the pair's drain-source voltage at 0.19 V against a saturation voltage of 0.165 V, and the cascode node at 0.53 V, 1.08 V below vcas. The pair's gm grew by only 8% from code 0 to code 8, so a larger code bought no gain.

The four steering cascodes are now nfet_01v8_lvt of the same size. The cascode node rises by about 0.2 V, tap 7 gives -16.0 dB at code 8 at slow_hot, and the codes found there are 4 to 8. The vcas generator keeps its standard diode, so the lift is the threshold difference of the two device types.
