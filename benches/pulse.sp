pulse: a Gaussian pulse at 4 GHz through each of the eight taps
* ------------------------------------------------------------------------------
* pulse.sp    pulse arrival through every tap
* ------------------------------------------------------------------------------
* The envelope has sigma = 0.25 ns, about 1 ns long in all and 1.7 GHz wide,
* which fills the 3.1 to 4.8 GHz band. 100 mV peak EMF behind 50 ohm keeps
* every stage linear. DACs sit at mid code.

.include benches/board.spice
.include benches/controls.spice

vdd   vdd   0 {vdd}

* test pulse generator of the bench
bsrc  src   0 v = 0.1*exp(-0.5*((time - 1.2n)/0.25n)^2)*sin(2*pi*4e9*(time - 1.2n))

.control
set num_threads=1
op
let supply = v(vdd)
set hi = $&supply
foreach k 0 1 2 3 4 5 6 7
  let idx = 4*$k + 3
  alter vd$&idx dc = $hi
end

foreach k 0 1 2 3 4 5 6 7
  alter ven{$k} dc = $hi
  tran 2p 3.2n 0 2p
  let vout = v(out_p) - v(out_n)
  wrdata pulse_{$k}.dat vout
  alter ven{$k} dc = 0
end
.endc

.end
