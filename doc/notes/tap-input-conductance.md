# tap: negative input conductance

The ports bench first printed a shunt resistance of -77 kohm for the input ports at tt. Through its Cgd, the pair with a capacitive cascode node shows a small negative input conductance, about -1/50 kohm in the line, and the 60 kohm gate bias resistors did not outweigh it.

The gate bias resistors are now 10 kohm. Seen through the coupling divider they add about +1/23 kohm, so every port reads at least 16.7 kohm at tt. At slow_cold a few input ports still go slightly negative, down to -1/1475 kohm, which stands on the pending list.
