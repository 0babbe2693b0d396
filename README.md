# tsuru-tap

tsuru-tap is a true-time-delay cell for one antenna element of a 3.1 to 4.8 GHz
pulse presence-detection radar on SKY130. It gives 119 ps of steerable delay in
eight taps of 17 ps and trims itself to equal tap gain at start-up.

A common-gate/common-source balun takes the 50 ohm input and drives a
differential forward line of seven constant-k LC sections of 8.5 ps. Each of
eight path-select amplifiers samples one node of the forward line and, when
selected, injects its current into the same node of the return line, which
carries the signal back to a cascoded open-drain output. Every tap stays biased
at all times; only its cascode gates move, so the line sees the same load in
either state. A constant-gm bias feeds each tap through a 4-bit DAC, and a
SystemVerilog controller calibrates the poly and MIM terminations, scales the
bench reference to tap 7's level and then trims every tap to that level. The
reference enters the detector as a current into its replica, so one comparator
decides the detector against the replica at one common mode.

```
 rf_in -> balun -> F0 --L-- F1 --L-- ... --L-- F7 -> term_far (poly + MIM, lqf)
                    |        |                 |
                  tap0     tap1      ...     tap7      <- tap_dac[k] <- bias (zq)
                    |        |                 |
 out_p/n <- out_stage <- R0 --L-- R1 --L-- ... --L-- R7 -> term_far (poly + MIM, lqr)
            |      term_near (zq) at R0
            +-> detector (+ scaled reference) -> strongarm (trim) --+
 rext, clk -> cal_ref -> strongarm (cal) -> trim_ctrl <----------------+
                                            -> tap_en, dac, zq, lqf, lqr, scale
```

## 1. Results

