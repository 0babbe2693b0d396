# trim: insertion gain at slow_hot under -18 dB

The whole run of commit 3317469 read -18.09 dB on tap 7 after the trim at slow_hot, against at least -18 dB, where the run before it had read -17.97 dB. Both runs end the same way at that corner: the reference-scale search stops at code 0, tap 7's search runs down to code 0, and fault rises. The figure is the gain of tap 7 at code 0.

Two things lie behind it. The scale's conductance is 4 + code units, so at the bottom of its range one code moves the reference by a quarter, 6 to 10 mV at the detector, while tap 7's DAC moves the output by only 0.65 dB at the bench tone at slow_hot, less than 7 mV at the detector. The detector level of tap 7 then falls between the reference at scale 0 and at scale 1 for every code, and the tap search can only end at code 0. tap 7 spans so little there because its DAC units sit 12 mV inside triode at full scale (see "tap_dac: span and saturation margins at the five corners").

The bench's reading moved as well. It used to take half the peak to peak of the output's time points, which fall about 22 ps apart on a 250 ps period. It now takes the 4 GHz fundamental over 160 periods. On the same slow_hot run shape the peak to peak gave -18.04 dB and the fundamental -18.09 dB, and an RC test of known answer read 4.0% low by peak to peak and 3.0% low by the fundamental at that step size, the rest being the integration error of the step itself. A reading 400 ns after the probe, once any bias upset from turning the detector off would have passed, gave -18.0908 dB against -18.0906 dB at 60 ns, so the bench reads settled values.

Not mended yet. The candidates are finer scale steps at the low end of the range, which must keep fast_hot's code 3 inside it, and more headroom for the DAC units at the hot corners (wider bit switches and units of larger W/L). insertion_gain fails sign-off at slow_hot until one of them lands.

## Recorded attempts: finer reference-scale steps

Two copies of the detector changed only the scale's resistors, so that the bottom codes step by less. The first gave a conductance of (8 + code) units of 1/660k (0.4 to 1.15 of the present nominal, a bottom step of an eighth), the second (6 + code) units of 1/550k (0.44 to 1.53, a bottom step of a sixth). Each ran the trim bench on the extracted array at slow_hot and tt, with everything else as in the design.

| Scale law | Corner | Scale code | Tap 7 found, threshold | fault | gain_db | det - detref (mV) |
|---|---|---|---|---|---|---|
| (8 + code) / 660k | slow_hot | 1 | 0, 0 | high | -18.09 | +1.50 |
| (6 + code) / 550k | slow_hot | 2 | 0, 1 | high | -18.11 | -0.15 |
| (8 + code) / 660k | tt | 12 | met, code_error 0 | low | -16.09 | -0.25 |
| (6 + code) / 550k | tt | 11 | met, code_error 0 | low | -16.08 | -0.60 |

At slow_hot both searches still drove tap 7 to code 0. Even a step of an eighth of the reference is larger than what tap 7's whole DAC moves the detector there, so finer scale steps alone do not mend the corner, and neither law is in the design. The tap's DAC span at slow_hot has to grow first.

## Recorded attempt: DAC bits scaled with the base and wider switches

A copy of tap_dac gave every unit a width of 4 um times base/14, so that tap 7's bits carry 1.8 times tap 0's, and made the bit switches eight times wider again in the same ratio. The drawn array cannot hold these sizes without a new layout, so both this copy and a baseline ran the trim bench on the schematic tap array (no extraction), with everything else as in the design.

| Tap array | Corner | Scale code | Tap 7 found, threshold | fault | gain_db | det - detref (mV) |
|---|---|---|---|---|---|---|
| schematic, as designed | slow_hot | 2 | 2, 3 | low, code_error 0 | -16.76 | -0.38 |
| schematic, scaled bits and wide switches | slow_hot | 1 | 0, 0 | high | -16.94 | +4.82 |
| schematic, scaled bits and wide switches | tt | 10 | 9, 10 | low, code_error 0 | -14.66 | -1.18 |

The scaled bits raise the gain at tt by about 1.4 dB at the same codes, but at slow_hot tap 7 again runs to code 0 with fault, although its current at code 10 is 23% higher than before. The DAC moves the output too little there because its units run at the edge of triode on a tail of about 0.32 V, so the bits change the tail's voltage more than its current. The change is not in the design.

The baseline row shows that the schematic array trims at slow_hot without fault and to -16.76 dB, where the extracted array gives -18.09 dB with the scale search at 0. The extracted array's capacitance therefore costs about 1.3 dB at this corner, enough to push tap 7's level below what one scale step and tap 7's DAC can meet. A repair must win back that loss in the drawn array or give the DAC units headroom at the hot corners (a higher tail, or units and mirror with a lower Vdsat). insertion_gain and function at slow_hot stay pending after these attempts.

## Where the drawn array loses its gain

The chain bench at slow_hot gives tap 7 at code 8 -15.98 dB on the schematic array and -17.20 dB on the extracted array, so the loss is a small-signal one of 1.2 dB. The extracted netlist hangs these wiring capacitances on tap 7's pair gate gp (gn alike within 2.3 fF): 10.4 fF to vss, 1.6 fF to gn, 1.1 fF to the tail, 0.7 fF to nb and about 1.5 fF to the cascode nodes and DAC nets, and 5.0 fF to fp7 across the coupling MIM, which Magic counts from the plate overlap. Against a pair gate of about 45 fF behind the 96 fF coupling MIM, the shunt share alone takes the divider from about 0.68 to 0.62, near 0.8 dB. Each cascode node (xp, xn) carries another 25 to 28 fF of wiring. The gate spine runs from the pair row up through the bus band to the coupling MIM above the shield, and that run is the first place to win the loss back, for example with the coupling MIM beside the pair or a larger coupling MIM whose extra port load comes off the node MIMs.

## Where it stands

The balun and output-stage change and the wider reference scale of "balun and out_stage: gain at 1.7 V and 85 C, and the input match" mend the corner. In the clean-clone CI run of 3bb9ff0 the trim at slow_hot finds reference scale 1 and tap 7 at code 2 against a threshold of 3 (code_error 0), at -17.43 dB, and the model at slow_hot trims to a spread of 0.09 dB. Tap 7's DAC still moves the detector by less than one scale step there (dac_span in signoff/pending), so the margin is a few codes of tap 7.

