# Detector enable upsetting the bias before the scale search

The first trim run with the reference scale enabled the detector when the scale search began, 100 ns after the bench tone. The scale search ended at code 3 and the search on tap 7 then ran to code 0, where det - detref still read 10.4 mV above the reference, so fault rose and code_error was 99. The detector had read about 15 mV low during the scale search.

A run of the core with tap 7 at code 8 and fixed codes showed why. Turning on the preamp charges its tail gates from nb through the enable gate, and the bias loop took about 300 ns to recover. Every current in the chain dipped meanwhile: the output swing fell from 38.7 to 23.5 mV peak to peak 50 ns after the enable and det - detref went through -104 mV before it settled at 17.5 mV about 400 ns later. The tone alone, with the detector already on, settled within 1 mV in 100 ns.

The controller now raises det_en when the bias wait begins, so the upset is over before bias-good and the calibrations, and the scale search starts on a settled chain. det_en still falls once the trim is done.
