# bias: a constant-gm core at the RF length

The chain gain at a fixed DAC code moves with the corner, most of all at fast_cold. With each corner's own calibration codes, tap 7 at code 8 gives -15.6 dB at tt, -14.3 dB at slow_cold, -16.0 dB at slow_hot, -11.0 dB at fast_cold and -16.2 dB at fast_hot (chain bench, schematic). A tap pair device fed from nb holds gm times the core resistor at 21.7, 20.6, 21.8, 25.6 and 22.5 at those corners, while the core's own 0.5 um unit holds it at 1.13, 1.10, 1.07, 1.18 and 1.14. The core is constant-gm within 5%, and the 0.15 um RF device drawn from it is not, by +18% at fast_cold.

The first attempt built the core of the pair's own device (0.15 um, 22 uA/um) and copied its current into a 0.5 um nb diode for the mirrors. Its own gm times R then moved by -13% to +14% (1.26 at tt, 1.09 at slow_cold, 1.43 at fast_hot), because the short device is far from square law, and the pair's gm at fast_cold rose by 22%. The change was taken back. The drift remains open.

The same runs show that zq does not calibrate every array equally. At slow_cold the core's 2640 ohm array sits 8% below its nominal at the code that matches the 1 kohm replica to rext, because legs of other widths and contact shares move differently over the corners.
