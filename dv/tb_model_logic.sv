// ------------------------------------------------------------------------------
// tb_model_logic.sv    self-checking trim of trim_ctrl on the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model_logic;

    localparam int  TAPS          = 8;
    localparam int  MAX_CYCLES    = 3000;
    localparam int  RESET_CODE    = 8;
    localparam int  LOWEST_CODE   = 2;
    localparam int  HIGHEST_CODE  = 13;
    localparam int  TRIM_STROBES  = (1 + 8) * 4 * 5;   // scale search, then eight taps
    localparam real TONE_MV       = 170.0;             // bench tone, peak EMF at 4 GHz
    localparam real MAX_SPREAD_DB = 0.5;
    localparam real RAISED_GAIN   = 4.0;               // detector gain of the fault cases
    localparam real LOWERED_GAIN  = 0.25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [2:0]  sel = 3'd0;
    logic        bgood;
    logic        cmp_cal;
    logic        cmp_trim;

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

    real tone_mv = TONE_MV;

    // 50 MHz
    always #10 clk = !clk;

    trim_ctrl controller (
        .clk, .rst_n, .en, .sel, .bias_good(bgood), .cmp_cal, .cmp_trim,
        .zq, .lq, .lqf, .lqr, .scale, .tap_en, .dac, .cal_mode, .cal_clk, .trim_clk, .det_en,
        .done, .fault, .phase, .tap
    );

    tap_model core (
        .clk, .zq, .lq, .lqf, .lqr, .scale, .tap_en, .dac, .cal_mode, .cal_clk, .trim_clk, .det_en,
        .tone_mv, .bgood, .cmp_cal, .cmp_trim
    );

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    int  failures = 0;
    real detector_out [16];

    task automatic check(input string name, input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    function automatic int code_of(input logic [31:0] codes, input int k);
        return int'(codes[4 * k +: 4]);
    endfunction

    function automatic real spread_at(input logic [31:0] codes);
        real high, low, gain;
        high = core.gain_db(0, code_of(codes, 0));
        low  = high;
        for (int k = 1; k < TAPS; k++) begin
            gain = core.gain_db(k, code_of(codes, k));
            if (gain > high) high = gain;
            if (gain < low)  low = gain;
        end
        return high - low;
    endfunction

    // The detector's conversion scales by factor while the reference stays,
    // as when the detector drifts against the bench reference.
    task automatic set_detector_gain(input real factor);
        for (int i = 0; i < core.det_points; i++)
            core.det_out_mv[i] = detector_out[i] * factor;
    endtask

    // Reset is released off the clock edge, as from the board
    task automatic run_trim(input string name, output int strobes);
        int cycles;
        int first;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;

        first  = core.strobes;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        repeat (2) @(posedge clk);
        strobes = core.strobes - first;

        $display("%s: done %0d fault %0d scale %0d codes %0d %0d %0d %0d %0d %0d %0d %0d after %0d cycles",
                 name, done, fault, scale, code_of(dac, 0), code_of(dac, 1), code_of(dac, 2),
                 code_of(dac, 3), code_of(dac, 4), code_of(dac, 5), code_of(dac, 6), code_of(dac, 7),
                 cycles);
    endtask

    function automatic bit search_at_end();
        bit found;
        found = (scale == 4'd0 || scale == 4'd15);
        for (int k = 0; k < TAPS; k++)
            if (code_of(dac, k) == 0 || code_of(dac, k) == 15)
                found = 1'b1;
        return found;
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int  strobes;
        real spread_db;

        wait (core.loaded);
        for (int i = 0; i < core.det_points; i++)
            detector_out[i] = core.det_out_mv[i];
        $display("reference: %s", core.reference_run);

        // nominal trim
        run_trim("nominal", strobes);
        check("nominal", done === 1'b1, "done is not high");
        check("nominal", fault === 1'b0, "fault is high");
        check("nominal", strobes == TRIM_STROBES,
              $sformatf("%0d strobes, expected %0d", strobes, TRIM_STROBES));
        check("nominal", core.unmodelled_strobes == 0,
              $sformatf("%0d strobes outside a single-tap state", core.unmodelled_strobes));
        for (int k = 0; k < TAPS; k++)
            check("nominal", code_of(dac, k) >= LOWEST_CODE && code_of(dac, k) <= HIGHEST_CODE,
                  $sformatf("tap %0d at code %0d, outside %0d to %0d", k, code_of(dac, k),
                            LOWEST_CODE, HIGHEST_CODE));
        spread_db = spread_at(dac);
        check("nominal", spread_db <= MAX_SPREAD_DB,
              $sformatf("trimmed spread %.3f dB, at most %.1f dB", spread_db, MAX_SPREAD_DB));
        $display("nominal: reference %.3f mV at scale %0d, trimmed spread %.4f dB, untrimmed %.4f dB",
                 core.scaled_ref_mv(int'(scale)), scale, spread_db, spread_at({TAPS{4'(RESET_CODE)}}));

        // detector far above and far below its conversion
        set_detector_gain(RAISED_GAIN);
        run_trim("raised", strobes);
        check("raised", done === 1'b1, "done is not high");
        check("raised", fault === 1'b1, "fault is not high");
        check("raised", search_at_end(), "no search ended at an end code");

        set_detector_gain(LOWERED_GAIN);
        run_trim("lowered", strobes);
        check("lowered", done === 1'b1, "done is not high");
        check("lowered", fault === 1'b1, "fault is not high");
        check("lowered", search_at_end(), "no search ended at an end code");

        set_detector_gain(1.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
