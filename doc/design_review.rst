.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=========================
tsuru-tap design review
=========================

1. Findings
===========

The plan was reviewed against the requirements before any circuit was drawn,
and again after a second reading of the plan. The table below lists each
failing case with its severity, the fix taken, the bench or run that covers it,
and how far that run has gone. R and M cases come from the first review, S
cases from the second. "every corner in CI" means that the bench runs at all
five locked corners in every CI run; where a row still misses there, it stands
on the pending list with its figures. Crossed corners run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Corners run
   * - R1
     - MIM moves by +15.8 % and -14.4 % at the extreme corners, so each line's
       impedance moves by 5 to 7 % and the steps reach 14.4 to 20.3 ps with
       poly terminations calibrated to 100 ohm alone.
     - serious
     - A second calibration, lq, measures the product of poly and MIM against
       the clock; trim_ctrl derives separate far-end codes for each line from
       zq and lq through a stated table.
     - chain (delay_step, delay_ripple); trim prints zq and lq codes
     - every corner in CI; the chain still loads typical codes and misses
       beyond tt, and the lq search reaches its end codes at the slow and
       fast corners (pending list)
   * - R2
     - The inductor loss makes the line impedance about 100.7 - j5.1 ohm at
       4 GHz; a plain 100 ohm far end gives steps of 16.7 to 18.7 ps.
     - serious
     - term_far is the poly array in series with MIM. The array's own
       capacitance already gives about -j3 ohm, so the series MIM is 16 pF
       rather than 8 pF.
     - chain at tt (delay_step, delay_ripple)
     - every corner in CI; met at tt, pending beyond it
   * - R3
     - Raw poly in the preamp loads and balun drains moved the chain gain
       against the trim target by -3.1 to +3.5 dB over corners.
     - serious
     - Every poly array that sets a gain or an impedance carries the zq code;
       a search ending at either end code raises fault.
     - trim code at every corner; model (gain_spread)
     - every corner in CI; the model's trim faults at three corners and the transistor trim has no figure yet (pending list)
   * - R4
     - Comparator noise at a third of a step leaves 10 to 19 % of trims above
       0.5 dB of spread.
     - serious
     - Each bit is the majority of five strobes; noise is held to a sixth of
       the smallest step (estimate from .noise).
     - logic bench majority cases; strongarm block bench noise estimate;
       model with seeded noise
     - every corner and ten mismatch samples in CI
   * - R5
     - Nothing told the controller that the bias was up; a fixed wait either
       raced the bias or stretched the trim run past the time-out.
     - serious
     - bias has a bias-good output, the controller waits on it with a
       64-cycle time-out that raises fault, and the bench holds rst_n until
       the supply is up.
     - startup (both ramps); logic bench bias time-out case; trim run time
     - every corner in CI; met
   * - R6
     - An on tap's output port shows C_x/(1+A0), 3.8 to 7.2 fF, over the 4 fF
       row.
     - serious
     - Steering cascodes of 12 um keep C_x near 40 fF; cascode gates are
       decoupled locally.
     - ports (port_cap_change)
     - every corner in CI; met
   * - R7
     - An off cascode driven straight from logic leaks through its overlap,
       -32 dB for all eight taps.
     - serious
     - Each cascode gate has 0.5 pF of local decoupling and is driven by an
       inverter supplied from vcas.
     - chain (isolation)
     - every corner in CI, schematic; met
   * - R8
     - The cascode-node delay C_x/gm changes with the DAC code and tilts the
       steps.
     - serious
     - C_x is held near 40 fF; the chain bench runs every tap at its trimmed
       code, and the model carries each tap's own delay against its code.
       The model's block runs show the tap's own delay moving by about 4 ps
       over the DAC range, above the 0.5 ps the plan allows; this stays open.
     - chain at trimmed codes (delay_step); model (model_agreement)
     - every corner in CI; the 0.5 ps budget is not met
   * - M1
     - F0 and R0 carry the balun and output stage, far above 42.5 fF.
     - minor
     - Accepted; the near ends add a common pole and second-order echoes.
     - chain at tt shows it in the group delay of tap 0
     - every corner in CI; met at tt, pending beyond it
   * - M2
     - rst_n released without synchronisation.
     - minor
     - Two-flop reset synchroniser.
     - logic reset test
     - done
   * - M3
     - sel has no all-off code.
     - minor
     - The en input turns every tap off once done is high.
     - chain all-off case; logic bench
     - every corner in CI; met
   * - M4
     - A missing tone, an out-of-range reference or an open rext drives the
       codes to an end with no warning.
     - minor
     - fault rises on an end code or on a bias time-out.
     - logic bench cases
     - done
   * - M5
     - A truncating 4-bit zq search leaves 2.6 % error.
     - minor
     - 5-bit zq and lq searches; the zq replica carries half an LSB so the
       search rounds.
     - trim prints both codes
     - every corner in CI; no figure from a whole run yet (pending list)
   * - M6
     - The DAC's largest step was 0.42 dB with gm growing as I^0.63.
     - minor
     - Full scale about twice the base with binary LSB units.
     - model (gain_spread)
     - every corner in CI
   * - S1
     - One lq code drove both lines' far ends, although each line has its own
       MIM share and the poly error must come out of the lq result.
     - serious
     - trim_ctrl computes lqf and lqr from zq and lq with the shares of each
       line, in a table checked at all 1024 code pairs by the logic bench.
     - logic bench table case; chain and trim at crossed corners
     - logic done; chain at five crossings, trim at two
   * - S2
     - The chain bench loads typical calibration codes, so no delay row sees
       what cal_ref and the searches really find.
     - serious
     - None yet. The trim bench prints the codes it finds; the chain bench
       still uses the typical result.
     - chain with codes from the trim run
     - open (pending list)
   * - S3
     - Rows required on extracted transistors can pass on the schematic
       array.
     - serious
     - tap_array gets a layout and a configuration of kind analog, and the
       chain and trim benches run on its extraction.
     - layout, LVS, extracted chain and trim
     - not built (pending list)
   * - S4
     - Detector and comparator offset can use up the DAC range, and the model
       omits it.
     - serious
     - None yet. The reference scale makes every tap trim to tap 7's level,
       so the offset only moves that level; the followers are to be enlarged
       to hold it within 3 mV (C6).
     - model with offset samples
     - open (pending list)
   * - S5
     - Reading the comparator at the found code and the next cannot measure a
       code error above one LSB, and a clamped threshold hides a fault.
     - serious
     - The bench's code probe steps the held code until the majority changes
       and reports the full distance; a fault or a missing result fails the
       run.
     - probe bench in Icarus; trim (function)
     - every corner in CI; no figure from a whole run yet (pending list)
   * - S6
     - The effect of en low during start-up was undefined.
     - minor
     - en and sel are ignored until done; afterwards en low turns every tap
       off.
     - logic bench en-low case
     - done

