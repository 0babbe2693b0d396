wrdata samples for the parser tests
* ------------------------------------------------------------------------------
* wrdata.sp    sample wrdata files for the parser tests
* ------------------------------------------------------------------------------

* Run from tests/cases as ngspice -b wrdata.sp to rewrite the .dat samples.

vsource  a  0  dc 0 ac 1 sin(0 1 1e9)
rb       a  b  50
cb       b  0  1p
rc       a  c  100
cc       c  0  1p

.control
set num_threads=1

* complex vectors
ac lin 3 3e9 5e9
wrdata wrdata_ac_two.dat v(b) v(c)
set wr_singlescale
wrdata wrdata_ac_single_scale.dat v(b) v(c)
set wr_vecnames
wrdata wrdata_ac_names.dat v(b) v(c)
unset wr_singlescale
unset wr_vecnames

* real vectors
tran 1p 3p
linearize v(b) v(c)
wrdata wrdata_tran_two.dat v(b) v(c)
set wr_singlescale
wrdata wrdata_tran_single_scale.dat v(b) v(c)
set wr_vecnames
wrdata wrdata_tran_names.dat v(b) v(c)
.endc
.end
