.. ----------------------------------------------------------------------------
.. crossed_corners.rst    bench results at the crossed corners
.. ----------------------------------------------------------------------------

===========================
tsuru-tap crossed corners
===========================

1. Corners
==========

The five locked corners move the transistors, the supply, the temperature and
the passives together. The specification allows a supply of 1.7 to 1.9 V and a
temperature of -20 to 85 C, so the five corners below cross these in ways that
the locked corners do not reach. Each is compared with its nearest locked
corner. None of them is part of CI or of the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors
     - Capacitors
     - Nearest locked corner
   * - slow_cold_fast_rc
     - ss
     - 1.7 V
     - -20 C
     - low
     - low
     - slow_cold
   * - fast_hot_low_supply
     - ff
     - 1.7 V
     - 85 C
     - low
     - low
     - fast_hot
   * - res_high_cap_low
     - tt
     - 1.8 V
     - 27 C
     - high
     - low
     - tt
   * - res_low_cap_high
     - tt
     - 1.8 V
     - 27 C
     - low
     - high
     - tt
   * - typical_hot_low_supply
     - tt
     - 1.7 V
     - 85 C
     - nominal
     - nominal
     - tt

2. Benches
==========

``make crossed`` runs the strongarm, detector and cal_ref block benches and the
chain, loop, startup and power benches once at each crossed corner and at the
three nearest locked corners, at most two simulations at a time, and writes
build/crossed/summary.md and summary.csv. A rerun of some benches (``--bench``)
replaces their rows in an existing summary and keeps the others. The tool exits
non-zero when a run crashes, times out or leaves out a figure that its bench
must print.
The trim and model benches, which take 5 to 25 minutes a corner, run only
when named (``--bench trim --corner typical_hot_low_supply``) and only at the
crossing itself.

The block benches in benches/blocks run in plain ngspice from a copy whose
header line points at the corner's models, built by tools/kit_header.py from
the corner's process, supply, temperature, resistors and capacitors. The
chain, loop, startup and power benches run through ``signoff sim`` on a
configuration written to crossed.toml in the run folder, whose corners are the
crossings and whose cells, benches and rows are those of the sign-off
configuration. Every bench that holds the tap array (chain, startup and power)
simulates its extracted netlist, and every other block is simulated from its
schematic. The power row is stated at 1.8 V and 27 C, so it is judged at the
two crossed corners at that supply and temperature and printed elsewhere.

The chain bench is a command bench (tools/chain_bench.py). At its corner it
first runs the transistor zq and lq calibration of the calibration path, then
loads the codes found (cal_zq, cal_lq and the far-end codes cal_lqf and
cal_lqr) and runs the chain in AC. Tap 7 at DAC code 8 sets the level
(tap7_code8_db), and each tap's DAC is searched to the code that brings its
4 GHz gain to that level (code_tapK, with its tail current tail_ma_tapK). The
command prints these codes. In the runs below it exited non-zero when the
calibration raised fault or a tap search ended at code 0 or 15, and the tool
recorded such an exit as a miss of the chain's rows with the command's reason.
The bench now prints its steps as 99 in that case instead, with ripple and
isolation as measured. It also takes calp - caln of the calibration path at
every zq code from operating points and prints the code that the zq search
reaches on these settled levels (cal_zq_settled). A zq search that ends more
than one code from it is treated as a calibration fault. An exit before the
codes are printed, or with any other reason, is a failed run.

A block bench has no row of its own and is judged on the working condition
that the core needs from it, as listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Working condition
   * - strongarm
     - The five cases of the bench (+1, -1, +10, -1 and +1 mV against the
       reference) are decided as 1, 0, 1, 0 and 1.
   * - detector
     - The shift of detref above det at reference-scale codes 0, 6 and 15 is
       positive and rises with the code.
   * - cal_ref
     - Neither the zq nor the lq search ends at code 0 or 31.

3. Results
==========

