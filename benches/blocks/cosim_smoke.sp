cosim_smoke: trim_ctrl and the tap 7 probe through d_cosim
* ------------------------------------------------------------------------------
* cosim_smoke.sp    d_cosim plumbing check of trim_cosim
* ------------------------------------------------------------------------------
* Run from the repository root after dv/build_cosim.sh build/cosim.

.include build/dev/header_tt.spice

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

* A plain deck has no $ROOT, so the path is taken from the root. A single
* adc_bridge threshold keeps x off the clock between its levels.
.model trim_dut  d_cosim     simulation="ivlng" sim_args=["build/cosim/trim_cosim.vvp"]
.model to_logic  adc_bridge  in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge  out_low=0 out_high=1.8 t_rise=200p t_fall=200p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 50 MHz clock, rising edges at 5 ns + 20 ns * n, clear of the reset release
vclk       clk_source  0  pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk       clk_source  clk  50
cwclk      clk         0  5f
vrst       rst_n       0  pulse(0 {vdd} 50n 200p 200p 1 2)
vbias      bias_good   0  pulse(0 {vdd} 200n 200p 200p 1 2)
ven        en          0  {vdd}
vsel0      sel0        0  {vdd}
vsel1      sel1        0  {vdd}
vsel2      sel2        0  0

* probe tap 7, then let the controller finish the other taps
vprobe     probe_en    0  pulse({vdd} 0 3.2u 200p 200p 1 2)

* ------------------------------------------------------------------------------
* Comparator stand-ins
* ------------------------------------------------------------------------------

* cal: replica reads high while zq < 21.5 and lq < 25.5, so zq = 21 and lq = 25
* trim: tap k reads above while code - scale > 0.5 * k - 5.25, so tap 7 at code 10
* sets scale 11, and tap k then trims to 5.75 + 0.5 * k rounded down (5 to 9)
bzq        zq_value        0 v = (v(zq0) + 2*v(zq1) + 4*v(zq2) + 8*v(zq3) + 16*v(zq4)) / {vdd}
blq        lq_value        0 v = (v(lq0) + 2*v(lq1) + 4*v(lq2) + 8*v(lq3) + 16*v(lq4)) / {vdd}
blqf       lqf_value       0 v = (v(lqf0) + 2*v(lqf1) + 4*v(lqf2) + 8*v(lqf3) + 16*v(lqf4)) / {vdd}
blqr       lqr_value       0 v = (v(lqr0) + 2*v(lqr1) + 4*v(lqr2) + 8*v(lqr3) + 16*v(lqr4)) / {vdd}
btap_en    tap_en_value    0 v = (v(tap_en0) + 2*v(tap_en1) + 4*v(tap_en2) + 8*v(tap_en3) + 16*v(tap_en4) + 32*v(tap_en5) + 64*v(tap_en6) + 128*v(tap_en7)) / {vdd}
bfound     found_value     0 v = (v(found0) + 2*v(found1) + 4*v(found2) + 8*v(found3)) / {vdd}
bthreshold threshold_value 0 v = (v(threshold0) + 2*v(threshold1) + 4*v(threshold2) + 8*v(threshold3) + 16*v(threshold4)) / {vdd}
bphase     phase_value     0 v = (v(phase0) + 2*v(phase1) + 4*v(phase2)) / {vdd}
bscale     scale_value     0 v = (v(sc0) + 2*v(sc1) + 4*v(sc2) + 8*v(sc3)) / {vdd}
bdet_en    det_en_value    0 v = v(det_en_out) / {vdd}
bprobe_done probe_done_value 0 v = v(probe_done_out) / {vdd}
bdone      done_value      0 v = v(done_out) / {vdd}
bfault     fault_value     0 v = v(fault_out) / {vdd}
btap0      tap0_code       0 v = (v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3)) / {vdd}
btap1      tap1_code       0 v = (v(dac4) + 2*v(dac5) + 4*v(dac6) + 8*v(dac7)) / {vdd}
btap2      tap2_code       0 v = (v(dac8) + 2*v(dac9) + 4*v(dac10) + 8*v(dac11)) / {vdd}
btap3      tap3_code       0 v = (v(dac12) + 2*v(dac13) + 4*v(dac14) + 8*v(dac15)) / {vdd}
btap4      tap4_code       0 v = (v(dac16) + 2*v(dac17) + 4*v(dac18) + 8*v(dac19)) / {vdd}
btap5      tap5_code       0 v = (v(dac20) + 2*v(dac21) + 4*v(dac22) + 8*v(dac23)) / {vdd}
btap6      tap6_code       0 v = (v(dac24) + 2*v(dac25) + 4*v(dac26) + 8*v(dac27)) / {vdd}
btap7      tap7_code       0 v = (v(dac28) + 2*v(dac29) + 4*v(dac30) + 8*v(dac31)) / {vdd}

