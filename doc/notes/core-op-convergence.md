# Core decks: operating points at the cold corners

With plain Newton first and KLU, the model's gain table took about 40 s at tt but 196 s at fast_cold, and 418 to 502 s at the cold corners before the finger merge. A scratch copy of the gain deck at fast_cold, four operating points of tap 0, showed that Newton gives up on every point there and dynamic gmin stepping finishes each one, about 4 s a point. A shunt of 1e12 or 1e9 ohm on every node did not help, nor did nodesets on the comparators' hold latches, so no node is left floating.

The core decks of the model and the chain bench now set gminfactor=100, so gmin stepping moves in factors of 100. The same four points took 9.5 s in place of 20 s with the same gains to the last printed digit, and Newton still finds the points at tt on its own. The chain bench at fast_cold then took 2.0 minutes with the figures of the run before.
