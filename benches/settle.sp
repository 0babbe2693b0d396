settle: delay settling after a change from tap 3 to tap 4
* ------------------------------------------------------------------------------
* settle.sp    delay settling after a tap change
* ------------------------------------------------------------------------------
* A 4 GHz tone runs through tap 3; at 5 ns tap 3 turns off and tap 4 on with
* 100 ps edges. The post-processing tracks the output phase against the tone.
* DACs sit at mid code.

.include benches/board.spice

vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
* bench tone generator
vsrc  src   0 sin(0 0.1 4e9)

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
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
ven0  en0  0 0
ven1  en1  0 0
ven2  en2  0 0
ven3  en3  0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
ven4  en4  0 pwl(0 0 5n 0 5.1n {vdd})
ven5  en5  0 0
ven6  en6  0 0
ven7  en7  0 0
vd0   d0   0  0
vd1   d1   0  0
vd2   d2   0  0
vd3   d3   hi 0
vd4   d4   0  0
vd5   d5   0  0
vd6   d6   0  0
vd7   d7   hi 0
vd8   d8   0  0
vd9   d9   0  0
vd10  d10  0  0
vd11  d11  hi 0
vd12  d12  0  0
vd13  d13  0  0
vd14  d14  0  0
vd15  d15  hi 0
vd16  d16  0  0
vd17  d17  0  0
vd18  d18  0  0
vd19  d19  hi 0
vd20  d20  0  0
vd21  d21  0  0
vd22  d22  0  0
vd23  d23  hi 0
vd24  d24  0  0
vd25  d25  0  0
vd26  d26  0  0
vd27  d27  hi 0
vd28  d28  0  0
vd29  d29  0  0
vd30  d30  0  0
vd31  d31  hi 0
vdeten det_en 0 0
vcalm cal_mode 0 0
vcalc cal_clk 0 0
vtrmc trim_clk 0 0
vclk  clk 0 0

.control
set num_threads=1
tran 10p 30n 0 10p
let vout = v(out_p) - v(out_n)
let tone = v(src)
wrdata settle.dat tone vout
* switch instant for the post-processing: mid-edge of the enables
echo 5.05e-9 > settle_switch.txt
.endc

.end
