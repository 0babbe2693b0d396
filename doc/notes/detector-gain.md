# Detector preamp gain

A plain full-wave follower pair needs about 85 mV per side at its gates to give the planned 40 mV and 2 mV per DAC step, which asks the two-stage preamp for a gain of about 11 at 4 GHz. With parray_up as its loads, the preamp reached only 5.8 at 2 mA, and sweeps of device sizes, load values and the split of current between the stages did not raise it above 6.0. An ideal 1.4 kohm load in place of the array gave 11.3 at the same current.

The cause is the array's own capacitance at high rnom. At rnom = 1400 ohm one parray_up shows 32 fF at 4 GHz, of which 23 fF come from the switched legs, whose width stays at 0.69 um however long they get, and most of the rest from the 5.73 um fixed leg. A copy of the array with 0.35 um legs and a 0.69 um fixed leg shows 11 fF, and with it the same detector gives 63 mV and 4.7 mV per step.

The detector was changed so that each follower's hold capacitor returns to the opposite preamp output. The follower then rectifies the full differential swing with the source's unit coefficient added to the gate's, which gives about four times the output of a follower pair at the same amplitude. With the array as drawn, det - detref reaches 33.5 mV at the trim target and moves by 2.2 mV per 3.5% step at the typical corner, so the step target is met and the level stays below the intended 40 mV.
