# Model: comparator noise from the circuit

The model's trim comparator adds a Gaussian draw of sigma noise_uv, referred to det - detref, to every decision. The figure was a fixed 200 uV, an estimate of the StrongARM's input noise from the strongarm bench at tt. The model bench now takes it at its own corner and calibration codes from two .noise decks, so the noise follows the corner like the other block figures of the parameter file. The parameter file keeps its field name noise_estimate_uv.

## 1. Detector

The noise deck places the detector as the reference deck does, on the real bias at the corner's own zq, with the output stage idle behind the board's 50 ohm loads and no tone. The reference pins carry the trim bench's 200 mV at a common mode of 1.0 V at the nominal scale code 6. In a search the comparator trips where the tone has lifted det to the level that the reference gives detref, so the reference pair and scale array carry their trim current. A copy of the deck with equal pins gave 227 uV at tt against 228 uV, so the choice matters little. The deck reads detref at the operating point and writes the output noise spectrum of v(det, detref) from 1 kHz to 10 GHz.

The detector's noise is integrated over the band that the comparator sees:

- The lower edge is 134 kHz, one over a whole trim (nine searches of four bits, each bit five strobe cycles of 20 ns after eight quiet cycles where the scale or the tap has just changed and four where only a DAC code has). Slower noise moves every decision of a trim alike, as an offset does, and so moves the target and not the spread.
- The upper edge is the comparator's noise bandwidth, 1/(2 Tint), from the comparator deck at the same corner. The comparator integrates its input over Tint and averages faster noise.

Most of the detector's noise lies below 10 MHz, set by the followers, sinks and averaging resistors into the 1 pF at det. At tt an upper edge of 100 MHz gives 223.8 uV and one of 10 GHz 228.6 uV, against 228.0 uV at 716 MHz. Over the 1 kHz to 100 MHz of Detector noise estimate the same spectrum gives 237.5 uV, against the 0.21 mV given there.

## 2. Comparator

The comparator deck wires the trim strobe and the strongarm as the core does, det on inp and refn and detref on inn and refp, with detref at the level that the noise deck finds and det 1 mV above it. One decision in an 18 ns transient, which ends before clk rises again, gives Tint, from the strobe's rising edge until the lower of the internal outputs on and op has fallen by 0.5 V. A replica of the cell's input pairs and tails, copied from the netlist by run_model.py, sits in evaluation with its tails on and its drains held half way through that fall. Its .noise at the frequency 1/(2 Tint) gives the white input-referred density of both pairs, referred to det - detref by a source in series with the det gates. The comparator's noise is that density over a noise bandwidth of 1/(2 Tint).

The note strongarm: input-referred noise refers its 0.20 mV at tt to one input of one pair. The trim comparator takes det - detref on both pairs, which halves the same density at det - detref, hence about 0.10 mV here.

## 3. Results

The runs below are signoff sim of the model bench with no mismatch samples, on the schematic of the leaf cells and the extracted netlist of the tap array. The total is the root sum of squares of the two parts.

| Corner   | zq | detref (mV) | Tint (ps) | Density (nV/sqrt(Hz)) | Comparator (uV) | Detector (uV) | Total (uV) |
|----------|----|-------------|-----------|-----------------------|-----------------|---------------|------------|
| tt       | 13 | 789.9       | 698       | 3.84                  | 102.8           | 228.0         | 250.1      |
| fast_hot | 7  | 890.1       | 338       | 3.49                  | 134.5           | 280.9         | 311.4      |

The trim results of the same runs follow, with the 200 uV results of Model: trim reference from the circuit (section 3) for comparison.

| Corner   | Scale | Codes                   | Spread (dB) | Spread at 200 uV (dB) | Run time (s) |
|----------|-------|-------------------------|-------------|-----------------------|--------------|
| tt       | 4     | 10 10 11 11 10 10 9 7   | 0.176       | 0.176                 | 198          |
| fast_hot | 2     | 11 11 12 12 12 12 11 8  | 0.147       | 0.127                 | 291          |

Every run ended with done high and fault low. The run times are the processor seconds of the whole command, of which the two noise decks took 1 s each at both corners. At fast_hot tap 3 ends one code lower than with 200 uV. slow_cold, slow_hot and fast_cold were not run.

## 4. Limits

The model draws the noise afresh at each strobe. The five strobes of a window lie 20 ns apart, and the detector's noise at tt, from the same spectrum, correlates by about 0.6 between adjacent strobes and 0.3 two strobes apart. The model's five-strobe vote therefore averages the detector's part more than the circuit does. The tone is absent from both decks, since ngspice runs no periodic noise analysis, and the flicker noise of the input pairs is left out, as in strongarm: input-referred noise.

## 4. Long decisions at slow_cold

The first comparator deck recorded 6 ns. At slow_cold, where noise.sp puts detref at 0.683 V, the internal output had not fallen by 0.5 V within it, the measure of Tint failed and the model run stopped, so the whole CI run of the model at that corner gave no figures. A copy of that deck with an 18 ns record gave Tint = 4.16 ns from the strobe and a density of 6.45 nV/sqrt(Hz) at 1/(2 Tint). The deck now records 18 ns, up to the next rising clk edge.

In the same CI run two mismatch samples at tt (seeds 5 and 9) failed the same measure at the typical common mode, because their comparator offset sent the decision the other way, and on rose back before it had fallen by 0.5 V. Tint is now taken on the lower of on and op. A copy of seed 5's deck read Tint = 0.71 ns and 3.85 nV/sqrt(Hz) that way.
