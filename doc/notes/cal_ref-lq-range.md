# cal_ref: lq search range (open)

The lq search ends at 16 at tt, at 31 at slow_cold and at 0 at fast_hot. The replica measures the product of raw poly and MIM, and that product moves from -21% (fast_hot) to +24% (slow_cold), or +30% at slow_hot, from its tt value. The 5-bit array covers only -19% to +18% of its code-16 conductance, so the search saturates at the slow and fast corners and the controller raises fault.

The block cannot fix this alone. The options are a replica whose charging resistor carries the zq code, so that lq measures the MIM alone (about +-15%), or an lq array with a wider range than the other arrays.
