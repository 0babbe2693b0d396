* ------------------------------------------------------------------------------
* cal_strobe.spice    delayed strobe of the calibration comparator
* ------------------------------------------------------------------------------
* The lq replica charges while clk is high and holds its sample for about 4 ns
* after clk falls. The comparator must therefore fire 1 to 2.5 ns after that
* falling edge, inside the controller's one-cycle cal_clk window, and never
* with the rising edge. stb = cal_clk and not clk and not clk delayed: the
* delayed term sets the late rise, the direct term ends the strobe as soon as
* clk rises, so cal_clk rising just after clk cannot slip a pulse through.

.subckt cal_strobe clk cal_clk stb vdd vss

* ------------------------------------------------------------------------------
* Delayed inverse of clk
* ------------------------------------------------------------------------------
* a weak first inverter into 24 fF of MIM sets 1.0 to 2.4 ns over corners
xd1p  c1  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n  c1  clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdc1  c1  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xd2p  c2  c1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n  c2  c1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd3p  clkb c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n  clkb c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xi0p  clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n  clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Gate
* ------------------------------------------------------------------------------
xnap1 nd  cal_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnap2 nd  clkb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnap3 nd  clkn    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnan1 nd  cal_clk ns1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnan2 ns1 clkb    ns2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnan3 ns2 clkn    vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* drives the strongarm's clock input and its tail
xo1p  stb nd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1n  stb nd  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cal_strobe
