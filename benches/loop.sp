bias loop gain with the core opened at its gate net
* ------------------------------------------------------------------------------
* loop.sp    loop gain and gain margin of the constant-gm core
* ------------------------------------------------------------------------------
* The beta multiplier is a positive-feedback loop, so T is taken as
* v(nb)/v(nloop) without a sign change and the loop is regenerative where the
* phase of T is a multiple of 360 degrees. margin_db is -20 log10 |T| at DC
* and at every later crossing of -360 degrees, whichever is worse, because a
* loop whose |T| stays under 1 at those points cannot hold a growing mode.

* ------------------------------------------------------------------------------
* Supply and code
* ------------------------------------------------------------------------------
vsup  vdd   0   {vdd}
vzq0  zq0   0   0
vzq1  zq1   0   0
vzq2  zq2   0   0
vzq3  zq3   0   0
vzq4  zq4   0   {vdd}

* ------------------------------------------------------------------------------
* Block, opened at the gates of the degenerated devices
* ------------------------------------------------------------------------------
xbias vdd 0 nb nloop vgp vcas bgood zq0 zq1 zq2 zq3 zq4 bias_split
lbrk  nb    nloop 1e6
cbrk  nloop inj   1
vinj  inj   0   dc 0 ac 1
* stands in for the eight gates (about 78 fF at tt) that the break hides from nb
cgate nb    0   78f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xunit ud    nb  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vud   ud    0   0.6
xcgp  vgp   0   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xccs  vcas  0   sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

.control
set num_threads=1
save v(nb) v(nloop)
op
ac dec 20 1 10g
let loopgain = v(nb)/v(nloop)
let gain_db = db(loopgain)
let phase_deg = cph(loopgain)*180/pi

* ------------------------------------------------------------------------------
* Margin
* ------------------------------------------------------------------------------
let dc_db = 1e9
meas ac dc_db find gain_db at=1
if dc_db lt 1e8
  let margin_db = -dc_db
  let late_db = 1e9
  meas ac late_db find gain_db when phase_deg=-360 cross=1
  if late_db lt 1e8
    if -late_db lt margin_db
      let margin_db = -late_db
    end
  end
  echo "margin_db = $&margin_db"
end
.endc
.end
