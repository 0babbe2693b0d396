* ------------------------------------------------------------------------------
* tsuru_tap.spice    top level: analog core and start-up controller
* ------------------------------------------------------------------------------
* The controller runs in Icarus through d_cosim. The model reads the compiled
* controller from cosim/trim_cosim.vvp under the simulator's working folder, so
* a bench links that folder to the build before its first analysis. The bench's
* code probe is compiled in with the controller and stays transparent while
* probe_en is low.

.subckt tsuru_tap rf_in out_p out_n ref_p ref_n rext clk rst_n en sel0 sel1 sel2
+ done fault probe_en probe_done found0 found1 found2 found3
+ threshold0 threshold1 threshold2 threshold3 threshold4 vdd vss

* ------------------------------------------------------------------------------
* Logic interface
* ------------------------------------------------------------------------------
* one threshold at 0.9 V: a band between two thresholds sends x on every edge,
* which Verilog counts as a second rising edge
.model to_logic  adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model trim_dut  d_cosim    simulation="ivlng" sim_args=["cosim/trim_cosim.vvp"]

ain   [clk rst_n en sel0 sel1 sel2 bgood cmp_cal cmp_trim probe_en]
+     [d_clk d_rst_n d_en d_sel0 d_sel1 d_sel2 d_bgood d_cmp_cal d_cmp_trim d_probe_en] to_logic

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* pins run MSB first within each vector: din, then dout_code, dout_dac, dout_stat
adut  [d_probe_en d_cmp_trim d_cmp_cal d_bgood d_sel2 d_sel1 d_sel0 d_en d_rst_n d_clk]
+     [d_det_en d_trim_clk d_cal_clk d_cal_mode d_en_7 d_en_6 d_en_5 d_en_4 d_en_3 d_en_2 d_en_1 d_en_0
+      d_lqr4 d_lqr3 d_lqr2 d_lqr1 d_lqr0 d_lqf4 d_lqf3 d_lqf2 d_lqf1 d_lqf0 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0 d_zq4 d_zq3 d_zq2 d_zq1 d_zq0
+      d_d31 d_d30 d_d29 d_d28 d_d27 d_d26 d_d25 d_d24 d_d23 d_d22 d_d21 d_d20 d_d19 d_d18 d_d17 d_d16 d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+      d_sc3 d_sc2 d_sc1 d_sc0 d_tap2 d_tap1 d_tap0 d_phase2 d_phase1 d_phase0 d_probe_done
+      d_threshold4 d_threshold3 d_threshold2 d_threshold1 d_threshold0 d_found3 d_found2 d_found1 d_found0 d_fault d_done] trim_dut

aout  [d_det_en d_trim_clk d_cal_clk d_cal_mode d_en_0 d_en_1 d_en_2 d_en_3 d_en_4 d_en_5 d_en_6 d_en_7
+      d_lqr0 d_lqr1 d_lqr2 d_lqr3 d_lqr4 d_lqf0 d_lqf1 d_lqf2 d_lqf3 d_lqf4 d_lq0 d_lq1 d_lq2 d_lq3 d_lq4 d_zq0 d_zq1 d_zq2 d_zq3 d_zq4
+      d_d0 d_d1 d_d2 d_d3 d_d4 d_d5 d_d6 d_d7 d_d8 d_d9 d_d10 d_d11 d_d12 d_d13 d_d14 d_d15 d_d16 d_d17 d_d18 d_d19 d_d20 d_d21 d_d22 d_d23 d_d24 d_d25 d_d26 d_d27 d_d28 d_d29 d_d30 d_d31
+      d_sc0 d_sc1 d_sc2 d_sc3 d_tap0 d_tap1 d_tap2 d_phase0 d_phase1 d_phase2 d_probe_done
+      d_threshold0 d_threshold1 d_threshold2 d_threshold3 d_threshold4 d_found0 d_found1 d_found2 d_found3 d_fault d_done]
+     [det_en trim_clk cal_clk cal_mode en0 en1 en2 en3 en4 en5 en6 en7
+      lqr0 lqr1 lqr2 lqr3 lqr4 lqf0 lqf1 lqf2 lqf3 lqf4 lq0 lq1 lq2 lq3 lq4 zq0 zq1 zq2 zq3 zq4
+      d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+      sc0 sc1 sc2 sc3 tap0 tap1 tap2 phase0 phase1 phase2 probe_done
+      threshold0 threshold1 threshold2 threshold3 threshold4 found0 found1 found2 found3 fault done] to_analog

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
xcore rf_in out_p out_n ref_p ref_n rext clk
+ zq0 zq1 zq2 zq3 zq4 lq0 lq1 lq2 lq3 lq4 lqf0 lqf1 lqf2 lqf3 lqf4 lqr0 lqr1 lqr2 lqr3 lqr4
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ cal_mode cal_clk trim_clk det_en bgood cmp_cal cmp_trim sc0 sc1 sc2 sc3 vdd vss tsuru_tap_core

.ends tsuru_tap
