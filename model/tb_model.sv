// ------------------------------------------------------------------------------
// tb_model.sv    eight-tap trim on the real-number model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model;

    localparam int  TAPS          = 8;
    localparam int  MAX_CYCLES    = 3000;
    localparam int  RESET_CODE    = 8;
    localparam real TONE_MV       = 170.0;   // bench tone, peak EMF at 4 GHz, as in the trim bench
    localparam real FAILED_DB     = 99.0;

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

    // Gain at which the bench tone meets the reference at a scale code. A
    // reference at or below the detector's no-tone level meets no gain, and
    // the bench prints -FAILED_DB.
    function automatic real target_at(input int code);
        real vod_mv;
        vod_mv = core.detector_vod_mv(core.scaled_ref_mv(code) - core.offset_mv);
        if (vod_mv <= 0.0)
            return -FAILED_DB;
        return 20.0 * $log10(vod_mv / TONE_MV) + 3.0;
    endfunction

    // ------------------------------------------------------------------------
    // Trim run
    // ------------------------------------------------------------------------

    initial begin
        int          cycles;
        logic [31:0] trimmed;
        logic [31:0] untrimmed;
        real         spread_db;

        wait (core.loaded);
        #107 rst_n = 1'b1;

        cycles = 0;
        while (!done && cycles < MAX_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        repeat (2) @(posedge clk);

        trimmed   = dac;
        untrimmed = {TAPS{4'(RESET_CODE)}};
        for (int k = 0; k < TAPS; k++)
            $display("tap %0d code %0d gain_db %.4f delay_ps %.4f", k, code_of(trimmed, k),
                     core.gain_db(k, code_of(trimmed, k)), core.delay_ps(k, code_of(trimmed, k)));

        spread_db = spread_at(trimmed);
        if (done !== 1'b1 || fault !== 1'b0)
            spread_db = FAILED_DB;

        $display("reference: %s", core.reference_run);
        $display("target_db = %.4f", target_at(int'(scale)));
        $display("ref_mv = %.4f", core.scaled_ref_mv(int'(scale)));
        $display("zq = %0d", zq);
        $display("lq = %0d", lq);
        $display("lqf = %0d", lqf);
        $display("lqr = %0d", lqr);
        $display("scale = %0d", scale);
        $display("cycles = %0d", cycles);
        $display("strobes = %0d", core.strobes);
        $display("unmodelled_strobes = %0d", core.unmodelled_strobes);
        $display("done = %0d", done === 1'b1);
        $display("fault = %0d", fault !== 1'b0);
        $display("spread_untrimmed_db = %.4f", spread_at(untrimmed));
        $display("spread_db = %.4f", spread_db);
        $finish;
    end

endmodule
