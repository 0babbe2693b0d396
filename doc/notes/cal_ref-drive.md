# cal_ref: zq drive level

The plan fed rext and the zq replica with a current mirrored from nb. The unit current at nb is 35 uA at slow_cold and 75 uA at fast_hot (code 16), so any fixed mirror ratio puts rext either below the comparator's common-mode range at slow_cold or outside the mirror's compliance at fast_hot. The comparator's decision bench fails at 0.65 V common mode at slow_cold and passes at 0.75 V.

Each leg is now an 800 ohm poly resistor from vdd, through a mode switch, into rext or into the replica. Both legs sit near 0.55 vdd at every corner and carry about 1 mA only while mode is low. The result depends on the match of the two 800 ohm resistors and switches, not on their value. nb is no longer used inside the block.
