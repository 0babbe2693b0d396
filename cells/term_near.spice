* ------------------------------------------------------------------------------
* term_near.spice    return-line near-end termination to vdd
* ------------------------------------------------------------------------------
* It carries the on tap's DC current, about 0.7 mA a side, 70 mV of drop.

.subckt term_near node vdd vss c0 c1 c2 c3 c4

xr    node vdd vss c0 c1 c2 c3 c4 parray_up rnom=100

.ends term_near