bcal       cal_level   0 v = v(cal_mode) > 0.9 ? {vdd} * (v(lq_value) < 25.5) : {vdd} * (v(zq_value) < 21.5)
btrim      trim_level  0 v = {vdd} * (
+   v(tap_en0) * (v(tap0_code) - v(scale_value) + 5.25) + v(tap_en1) * (v(tap1_code) - v(scale_value) + 4.75) +
+   v(tap_en2) * (v(tap2_code) - v(scale_value) + 4.25) + v(tap_en3) * (v(tap3_code) - v(scale_value) + 3.75) +
+   v(tap_en4) * (v(tap4_code) - v(scale_value) + 3.25) + v(tap_en5) * (v(tap5_code) - v(scale_value) + 2.75) +
+   v(tap_en6) * (v(tap6_code) - v(scale_value) + 2.25) + v(tap_en7) * (v(tap7_code) - v(scale_value) + 1.75) > 0)

rcal       cal_level   cmp_cal   1k
ccal       cmp_cal     0         20f
rtrim      trim_level  cmp_trim  1k
ctrim      cmp_trim    0         20f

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
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1n 12u

* while the probe steps tap 7
meas tran probe_tap_en   find v(tap_en_value)              at=2.8u
meas tran probe_det_en   find v(det_en_value)   at=2.8u
meas tran probe_phase    find v(phase_value)               at=2.8u

* after probe_en falls and the controller finishes
meas tran found          find v(found_value)               at=11.9u
meas tran threshold      find v(threshold_value)           at=11.9u
meas tran scale          find v(scale_value)               at=11.9u
meas tran probe_done     find v(probe_done_value) at=11.9u
meas tran done           find v(done_value)     at=11.9u
meas tran fault          find v(fault_value)    at=11.9u
meas tran zq             find v(zq_value)                  at=11.9u
meas tran lq             find v(lq_value)                  at=11.9u
meas tran lqf            find v(lqf_value)                 at=11.9u
meas tran lqr            find v(lqr_value)                 at=11.9u
meas tran dac_tap0       find v(tap0_code)                 at=11.9u
meas tran dac_tap7       find v(tap7_code)                 at=11.9u
meas tran tap_en         find v(tap_en_value)              at=11.9u
meas tran det_en         find v(det_en_value)   at=11.9u

* far-end codes are 23 and 24 for zq = 21 and lq = 25
let wrong_probe = (abs(probe_tap_en - 128) gt 0.5) + (abs(probe_det_en - 1) gt 0.1) + (abs(probe_phase - 4) gt 0.5)
let wrong_probe = wrong_probe + (abs(found - 9) gt 0.5) + (abs(threshold - 10) gt 0.5) + (abs(probe_done - 1) gt 0.1)
let wrong_ready = (abs(done - 1) gt 0.1) + (abs(fault) gt 0.1) + (abs(tap_en - 8) gt 0.5) + (abs(det_en) gt 0.1)
let wrong_codes = (abs(zq - 21) gt 0.5) + (abs(lq - 25) gt 0.5) + (abs(lqf - 23) gt 0.5) + (abs(lqr - 24) gt 0.5)
let wrong_codes = wrong_codes + (abs(scale - 11) gt 0.5) + (abs(dac_tap0 - 5) gt 0.5) + (abs(dac_tap7 - 9) gt 0.5)
let cosim_mismatches = wrong_probe + wrong_ready + wrong_codes
print cosim_mismatches
.endc

.end