2. Review of the first cut
==========================

The first transistor cut was reviewed against the plan after its runs at tt,
slow_hot and fast_cold, and the revised plan was read again. C cases come from
the first of these reviews, D cases from the second, T cases were found while
the trim path was rebuilt, L cases came from the drawn tap array's
extracted netlist, and X cases from the crossed corners. The table gives the state after the corner closure and the
layout of the tap array.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Corners run
   * - C1
     - The far-end table is right only at the nominal poly code; at
       slow_hot its codes gave steps of 15.3 to 27.6 ps.
     - serious
     - lq measures the MIM alone (C3) and the table is g(zq) sqrt(1 +
       s(kappa - 1)). The logic bench finds each far-end code by trying all
       32 against the line admittance that the poly and MIM factors give, and
       checks three points worked out by hand (nominal MIM, poly high with
       MIM low, and the reverse).
     - logic bench table cases; chain with the codes found at each corner
     - logic bench; chain at the five corners (calibration path)
   * - C2
     - The chain gain at a fixed DAC code moves by about 9 dB over the
       corners, because the bias devices are longer than the RF devices.
     - serious
     - The drift itself is not mended. A core built of the pair's own
       0.15 um device was tried and taken back, because its gm times R moved
       by -13% to +14%. With each corner's own codes tap 7 at code 8 gives
       -16.9 dB at tt and -12.1 dB at fast_cold on the extracted array, more
       than the reference scale spanned. The scale's upper half now runs at
       3.5 times the conductance of its lower half, so its top reaches
       fast_cold's level, and a tap search that ends at an end code moves the
       scale one code towards it, once, before every tap is searched again.
     - chain at a fixed code at every corner (printed as tap7_code8_db);
       trim (function) and model (gain_spread) at every corner
     - five corners
   * - C3
     - The lq replica measures poly times MIM, and its search saturates at
       the slow and fast corners.
     - serious
     - The replica is charged through a zq-coded array and lq switches
       72 fF node-sized MIM units; every poly array spans 0.75 to 1.31 of
       nominal.
     - cal_ref at the five and the crossed corners; chain calibration
     - five corners and two crossed points (block bench); five corners in
       the chain bench
   * - C4
     - The series MIM of term_far puts about 100 fF of plate parasitic on the
       array side.
     - serious
     - None yet.
     - chain with the estimate in place
     - open
   * - C5
     - The trim comparator's two input pairs sat at different common modes,
       so a 36 mV reference tripped at 98 mV and tap 7 ran to code 15.
     - serious
     - The reference enters the detector as a current. A degenerated pair
       driven by ref_p and ref_n loads the follower gate resistors, which
       raises the replica by the scaled reference, and both comparator pairs
       decide det against detref at one common mode.
     - detector block bench (shift at codes 0, 6 and 15); trim (function)
     - trim at every corner in CI; the comparator's own bench at in-core
       levels not yet
   * - C6
     - The detector followers give about 9 mV of offset at one sigma, and the
       model carries none.
     - serious
     - The followers are 3 by 0.25 um, about half the old spread. A 30-seed
       run of the offset bench at tt gives 7.0 mV at one sigma, because the
       sinks, the reference pair and the trim comparator already make 2.8 mV
       and larger followers cost the detector its step at fast_hot. The model
       runs the offset bench for each of its samples and adds the offset to
       its comparator.
     - offset bench, 30 samples at tt; model mismatch samples
     - tt (pending list)
   * - C7
     - The DAC units sit in triode at the hot corners and tap 7's DAC spans
       1.6 dB.
     - serious
     - None yet.
     - tap and tap_dac block benches at every corner
     - open
   * - C8
     - The startup and loop benches load nb with one unit instead of the
       array's 4 pF.
     - minor
     - Both benches drive nb with the real blocks that hang on it (the tap
       array, balun, output stage and detector).
     - startup and loop
     - every corner in CI
   * - C9
     - The model sets its reference from its own gain and holds every
       calibration code at 16.
     - serious
     - In part. The model runs the scale search with the controller, uses
       the datasheet's 170 mV tone, and draws each sample's detector and
       comparator offset from the offset bench. It runs the transistor
       calibration at its corner first and gives the codes found to every
       block deck, and a calibration at fault fails the run. Its trim
       comparator decides against the bench reference of 200 mV, read from
       the circuit at every scale code by operating points of the detector
       at the corner, and its noise from .noise of the detector and the
       trim comparator at the corner. It does not reproduce the trim
       bench's fault at slow_hot, where the transistors compress at the
       bench tone and the model's small-signal gain table does not.
     - model at every corner
     - open
   * - C10
     - The chain bench loads typical calibration codes at every corner.
     - serious
     - The chain bench is a command bench. It runs the transistor zq and lq
       searches with the controller in d_cosim first, then AC at the codes
       found, with every tap searched to tap 7's gain at code 8. Its steps
       read 99 when the calibration raises fault or a search ends at an end
       code.
     - chain at every corner
     - every corner in CI
   * - D1
     - A fixed trim target sits at tap 7's code 0 at tt.
     - serious
     - The target is tap 7's own level, found by the reference scale.
     - trim (scale code and tap 7's code)
     - every corner in CI
   * - D2
     - No 4-bit DAC with 0.4 dB steps spans the 7 dB of drift at a fixed
       code.
     - serious
     - A 4-bit reference scale, 0.4 to 1.9 of nominal, searched with tap 7
       alone before the tap searches, each bit the majority of five strobes;
       an end code raises fault.
     - logic bench scale cases; trim prints the scale code
     - every corner in CI
   * - D3
     - With the pair gates at a fixed 1.0 V the tail falls to 0.10 to 0.15 V.
     - serious
     - The steering cascodes are nfet_01v8_lvt, which lifts the cascode
       node about 0.2 V. At slow_hot tap 7's gain at code 8 went from -18.4 to
       -16.0 dB, and its code search no longer ends at 0. The pair gates are
       still biased from the fixed-density vgp generator.
     - chain at every corner; tap operating points
     - chain at the five corners; the tap block bench is not written
   * - D4
     - The step budget sums to 2.4 ps against 2 ps.
     - serious
     - In part. The DAC bases were regraded (14 to 25 units) so that the
       taps trim near code 8 at currents within 10% of their neighbours
       (the chain prints each tap's trimmed current); the steps at tt went
       from 15.3 to 17.5 ps to 16.1 to 17.9 ps on the schematic. The node
       MIMs were set from the extracted node capacitance (85 fF within
       0.6 fF). The steps still rise along the line, and the forward far-end
       node is 12 fF heavy (L2).
     - chain at every corner
     - five corners; open
   * - D5
     - A 12-minute trim run is not reachable at the first cut's cost per
       time point.
     - minor
     - Strobes now fire once a cycle inside a five-cycle window, 7 cycles a
       bit instead of 13, and the bench uses KLU.
     - trim run time per corner
     - every corner in CI
   * - T1
     - Enabling the detector at the start of the scale search upset nb for
       about 300 ns, the scale search read the detector 15 mV low, and tap 7
       then ran to code 0.
     - serious
     - det_en rises with the bias wait, before bias-good.
     - trim (function)
     - every corner in CI
   * - T2
     - The scale search stops up to one scale step below tap 7's level, so
       tap 7 ended up to four codes below 8 and the model's taps at codes 2
       and 3.
     - serious
     - Tap 7 sits at code 10 during the scale search, half a step high.
     - logic bench scale cases; trim; model
     - every corner in CI
   * - T3
     - With a 1 ns maximum time step the solver stepped across the StrongARM's
       0.5 ns regeneration, and the first zq decision at tt read calp above
       caln with calp 15.5 mV below; zq ended three codes high.
     - serious
     - The calibration deck and the trim bench cap the step at 0.1 ns.
     - chain calibration at 0.1 and 0.05 ns steps
     - tt; every corner in CI
   * - L1
     - On the extracted array each return drain coupled 3.1 to 3.3 fF to its
       own cascode's source and under 1 fF to the other side's, so the off
       taps leaked into the return line and isolation fell to 25.5 dB.
     - serious
     - The cascode units and tracks are ordered so that every return drain
       also sits beside the other side's source; the net coupling is 0.1 to
       0.3 fF and isolation is 53 to 55 dB. A patch that swaps the tracks is
       the planted layout fault.
     - chain on the extracted array; layout fault
     - five corners
   * - L2
     - The forward end nodes F0 and F7 hold 54 to 55 fF against the 42.5 fF
       of a half section even with the smallest MIM, because the tap's input
       port alone is 35 fF.
     - minor
     - A 240 pH strap (Q of 10) between F7 and the forward far-end
       termination takes up F7's excess. The steps at tt went from 16.35 to
       18.96 ps to 17.28 to 18.15 ps, and at fast_cold and fast_hot the bow
       closed to about 1 ps; at the slow corners the steps now fall toward
       the far end. F0's excess is left, since a strap there moved no step.
     - chain at tt with straps of 120 to 300 pH, and at four corners
     - tt and fast corners in part; slow corners open
   * - T4
     - On the extracted array a trim run took 48 to 60 minutes a corner and
       the whole CI 546 core-minutes, against 20 minutes and 200.
     - serious
     - Each device's fingers are merged into one instance of the extracted
       netlist, which the simulator solves exactly as before in a little
       over half the time. The tone runs from the scale phase to 100 ns
       after the probe, and the controller waits three quiet cycles after a
       code change instead of four (the same codes at tt). The core decks
       use gmin stepping in factors of 100, because Newton fails at every
       operating point at the cold corners.
     - trim at tt with three and with four cycles; whole CI
     - CI in 37 to 44 minutes and 191 to 215 core-minutes; trim up to 23.4 minutes, open
   * - T5
     - The trim bench that stops when probe_done rises read its results
       0.5 ns earlier, before the threshold was written, and printed
       code_error 99 at every corner.
     - serious
     - The bench reads 10 ns after probe_done.
     - trim at tt and slow_cold
     - every corner in CI
   * - T6
     - At slow_hot the scale search and tap 7's search end at code 0, and
       tap 7 gives -18.09 dB after the trim. One scale code at the bottom of
       the range moves the reference by a quarter, while tap 7's DAC moves
       the output by 0.65 dB with its units in triode.
     - serious
     - Three attempts did not mend it: finer scale steps at the low end (an
       eighth and a sixth), DAC bits scaled with the base with wider
       switches, and a higher follower bias. The schematic array trims there
       without fault to -16.76 dB, and the drawn array loses 1.2 dB at the
       pair gates and cascode nodes.
     - trim at slow_hot and tt per attempt; chain on both arrays
     - met since X2's change: scale 1, -17.43 dB in CI
   * - T7
     - The output ports of the on taps showed a negative conductance at the
       slow corners (down to -1/42 kohm), through common mode on the tail,
       the DAC gates and the shared nb.
     - serious
     - A bleed of about 25 kohm from each return node to vdd in every
       slice, drawn in a row of its own, with the return MIMs rebalanced and
       the far-end table on the new return share. A 10 kohm resistor to each
       DAC's gates with 1 pF of MIM on nb cost 0.6 to 1.3 dB of trimmed gain
       under the bench tone and was left out; nb capacitors alone left
       slow_cold at -0.08 uS.
     - ports at five corners; trim at tt and fast_hot; whole CI
     - five corners in CI
   * - X1
     - The 100 ohm arrays' MSB leg sat at its length floor, so code 16 fell
       below 15; at slow_cold the zq search decided before its divider
       settled.
     - serious
     - Legs resized, fingered switches; low-threshold zq select switches.
     - make parray-law; chain's cal_zq_settled
     - chain at every corner in CI; parray-law at six
   * - X2
     - The balun's CG gate and output pair sat on vgp, so their mirrors
       neared triode at 1.7 V, 85 C; the input reflected -7 dB.
     - minor
     - Own gate replicas, low-threshold cascodes, series input inductor;
       wider reference scale.
     - chain s11_db; crossed trim
     - s11 at every corner in CI; trim at two crossings
   * - X3
     - At slow_hot strobes preceded detector settling (43 ns): scale 2
       dropped, tap 7 out of reach.
     - serious
     - Eight quiet cycles after scale or tap changes, four after DAC
       changes; tap 7 retried one scale code up.
     - make trim-decisions
     - five corners, outside CI
