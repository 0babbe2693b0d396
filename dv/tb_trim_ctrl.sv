// ------------------------------------------------------------------------------
// tb_trim_ctrl.sv    self-checking testbench of trim_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_trim_ctrl;

    localparam int  MAX_CYCLES = 2000;
    localparam real SHARE_FWD  = 0.59;
    localparam real SHARE_RET  = 0.85;

    // stand-in modes
    localparam int NORMAL      = 0;
    localparam int STUCK_HIGH  = 1;
    localparam int STUCK_LOW   = 2;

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

    int failures = 0;
    int bias_delay;             // cycles after release, negative for never
    int zq_mode;
    int zq_level;               // reads 1 while zq < zq_level
    int lq_mode;
    int lq_level;               // reads 1 while lq < lq_level
    int trim_mode;
    int trim_level [8];         // reads 1 while the tap code >= its level
    int flip_percent;
    int seed;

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

    // Both decide on their strobe's rising edge and hold, as the latches do
    always @(posedge cal_clk) begin
        if (cal_mode)
            cmp_cal <= (lq_mode == STUCK_HIGH) ? 1'b1 : (lq_mode == STUCK_LOW) ? 1'b0 : (int'(lq) < lq_level);
        else
            cmp_cal <= (zq_mode == STUCK_HIGH) ? 1'b1 : (zq_mode == STUCK_LOW) ? 1'b0 : (int'(zq) < zq_level);
    end

    // At most two flips per group of five strobes, so every majority still holds
    logic [39:0] last_key = '0;
    int          flips_in_group = 0;
    int          flips_total = 0;
    int          unknown_tap = 0;

    always @(posedge trim_clk) begin
        logic raw;
        logic flip;
        int   enabled;
        int   draw;

        if ({tap_en, dac} != last_key) begin
            last_key       = {tap_en, dac};
            flips_in_group = 0;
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
            raw = (int'(dac[4 * enabled +: 4]) >= trim_level[enabled]);
        end

        flip = 1'b0;
        if (flip_percent > 0 && flips_in_group < 2) begin
            draw = $random(seed);
            if ((draw & 32'h7fff_ffff) % 100 < flip_percent) begin
                flip = 1'b1;
                flips_in_group++;
                flips_total++;
            end
        end

        cmp_trim <= raw ^ flip;
    end

    // ------------------------------------------------------------------------
    // Sequence monitors
    // ------------------------------------------------------------------------

    // Sampled mid-cycle, where the registered outputs are steady
    int        cal_pulses = 0;
    int        trim_pulses = 0;
    int        rule_breaks = 0;
    int        quiet_cycles = 0;
    logic      last_cal_clk = 1'b0;
    logic      last_trim_clk = 1'b0;
    logic [59:0] last_codes = '0;

    task automatic rule(input bit ok, input string what);
        if (!ok) begin
            rule_breaks++;
            if (rule_breaks <= 5)
                $display("FAIL sequence at %0.1f ns: %s", $realtime, what);
        end
    endtask

    always @(negedge clk) begin
        if ({zq, lq, tap_en, dac, lqf[0]} != last_codes)
            quiet_cycles = 1;
        else
            quiet_cycles++;
        last_codes = {zq, lq, tap_en, dac, lqf[0]};

        if (rst_n) begin
            if (cal_clk && !last_cal_clk) begin
                cal_pulses++;
                rule(quiet_cycles >= 4, "cal_clk rose less than three cycles after a code change");
            end
            if (trim_clk && !last_trim_clk) begin
                trim_pulses++;
                rule(quiet_cycles >= 5, "trim_clk rose less than four cycles after a code change");
            end
            rule(!(cal_clk && last_cal_clk), "cal_clk high for more than one cycle");
            rule(!(trim_clk && last_trim_clk), "trim_clk high for more than one cycle");

            case (phase)
                3'd0, 3'd1: rule(tap_en == 0 && !det_en && !cal_clk && !trim_clk, "activity before the searches");
                3'd2:       rule(!cal_mode && tap_en == 0 && !det_en && !trim_clk, "zq search outputs");
                3'd3:       rule(cal_mode && tap_en == 0 && !det_en && !trim_clk, "lq search outputs");
                3'd4:       rule(tap_en == 8'd1 << tap && det_en && !cal_clk, "tap search outputs");
                3'd5:       rule(done && !det_en && !cal_clk && !trim_clk, "ready outputs");
                default:    rule(1'b0, "phase out of range");
            endcase
            rule(done == (phase == 3'd5), "done outside the ready phase");
        end

        last_cal_clk  = cal_clk;
        last_trim_clk = trim_clk;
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

    function automatic int expected_far(input int zq_code, input int lq_code, input real share);
        real g_zq, g_lq, target, code;
        g_zq   = 0.81 + 0.012 * zq_code;
        g_lq   = 0.81 + 0.012 * lq_code;
        target = $sqrt(1.0 + share * (g_lq * g_zq - 1.0)) / g_zq;
        code   = (target - 0.81) / 0.012;
        return clamp((code < 0.0) ? 0 : $rtoi(code + 0.5), 0, 31);
    endfunction

    task automatic defaults();
        bias_delay   = 10;
        zq_mode      = NORMAL;
        zq_level     = 17;
        lq_mode      = NORMAL;
        lq_level     = 17;
        trim_mode    = NORMAL;
        flip_percent = 0;
        seed         = 20261;
        for (int k = 0; k < 8; k++)
            trim_level[k] = 9;
    endtask

    int release_cycle;
    int cycle = 0;

    always @(posedge clk)
        cycle <= cycle + 1;

    task automatic start_case();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        cal_pulses   = 0;
        trim_pulses  = 0;
        rule_breaks  = 0;
        flips_total  = 0;
        unknown_tap  = 0;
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
    task automatic check_taps(input string name, input logic [31:0] expect_dac);
        for (int k = 0; k < 8; k++)
            check(name, $sformatf("dac tap %0d", k), int'(dac[4 * k +: 4]), int'(expect_dac[4 * k +: 4]));
    endtask

    task automatic check_sequence(input string name, input int expect_cal, input int expect_trim);
        check(name, "sequence rule breaks", rule_breaks, 0);
        check(name, "cal_clk pulses", cal_pulses, expect_cal);
        check(name, "trim_clk pulses", trim_pulses, expect_trim);
        check(name, "strobes with no single tap on", unknown_tap, 0);
    endtask

    task automatic check_ready(input string name, input int expect_fault);
        check(name, "fault", int'(fault), expect_fault);
        check(name, "phase", int'(phase), 5);
        check(name, "det_en", int'(det_en), 0);
        check(name, "cal_clk", int'(cal_clk), 0);
        check(name, "trim_clk", int'(trim_clk), 0);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin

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
        check_taps("nominal", 32'h8888_8888);
        check_ready("nominal", 0);
        check_sequence("nominal", 10, 160);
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
        trim_level   = '{3, 5, 6, 8, 10, 11, 13, 14};
        start_case();
        repeat (300) begin
            @(negedge clk);
            en  = $random(seed);
            sel = $random(seed);
        end
        wait_done("graded");
        check_search("graded", 8, 26);
        check_taps("graded", 32'hdca9_7542);
        check_ready("graded", 0);
        check_sequence("graded", 10, 160);

        // missing tone
        defaults();
        trim_mode = STUCK_LOW;
        start_case();
        wait_done("no_tone");
        check_taps("no_tone", 32'hffff_ffff);
        check_ready("no_tone", 1);
        check_sequence("no_tone", 10, 160);

        // reference out of range
        defaults();
        trim_mode = STUCK_HIGH;
        start_case();
        wait_done("reference_high");
        check_taps("reference_high", 32'h0000_0000);
        check_ready("reference_high", 1);

        // open rext
        defaults();
        zq_mode  = STUCK_HIGH;
        lq_level = 21;
        start_case();
        wait_done("open_rext");
        check_search("open_rext", 31, 20);
        check_taps("open_rext", 32'h8888_8888);
        check_ready("open_rext", 1);

        // lq comparator stuck low
        defaults();
        lq_mode = STUCK_LOW;
        start_case();
        wait_done("lq_low");
        check_search("lq_low", 16, 0);
        check_ready("lq_low", 1);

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
        check_taps("no_bias", 32'h8888_8888);
        check_ready("no_bias", 1);
        check_sequence("no_bias", 0, 0);

        // en held low from reset
        defaults();
        en  = 1'b0;
        sel = 3'd5;
        start_case();
        wait_done("en_low");
        check_search("en_low", 16, 16);
        check_taps("en_low", 32'h8888_8888);
        check_ready("en_low", 0);
        check_sequence("en_low", 10, 160);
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

        // whole far-end table, each search stopped once the trim starts
        for (int z = 0; z < 32; z++) begin
            for (int l = 0; l < 32; l++) begin
                int count;
                defaults();
                zq_level = z + 1;
                lq_level = l + 1;
                start_case();
                count = 0;
                while (phase != 3'd4 && count < 200) begin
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
