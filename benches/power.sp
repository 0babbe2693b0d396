power: supply power with every DAC at full scale after start-up
* ------------------------------------------------------------------------------
* power.sp    supply power from a transient after start-up
* ------------------------------------------------------------------------------
* The supply ramps in 10 ns and the bias starts by itself. Every DAC is at full
* scale, tap 7 is on, the detector preamp is on and both comparators are
* strobed at 50 MHz, the most the core ever draws. The supply current is
* averaged over 200 ns once the bias has settled.

.include benches/board.spice

vdd   vdd   0 pwl(0 0 10n {vdd})
vhi   hi    0 pwl(0 0 10n {vdd})
vsrc  src   0 0

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* the controls follow the supply through zero-volt links to hi
vzq0   zq0   0  0
vzq1   zq1   hi 0
vzq2   zq2   hi 0
vzq3   zq3   hi 0
vzq4   zq4   0  0
vlq0   lq0   0  0
vlq1   lq1   hi 0
vlq2   lq2   0  0
vlq3   lq3   0  0
vlq4   lq4   hi 0
vlqf0   lqf0   0  0
vlqf1   lqf1   hi 0
vlqf2   lqf2   hi 0
vlqf3   lqf3   hi 0
vlqf4   lqf4   0  0
vlqr0   lqr0   0  0
vlqr1   lqr1   hi 0
vlqr2   lqr2   hi 0
vlqr3   lqr3   hi 0
vlqr4   lqr4   0  0
vsc0  sc0   0  0
vsc1  sc1   hi 0
vsc2  sc2   hi 0
vsc3  sc3   0  0
ven0  en0   0 0
ven1  en1   0 0
ven2  en2   0 0
ven3  en3   0 0
ven4  en4   0 0
ven5  en5   0 0
ven6  en6   0 0
ven7  en7  hi 0
vd0   d0   hi 0
vd1   d1   hi 0
vd2   d2   hi 0
vd3   d3   hi 0
vd4   d4   hi 0
vd5   d5   hi 0
vd6   d6   hi 0
vd7   d7   hi 0
vd8   d8   hi 0
vd9   d9   hi 0
vd10  d10  hi 0
vd11  d11  hi 0
vd12  d12  hi 0
vd13  d13  hi 0
vd14  d14  hi 0
vd15  d15  hi 0
vd16  d16  hi 0
vd17  d17  hi 0
vd18  d18  hi 0
vd19  d19  hi 0
vd20  d20  hi 0
vd21  d21  hi 0
vd22  d22  hi 0
vd23  d23  hi 0
vd24  d24  hi 0
vd25  d25  hi 0
vd26  d26  hi 0
vd27  d27  hi 0
vd28  d28  hi 0
vd29  d29  hi 0
vd30  d30  hi 0
vd31  d31  hi 0
vdeten det_en hi 0
vcalm cal_mode 0 0
vclk  clk 0 0
* 50 MHz strobes, 100 ps edges
vcalc cal_clk 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
vtrmc trim_clk 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)

.control
set num_threads=1
tran 100p 1.4u 0 0.5n
meas tran iavg avg i(vdd) from=1.2u to=1.4u
meas tran vfinal find v(vdd) at=1.3u
let total_mw = -iavg*vfinal*1000
echo total_mw = $&total_mw
.endc

.end
