# Model bench: run time

In the first full run the gain table alone took 116 s at tt, 0.9 s for each single-frequency AC run of the core, although the analyses took only 57 s of it. Every AC run stored all 3659 node and branch vectors of the core, and building those plots cost more than solving them. The core decks now save only the nets that they read and drop each plot after use, which brings the table to 46 s with the same gains to the last printed digit.

With det_en high, plain Newton also uses up its 100 iterations at every operating point of the core before gmin stepping converges. The core decks go straight to gmin stepping (noopiter), which needs about 85 iterations and gives the same gains.

A whole run takes 2 to 2.5 minutes a corner on one core, of which the detector transient takes about 65 s.
