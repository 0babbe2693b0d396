* ------------------------------------------------------------------------------
* cal_ref.spice    zq and lq calibration references
* ------------------------------------------------------------------------------
* zq (mode low): matched poly dividers from vdd into rext and into a zq
* replica array put both legs near 1 V, inside the comparator's input range,
* which a mirrored bias current into 1 kohm could not do at every corner.
* calp > caln when the replica is above rext. An open rext pulls caln to vdd,
* every bit is cleared and the search ends at code 0.
*
* lq (mode high): Crep is charged for the high half of clk through a replica
* array that carries the zq code, so its resistance is the poly's nominal and
* the search measures the MIM alone. Plate a is precharged to vdd and falls
* through the array while plate b (caln) is held at vdd, so the voltage on
* Crep follows vdd*(1 - exp(-t/RC)). At the falling edge of clk plate b is
* released and a is pulled to vss, which leaves caln at the charged voltage
* about 1 ns later. caln is held until the precharge, 3.8 ns or more after the
* edge. calp is 12/19 of vdd, so calp > caln when Crep is too large.
*
* Crep is 1.944 pF fixed plus 36 fF times the inverse of the lq code, so it
* is 3.06 - 0.036*lq pF. The array sets RC at code 18, so the search leaves
* the MIM factor at 67/(85 - lq) of nominal, 0.79 to 1.24. Crep is built of
* the line's 72 fF node unit, because the kit's MIM moves with its side
* length and a large square moves less.
*
* The comparator must sample inside the hold: cal_clk rises 1 to 2.5 ns after
* the falling edge of clk (the inverse of clk, delayed). A cal_clk that rises
* with the falling edge itself sees caln still moving and reads low.
*
* nb is not used, because the dividers need no bias current.

.subckt cal_ref vdd vss rext clk nb mode calp caln zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4

* ------------------------------------------------------------------------------
* zq dividers
* ------------------------------------------------------------------------------
xzsa  ta   mode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=12.6 ps=15.7 $ about 90 ohm, same in both legs
xzsb  tb   mode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=12.6 ps=15.7 $ matched to xzsa
xzra  ta   rext vss sky130_fd_pr__res_high_po w=2.85 l=5.76 $ 800 ohm, wide for matching
xzrb  tb   rep  vss sky130_fd_pr__res_high_po w=2.85 l=5.76 $ matched to xzra
xzrep rep  vdd  vss zq0 zq1 zq2 zq3 zq4 parray_dn rnom=1000 $ zq replica of rext
xzhalf rep vss  vss sky130_fd_pr__res_high_po w=0.35 l=119.4 $ 111 kohm, half an LSB so the search rounds

* ------------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------------
* calp must follow each zq code into xcth within the controller's three
* settle cycles. Near 0.9 V the PMOS hardly conducts at slow_cold, so the NMOS
* are low-threshold devices, which bring calp's time constant there from about
* 77 to 7 ns. Two fingers hold the drain area on caln, which adds to Crep in
* lq mode, at 0.58 um2.
xmpn  calp mb   rep  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xmpp  calp mode rep  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn  caln mb   rext vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ matched to xmpn, so the kicks stay equal
xmnp  caln mode rext vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* lq threshold, 12/19 of vdd
* ------------------------------------------------------------------------------
* cth matches Crep, so the comparator's kick at the start of evaluation is
* common mode. The chain's 8.8 kohm restores calp between decisions.
xcth  calp vss  sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=33 $ equal to Crep near code 19
xtsw  th   mb   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=12.6 ps=15.7 $ about 90 ohm, 0.2% of the chain
xt01  th   t1   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ 2 kohm unit, wide for matching
xt02  t1   t2   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt03  t2   t3   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt04  t3   t4   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt05  t4   t5   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt06  t5   t6   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt07  t6   calp vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt08  calp t8   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt09  t8   t9   vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt10  t9   t10  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt11  t10  t11  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt12  t11  t12  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt13  t12  t13  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt14  t13  t14  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt15  t14  t15  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt16  t15  t16  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt17  t16  t17  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt18  t17  t18  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xt19  t18  tb0  vss sky130_fd_pr__res_high_po w=2 l=11.1 $ unit
xtbs  tb0  mode vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=14.1 $ about 85 ohm, opens in zq mode

