# Model: trim reference from the circuit

The model's trim comparator decides the detector level against the reference that the bench applies, 200 mV between ref_p and ref_n at a common mode of 1.0 V, as the trim bench holds it. The reference enters the detector as a current through the scale array, so the level that the comparator sees at each scale code is read from the circuit and not from a law.

## 1. Reference deck

The reference deck places the detector as the detector deck does, on the real bias at the corner's own zq, with the output stage idle behind the board's 50 ohm loads and no tone. It takes 17 operating points. The first holds equal reference pins at scale code 6, as the offset bench does, and the other 16 apply the reference at each scale code. The shift at a code is detref - det with the reference applied, less detref - det of the first point. A mismatch sample's own detector offset is therefore taken out once, since the model adds it from the offset bench. The trim comparator draws no current at its gates and is left out.

The reference pair raises the replica's gates against the detector's, so detref rises with ref_p - ref_n. The model's comparator decides high when the detector level plus the offset exceeds the shift at the scale code, and the parser fails a shift at code 0 that is not above zero or a table that does not rise with the code.

The 16 shifts go into the model's parameter file (format 5) under a line that names the deck, the corner, the sample seed and the zq code. The model fails to load a file without that table, with a short or garbled table or with shifts that do not rise. The deck takes 1 to 2 s of one core at a corner.

## 2. Before and after

Before, the model bench set its own reference so that the detector level at the mean gain of the reset code equalled the reference at scale code 6, and scaled that reference with (4 + code) / 10. The scale search therefore ended near code 6 at every corner by construction. The circuit's law is compressed by the reference pair's 1/gm in series with the scale array, so the shift runs from 0.48 of its value at code 6 at code 0 to 1.46 at code 15, against 0.4 to 1.9 for the law.

The model bench now prints target_db as the gain at which the bench tone meets the reference at the scale code found, and ref_mv as the shift at that code.

## 3. Results

The runs below are signoff sim of the model bench with no mismatch samples, on the schematic of the leaf cells and the extracted netlist of the tap array. The transistor trim bench's scale codes are given for comparison.

| Corner    | zq | Shift at codes 0, 6, 15 (mV) | Scale | Codes                   | Spread (dB) | Before trim (dB) | Trim bench scale | Run time (s) |
|-----------|----|------------------------------|-------|-------------------------|-------------|------------------|------------------|--------------|
| tt        | 13 | 29.09, 61.13, 89.53          | 4     | 10 10 11 11 10 10 9 7   | 0.176       | 0.772            | 6                | 186 to 196   |
| slow_hot  | 24 | 28.71, 61.55, 94.27          | 1     | 8 8 8 8 6 5 3 2         | 0.133       | 0.626            | 0 (fault)        | 281          |
| fast_hot  | 7  | 29.22, 61.99, 93.22          | 2     | 11 11 12 13 12 12 11 8  | 0.127       | 0.702            | 3                | 289          |

Every run ended with done high and fault low. The run times are the processor seconds of the whole command, of which the reference deck took 1 s at tt and 2 s at the hot corners. slow_cold and fast_cold were not run.

The model ends two scale codes below the trim bench at tt and one below at fast_hot, and one code above it at slow_hot, where the trim bench's search ends at code 0 and raises fault. The model therefore does not reproduce the trim bench's fault at slow_hot. The difference is not a constant gain offset, because it changes sign between the corners. The model's gain table is a small-signal AC result and its detector curve comes from a drive at the output stage, while the trim bench runs the whole chain with the tone on.

The shift also moves a little with the tone. A copy of the detector deck at tt with the reference applied at scale code 6 read det - detref 62.44, 62.39 and 62.63 mV below the equal-pin run at its three tone levels, against 61.13 mV at the operating point. The table taken without tone thus sits 1.3 to 1.5 mV (about a third of a scale step there) below the shift under the trim's tone. That accounts for only part of the two codes at tt.

## 4. Logic bench

The logic bench runs the model on the block values, the reference table and the noise of the typical corner, all kept in dv/model_tt.json, which dv/model_params.py stored from the parameter file of one model run at tt on the extracted array (the file names the commit of its circuit). With them the nominal trim ends at scale 4 with codes 7 to 10 and a spread of 0.129 dB, and the raised and lowered detector cases end at scale 15 and 0 with fault high. A parameter file without a reference table is refused by dv/model_params.py when it stores it, and by the model when it loads it.