The chain rows of the table below come from a run on 2026-12-23 on commit
f656118 (the return node bleeds in every tap slice and the far-end table on
their return share), one run a crossing (``--bench chain --no-locked --jobs
2``). Every other row comes from a run of every bench on
commit ee82170 (the same design with 1.1 pF output coupling caps), one run a
bench and crossing (``--no-locked --jobs 2``), which printed the same figures
to the digits shown as the run on commit 3bb9ff0 (0.9 nH inductor). The
chain's figures at the nearest locked corner come from the clean-clone CI run
of 3bb9ff0 and were not rerun here. The detector rows come from a run on
2026-12-23 on commit d9aac7e (the reference scale with its upper half at 3.5
times the conductance), one run a crossing (``--bench detector --no-locked
--jobs 2``). The strongarm, cal_ref, loop, startup and power rows come from a
rerun on 2026-12-23 on commit b496d95 (``--no-locked --jobs 1``), which
printed the same figures to the digits shown as the run on ee82170 but for
start-up times within 4 ns. The figures come from the schematic blocks plus
the extracted tap array. Start-up times count from the end of the 10 ns and
100 us supply ramps.

.. list-table::
   :header-rows: 1
   :widths: 10 14 26 18 22 10

   * - Bench
     - Corner
     - Figures
     - Limit or condition
     - Nearest locked corner
     - Status
   * - strongarm
     - slow_cold_fast_rc
     - 1 0 1 0 1, delay 967 ps, noise 171 uV
     - decisions 1 0 1 0 1
     - not run
     - met
   * - strongarm
     - fast_hot_low_supply
     - 1 0 1 0 1, delay 707 ps, noise 240 uV
     - decisions 1 0 1 0 1
     - not run
     - met
   * - strongarm
     - res_high_cap_low
     - 1 0 1 0 1, delay 785 ps, noise 203 uV
     - decisions 1 0 1 0 1
     - not run
     - met
   * - strongarm
     - res_low_cap_high
     - 1 0 1 0 1, delay 859 ps, noise 192 uV
     - decisions 1 0 1 0 1
     - not run
     - met
   * - strongarm
     - typical_hot_low_supply
     - 1 0 1 0 1, delay 839 ps, noise 229 uV
     - decisions 1 0 1 0 1
     - not run
     - met
   * - detector
     - slow_cold_fast_rc
     - shifts 28.4, 69.9, 195.7 mV, det 54.0 mV
     - 0 < code 0 < code 6 < code 15
     - not run
     - met
   * - detector
     - fast_hot_low_supply
     - shifts 28.7, 70.6, 195.1 mV, det 30.1 mV
     - 0 < code 0 < code 6 < code 15
     - not run
     - met
   * - detector
     - res_high_cap_low
     - shifts 29.2, 73.1, 215.4 mV, det 54.9 mV
     - 0 < code 0 < code 6 < code 15
     - not run
     - met
   * - detector
     - res_low_cap_high
     - shifts 28.7, 70.7, 197.2 mV, det 41.3 mV
     - 0 < code 0 < code 6 < code 15
     - not run
     - met
   * - detector
     - typical_hot_low_supply
     - shifts 28.6, 70.6, 198.9 mV, det 33.4 mV
     - 0 < code 0 < code 6 < code 15
     - not run
     - met
   * - cal_ref
     - slow_cold_fast_rc
     - zq 4, lq 8 (poly 0.822, MIM 0.870 of nominal)
     - no end code
     - not run
     - met
   * - cal_ref
     - fast_hot_low_supply
     - zq 7, lq 9 (poly 0.876, MIM 0.882 of nominal)
     - no end code
     - not run
     - met
   * - cal_ref
     - res_high_cap_low
     - zq 21, lq 8 (poly 1.128, MIM 0.870 of nominal)
     - no end code
     - not run
     - met
   * - cal_ref
     - res_low_cap_high
     - zq 5, lq 29 (poly 0.840, MIM 1.196 of nominal)
     - no end code
     - not run
     - met
   * - cal_ref
     - typical_hot_low_supply
     - zq 15, lq 20 (poly 1.020, MIM 1.031 of nominal)
     - no end code
     - not run
     - met
   * - chain
     - slow_cold_fast_rc
     - no step (taps 1 to 3 at code 15), ripple up to 4.98 ps, isolation 53.2 dB, tap 7 at code 8 -15.95 dB, S11 -10.79 dB (zq 3, lq 9)
     - step 15 to 19 ps, ripple at most 5 ps, isolation at least 35 dB
     - slow_cold: 18.04 to 18.76 ps, 1.03 ps, -15.39 dB
     - missed (steps)
   * - chain
     - fast_hot_low_supply
     - step 15.33 to 17.97 ps, ripple up to 2.95 ps, isolation 52.5 dB, tap 7 at code 8 -16.60 dB, S11 -11.40 dB (zq 7, lq 7)
     - step 15 to 19 ps, ripple at most 5 ps, isolation at least 35 dB
     - fast_hot: 15.58 to 18.14 ps, 3.71 ps, -15.22 dB
     - met
   * - chain
     - res_high_cap_low
     - step 16.44 to 17.66 ps, ripple up to 1.78 ps, isolation 53.3 dB, tap 7 at code 8 -14.98 dB, S11 -11.46 dB (zq 20, lq 8)
     - step 15 to 19 ps, ripple at most 5 ps, isolation at least 35 dB
     - tt: 17.23 to 18.57 ps, 2.65 ps, -14.92 dB
     - met
   * - chain
     - res_low_cap_high
     - step 16.89 to 19.58 ps, ripple up to 3.29 ps, isolation 53.7 dB, tap 7 at code 8 -15.06 dB, S11 -11.81 dB (zq 5, lq 28)
     - step 15 to 19 ps, ripple at most 5 ps, isolation at least 35 dB
     - tt: 17.23 to 18.57 ps, 2.65 ps, -14.92 dB
     - missed
   * - chain
     - typical_hot_low_supply
     - step 16.67 to 18.20 ps, ripple up to 1.72 ps, isolation 52.5 dB, tap 7 at code 8 -16.16 dB, S11 -11.67 dB (zq 15, lq 19)
     - step 15 to 19 ps, ripple at most 5 ps, isolation at least 35 dB
     - tt: 17.23 to 18.57 ps, 2.65 ps, -14.92 dB
     - met
   * - loop
     - slow_cold_fast_rc
     - margin 5.34 dB
     - at least 3 dB
     - not run
     - met
   * - loop
     - fast_hot_low_supply
     - margin 5.11 dB
     - at least 3 dB
     - not run
     - met
   * - loop
     - res_high_cap_low
     - margin 5.86 dB
     - at least 3 dB
     - not run
     - met
   * - loop
     - res_low_cap_high
     - margin 5.18 dB
     - at least 3 dB
     - not run
     - met
   * - loop
     - typical_hot_low_supply
     - margin 5.38 dB
     - at least 3 dB
     - not run
     - met
   * - startup
     - slow_cold_fast_rc
     - 0 to 0.345 us
     - at most 10 us
     - not run
     - met
   * - startup
     - fast_hot_low_supply
     - 0 to 0.2017 us
     - at most 10 us
     - not run
     - met
   * - startup
     - res_high_cap_low
     - 0.321 to 3.631 us
     - at most 10 us
     - not run
     - met
   * - startup
     - res_low_cap_high
     - 0.2845 to 3.788 us
     - at most 10 us
     - not run
     - met
   * - startup
     - typical_hot_low_supply
     - 0 to 0.2963 us
     - at most 10 us
     - not run
     - met
   * - power
     - slow_cold_fast_rc
     - 44.9 mW
     - stated at 1.8 V and 27 C only
     - not run
     - printed
   * - power
     - fast_hot_low_supply
     - 57.1 mW
     - stated at 1.8 V and 27 C only
     - not run
     - printed
   * - power
     - res_high_cap_low
     - 37.6 mW
     - at most 60 mW
     - not run
     - met
   * - power
     - res_low_cap_high
     - 56.4 mW
     - at most 60 mW
     - not run
     - met
   * - power
     - typical_hot_low_supply
     - 46.5 mW
     - stated at 1.8 V and 27 C only
     - not run
     - printed


