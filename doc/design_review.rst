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
on the pending list with its figures. Crossed corners have not been run.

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
     - logic done; crossed corners not run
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
the first of these reviews, D cases from the second, and T cases were found
while the trim path was rebuilt. The table gives the state after that rebuild.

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
     - None yet. It needs lq to measure the MIM alone (C3).
     - logic bench table cases; chain with the codes found at each corner
     - open
   * - C2
     - The chain gain at a fixed DAC code moves by about 9 dB over the
       corners, because the bias devices are longer than the RF devices.
     - serious
     - None yet in the bias. The reference scale (D2) absorbs part of the
       drift.
     - chain at a fixed code at every corner
     - open
   * - C3
     - The lq replica measures poly times MIM, and its search saturates at
       the slow and fast corners.
     - serious
     - None yet.
     - cal_ref at the five and the crossed corners
     - open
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
     - None yet.
     - detector and comparator mismatch run; model mismatch samples
     - open (pending list)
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
     - None yet.
     - startup and loop
     - open
   * - C9
     - The model sets its reference from its own gain and holds every
       calibration code at 16.
     - serious
     - None yet, apart from the scale search, which the model now runs with
       the controller.
     - model at every corner
     - open
   * - C10
     - The chain bench loads typical calibration codes at every corner.
     - serious
     - None yet.
     - chain at every corner
     - open (pending list)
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
     - None yet.
     - tap operating points at the five corners
     - open
   * - D4
     - The step budget sums to 2.4 ps against 2 ps.
     - serious
     - None yet.
     - chain at every corner
     - open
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
