# balun: the input match's group delay raised tap 0's ripple

With a 0.9 nH series inductor at the balun's input, tap 0's group-delay ripple at the crossed corner slow_cold_fast_rc (ss, 1.7 V, -20 C, passives low) rose from 4.39 to 5.39 ps against 5 (crossed-corner tool, chain bench, extracted tap array, design of commit 3bb9ff0 against that of 578f2a4). At the locked corners the worst ripple rose from 3.74 to 4.17 ps, the latter on tap 0 at fast_cold (clean-clone CI runs of 05a89c9 and 3bb9ff0).

## Cause

The inductor and the about 0.55 pF that the CG source, the CS gate and the input wiring leave across the input form a low-pass section whose resonance lies above the band. Its group delay rose by about 1.6 ps from 3.1 to 4.8 GHz (tap 7, which has no echo, went from flat to that rise). The rise is common to every tap. Tap 0's own ripple is an echo from the far ends after 14 sections, about 240 ps, whose delay also rises toward 4.8 GHz, so the two added there; the taps whose echo falls across the band (2 to 5) improved. At slow_cold_fast_rc the zq search ends one code low (3, its settled divider gives 4) and the far-end codes sit at 1; tap 0's ripple there is the largest of any corner run.

## Fix

The series inductor is 0.3 nH (lumped, a Q of 10 at 4 GHz). The section's delay then stays nearly flat across the band, and the match still holds. At slow_cold_fast_rc the figures come from the chain deck of the crossed-corner run of 3bb9ff0 with only the inductor changed (same calibration and tap codes), and for 0.3 nH from the crossed-corner tool on commit ee82170. At the locked corners they come from the chain bench on ee82170 (signoff sim, one run a corner) and, for 0.9 nH, from the clean-clone CI run of 3bb9ff0. All use the extracted tap array.

| Inductor | Tap 0 ripple at slow_cold_fast_rc | Worst S11 there | Worst S11 at the locked corners |
|---|---|---|---|
| none | 4.52 ps | -9.14 dB | not run |
| 0.3 nH | 4.78 ps | -10.79 dB | -11.18 dB (fast_cold) to -11.79 dB (slow_hot) |
| 0.5 nH | 4.98 ps | -12.55 dB | not run |
| 0.9 nH | 5.39 ps | -15.61 dB | -14.06 dB (fast_cold) to -16.83 dB (slow_hot) |

At the locked corners the worst ripple is now 3.80 ps (fast_cold, tap 0) and tap 7 at code 8 gives 0.04 dB less than with 0.9 nH at tt and slow_hot.

The smaller inductor left tap 7 at code 10 under the 170 mV tone 0.11 dB lower at fast_hot_low_supply (-16.89 against -16.78 dB), and the crossed trim there ended its scale search at 0 with fault (-17.97 dB, commit ee82170). The output stage's coupling caps are therefore 1.35 pF (a gate divider of 0.90 against 0.88), which gives back 0.19 dB (-16.69 dB). On commit 5ce4ff0 the crossed trim at fast_hot_low_supply finds scale 1 with code_error 0 and -16.75 dB, the model at tt spreads 0.05 dB and its ten mismatch samples 0.10 to 0.22 dB (signoff sim, one run), and tap 0's ripple at slow_cold_fast_rc in the chain deck is 4.77 ps. Caps of 1.57 pF gave the same trim (scale 1, -16.76 dB) and were not taken, to keep the top of the scale window for the mismatch samples.

## Attempts left out

Chain deck at slow_cold_fast_rc as above, worst tap 0 ripple:

- A smaller CG-side coupling MIM (2.0, 1.25 or 0.8 pF) with 0.9 to 1.5 nH: 5.37 to 5.64 ps, and S11 up to -5.25 dB.
- A series resistor of 6 or 12 ohm with 0.9 nH: 5.33 and 5.27 ps, with 0.35 and 0.9 dB less gain.
- A shunt inductor of 16 to 35 nH (a Q of 10) beside a 0.8 to 0.9 nH series one: its falling delay took tap 0 to 4.26 to 4.91 ps, taps 2 and 3 to 3.6 to 4.6 ps, and S11 to -17.0 to -18.6 dB. A spiral of that inductance is several hundred microns across, and its own capacitance would put its self-resonance near or below the band (an estimate; no spiral was drawn or simulated), so it was not taken.
