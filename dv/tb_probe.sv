// ------------------------------------------------------------------------------
// tb_probe.sv    code_probe against a comparator of known threshold
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_probe;

    localparam int  MAX_CYCLES = 400;
    localparam int  SETTLE     = 4;
    localparam int  WINDOW     = 5;
    localparam real STROBE_NS  = 2.0;   // falling clk edge to latched cmp_trim

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [2:0] ctrl_phase = 3'd0;
    logic [2:0] ctrl_tap = 3'd7;
    logic [3:0] ctrl_code = 4'd0;
    logic       cmp_trim = 1'b0;

    logic       hold;
    logic [3:0] code;
    logic       strobe;
    logic       det_en;
    logic [3:0] found;
    logic [4:0] threshold;
    logic       done;

    int failures = 0;
    int level = 0;              // comparator reads above at code >= level
    int flip_pattern = 0;       // bit i flips the i-th strobe of each read
    int strobe_count = 0;
    int reads = 0;
    int lost_override = 0;
    int window_breaks = 0;

    always #10 clk = !clk;

    code_probe dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .ctrl_phase (ctrl_phase),
        .ctrl_tap   (ctrl_tap),
        .ctrl_code  (ctrl_code),
        .cmp_trim   (cmp_trim),
        .hold       (hold),
        .code       (code),
        .strobe     (strobe),
        .det_en     (det_en),
        .found      (found),
        .threshold  (threshold),
        .done       (done)
    );

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------

    // Fires after each falling clk edge inside a strobe window and holds
    always @(negedge clk) begin
        if (strobe) begin
            cmp_trim <= #(STROBE_NS) ((int'(code) >= level) ? 1'b1 : 1'b0) ^ flip_pattern[strobe_count % WINDOW];
            if (strobe_count % WINDOW == 0)
                reads = reads + 1;
            strobe_count = strobe_count + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Window monitor
    // ------------------------------------------------------------------------

    // Sampled mid-cycle. The hand-over counts as a code change because the
    // controller has just set tap 7's last bit.
    int         window_cycles = 0;
    int         quiet_cycles = 0;
    logic [3:0] last_code = 4'd0;
    logic       last_hold = 1'b0;

    task automatic window_rule(input bit ok, input string what);
        if (!ok) begin
            window_breaks++;
            if (window_breaks <= 5)
                $display("FAIL window at %0.1f ns: %s", $realtime, what);
        end
    endtask

    always @(negedge clk) begin
        if (code != last_code || (hold && !last_hold))
            quiet_cycles = 1;
        else
            quiet_cycles++;
        last_code = code;
        last_hold = hold;

        if (strobe) begin
            window_cycles++;
            window_rule(quiet_cycles >= window_cycles + SETTLE, "strobe window less than four cycles after a code change");
            window_rule(window_cycles <= WINDOW, "strobe window longer than five cycles");
        end else begin
            if (window_cycles != 0)
                window_rule(window_cycles == WINDOW, "strobe window shorter than five cycles");
            window_cycles = 0;
        end
    end

    // Tap 7 stays overridden from the hand-over to the end
    always @(posedge clk)
        if (enable && ctrl_tap == 3'd6 && !hold)
            lost_override <= lost_override + 1;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string name, input string what, input int got, input int expected);
        if (got != expected) begin
            failures++;
            $display("FAIL %s: %s = %0d, expected %0d", name, what, got, expected);
        end
    endtask

    task automatic run_case(input string name, input int start_code, input int start_level,
                            input int pattern, input int expected_threshold, input int expected_reads);
        int cycles;

        rst_n        = 1'b0;
        enable       = 1'b1;
        ctrl_phase   = 3'd4;
        ctrl_tap     = 3'd7;
        ctrl_code    = 4'(start_code);
        level        = start_level;
        flip_pattern = pattern;
        strobe_count  = 0;
        reads         = 0;
        lost_override = 0;
        window_breaks = 0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        check(name, "hold before hand-over", int'(hold), 0);

        // controller moves on to tap 6
        #3 ctrl_tap = 3'd6;
        #1 check(name, "hold at hand-over", int'(hold), 1);
        check(name, "code at hand-over", int'(code), start_code);

        cycles = 0;
        while (!done && cycles < MAX_CYCLES) begin
            @(posedge clk);
            cycles++;
            if (!done && !det_en) begin
                failures++;
                $display("FAIL %s: det_en low while stepping", name);
            end
        end

        check(name, "probe_done", int'(done), 1);
        // one edge to start the probe, one more before the loop sees done
        check(name, "cycles", cycles, 2 + (SETTLE + WINDOW) * expected_reads);
        check(name, "found", int'(found), start_code);
        check(name, "threshold", int'(threshold), expected_threshold);
        check(name, "reads", reads, expected_reads);
        check(name, "strobes", strobe_count, WINDOW * expected_reads);
        check(name, "window rule breaks", window_breaks, 0);
        check(name, "hold after done", int'(hold), 1);
        check(name, "override lost", lost_override, 0);
        repeat (2) @(posedge clk);
        check(name, "code after done", int'(code), start_code);
        check(name, "det_en after done", int'(det_en), 0);
        check(name, "strobe after done", int'(strobe), 0);
    endtask

    initial begin
        // found code one below the threshold
        run_case("adjacent",          9, 10, 5'b00000, 10, 2);
        // found code below the threshold, in both orders of the pair (4, 9)
        run_case("below_by_five",     4,  9, 5'b00000,  9, 6);
        run_case("above_by_five",     9,  4, 5'b00000,  4, 7);
        // stepping down from a found code above the threshold
        run_case("step_down",        11,  8, 5'b00000,  8, 5);
        // nothing reads above up to 15
        run_case("beyond_15",        12, 20, 5'b00000, 16, 4);
        run_case("found_15",         15, 16, 5'b00000, 16, 1);
        // everything reads above down to 0
        run_case("all_above",         3,  0, 5'b00000,  0, 4);
        // two flips in every read leave the majority alone
        run_case("two_flips_up",      6,  8, 5'b10010,  8, 3);
        run_case("two_flips_down",    8,  6, 5'b01100,  6, 4);

        // scale search on tap 7, then the tap 7 search, hands over only at tap 6
        rst_n      = 1'b0;
        enable     = 1'b1;
        ctrl_phase = 3'd3;
        ctrl_tap   = 3'd7;
        ctrl_code  = 4'd8;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #3 ctrl_phase = 3'd6;
        repeat (40) @(posedge clk);
        check("scale_phase", "hold in the scale search", int'(hold), 0);
        #3 ctrl_tap = 3'd6;
        repeat (20) @(posedge clk);
        check("scale_phase", "hold with tap 6 outside the tap searches", int'(hold), 0);
        #3;
        ctrl_tap   = 3'd7;
        ctrl_phase = 3'd4;
        repeat (30) @(posedge clk);
        check("scale_phase", "hold in the tap 7 search", int'(hold), 0);
        check("scale_phase", "probe_done", int'(done), 0);
        #3 ctrl_tap = 3'd6;
        #1 check("scale_phase", "hold at hand-over", int'(hold), 1);

        // disabled probe keeps out of the way
        rst_n      = 1'b0;
        enable     = 1'b0;
        ctrl_tap   = 3'd7;
        ctrl_code  = 4'd5;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #3 ctrl_tap = 3'd6;
        repeat (60) @(posedge clk);
        check("disabled", "hold", int'(hold), 0);
        check("disabled", "probe_done", int'(done), 0);
        check("disabled", "code", int'(code), 5);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "tb_probe failed");
        $finish;
    end

endmodule
