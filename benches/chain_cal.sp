chain_cal: zq and lq searches of the calibration path at the corner
* ------------------------------------------------------------------------------
* chain_cal.sp    transistor zq and lq searches for the chain bench
* ------------------------------------------------------------------------------
* tools/chain_bench.py fills in the fields between at signs. The calibration
* path is wired as in the core: cal_ref, its strobe and comparator, and the
* controller in d_cosim. The run stops once the controller has loaded the
* far-end codes and moved on to the reference scale.

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* ngspice lowers the case of this path, so it is taken from the project root,
* where tools/chain_bench.py runs the deck
.model trim_dut  d_cosim     simulation="ivlng" sim_args=["build/cosim/trim_cosim.vvp"]
.model to_logic  adc_bridge  in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge  out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Supply, clock and board
* ------------------------------------------------------------------------------
vdd        vdd         0  {vdd}
vclk       clk_source  0  pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk       clk_source  clk  50
vrst       rst_n       0  pulse(0 {vdd} 50n 200p 200p 1 2)
vbias      bias_good   0  pulse(0 {vdd} 200n 200p 200p 1 2)
ven        en          0  {vdd}
vsel0      sel0        0  {vdd}
vsel1      sel1        0  {vdd}
vsel2      sel2        0  {vdd}
vprobe     probe_en    0  0
vtrim      cmp_trim    0  0
rext       rext        0  1000
cpad       rext        0  2p

* ------------------------------------------------------------------------------
* Calibration path, as in the core
* ------------------------------------------------------------------------------
xcal  vdd 0 rext clk 0 cal_mode calp caln zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 cal_ref
xstb  clk cal_clk cal_stb vdd 0 cal_strobe
xcmpc cal_stb calp caln vmid vmid cmp_cal cmp_cal_b vdd 0 strongarm
xrm1  vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=40
xrm2  vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=40

* ------------------------------------------------------------------------------
* Code read-out
* ------------------------------------------------------------------------------
bzq        zq_value        0 v = (v(zq0) + 2*v(zq1) + 4*v(zq2) + 8*v(zq3) + 16*v(zq4)) / {vdd}
blq        lq_value        0 v = (v(lq0) + 2*v(lq1) + 4*v(lq2) + 8*v(lq3) + 16*v(lq4)) / {vdd}
blqf       lqf_value       0 v = (v(lqf0) + 2*v(lqf1) + 4*v(lqf2) + 8*v(lqf3) + 16*v(lqf4)) / {vdd}
blqr       lqr_value       0 v = (v(lqr0) + 2*v(lqr1) + 4*v(lqr2) + 8*v(lqr3) + 16*v(lqr4)) / {vdd}
bphase     phase_value     0 v = (v(phase0) + 2*v(phase1) + 4*v(phase2)) / {vdd}
bfault     fault_value     0 v = v(fault_out) / {vdd}

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
ain [clk rst_n en sel0 sel1 sel2 bias_good cmp_cal cmp_trim probe_en]
+   [d_clk d_rst_n d_en d_sel0 d_sel1 d_sel2 d_bias_good d_cmp_cal d_cmp_trim d_probe_en] to_logic

* pins run MSB first through din, dout_code, dout_dac and dout_stat
adut [d_probe_en d_cmp_trim d_cmp_cal d_bias_good d_sel2 d_sel1 d_sel0 d_en d_rst_n d_clk]
+    [d_det_en d_trim_clk d_cal_clk d_cal_mode d_tap_en7 d_tap_en6 d_tap_en5 d_tap_en4 d_tap_en3 d_tap_en2 d_tap_en1 d_tap_en0
+      d_lqr4 d_lqr3 d_lqr2 d_lqr1 d_lqr0 d_lqf4 d_lqf3 d_lqf2 d_lqf1 d_lqf0 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0 d_zq4 d_zq3 d_zq2 d_zq1 d_zq0
+      d_dac31 d_dac30 d_dac29 d_dac28 d_dac27 d_dac26 d_dac25 d_dac24 d_dac23 d_dac22 d_dac21 d_dac20 d_dac19 d_dac18 d_dac17 d_dac16
+      d_dac15 d_dac14 d_dac13 d_dac12 d_dac11 d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+      d_sc3 d_sc2 d_sc1 d_sc0 d_tap2 d_tap1 d_tap0 d_phase2 d_phase1 d_phase0 d_probe_done
+      d_threshold4 d_threshold3 d_threshold2 d_threshold1 d_threshold0 d_found3 d_found2 d_found1 d_found0 d_fault d_done] trim_dut

