zq_settled: settled zq divider of the calibration path at every code
* ------------------------------------------------------------------------------
* zq_settled.sp    settled calp - caln over the zq codes
* ------------------------------------------------------------------------------
* tools/chain_bench.py fills in the fields between at signs. The calibration
* path is wired as in chain_cal, with the controller's outputs on plain
* sources: zq mode, lq at mid-scale and the clocks low.

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supply, board and controller outputs
* ------------------------------------------------------------------------------
vdd   vdd      0  {vdd}
vclk  clk      0  0
vcck  cal_clk  0  0
vmode cal_mode 0  0
rext  rext     0  1000
cpad  rext     0  2p

vzq0  zq0  0  0
vzq1  zq1  0  0
vzq2  zq2  0  0
vzq3  zq3  0  0
vzq4  zq4  0  0
vlq0  lq0  0  0
vlq1  lq1  0  0
vlq2  lq2  0  0
vlq3  lq3  0  0
vlq4  lq4  0  {vdd}

* ------------------------------------------------------------------------------
* Calibration path, as in the core
* ------------------------------------------------------------------------------
xcal  vdd 0 rext clk 0 cal_mode calp caln zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 cal_ref
xstb  clk cal_clk cal_stb vdd 0 cal_strobe
xcmpc cal_stb calp caln vmid vmid cmp_cal cmp_cal_b vdd 0 strongarm
xrm1  vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=40
xrm2  vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=40

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* One operating point per code. The code read back from the sources goes out
* with each difference, so that a point that did not converge, and left the
* previous plot current, shows up as a wrong code.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($code/16)
  let b3 = floor(($code - 16*b4)/8)
  let b2 = floor(($code - 16*b4 - 8*b3)/4)
  let b1 = floor(($code - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = $code - 16*b4 - 8*b3 - 4*b2 - 2*b1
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
  op
  let read = (v(zq0) + 2*v(zq1) + 4*v(zq2) + 8*v(zq3) + 16*v(zq4))/v(vdd)
  let difference = v(calp) - v(caln)
  echo "zq_divider $code $&read $&difference"
end
echo "zq_settled finished"
.endc

.end