* ------------------------------------------------------------------------------
* lq timing replica
* ------------------------------------------------------------------------------
xcrep caln a    sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=27 $ 1.944 pF of 72 fF units, bottom plate on the driven side
xcu0  s0   a    sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09 $ 36 fF
xcu1  s1   a    sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 $ 72 fF
xcu2  s2   a    sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=2 $ 144 fF
xcu3  s3   a    sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=4 $ 288 fF
xcu4  s4   a    sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=8 $ 576 fF
* a unit is in while its bit is low; each switch is sized so that its
* resistance times its unit stays near 100 ps, 1% of RC
xsu0  s0   lq0  caln vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xsu1  s1   lq1  caln vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xsu2  s2   lq2  caln vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xsu3  s3   lq3  caln vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=1.39 as=2.78 pd=10.8 ps=21.6
xsu4  s4   lq4  caln vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=4 ad=2.78 as=3.48 pd=21.6 ps=27.1
xlrep a    vdd  vss zq0 zq1 zq2 zq3 zq4 parray_dn rnom=4050 $ RC near 10 ns at code 18, after the b-side load
xbsw  caln gb   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=12.6 ps=15.7 $ about 90 ohm, under 2% of the array
xapc  a    pcb  vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=31 ps=37 $ 37 ohm, a sits 13 mV low at the end
xapd  a    gpd  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=12.9 ps=25.8 $ holds a near vss against the comparator kick

* ------------------------------------------------------------------------------
* Hold delay
* ------------------------------------------------------------------------------
xd1p  d1   clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the RC
xd1n  d1   clk  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the RC
xdr   d1   d2   vss sky130_fd_pr__res_high_po w=0.35 l=63 $ 60 kohm
xdc   d2   vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, RC of 6 ns
xd3p  d3   d2   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input edge, short-lived
xd3n  d3   d2   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ slow input edge, short-lived
xd4p  d4   d3   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xd4n  d4   d3   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum

* ------------------------------------------------------------------------------
* Phase logic
* ------------------------------------------------------------------------------
* d3 is clk delayed and d4 its inverse. hd = not clk and d3 marks the hold,
* pc = not clk and not d3 the precharge. In zq mode b is released and a is
* held at vss, so the replica draws nothing.
xmbp  mb   mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmbn  mb   mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum

* hd = nor(clk, d4)
xh1p  h1   clk  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, doubled
xh2p  hd   d4   h1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, doubled
xh1n  hd   clk  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
xh2n  hd   d4   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum

* hm = nor(hd, mb): high outside the hold in lq mode
xm1p  m1   hd   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, doubled
xm2p  hm   mb   m1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, doubled
xm1n  hm   hd   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
xm2n  hm   mb   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum

* gb opens the b switch, then gpd pulls a down two stages later
xgbp  gb   hm   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 40 um switch gate
xgbn  gb   hm   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 40 um switch gate
xg1p  gpdb gb   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ break-before-make delay
xg1n  gpdb gb   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ break-before-make delay
xg2p  gpd  gpdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xg2n  gpd  gpdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum

* pc = nor(clk, d3)
xp1p  p1   clk  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, doubled
xp2p  pc   d3   p1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, doubled
xp1n  pc   clk  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
xp2n  pc   d3   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum

* pcb = nand(pc, mode, gpdb): precharge only once the pull-down is off
xq1p  pcb  pc   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 100 um gate
xq2p  pcb  mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 100 um gate
xq3p  pcb  gpdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 100 um gate
xq1n  pcb  pc   q1  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack, tripled
xq2n  q1   mode q2  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack, tripled
xq3n  q2   gpdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack, tripled

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cwa   a    vss 10f
cwb   caln vss 10f
cwp   calp vss 10f
cwr   rext vss 20f

.ends cal_ref