aout [d_det_en d_trim_clk d_cal_clk d_cal_mode d_tap_en7 d_tap_en6 d_tap_en5 d_tap_en4
+      d_tap_en3 d_tap_en2 d_tap_en1 d_tap_en0 d_lqr4 d_lqr3 d_lqr2 d_lqr1
+      d_lqr0 d_lqf4 d_lqf3 d_lqf2 d_lqf1 d_lqf0 d_lq4 d_lq3
+      d_lq2 d_lq1 d_lq0 d_zq4 d_zq3 d_zq2 d_zq1 d_zq0
+      d_dac31 d_dac30 d_dac29 d_dac28 d_dac27 d_dac26 d_dac25 d_dac24
+      d_dac23 d_dac22 d_dac21 d_dac20 d_dac19 d_dac18 d_dac17 d_dac16
+      d_dac15 d_dac14 d_dac13 d_dac12 d_dac11 d_dac10 d_dac9 d_dac8
+      d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+      d_sc3 d_sc2 d_sc1 d_sc0 d_tap2 d_tap1 d_tap0 d_phase2
+      d_phase1 d_phase0 d_probe_done d_threshold4 d_threshold3 d_threshold2 d_threshold1 d_threshold0
+      d_found3 d_found2 d_found1 d_found0 d_fault d_done]
+    [det_en_out trim_clk cal_clk cal_mode tap_en7 tap_en6 tap_en5 tap_en4
+      tap_en3 tap_en2 tap_en1 tap_en0 lqr4 lqr3 lqr2 lqr1
+      lqr0 lqf4 lqf3 lqf2 lqf1 lqf0 lq4 lq3
+      lq2 lq1 lq0 zq4 zq3 zq2 zq1 zq0
+      dac31 dac30 dac29 dac28 dac27 dac26 dac25 dac24
+      dac23 dac22 dac21 dac20 dac19 dac18 dac17 dac16
+      dac15 dac14 dac13 dac12 dac11 dac10 dac9 dac8
+      dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+      sc3 sc2 sc1 sc0 tap2 tap1 tap0 phase2
+      phase1 phase0 probe_done_out threshold4 threshold3 threshold2 threshold1 threshold0
+      found3 found2 found1 found0 fault_out done_out] to_analog

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* A bridge output that drives no device leaves its node singular, so each
* output that only the read-out sees gets a 1 Mohm load.
rl0   det_en_out       0  1meg
rl1   trim_clk         0  1meg
rl2   tap_en7          0  1meg
rl3   tap_en6          0  1meg
rl4   tap_en5          0  1meg
rl5   tap_en4          0  1meg
rl6   tap_en3          0  1meg
rl7   tap_en2          0  1meg
rl8   tap_en1          0  1meg
rl9   tap_en0          0  1meg
rl10  lqr4             0  1meg
rl11  lqr3             0  1meg
rl12  lqr2             0  1meg
rl13  lqr1             0  1meg
rl14  lqr0             0  1meg
rl15  lqf4             0  1meg
rl16  lqf3             0  1meg
rl17  lqf2             0  1meg
rl18  lqf1             0  1meg
rl19  lqf0             0  1meg
rl20  dac31            0  1meg
rl21  dac30            0  1meg
rl22  dac29            0  1meg
rl23  dac28            0  1meg
rl24  dac27            0  1meg
rl25  dac26            0  1meg
rl26  dac25            0  1meg
rl27  dac24            0  1meg
rl28  dac23            0  1meg
rl29  dac22            0  1meg
rl30  dac21            0  1meg
rl31  dac20            0  1meg
rl32  dac19            0  1meg
rl33  dac18            0  1meg
rl34  dac17            0  1meg
rl35  dac16            0  1meg
rl36  dac15            0  1meg
rl37  dac14            0  1meg
rl38  dac13            0  1meg
rl39  dac12            0  1meg
rl40  dac11            0  1meg
rl41  dac10            0  1meg
rl42  dac9             0  1meg
rl43  dac8             0  1meg
rl44  dac7             0  1meg
rl45  dac6             0  1meg
rl46  dac5             0  1meg
rl47  dac4             0  1meg
rl48  dac3             0  1meg
rl49  dac2             0  1meg
rl50  dac1             0  1meg
rl51  dac0             0  1meg
rl52  sc3              0  1meg
rl53  sc2              0  1meg
rl54  sc1              0  1meg
rl55  sc0              0  1meg
rl56  tap2             0  1meg
rl57  tap1             0  1meg
rl58  tap0             0  1meg
rl59  phase2           0  1meg
rl60  phase1           0  1meg
rl61  phase0           0  1meg
rl62  probe_done_out   0  1meg
rl63  threshold4       0  1meg
rl64  threshold3       0  1meg
rl65  threshold2       0  1meg
rl66  threshold1       0  1meg
rl67  threshold0       0  1meg
rl68  found3           0  1meg
rl69  found2           0  1meg
rl70  found1           0  1meg
rl71  found0           0  1meg
rl72  fault_out        0  1meg
rl73  done_out         0  1meg

.options xtrtol=7
.save v(zq_value) v(lq_value) v(lqf_value) v(lqr_value) v(phase_value) v(fault_value)

.control
set num_threads=1
* The comparators regenerate in about 0.5 ns. With 1 ns steps the first zq
* decision at tt went the wrong way, three codes off.
tran 1n 1.3u 0 0.1n

* the scale search starts once the far-end codes are loaded
meas tran cal_end when v(phase_value)=5.5 rise=1
let read_at = cal_end + 10n
meas tran zq    find v(zq_value)    at=$&read_at
meas tran lq    find v(lq_value)    at=$&read_at
meas tran lqf   find v(lqf_value)   at=$&read_at
meas tran lqr   find v(lqr_value)   at=$&read_at
meas tran fault find v(fault_value) at=$&read_at
echo "cal_codes $&zq $&lq $&lqf $&lqr $&fault"
echo "chain_cal finished"
.endc

.end
