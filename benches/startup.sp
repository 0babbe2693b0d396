bias start-up after 10 ns and 100 us supply ramps
* ------------------------------------------------------------------------------
* startup.sp    bias start-up and bias-good after supply ramps
* ------------------------------------------------------------------------------

.param tramp=10n

* ------------------------------------------------------------------------------
* Supply and code
* ------------------------------------------------------------------------------
vsup  sup   0   pwl(0 0 {tramp} {vdd})
rsup  sup   vdd 1
vzq0  zq0   0   0
vzq1  zq1   0   0
vzq2  zq2   0   0
vzq3  zq3   0   0
vzq4  zq4   0   {vdd}

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------
xbias vdd 0 nb vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xunit ud    nb  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vud   ud    0   0.6
* tap gate networks and the cascode driver outputs that sit on vcas
xcgp  vgp   0   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xccs  vcas  0   sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* controller input
xlp   bgl   bgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln   bgl   bgood 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(bgood) i(vud)

* Both figures count from the end of the ramp. On the slow ramp the loop is
* up before the supply is, so they come out negative there.

* ------------------------------------------------------------------------------
* Fast ramp
* ------------------------------------------------------------------------------
let ramp = 10e-9
tran 0.2n 5u
let iu = -i(vud)
let ifin = iu[length(iu)-1]
let err = abs(iu - ifin)/ifin
let half = v(vdd)[length(iu)-1]/2
let tset = -1
meas tran tset when err=0.01 cross=last
if tset gt 0
  let time_us = (tset - ramp)/1e-6
  echo "time_us = $&time_us"
end
let tbg = -1
meas tran tbg when v(bgood)=$&half rise=last
if tbg gt 0
  let bgood_us = (tbg - ramp)/1e-6
  echo "bgood_us = $&bgood_us"
end

* ------------------------------------------------------------------------------
* Slow ramp
* ------------------------------------------------------------------------------
reset
alterparam tramp=100u
reset
let ramp = 100e-6
tran 20n 150u
let iu = -i(vud)
let ifin = iu[length(iu)-1]
let err = abs(iu - ifin)/ifin
let half = v(vdd)[length(iu)-1]/2
let tset = -1
meas tran tset when err=0.01 cross=last
if tset gt 0
  let time_us = (tset - ramp)/1e-6
  echo "time_us = $&time_us"
end
let tbg = -1
meas tran tbg when v(bgood)=$&half rise=last
if tbg gt 0
  let bgood_us = (tbg - ramp)/1e-6
  echo "bgood_us = $&bgood_us"
end
.endc
.end