4. Misses and margins
=====================

The chain misses at two of the five crossings, and one mismatch sample of the
model faults at fast_hot_low_supply (section 5). Every other bench meets its
row or working condition at every crossing.

At slow_cold_fast_rc the calibration finds zq 3 and lq 9, tap 7 at code 8
sets a level of -15.95 dB, and taps 1 to 3 end their searches at code 15 (taps
0 to 3 on commit 5ce4ff0, before the bleeds), so the steps are not measured. The DAC range of the
low-numbered taps falls short of tap 7's level at code 8 at this crossing. The
controller's retry lowers the level there instead (section 5), and at the codes
that the model's trim finds the steps run 15.98 to 19.49 ps. Tap 0's group-delay ripple at
code 14 is 4.98 ps against 5; with a 0.9 nH input inductor it was 5.39 ps
("balun: the input match's group delay raised tap 0's ripple" in doc/notes).

At res_low_cap_high the MIM is 1.20 of nominal (cal_ref's replica) and the
steps run 16.89 to 19.58 ps (17.21 to 19.71 ps before the bleeds), because the
calibration sets only the far-end terminations and leaves the line's delay
untrimmed.

At res_high_cap_low the steps run 16.44 to 17.66 ps.

At fast_hot_low_supply and typical_hot_low_supply the steps follow those of
fast_hot and tt within 0.4 ps, while tap 7 at code 8 sets a level 1.4 and
1.2 dB lower (-16.60 and -16.16 dB), so the lower supply moves the gain far
more than the delay. The tap codes there (7 to 11) sit inside the DAC range.
The worst input reflection over the band is -10.79 to -11.81 dB at the five
crossings.

Power at res_low_cap_high meets the row with 3.7 mW to spare. At
fast_hot_low_supply, where the row does not apply, the bench draws 57.1 mW at
1.7 V.

5. Trim and model at the crossings
==================================

The trim bench ran once at each of the five crossings on 2026-12-23 (``--bench
trim --no-locked --jobs 2``) on commit d9aac7e, the reference scale with its
upper half at 3.5 times the conductance and the retry from any tap, with the
extracted tap array. None of these runs ended its scale search at code 0 or
15, so the later change that stops an end scale code from raising fault by
itself (commit ce263b6) does not bear on them. The table below gives the scale
code, the code error of tap 7 against the comparator's own threshold and the
insertion gain after the trim.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scale code
     - code_error (LSB)
     - Insertion gain (dB)
     - Status
   * - slow_cold_fast_rc
     - 2
     - 0
     - -16.99
     - met
   * - fast_hot_low_supply
     - 1
     - 0
     - -16.75
     - met
   * - res_high_cap_low
     - 6
     - 0
     - -15.35
     - met
   * - res_low_cap_high
     - 4
     - 0
     - -15.35
     - met
   * - typical_hot_low_supply
     - 2
     - 0
     - -16.81
     - met

The model bench ran at each crossing with its ten mismatch samples as well
(``--bench model``), first on commits d9aac7e and ce263b6 and again on the
design with the return node bleeds (commit 534a8c4, and 5dc34e3 at
res_high_cap_low, where one sample of 534a8c4 failed the model's own gain
check; see "model: run time"). The figures below are those of the second run.
Without mismatch it trims every crossing to a spread of 0.09 to 0.21 dB. At
slow_cold_fast_rc the first pass runs a tap out at code 15 and the retry lowers
the scale to 2, after which tap 7 ends at code 2 and taps 0 to 3 at codes 10
and 11. Of the 50 mismatch samples, 49 trim to 0.04 to 0.30 dB. Sample 5 at
fast_hot_low_supply, whose detector and comparator offset was -5.3 mV in the
first run, leaves tap 7 below the reference at scale code 0 even at DAC code
15, so every tap ends at code 15 with fault. Mismatch is specified at the
typical corner only, and the case stands in the pending list as
crossed_mismatch.

The model's chain run at the trimmed codes gives steps of 15.98 to 19.49 ps at
slow_cold_fast_rc, where tap 7's low code adds to its own delay, and 16.85 to
19.65 ps at res_low_cap_high. Both exceed 19 ps, as listed under crossed_chain.

6. Run times
============

The run of all benches on 2026-12-22 took 31 minutes of wall time on a shared
8-core machine, two simulations at a time, while the clean-clone CI run
shared it. The table below gives the time of one run of each bench in it,
least and most over the five crossings. The trim took 935 to 1191 s at
the five crossings in its runs of 2026-12-23, and the model, with its ten
mismatch samples, 257 to 608 s, while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - strongarm
     - detector
     - cal_ref
     - chain
     - loop
     - startup
     - power
   * - One run (s)
     - 37 to 102
     - 340 to 384
     - 42 to 55
     - 91 to 118
     - 4 to 6
     - 39 to 47
     - 81 to 120
