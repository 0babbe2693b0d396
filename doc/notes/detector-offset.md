# Detector offset from kickback

With the replica's hold capacitors returned to the replica gates, det - detref read -1.6 mV with no tone at the comparator's decision instants. The comparator's kickback lands on det and detref alike, but a peak detector discharges only through its sink, so whatever differs in the path that a kick takes is rectified into an offset. The detector's hold capacitors return to the preamp outputs, which sit at vdd on the time scale of a kick, while the replica gates hang on 20 kohm. Returning the replica's hold capacitors to vdd brought the offset under 0.1 mV. The decision-dependent part, checked with the comparator forced each way, is under 0.1 mV.

A 200 fF averaging capacitor let the kickback reach the hold nodes and left about 3 mV of ripple in det - detref at the strobe rate, so det and detref carry 1 pF each.
