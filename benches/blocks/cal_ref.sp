cal_ref zq and lq searches on the calibration comparator
* ------------------------------------------------------------------------------
* cal_ref.sp    zq and lq successive-approximation searches
* ------------------------------------------------------------------------------
.include build/dev/header_tt.spice
.include cells/parray_dn.spice
.include cells/strongarm.spice
.include cells/cal_ref.spice

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------
vsup  vdd   0     {vdd}
vclk  clks  0     pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk  clks  clk   50
* cal_clk rises 2 ns after each falling edge of clk, inside cal_ref's hold
vcck  ccks  0     pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rcck  ccks  cck   50

* ------------------------------------------------------------------------------
* Mode and codes
* ------------------------------------------------------------------------------
* controller outputs, plain values so that alter can set them
vmode mode  0     0
vzq0  zq0   0     0
vzq1  zq1   0     0
vzq2  zq2   0     0
vzq3  zq3   0     0
vzq4  zq4   0     0
vlq0  lq0   0     0
vlq1  lq1   0     0
vlq2  lq2   0     0
vlq3  lq3   0     0
vlq4  lq4   0     0

* ------------------------------------------------------------------------------
* Board and core
* ------------------------------------------------------------------------------
rext  rext  0     1000
cpad  rext  0     2p
vnb   nb    0     0.84
* mid level of the core for the comparator's reference pair
rmd1  vdd   mid   20k
rmd2  mid   0     20k
cmd   mid   0     1p

* ------------------------------------------------------------------------------
* Block, comparator and controller inputs
* ------------------------------------------------------------------------------
xcal  vdd 0 rext clk nb mode calp caln zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 cal_ref
xcmp  cck calp caln mid mid outp outn vdd 0 strongarm
xlpp  lp    outp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlpn  lp    outp  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnp  ln    outn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlnn  ln    outn  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(outp)
op
let supply = v(vdd)
set supply = "$&supply"
set zqcode = 0
set lqcode = 0
set failures = 0

* ------------------------------------------------------------------------------
* zq search
* ------------------------------------------------------------------------------
* Each trial runs three clock periods and reads the comparator after the third
* decision (cal_clk rising at 62 ns). A bit is kept when outp is high. The
* last trial leaves the final zq code on the sources for the lq search.
foreach weight 16 8 4 2 1
  let trial = $zqcode + $weight
  set trialv = "$&trial"
  let b4 = floor(trial/16)
  let b3 = floor((trial - 16*b4)/8)
  let b2 = floor((trial - 16*b4 - 8*b3)/4)
  let b1 = floor((trial - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = trial - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$supply
  let v3 = b3*$supply
  let v2 = b2*$supply
  let v1 = b1*$supply
  let v0 = b0*$supply
  alter vzq4 $&v4
  alter vzq3 $&v3
  alter vzq2 $&v2
  alter vzq1 $&v1
  alter vzq0 $&v0
  tran 20p 66n
  let level = -1
  meas tran level find v(outp) at=65n
  let half = $supply/2
  if level lt -0.5
    set failures = 1
  end
  if level gt half
    set zqcode = $trialv
  end
end
let b4 = floor($zqcode/16)
let b3 = floor(($zqcode - 16*b4)/8)
let b2 = floor(($zqcode - 16*b4 - 8*b3)/4)
let b1 = floor(($zqcode - 16*b4 - 8*b3 - 4*b2)/2)
let b0 = $zqcode - 16*b4 - 8*b3 - 4*b2 - 2*b1
let v4 = b4*$supply
let v3 = b3*$supply
let v2 = b2*$supply
let v1 = b1*$supply
let v0 = b0*$supply
alter vzq4 $&v4
alter vzq3 $&v3
alter vzq2 $&v2
alter vzq1 $&v1
alter vzq0 $&v0

* ------------------------------------------------------------------------------
* lq search
* ------------------------------------------------------------------------------
alter vmode $supply
foreach weight 16 8 4 2 1
  let trial = $lqcode + $weight
  set trialv = "$&trial"
  let b4 = floor(trial/16)
  let b3 = floor((trial - 16*b4)/8)
  let b2 = floor((trial - 16*b4 - 8*b3)/4)
  let b1 = floor((trial - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = trial - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$supply
  let v3 = b3*$supply
  let v2 = b2*$supply
  let v1 = b1*$supply
  let v0 = b0*$supply
  alter vlq4 $&v4
  alter vlq3 $&v3
  alter vlq2 $&v2
  alter vlq1 $&v1
  alter vlq0 $&v0
  tran 20p 66n
  let level = -1
  meas tran level find v(outp) at=65n
  let half = $supply/2
  if level lt -0.5
    set failures = 1
  end
  if level gt half
    set lqcode = $trialv
  end
end

* Poly factor from the zq array's law, MIM factor from Crep's law
if $failures eq 0
  let poly = 0.75 + 0.018*$zqcode
  let mim = 67/(85 - $lqcode)
  echo "zq_code = $zqcode"
  echo "lq_code = $lqcode"
  print poly mim
end
.endc
.end