The table below holds the figures of the last whole sign-off run, `bash
.ci/run` (which calls `make test`) in a clean clone of commit 5dc34e3 on
2026-12-23 with an empty HOME (signoff 1.6c); the commits after it change
documents, the pending list's reasons and the layout of three unit tests
only, and the run of f656118, before
the model's check decks moved to gmin stepping, gave the same table. Its verdicts are SIGNOFF PASS
for tap_array and SIGNOFF PASS for tsuru_tap, with every binding row met at
the five corners and in the mismatch samples and all four planted faults
caught. The
run took 30.0 minutes on 8 cores and 140 core-minutes of user and system time.
The tap array (slices, DACs and bias) is
drawn, and every row whose bench holds it comes from its extracted netlist
(capacitance only, with each device's fingers merged into one instance); the
other blocks are schematic netlists with estimated wire loads, so the From
column reads schematic for a mixed netlist too. Rows marked model come from
the real-number model, whose parameters come from block simulations at the
same corner, on the calibration codes that the transistors find there. The
table was written by tools/results_table.py from that run's spec/values.csv
and report.json.

| Row | Limit | Unit | tt | Other corners and samples | From | Status |
|---|---|---|---|---|---|---|
| delay_step | >= 15 and <= 19 | ps | 16.8 to 18.51 | 15.11 to 18.85 | schematic | pass |
| delay_ripple | <= 5 | ps | 0.1442 to 2.144 | 0.155 to 4.007 | schematic | pass |
| isolation | >= 35 | dB | 53.49 to 53.68 | 52.31 to 54.41 | schematic | pass |
| insertion_gain | >= -18 | dB | -15.47 | -17.31 to -11.31 | schematic | pass |
| port_cap_change | <= 4 | fF | 0.03817 to 1.575 | 0.02788 to 2.096 | schematic | pass |
| port_shunt_resistance | >= 4.7 | kOhm | 10.18 to 28.12 | 6.731 to 35.11 | schematic | pass |
| gain_spread | <= 0.5 | dB | 0.1523 | 0.1265 to 0.2027 | model | pass |
| gain_spread_mismatch | <= 0.5 | dB | not measured | 0.1114 to 0.2099 | model | pass |
| gain_spread_untrimmed | <= 0.5 | dB | 0.671 | 0.1825 to 1.244 | model | printed (stretch) |
| model_agreement | <= 1 | ps | 0.0011 to 0.0962 | 0.0016 to 0.1264 | model | pass |
| function_typical | >= 15 and <= 19 | ps | 16.67 to 18.04 | - | schematic | pass |
| function | <= 1 | LSB | 0 | 0 to 1 | schematic | pass |
| power | <= 60 | mW | 44.92 | - | schematic | pass |
| settling | <= 20 | ns | 12.33 | 8.809 to 18.59 | schematic | printed (stretch) |
| startup | <= 10 | us | 0.3088 to 3.685 | 0 to 8.812 | schematic | pass |
| stability | >= 3 | dB | 5.557 | 5.083 to 5.958 | schematic | pass |
| logic_bench | <= 0 |  | 0 | - | RTL in Icarus | pass |
| logic_reset | <= 0 |  | 0 | - | RTL in Icarus | pass |
| flow_routing | <= 0 |  | 0 | - | OpenROAD flow | pass |
| flow_slack | >= 0 | ns | 0.093 to 13.73 | - | OpenROAD flow | pass |

The calibration and trim run once, after rst_n is released. Every figure holds
at the supply and temperature of that start-up, and a reset repeats both after
either has moved.

No signoff row is pending. signoff/pending lists the parts of the
specification and the crossed-corner findings that stay open, with their
reasons. The start-up trim works from power-up at every corner: at tt (zq 13,
lq 19, reference scale 5, code_error 0, -15.47 dB), at slow_cold (zq 19, scale
3, -16.02 dB), at slow_hot (zq 22, scale 1, code_error 1, -17.31 dB), at
fast_cold (zq 4, scale 12, -11.31 dB) and at fast_hot (zq 7, scale 3,
-15.80 dB). At fast_cold the chain's gain at a fixed code
lies 4.6 dB above tt (C2), which the upper half of the reference scale now
reaches. The trim bench runs without device bypass. The
chain bench calibrates itself at every corner, finds codes inside their ranges
everywhere (zq 4 to 22 and lq 7 to 29) with the zq search on the code of its
settled divider, and meets the step, ripple and isolation rows at every
corner. Its worst input reflection over 3.1 to 4.8 GHz is -11.18 dB at
fast_cold and -11.54 to -11.79 dB at the other corners. The model decides
against the bench reference read from the circuit at every scale code, on the
chain's gain under the bench tone and with its noise from .noise at the
corner; it trims the five corners to a spread of 0.13 to 0.20 dB and its ten
mismatch samples at tt to 0.11 to 0.21 dB. Before the return node bleeds, its
first pass at fast_cold ran tap 3 out at code 15, and the retry lowered the
scale one code and trimmed every tap again (see the note "trim: reference
scale too short for fast_cold"). At the five crossed corners (outside CI,
crossed-corner tool; see doc/crossed_corners.rst) the trim bench ends with
code_error 0 and -15.35 to -16.99 dB (commit d9aac7e, before the bleeds), and
the model trims each crossing to 0.09 to 0.21 dB and 49 of its 50 mismatch
samples to 0.04 to 0.30 dB (commits 534a8c4 and 5dc34e3). The delay
steps exceed 19 ps at two crossings (chain bench on f656118), and one mismatch sample faults at
fast_hot_low_supply (crossed_chain and crossed_mismatch in signoff/pending).
The trim decisions bench (outside CI, maximum step 9.5 ps, design of 4080441,
before the longer reference scale, and not rerun since) finds every scale,
tap 7 and probe decision of the trim in agreement with the comparator's
reading of the settled detector at tt, slow_cold, slow_hot and fast_hot; see
the note "trim: scale decisions on an unsettled detector at slow_hot". The drawn array alone passes its own
configuration, signoff/tap_array.toml (DRC in KLayout and Magic, LVS,
extraction, and a port capacitance change of at most 2.33 fF).

The trim and model benches took the run times below in that run, each on one
core while the other benches shared the machine.

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Trim run time (min) | 15.8 | 16.3 | 15.0 | 16.0 | 13.8 |
| Model run time (min) | 2.8 | 2.5 | 2.8 | 2.4 | 2.0 |

The ten mismatch samples of the model took 1.7 to 1.9 minutes each. The run
is inside its 60 minutes on 8 cores and its 200 core-minutes, every trim run
inside its 20 minutes and every model run inside its 3 minutes. The clean-clone
run of 5ce4ff0, on the machine of an earlier session, took 305 core-minutes
with trim runs of 32.9 to 39.4 minutes for a shorter tone (1.8 us against
2.3 us), so these times depend on the machine that runs them.

## 2. Ports

The IP has the ports below. Digital ports are 1.8 V CMOS.

| Port | Direction | Function |
|---|---|---|
| rf_in | input | 50 ohm single-ended RF input, AC-coupled inside |
| out_p, out_n | output | open drains into a 100 ohm differential load returned to vdd |
| ref_p, ref_n | input | bench reference level, 200 mV between the pins at a common mode of 1.0 V, for a 4 GHz tone of 170 mV peak EMF behind 50 ohm (-11.4 dBm available) |
| rext | analog | external 1.00 kohm reference resistor to vss |
| clk | input | controller clock and calibration time base, 50 MHz |
| rst_n | input | reset, low active; its synchronised release starts the calibration and trim, which run once and hold at the supply and temperature of that start-up |
| en | input | low turns every tap off once done is high; ignored before |
| sel0 to sel2 | input | selected tap after calibration |
| done | output | high once calibration and trim have ended |
| fault | output | high if the bias never became good, a calibration search ended at either end of its code range, or a tap search did so after the one retry |
| vdd, vss | supply | 1.7 to 1.9 V |

The top netlist also carries the test pins of the code probe (probe_en and its
results), which hold the controller after the search on tap 7 and step that
tap's code until the comparator's majority changes. With probe_en low the probe
is transparent.

The trim expects exactly this tone and reference. The reference scale moves
the reference seen at the detector from 0.40 to 2.88 times its value at the
nominal code 6 (detector block bench at tt, schematic). Codes 8 to 15 repeat
codes 0 to 7 at 3.5 times the conductance, so the steps run from 0.6 to 2.2 dB
over the whole range. The trim bench prints the scale
code that the search finds.

Each decision of the reference-scale and tap searches is the majority of five
strobes, taken eight clock cycles after a change of scale or tap and four after
a change of a DAC code, once the detector has settled. Where a tap search ends
at code 0 the scale rises one code, where it ends at code 15 the scale falls one
code, and every tap is searched again from tap 7. This retry runs once in a
trim, and fault rises on any later end code. The scale search itself may end
at code 0 or 15, since tap 7 can still reach a reference just beyond either
end. Where it cannot, its search runs out and raises fault. At 50 MHz the calibration and
trim take about 8.6 us after rst_n's release (429 cycles in the model's logic
bench at tt), and 0.8 us more for each tap search that a retry repeats, up to
6.4 us.

