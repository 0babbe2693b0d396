# tap_array: DAC base grading

With bases of 18 to 25 units and tap 7 setting the level at code 8, the chain bench's searches put taps 0 to 6 at codes 2 to 7 (fast_hot 2, 2, 3, 4, 5, 6, 7) and at slow_hot ended tap 0 at code 0 once the cascodes had headroom. The grading gave the short paths more current than their line loss needs.

The bases are now 14, 15, 16, 17, 19, 20, 22 and 25, from the mean code of each tap over the five corners. At tt the taps then trim to codes 9, 9, 9, 10, 9, 10, 9 and 8 (schematic), and the steps at tt went from 15.3 to 17.5 ps to 16.1 to 17.9 ps, because adjacent taps now run at closer currents.
