# Model bench: run time

In the first full run the gain table alone took 116 s at tt, 0.9 s for each single-frequency AC run of the core, although the analyses took only 57 s of it. Every AC run stored all 3659 node and branch vectors of the core, and building those plots cost more than solving them. The core decks now save only the nets that they read and drop each plot after use, which brings the table to 46 s with the same gains to the last printed digit.

With det_en high, plain Newton once used up its 100 iterations at every operating point of the core before gmin stepping converged, so the core decks went straight to gmin stepping (noopiter). Section 2 gives how this stands with the merged array.

## 1. Calibration codes

The block decks now take the codes that the transistor calibration finds at the corner and sample, in place of the typical codes (zq 14, lq 18, far ends 14) that they held at every corner. The bench first runs the chain bench's calibration deck through the same runner, then gives zq, lq, lqf and lqr to the core decks (a copy of the static controls at those codes), zq and the far-end codes to the loaded-line deck, zq to the tap and detector decks and to its copy of the offset bench, and zq and lq to the model's parameter file. The controller in the model must load exactly the four codes that the block decks hold. A calibration that raises fault, or ends any of the four codes at 0 or 31, fails the run with a plain message, because it describes a part that the controller flags.

The calibration found these codes.

| Corner    | zq | lq | lqf | lqr |
|-----------|----|----|-----|-----|
| tt        | 13 | 19 | 13  | 13  |
| slow_cold | 24 | 23 | 26  | 26  |

## 2. Operating points

With the merged array, plain Newton finds every operating point of the core in about 35 iterations with det_en high, where dynamic gmin stepping, which noopiter forced, took about 235. The core decks now leave Newton to run first and solve with KLU. On ten operating points of the old core deck at tt (the first, the line-node run and tap 0 at codes 0 to 7) the analysis time fell from 15.0 s to 2.7 s. Newton ends on gains 0.0004 dB below those of gmin stepping at every code, which lies well inside the Newton tolerance, and the trim comparator's latch sits at the same midpoint either way. Gmin stepping with a factor of 100 and KLU gave the old gains to the last digit in 4.1 s. The supply level that the DAC bits take comes from .csparam, so no deck spends an operating point on it.

## 3. Detector run

Each tone level now starts on a rising clk edge, as a code change does, and is read 0.5 ns before the first strobe that the controller takes after it (four quiet cycles and half a cycle, 91 ns, in the runs below). The record ends at 300 ns in place of 380 ns. Since the controller waits three quiet cycles, the levels last 80 ns, each is read 71 ns after it starts, and the record ends at 240 ns. In the old record at tt, with levels of 140, 120 and 120 ns, the detector stood 1% to 3% lower at the first strobe than at the end of its level. The same tone amplitudes in the new timing, at zq 14, read 32.71, 49.41 and 71.37 mV against 33.73, 49.86 and 71.99 mV, so the model now takes the level that the first decision sees. KLU gives the old record to the last printed digit.

## 4. Run time

The table gives the processor seconds of each deck, from single runs at one corner each with two runs sharing a loaded machine (load average 6 to 7 on 8 cores). The same detector deck took 101 to 136 s in different runs, so the totals carry about 15% of load.

| Deck       | tt before | tt after   | slow_cold before | slow_cold after   |
|------------|-----------|------------|------------------|-------------------|
| chain_cal  | (none)    | 43 to 51   | (none)           | 39 to 42          |
| core_gain  | 87        | 37 to 41   | 71               | 32 to 35          |
| line_load  | 3         | 3          | 3                | 3                 |
| tap_delay  | 3         | 3          | 3                | 2                 |
| detector   | 182       | 114 to 136 | 171              | 101 to 128        |
| offset     | 39        | 30 to 40   | 41               | 31 to 37          |
| core_chain | 39        | 6 to 8     | 12               | (not reached)     |
| whole run  | 357       | 248 to 279 | 305              | (fails at offset) |

The deck times before are wall seconds, which stood within a few seconds of processor time in these runs. Without the calibration a run at tt takes 197 to 236 s, so even the block decks alone do not fit in 3 minutes of one core on this machine, and with the calibration they miss by about 70 to 100 s. The detector transient is the largest part, 30000 steps of 10 ps at 3 to 4.5 ms each.

## 5. slow_cold

At slow_cold the run now stops at the offset bench. With zq at the corner's 24 the trim comparator decides low at every level of the staircase up to +8 mV, so no trip point is found and the run fails. A diagnostic copy of the bench with a staircase of -32 to +32 mV in 2 mV steps put the trip at an offset of -11.0 mV, against -0.75 mV at zq 14. The detector's common mode at the operating point falls from 674 to 653 mV as zq moves from 14 to 24. With the other block results of that run and that offset the model trims to a spread of 0.150 dB, so the offset bench's range, not the trim, stopped the run. The offset bench's staircase now runs from -16 to +16 mV by 0.5 mV, 65 levels in 1.3 us. Run alone through the slow_cold header at zq 24 it finds -9.25 mV (comparator -9.71 mV, detector 0.46 mV), and at tt 0.25 mV as before. The comparator's offset at the detector's low common mode at slow_cold stays a design matter.

## 6. core_gain at the hot corners and fast_cold

The model's run at fast_cold reached 187 to 190 s in the clean-clone CI runs of fb32726 and b9ff6b3, against 3 minutes, of which the core_gain deck took 76 to 85 s. Plain Newton ahead of gmin stepping fails on most of the deck's 128 operating points at slow_hot, fast_cold and fast_hot. Run alone on the netlists of single model runs, the deck took 14, 13, 38, 67 and 44 s at tt, slow_cold, slow_hot, fast_cold and fast_hot, and with gmin stepping from the start (option noopiter) 18, 16, 20, 48 and 26 s, with a gain table equal in every printed digit. The deck now starts with gmin stepping at every corner.

The tone_gain and core_chain decks check their small-signal gain of tap 7 against the table within 0.002 dB, and they first kept plain Newton. In the model's run at res_high_cap_low, mismatch sample 5 (crossed-corner tool on commit 534a8c4), tone_gain then read -15.1057 dB against the table's -15.1078 dB, because the two starts settle on operating points that differ within the solver's tolerance, and the run failed. With gmin stepping from the start in all three decks the same deck read -15.1078 dB.
