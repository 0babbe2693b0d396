# bias: bias-good comparator

The first comparator compared a quarter of the loop current with three degenerated units and had a keeper NMOS with its gate at vdd. Four faults showed up in start-up runs and DC sweeps at the five corners.

The start-up device first pulled current through the PMOS diode into nb, so the bias-good copy saw the kick as loop current and could rise before the loop was running. The kick now goes from vdd straight into nb.

The keeper carried about 5 uA at 1.8 V and almost nothing at 1.1 V. It set the trip point at full supply, and on the 100 us ramp bgood rose at 29% of the final current. The keeper is now gated by the start-up node and holds bs low only while the kick is on. The trip point is set by the degenerated units alone.

With a fixed 15 kohm resistor under the units, bgood fell at zq code 0, where the core resistor is 23% higher than at code 16. The units now sit on a zq array of their own (rnom 3900) with the full loop current as the copy, so the trip stays between 62% and 76% of the final current at the five corners (code 16), and bgood stays high at codes 0 and 31.

On the 10 ns ramp bgood reached 0.6 to 0.7 V while the supply was below about 1.2 V, because the inverters and the keeper gate lagged the supply. Small MIM capacitors now tie the start-up node and the first inverter output to vdd and bs and bgood to vss, and bgood stays under 50 mV during the ramp at tt, slow_cold and fast_hot.
