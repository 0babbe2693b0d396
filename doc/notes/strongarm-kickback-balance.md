# Trim comparator: kickback offset with the second pair on detref

With the reference moved into detref, the trim comparator first had its second input pair tied to detref on both gates, so that pair only balanced the first. The detector block bench then read -10.5 mV of offset with no tone, against 0.44 mV before. detref carried three input gates and det one, so each strobe kicked detref three times as hard and the replica's peak hold rectified the difference.

The second pair now takes det and detref crossed, so both pairs decide det against detref in the same sense and each node carries two gates. The offset returned to 0.44 mV in the same bench at tt.
