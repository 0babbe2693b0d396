bias loop gain with the core opened at its gate net
* ------------------------------------------------------------------------------
* loop.sp    loop gain and gain margin of the constant-gm core
* ------------------------------------------------------------------------------
* The beta multiplier is a positive-feedback loop, so T is taken as
* v(nb)/v(nloop) without a sign change and the loop is regenerative where the
* phase of T is a multiple of 360 degrees. margin_db is -20 log10 |T| at DC
* and at every later crossing of -360 degrees, whichever is worse, because a
* loop whose |T| stays under 1 at those points cannot hold a growing mode.

.include cells/tap.spice
.include cells/tap_dac.spice

* ------------------------------------------------------------------------------
* Supply and code
* ------------------------------------------------------------------------------
vsup  vdd   0   {vdd}
vzq0  zq0   0   0
vzq1  zq1   0   {vdd}
vzq2  zq2   0   {vdd}
vzq3  zq3   0   {vdd}
vzq4  zq4   0   0
vsc0  sc0   0   0
vsc1  sc1   0   0
vsc2  sc2   0   0
vsc3  sc3   0   {vdd}

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
rsrc  rf_in 0     50
rlp   out_p vdd   50
rln   out_n vdd   50
vrefn ref_n 0     0.9
vrefp ref_p 0     1.1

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
* Blocks on nb
* ------------------------------------------------------------------------------
* The slices repeat tap_array's DAC bases and node capacitors, with the line
* nodes at vdd. The drawn array carries its own bias, so its schematic slices
* stand in here. Codes are those of the bias wait: every DAC at 8, every tap
* off and the detector on at scale 8.
xtap0 vdd vdd vdd vdd tail0 0 vgp vcas vdd 0 tap cf=9.5 cr=31.5
xdac0 vdd 0 nb tail0 0 0 0 vdd tap_dac base=14
xtap1 vdd vdd vdd vdd tail1 0 vgp vcas vdd 0 tap cf=50 cr=72
xdac1 vdd 0 nb tail1 0 0 0 vdd tap_dac base=15
xtap2 vdd vdd vdd vdd tail2 0 vgp vcas vdd 0 tap cf=50 cr=72
xdac2 vdd 0 nb tail2 0 0 0 vdd tap_dac base=16
xtap3 vdd vdd vdd vdd tail3 0 vgp vcas vdd 0 tap cf=50 cr=72
xdac3 vdd 0 nb tail3 0 0 0 vdd tap_dac base=17
xtap4 vdd vdd vdd vdd tail4 0 vgp vcas vdd 0 tap cf=50 cr=72
xdac4 vdd 0 nb tail4 0 0 0 vdd tap_dac base=19
xtap5 vdd vdd vdd vdd tail5 0 vgp vcas vdd 0 tap cf=50 cr=72
xdac5 vdd 0 nb tail5 0 0 0 vdd tap_dac base=20
xtap6 vdd vdd vdd vdd tail6 0 vgp vcas vdd 0 tap cf=50 cr=72
xdac6 vdd 0 nb tail6 0 0 0 vdd tap_dac base=22
xtap7 vdd vdd vdd vdd tail7 0 vgp vcas vdd 0 tap cf=9.5 cr=31.5
xdac7 vdd 0 nb tail7 0 0 0 vdd tap_dac base=25
xbalun rf_in bfp bfn nb vdd 0 zq0 zq1 zq2 zq3 zq4 balun
xout  vdd vdd out_p out_n nb vdd 0 out_stage
xdet  vdd 0 out_p out_n vdd nb det detref ref_p ref_n sc0 sc1 sc2 sc3
+     zq0 zq1 zq2 zq3 zq4 detector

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