Bad inputs have a defined outcome. With the tone missing the scale search ends
at code 0 and every tap search at code 15. With the reference pins open they
are pulled to one level, the reference is zero, the scale search ends at code
15 and tap 7's search at code 0. With rext open the zq search ends at an end code. Each of these raises
fault while done still rises. A bias that never signals bias-good raises fault
after 64 cycles and loads mid codes.

## 3. Blocks

Each block is one SPICE subcircuit in cells/, and the controller is in rtl/.

| Block | File | Content |
|---|---|---|
| balun | cells/balun.spice | cascoded CG/CS balun with low-threshold cascodes, 1.6 mA on the CG side, a series input inductor for the 50 ohm match, zq-coded back terminations |
| line | cells/line.spice | seven 0.85 nH sections with 2.14 ohm in series, one side of one line |
| tap | cells/tap.spice | always-biased pair, four low-threshold steering cascodes, vcas-supplied gate drivers with 0.5 pF decoupling, node MIMs, 25 kohm return node bleeds to vdd |
| tap_dac | cells/tap_dac.spice | graded base and fifteen 50 uA LSB units as separate instances |
| bias | cells/bias.spice | constant-gm core with a zq-coded resistor, start-up, vgp and vcas, bias-good |
| parray_up, parray_dn | cells/parray_*.spice | 5-bit poly arrays, conductance 0.75 + 0.018 code of nominal |
| term_far | cells/term_far.spice | far-end poly array in series with 16 pF of MIM |
| term_far_strap | cells/term_far_strap.spice | forward far end: a 240 pH strap before term_far, which takes up the end node's excess capacitance |
| term_near | cells/term_near.spice | return-line near end, 100 ohm to vdd |
| out_stage | cells/out_stage.spice | cascoded open-drain pair with low-threshold cascodes, 2.0 mA a side, its own gate bias |
| detector | cells/detector.spice | two-stage preamp, MOS-diode envelope detector, replica, reference pair with a 50 uA tail and its 4-bit scale array |
| strongarm | cells/strongarm.spice | StrongARM latch with two input pairs and an SR latch |
| cal_ref | cells/cal_ref.spice | zq replica against rext, and the lq timing replica: node-sized MIM units switched by lq, charged through a zq-coded array |
| tap_array | cells/tap_array.spice, layout/tap_array.tcl | eight tap slices, their DACs and the bias; drawn in Magic from the kit's device generators |
| tsuru_tap_core | cells/tsuru_tap_core.spice | the analog core |
| tsuru_tap | cells/tsuru_tap.spice | core and controller, the controller through d_cosim |
| trim_ctrl | rtl/trim_ctrl.sv | reset synchroniser, bias wait, zq and lq searches, far-end code table, reference-scale search, tap searches, decode |

