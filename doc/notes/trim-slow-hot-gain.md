# trim: insertion gain at slow_hot under -18 dB

The whole run of commit 3317469 read -18.09 dB on tap 7 after the trim at slow_hot, against at least -18 dB, where the run before it had read -17.97 dB. Both runs end the same way at that corner: the reference-scale search stops at code 0, tap 7's search runs down to code 0, and fault rises. The figure is the gain of tap 7 at code 0.

Two things lie behind it. The scale's conductance is 4 + code units, so at the bottom of its range one code moves the reference by a quarter, 6 to 10 mV at the detector, while tap 7's DAC moves the output by only 0.65 dB at the bench tone at slow_hot, less than 7 mV at the detector. The detector level of tap 7 then falls between the reference at scale 0 and at scale 1 for every code, and the tap search can only end at code 0. tap 7 spans so little there because its DAC units sit 12 mV inside triode at full scale (see "tap_dac: span and saturation margins at the five corners").

The bench's reading moved as well. It used to take half the peak to peak of the output's time points, which fall about 22 ps apart on a 250 ps period. It now takes the 4 GHz fundamental over 160 periods. On the same slow_hot run shape the peak to peak gave -18.04 dB and the fundamental -18.09 dB, and an RC test of known answer read 4.0% low by peak to peak and 3.0% low by the fundamental at that step size, the rest being the integration error of the step itself. A reading 400 ns after the probe, once any bias upset from turning the detector off would have passed, gave -18.0908 dB against -18.0906 dB at 60 ns, so the bench reads settled values.

Not mended yet. The candidates are finer scale steps at the low end of the range, which must keep fast_hot's code 3 inside it, and more headroom for the DAC units at the hot corners (wider bit switches and units of larger W/L). insertion_gain fails sign-off at slow_hot until one of them lands.
