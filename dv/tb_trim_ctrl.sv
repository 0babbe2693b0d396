// ------------------------------------------------------------------------------
// tb_trim_ctrl.sv    self-checking testbench of trim_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_trim_ctrl;

    localparam int  MAX_CYCLES   = 2000;
    localparam real SHARE_FWD    = 0.684;
    localparam real SHARE_RET    = 0.640;
    localparam real NOMINAL_MV   = 100.0;   // reference at scale 6
    localparam real STEP_MV      = 2.5;     // detector change per DAC step
    localparam real STROBE_NS    = 2.0;     // falling clk edge to latched cmp_trim
    localparam int  WINDOW       = 5;
    localparam int  SETTLE       = 4;       // after a DAC code change
    localparam int  LONG_SETTLE  = 8;       // after a scale or tap change
    localparam int  SCALE_CYCLES = (LONG_SETTLE + WINDOW) * 4;
    localparam int  TAP_CYCLES   = LONG_SETTLE + SETTLE * 3 + WINDOW * 4;
    localparam int  WINDOWS      = 4 + 4 * 8;

    // phases
    localparam int PH_BIAS  = 1;
    localparam int PH_ZQ    = 2;
    localparam int PH_LQ    = 3;
    localparam int PH_TRIM  = 4;
    localparam int PH_READY = 5;
    localparam int PH_SCALE = 6;

    // stand-in modes
    localparam int NORMAL     = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW  = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [2:0]  sel = 3'd0;
    logic        bias_good;
    logic        cmp_cal = 1'b0;
    logic        cmp_trim = 1'b0;

    logic [4:0]  zq;
    logic [4:0]  lq;
    logic [4:0]  lqf;
    logic [4:0]  lqr;
    logic [3:0]  scale;
    logic [7:0]  tap_en;
    logic [31:0] dac;
    logic        cal_mode;
    logic        cal_clk;
    logic        trim_clk;
    logic        det_en;
    logic        done;
    logic        fault;
    logic [2:0]  phase;
    logic [2:0]  tap;

    always #10 clk = !clk;

    trim_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Stand-in settings
    // ------------------------------------------------------------------------

    int  failures = 0;
    int  bias_delay;            // cycles after release, negative for never
    int  zq_mode;
    int  zq_level;              // reads 1 while zq < zq_level
    int  lq_mode;
    int  lq_level;              // reads 1 while lq < lq_level
    int  trim_mode;
    real tap_mv [8];            // detector level of each tap at code 8
    real step_mv [8];           // detector change per DAC step of each tap
    int  flip_percent;
    int  flip_pattern;          // bit i flips the i-th strobe of every window
    int  seed;

    int  patterns [3] = '{5'b00011, 5'b11000, 5'b10001};

    // ------------------------------------------------------------------------
    // bias-good stand-in
    // ------------------------------------------------------------------------

    int bias_count = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            bias_count <= 0;
        else
            bias_count <= bias_count + 1;

    assign bias_good = (bias_delay >= 0) && (bias_count >= bias_delay);

    // ------------------------------------------------------------------------
    // Comparator stand-ins
    // ------------------------------------------------------------------------

    // The calibration comparator decides on its strobe's rising edge and holds
    always @(posedge cal_clk) begin
        if (cal_mode)
            cmp_cal <= (lq_mode == STUCK_HIGH) ? 1'b1 : (lq_mode == STUCK_LOW) ? 1'b0 : (int'(lq) < lq_level);
        else
            cmp_cal <= (zq_mode == STUCK_HIGH) ? 1'b1 : (zq_mode == STUCK_LOW) ? 1'b0 : (int'(zq) < zq_level);
    end

    function automatic real reference_mv(input int code);
        return NOMINAL_MV * (4 + code) / 10.0;
    endfunction

    function automatic real detector_mv(input int k, input int code);
        return tap_mv[k] + step_mv[k] * (code - 8);
    endfunction

    // The trim comparator fires after each falling clk edge inside a trim_clk
    // window and its latch holds the result until the next strobe. At most two
    // flips per window, so every majority still holds.
    logic in_window = 1'b0;
    int   strobe_in_window = 0;
    int   flips_in_window = 0;
    int   flips_total = 0;
    int   unknown_tap = 0;

    always @(negedge clk) begin
        logic raw;
        logic flip;
        int   enabled;
        int   draw;

        if (trim_clk) begin
            if (!in_window) begin
                strobe_in_window = 0;
                flips_in_window  = 0;
            end

            enabled = -1;
            for (int k = 0; k < 8; k++)
                if (tap_en == 8'd1 << k)
                    enabled = k;

            if (enabled < 0) begin
                unknown_tap++;
                raw = 1'b0;
            end else if (trim_mode == STUCK_HIGH) begin
                raw = 1'b1;
            end else if (trim_mode == STUCK_LOW) begin
                raw = 1'b0;
            end else begin
                raw = (detector_mv(enabled, int'(dac[4 * enabled +: 4])) > reference_mv(int'(scale)));
            end

            flip = 1'b0;
            if (flip_pattern != 0) begin
                flip = flip_pattern[strobe_in_window % WINDOW];
            end else if (flip_percent > 0 && flips_in_window < 2) begin
                draw = $random(seed);
                flip = ((draw & 32'h7fff_ffff) % 100 < flip_percent);
            end
            if (flip) begin
                flips_in_window++;
                flips_total++;
            end
            strobe_in_window++;

            cmp_trim <= #(STROBE_NS) raw ^ flip;
        end
        in_window = trim_clk;
    end

    // ------------------------------------------------------------------------
    // Sequence monitors
    // ------------------------------------------------------------------------

    // Sampled mid-cycle, where the registered outputs are steady
    int          cal_pulses = 0;
    int          trim_windows = 0;
    int          trim_strobes = 0;
    int          rule_breaks = 0;
    int          quiet_cycles = 0;
    int          long_quiet_cycles = 0;
    int          window_cycles = 0;
    int          gap_cycles = 0;
    int          scale_cycles = 0;
    int          search_cycles = 0;
    int          scale_moves = 0;
    logic        last_cal_clk = 1'b0;
    logic        last_trim_clk = 1'b0;
    logic [2:0]  last_phase = 3'd0;
    logic [3:0]  last_scale = 4'd0;
    logic [57:0] last_codes = '0;
    logic [14:0] last_long = '0;

    task automatic rule(input bit ok, input string what);
        if (!ok) begin
            rule_breaks++;
            if (rule_breaks <= 5)
                $display("FAIL sequence at %0.1f ns: %s", $realtime, what);
        end
    endtask

    always @(negedge clk) begin
        if ({phase, zq, lq, scale, tap_en, dac, lqf[0]} != last_codes)
            quiet_cycles = 1;
        else
            quiet_cycles++;
        last_codes = {phase, zq, lq, scale, tap_en, dac, lqf[0]};
        if ({phase, scale, tap_en} != last_long)
            long_quiet_cycles = 1;
        else
            long_quiet_cycles++;
        last_long = {phase, scale, tap_en};

        if (rst_n) begin
            if (cal_clk && !last_cal_clk) begin
                cal_pulses++;
                rule(quiet_cycles >= 4, "cal_clk rose less than three cycles after a code change");
            end
            rule(!(cal_clk && last_cal_clk), "cal_clk high for more than one cycle");

            // trim_clk windows
            if (trim_clk) begin
                trim_strobes++;
                window_cycles++;
                if (!last_trim_clk) begin
                    trim_windows++;
                    rule(gap_cycles >= SETTLE, "trim_clk low for less than four cycles between windows");
                    rule(quiet_cycles >= SETTLE + 1, "trim_clk rose less than four quiet cycles after a code change");
                    rule(long_quiet_cycles >= LONG_SETTLE + 1,
                         "trim_clk rose less than eight quiet cycles after a scale, tap or phase change");
                end
                rule(quiet_cycles >= window_cycles + SETTLE, "codes moved inside a trim_clk window");
                rule(window_cycles <= WINDOW, "trim_clk window longer than five cycles");
                gap_cycles = 0;
            end else begin
                if (last_trim_clk)
                    rule(window_cycles == WINDOW, "trim_clk window shorter than five cycles");
                window_cycles = 0;
                gap_cycles++;
            end

            // first scale window waits for the tone and the detector
            if (phase == PH_SCALE) begin
                rule(!(trim_clk && scale_cycles < LONG_SETTLE), "first scale window less than eight cycles after the phase start");
                scale_cycles++;
            end
            if (phase == PH_TRIM)
                search_cycles++;

            case (phase)
                3'd0:       rule(tap_en == 0 && !det_en && !cal_clk && !trim_clk, "activity before the searches");
                PH_BIAS:    rule(tap_en == 0 && det_en && !cal_clk && !trim_clk, "bias wait outputs");
                PH_ZQ:      rule(!cal_mode && tap_en == 0 && det_en && !trim_clk, "zq search outputs");
                PH_LQ:      rule(cal_mode && tap_en == 0 && det_en && !trim_clk, "lq search outputs");
                PH_SCALE:   rule(tap_en == 8'b1000_0000 && tap == 3'd7 && dac[31:28] == 4'd10 && det_en && !cal_clk && !cal_mode,
                                 "scale search outputs");
                PH_TRIM:    rule(tap_en == 8'd1 << tap && det_en && !cal_clk, "tap search outputs");
                PH_READY:   rule(done && !det_en && !cal_clk && !trim_clk, "ready outputs");
                default:    rule(1'b0, "phase out of range");
            endcase
            rule(done == (phase == PH_READY), "done outside the ready phase");
            // outside its search the scale moves only in the one retry, by one
            // code, as the searches start again from tap 7
            if (scale != last_scale && last_phase != PH_SCALE) begin
                scale_moves++;
                rule(phase == PH_TRIM && tap == 3'd7 && dac[31:28] == 4'd8
                     && (scale == last_scale + 4'd1 || scale == last_scale - 4'd1),
                     "scale moved outside its search and the retry");
            end
        end

        last_cal_clk  = cal_clk;
        last_trim_clk = trim_clk;
        last_phase    = phase;
        last_scale    = scale;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic check(input string name, input string what, input int got, input int expected);
        if (got != expected) begin
            failures++;
            $display("FAIL %s: %s = %0d, expected %0d", name, what, got, expected);
        end
    endtask

    function automatic int clamp(input int value, input int low, input int high);
        return (value < low) ? low : (value > high) ? high : value;
    endfunction

    // Far-end code from the parts themselves. zq matches the zq array
    // (0.75 + 0.018*zq of nominal over p) to rext, so p is that conductance.
    // lq brings Crep (1.944 pF plus 36 fF per cleared bit) to the charge time
    // set at code 18, so the MIM factor is Crep(18)/Crep(lq). The node is
    // 1 - s + s*kappa of nominal and the line admittance its square root. The
    // code is the one whose termination conductance, (0.75 + 0.018*n)/p,
    // lies nearest that admittance, by trying all 32.
    function automatic int expected_far(input int zq_code, input int lq_code, input real share);
        real poly, crep, kappa, admittance, error, best_error;
        int  best;
        poly       = 0.75 + 0.018 * zq_code;
        crep       = 1.944e-12 + 36e-15 * (31 - lq_code);
        kappa      = (1.944e-12 + 36e-15 * 13) / crep;
        admittance = $sqrt(1.0 - share + share * kappa);
        best       = 0;
        best_error = 1.0e9;
        for (int n = 0; n < 32; n++) begin
            error = (0.75 + 0.018 * n) / poly - admittance;
            error = (error < 0.0) ? -error : error;
            if (error < best_error) begin
                best       = n;
                best_error = error;
            end
        end
        return best;
    endfunction

    task automatic defaults();
        bias_delay   = 10;
        zq_mode      = NORMAL;
        zq_level     = 17;
        lq_mode      = NORMAL;
        lq_level     = 17;
        trim_mode    = NORMAL;
        flip_percent = 0;
        flip_pattern = 0;
        seed         = 20261;
        for (int k = 0; k < 8; k++) begin
            tap_mv[k]  = 91.0;
            step_mv[k] = STEP_MV;
        end
    endtask

    int release_cycle;
    int cycle = 0;

    always @(posedge clk)
        cycle <= cycle + 1;

    task automatic start_case();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        cal_pulses    = 0;
        trim_windows  = 0;
        trim_strobes  = 0;
        rule_breaks   = 0;
        scale_cycles  = 0;
        search_cycles = 0;
        scale_moves   = 0;
        flips_total   = 0;
        unknown_tap   = 0;
        #7 rst_n = 1'b1;
        release_cycle = cycle;
    endtask

    task automatic wait_done(input string name);
        int count = 0;
        while (!done && count < MAX_CYCLES) begin
            @(posedge clk);
            count++;
        end
        check(name, "done", int'(done), 1);
    endtask

    task automatic check_search(input string name, input int expect_zq, input int expect_lq);
        check(name, "zq", int'(zq), expect_zq);
        check(name, "lq", int'(lq), expect_lq);
        check(name, "lqf", int'(lqf), expected_far(expect_zq, expect_lq, SHARE_FWD));
        check(name, "lqr", int'(lqr), expected_far(expect_zq, expect_lq, SHARE_RET));
    endtask

    // expected codes packed as dac is, tap k in bits 4k+3..4k
    task automatic check_taps(input string name, input int expect_scale, input logic [31:0] expect_dac);
        check(name, "scale", int'(scale), expect_scale);
        for (int k = 0; k < 8; k++)
            check(name, $sformatf("dac tap %0d", k), int'(dac[4 * k +: 4]), int'(expect_dac[4 * k +: 4]));
    endtask

    // a full run has ten calibration strobes and 36 windows of five trim strobes,
    // four more for each tap search that a retry repeats
    task automatic check_sequence(input string name, input int expect_cal, input int expect_windows);
        check(name, "sequence rule breaks", rule_breaks, 0);
        check(name, "scale moves after its search", scale_moves, (expect_windows > WINDOWS) ? 1 : 0);
        check(name, "cal_clk pulses", cal_pulses, expect_cal);
        check(name, "trim_clk windows", trim_windows, expect_windows);
        check(name, "trim strobes", trim_strobes, WINDOW * expect_windows);
        check(name, "strobes with no single tap on", unknown_tap, 0);
        check(name, "scale search cycles", scale_cycles, (expect_windows == 0) ? 0 : SCALE_CYCLES);
        check(name, "tap search cycles", search_cycles, (expect_windows == 0) ? 0 : TAP_CYCLES * (expect_windows - 4) / 4);
    endtask

    task automatic check_ready(input string name, input int expect_fault);
        check(name, "fault", int'(fault), expect_fault);
        check(name, "phase", int'(phase), PH_READY);
        check(name, "det_en", int'(det_en), 0);
        check(name, "cal_clk", int'(cal_clk), 0);
        check(name, "trim_clk", int'(trim_clk), 0);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Reference at scale s is 10 * (4 + s) mV and a tap reads above while its
    // level exceeds it. Tap 7 at 91 mV reads 96 mV at code 10 in the scale
    // search and keeps scale 5 (90 mV), and a tap at L mV trims to the largest
    // code with L + 2.5 * (code - 8) at or below 90 mV.
    initial begin
        int flips_sweep;

        // nominal
        defaults();
        zq_level     = 20;
        lq_level     = 13;
        flip_percent = 20;
        en           = 1'b1;
        sel          = 3'd3;
        start_case();
        wait_done("nominal");
        check_search("nominal", 19, 12);
        check_taps("nominal", 5, 32'h7777_7777);
        check_ready("nominal", 0);
        check_sequence("nominal", 10, WINDOWS);
        check("nominal", "flips exercised", int'(flips_total > 0), 1);
        repeat (4) @(posedge clk);
        check("nominal", "tap_en", int'(tap_en), 8'b0000_1000);

        // every tap at its own level, late bias-good, en and sel moving during the trim
        defaults();
        bias_delay   = 55;
        zq_level     = 9;
        lq_level     = 27;
        flip_percent = 25;
        seed         = 777;
        tap_mv       = '{103.75, 101.25, 93.75, 88.75, 86.25, 81.25, 76.25, 93.75};
        start_case();
        repeat (300) begin
            @(negedge clk);
            en  = $random(seed);
            sel = $random(seed);
        end
        wait_done("graded");
        check_search("graded", 8, 26);
        check_taps("graded", 5, 32'h6db9_8632);
        check_ready("graded", 0);
        check_sequence("graded", 10, WINDOWS);

        // two flips at either end of every window
        for (int i = 0; i < 3; i++) begin
            string name;
            name = $sformatf("pattern_%05b", 5'(patterns[i]));
            defaults();
            flip_pattern = patterns[i];
            tap_mv       = '{103.75, 101.25, 93.75, 88.75, 86.25, 81.25, 76.25, 93.75};
            start_case();
            wait_done(name);
            check_taps(name, 5, 32'h6db9_8632);
            check_ready(name, 0);
            check_sequence(name, 10, WINDOWS);
        end

        // every scale code, each tap 2.5 mV above its reference, end codes too
        flips_sweep = 0;
        for (int s = 0; s < 16; s++) begin
            string name;
            name = $sformatf("scale_%0d", s);
            defaults();
            flip_percent = 20;
            seed         = 300 + s;
            for (int k = 0; k < 8; k++)
                tap_mv[k] = reference_mv(s) + 2.5;
            start_case();
            wait_done(name);
            check_taps(name, s, 32'h7777_7777);
            check_ready(name, 0);
            check_sequence(name, 10, WINDOWS);
            flips_sweep += flips_total;
        end
        check("scale sweep", "flips exercised", int'(flips_sweep > 0), 1);

        // detector far above every reference
        defaults();
        for (int k = 0; k < 8; k++)
            tap_mv[k] = 400.0;
        start_case();
        wait_done("far_above");
        check_taps("far_above", 15, 32'h0000_0000);
        check_ready("far_above", 1);
        check_sequence("far_above", 10, WINDOWS);

        // detector far below every reference
        defaults();
        for (int k = 0; k < 8; k++)
            tap_mv[k] = 10.0;
        start_case();
        wait_done("far_below");
        check_taps("far_below", 0, 32'hffff_ffff);
        check_ready("far_below", 1);
        check_sequence("far_below", 10, WINDOWS);

        // Tap 7 reads 99.5 mV at code 10 and keeps scale 5 (90 mV); the other
        // taps sit at 100 mV. At 1 mV a code, less than the 10 mV scale step,
        // tap 7 runs out at code 0 there and trims to code 10 against scale 6
        // (100 mV) on its retry, and the other taps trim to code 8. At 0.2 mV
        // a code the retry runs out at code 15 and faults.
        for (int i = 0; i < 2; i++) begin
            string name;
            name = (i == 0) ? "tap7_retry" : "tap7_retry_short";
            defaults();
            flip_percent = (i == 0) ? 20 : 0;
            for (int k = 0; k < 7; k++)
                tap_mv[k] = 100.0;
            tap_mv[7]  = 97.5;
            step_mv[7] = (i == 0) ? 1.0 : 0.2;
            start_case();
            wait_done(name);
            check_taps(name, 6, (i == 0) ? 32'ha888_8888 : 32'hf888_8888);
            check_ready(name, (i == 0) ? 0 : 1);
            check_sequence(name, 10, WINDOWS + 4);
        end

        // Tap 0 sits low, at 68.75 mV at code 8, and the others at 86 mV; tap 7
        // reads 96 mV at code 10 and keeps scale 5 (90 mV). Tap 0 runs out at
        // code 15 there, so the scale falls to 4 (80 mV) and every tap is
        // searched again: tap 7 to code 3, taps 1 to 6 to code 5 and tap 0 to
        // code 12. At 60 mV tap 0 runs out at code 15 on the retry as well and
        // faults.
        for (int i = 0; i < 2; i++) begin
            string name;
            name = (i == 0) ? "tap0_retry" : "tap0_retry_short";
            defaults();
            flip_percent = (i == 0) ? 20 : 0;
            seed         = 4242;
            for (int k = 1; k < 7; k++)
                tap_mv[k] = 86.0;
            tap_mv[0] = (i == 0) ? 68.75 : 60.0;
            start_case();
            wait_done(name);
            check_taps(name, 4, (i == 0) ? 32'h3555_555c : 32'h3555_555f);
            check_ready(name, (i == 0) ? 0 : 1);
            check_sequence(name, 10, WINDOWS + 32);
        end

        // Tap 3 sits high, at 113.75 mV at code 8, and runs out at code 0
        // against scale 5 (90 mV). The scale rises to 6 (100 mV) after tap 3's
        // search, and every tap is searched again: tap 3 to code 2 and the
        // others, at 91 mV, to code 11.
        defaults();
        flip_percent = 20;
        seed         = 4343;
        tap_mv[3]    = 113.75;
        start_case();
        wait_done("tap3_retry");
        check_taps("tap3_retry", 6, 32'hbbbb_2bbb);
        check_ready("tap3_retry", 0);
        check_sequence("tap3_retry", 10, WINDOWS + 20);

        // missing tone
        defaults();
        trim_mode = STUCK_LOW;
        start_case();
        wait_done("no_tone");
        check_taps("no_tone", 0, 32'hffff_ffff);
        check_ready("no_tone", 1);
        check_sequence("no_tone", 10, WINDOWS);

        // reference out of range
        defaults();
        trim_mode = STUCK_HIGH;
        start_case();
        wait_done("reference_high");
        check_taps("reference_high", 15, 32'h0000_0000);
        check_ready("reference_high", 1);
        check_sequence("reference_high", 10, WINDOWS);

        // open rext
        defaults();
        zq_mode  = STUCK_HIGH;
        lq_level = 21;
        start_case();
        wait_done("open_rext");
        check_search("open_rext", 31, 20);
        check_taps("open_rext", 5, 32'h7777_7777);
        check_ready("open_rext", 1);
        check_sequence("open_rext", 10, WINDOWS);

        // lq comparator stuck low
        defaults();
        lq_mode = STUCK_LOW;
        start_case();
        wait_done("lq_low");
        check_search("lq_low", 16, 0);
        check_taps("lq_low", 5, 32'h7777_7777);
        check_ready("lq_low", 1);
        check_sequence("lq_low", 10, WINDOWS);

        // bias never good
        defaults();
        bias_delay = -1;
        start_case();
        wait_done("no_bias");
        check("no_bias", "timeout cycles in range", int'(cycle - release_cycle >= 64 && cycle - release_cycle <= 70), 1);
        check("no_bias", "zq", int'(zq), 16);
        check("no_bias", "lq", int'(lq), 16);
        check("no_bias", "lqf", int'(lqf), 16);
        check("no_bias", "lqr", int'(lqr), 16);
        check_taps("no_bias", 8, 32'h8888_8888);
        check_ready("no_bias", 1);
        check_sequence("no_bias", 0, 0);

        // en held low from reset
        defaults();
        en  = 1'b0;
        sel = 3'd5;
        start_case();
        wait_done("en_low");
        check_search("en_low", 16, 16);
        check_taps("en_low", 5, 32'h7777_7777);
        check_ready("en_low", 0);
        check_sequence("en_low", 10, WINDOWS);
        repeat (20) begin
            @(negedge clk);
            check("en_low", "tap_en while en low", int'(tap_en), 0);
        end
        en = 1'b1;
        repeat (4) @(posedge clk);
        check("en_low", "tap_en after en rises", int'(tap_en), 8'b0010_0000);

        // sel changes after done
        for (int k = 0; k < 8; k++) begin
            @(negedge clk);
            sel = 3'(7 - k);
            repeat (4) @(posedge clk);
            check("sel_after_done", $sformatf("tap_en for sel %0d", 7 - k), int'(tap_en), 1 << (7 - k));
        end
        en = 1'b0;
        repeat (4) @(posedge clk);
        check("sel_after_done", "tap_en with en low", int'(tap_en), 0);
        check("sel_after_done", "done", int'(done), 1);

        // far-end codes at named points of poly and MIM, worked out by hand:
        // nominal MIM leaves the far end at the zq code, because both arrays
        // follow one law,
        // poly high with MIM low, and poly low with MIM high
        for (int point = 0; point < 3; point++) begin
            int z, l, fwd, ret, count;
            case (point)
                0: begin z = 14; l = 18; fwd = 14; ret = 14; end
                1: begin z = 24; l = 0;  fwd = 19; ret = 19; end
                default: begin z = 5; l = 29; fwd = 8; ret = 8; end
            endcase
            defaults();
            zq_level = z + 1;
            lq_level = l + 1;
            start_case();
            count = 0;
            while (phase != PH_SCALE && count < 200) begin
                @(posedge clk);
                count++;
            end
            @(negedge clk);
            check($sformatf("far point %0d", point), "lqf", int'(lqf), fwd);
            check($sformatf("far point %0d", point), "lqr", int'(lqr), ret);
        end

        // whole far-end table, each search stopped once the scale search starts
        for (int z = 0; z < 32; z++) begin
            for (int l = 0; l < 32; l++) begin
                int count;
                defaults();
                zq_level = z + 1;
                lq_level = l + 1;
                start_case();
                count = 0;
                while (phase != PH_SCALE && count < 200) begin
                    @(posedge clk);
                    count++;
                end
                @(negedge clk);
                check($sformatf("table zq %0d lq %0d", z, l), "zq", int'(zq), z);
                check($sformatf("table zq %0d lq %0d", z, l), "lq", int'(lq), l);
                check($sformatf("table zq %0d lq %0d", z, l), "lqf", int'(lqf), expected_far(z, l, SHARE_FWD));
                check($sformatf("table zq %0d lq %0d", z, l), "lqr", int'(lqr), expected_far(z, l, SHARE_RET));
            end
        end

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "tb_trim_ctrl failed");
        $finish;
    end

endmodule
