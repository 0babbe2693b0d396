# Model: delay step agreement

The first model gave tap k the delay common + 2k times one section delay + the tap's own delay. At tt the chain's steps at the trimmed codes ran from 16.06 to 18.01 ps, while the model's stayed within 16.68 to 16.91 ps, a worst step error of 1.24 ps against the 1 ps row. At slow_cold and fast_hot, with every calibration code held at 16, the worst errors were 6.65 and 4.72 ps.

The spread comes from echoes off the two far ends. The section delay comes from the node recurrence V(n-1) + V(n+1) = 2 cosh(gamma) V(n), which holds for any mix of waves, so the model carried no echo at all.

## 1. Echo model

The model now carries both far-end echoes, and tap k's line transfer is (e^-gF k + GF e^-gF (14-k)) (e^-gR k + GR e^-gR (14-k)). Its group delay is taken at 4 GHz from the points between 3.9 and 4.1 GHz. Each line's gamma comes from its own node recurrence. The two lines differ because their nodes hold different capacitance (88.3 and 80.6 fF at tt), which gives Z0 of 98.8 and 103.3 ohm. The loaded-line deck (line_load.sp) gives the section impedance and the admittance of every node, the tap 7 slice and term_far included, so that Z0 = Zs/sinh(gamma) and both far-end reflections follow from blocks alone. Half an interior node is taken off the node 7 load before it is compared with Z0, because it belongs to the line's last pi half-section.

The forward reflection from the blocks agrees with a two-wave fit to the core's forward nodes at every corner run, as the table shows.

| Corner | GF from blocks | GF from the node fit | GR from blocks |
|---|---|---|---|
| tt | 0.0067 - j0.0138 | 0.0068 - j0.0141 | -0.0142 - j0.0015 |
| slow_cold | 0.0824 - j0.0131 | 0.0826 - j0.0134 | 0.0697 - j0.0020 |
| fast_hot | -0.0726 - j0.0152 | -0.0725 - j0.0155 | -0.1019 - j0.0025 |

## 2. Result

The worst step errors are now 0.052 ps at tt, 0.037 ps at slow_cold and 0.124 ps at fast_hot, from the same runs as the figures above. The loaded-line deck adds 3 to 4 s to a run of 3 to 4 minutes.

Reflections at the near ends (F0, and R0 with a reflection of about 0.16) are left out. On a uniform line they multiply every tap's transfer by the same factor, so they cancel from every step. The model's absolute delays sit 5.3 to 6.1 ps below the chain's, and the offset moves by at most 0.36 ps from tap to tap (at fast_hot, where the codes run from 0 to 15). It fits a common pole at R0 that the model leaves out, and the spread may come from the code-dependent loading of each node, since the block runs hold every DAC at code 8. Neither cause was traced further.