## 4. Verification

Every locked row is judged by `signoff run signoff/tsuru_tap.toml`, which runs
the benches below at the five locked corners (tt, slow and fast at both ends of
the temperature range) and the model with ten fixed-seed mismatch samples. The
tap array (the eight slices, their DACs and the bias) is drawn, and every bench
that holds it simulates its extracted netlist (capacitance only, from Magic).
The other blocks are simulated from their SPICE netlists with estimated wire
loads. `signoff run signoff/tap_array.toml` judges the drawn array alone: DRC
in KLayout and Magic, LVS with netgen, extraction, and the port capacitance
change of the extracted array (bench array_ports).

| Bench | Rows | Content |
|---|---|---|
| chain | delay_step, delay_ripple, isolation | the transistor zq and lq searches at the corner with the controller in d_cosim, then AC of the whole core per tap at the codes found, each tap at the DAC code that brings it to tap 7's gain at code 8, and with every tap off; it also prints the worst input reflection over the band (s11_db), from rf_in behind the board's 50 ohm |
| ports | port_cap_change, port_shunt_resistance | admittance of every tap port in the line, on and off |
| pulse | function_typical | a 1 ns Gaussian pulse at 4 GHz through each tap |
| trim | function, insertion_gain | power-up, zq and lq calibration, the reference-scale search and the search on tap 7 with the controller in d_cosim, then the code probe and the output amplitude |
| power, settle, startup, loop | power, settling, startup, stability | supply current after start-up, a tap change under a tone, two supply ramps on the bias, the bias loop gain |
| model | gain_spread, gain_spread_mismatch, gain_spread_untrimmed, model_agreement | the transistor calibration and block simulations at the corner, among them the bench reference at every scale code, the chain's gain under the bench tone at the code that tap 7 holds during the scale search, the real-number model with trim_ctrl and seeded comparator noise in Icarus, and the chain's delays for comparison |
| logic, flow | logic_bench, logic_reset, flow_routing, flow_slack | self-checking controller benches and reset test in Icarus; the stock OpenROAD flow on sky130hd with slack at the slow and fast corners |

The trim bench is the longest run, because the whole core runs from power-up
and carries the 4 GHz tone from the start of the scale search to 100 ns after
the probe, about 2.3 us (2.32 us at slow_hot in the trim decisions run of
4080441); it is allowed 60 minutes at each corner. The planted faults in
tests/faults are a tap with its steering cascodes swapped and a layout whose
return tracks trade places in every slice's cascode row, which the isolation
row must catch, a core whose DAC bits of taps 6 and 7 are wired to each
other's slices, which the model's trimmed spread in the mismatch samples must
catch (the model takes its gain table from the core), and a controller that
keeps a bit one strobe past the majority, which the logic bench must catch. The measurement scripts in tools/ and model/
have unit tests in tests/.

## 5. Use

The project needs ngspice 45 with XSPICE, Icarus Verilog, Magic, netgen,
KLayout, Python 3 with venv, the SKY130 PDK under `$PDK_ROOT`, and the sign-off
command `signoff` that the machine provides (`signoff help`). `signoff` is the project's sign-off: its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

    make        # the whole chain at tt: pulse through every tap and the start-up trim,
                # the delay and gain table, and the plots in doc/plots/
    make test   # what CI runs: unit tests, controller benches and signoff run

`make blocks` runs the block benches in benches/blocks at the typical corner,
`make tap-margins` runs the tap block bench at the five corners with each
corner's calibration codes (DAC spans and saturation margins),
`make parray-law` checks every poly array's code law bit by bit at the five
corners and at typical transistors, 1.7 V and 85 C,
`make layout` draws the tap array into build/gds, `make crossed` runs each
block's shortest bench at the crossed corners (doc/crossed_corners.rst), and
`make trim-decisions CORNER=slow_hot` runs the trim bench's deck with a step
under 10 ps and judges every scale, tap 7 and probe decision against the
comparator's reading of the settled detector at that decision's codes.
Design failures met on the way are kept in doc/notes/, and the review of the
plan in doc/design_review.rst.
