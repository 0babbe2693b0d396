settle record of a tap change that never reaches the line
* ------------------------------------------------------------------------------
* settle_unswitched.sp    settle_post input with no tap change
* ------------------------------------------------------------------------------

* Run in this folder as ngspice -b settle_unswitched.sp to rewrite settle.dat
* and settle_switch.txt. The tone passes one fixed 180 ps path throughout, as
* it does when the enables switch no tap.

vsrc  src   0    sin(0 0.1 4e9)
rsrc  src   in   50
tpath in    0    out  0  z0=50 td=180p
rload out   0    50

.control
set num_threads=1
set wr_singlescale
tran 12p 10.5n 0 12p
let tone = v(src)
let vout = 6*v(out)
wrdata settle.dat tone vout
echo 5.05e-9 > settle_switch.txt
.endc

.end
