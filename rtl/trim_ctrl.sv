// ------------------------------------------------------------------------------
// trim_ctrl.sv    start-up calibration and tap trim controller
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_ctrl #(
    parameter int SHARE_FWD = 684,   // forward line node capacitance that moves with the MIM, per mille
    parameter int SHARE_RET = 640    // return line node capacitance that moves with the MIM, per mille
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [2:0]  sel,
    input  logic        bias_good,
    input  logic        cmp_cal,
    input  logic        cmp_trim,
    output logic [4:0]  zq,
    output logic [4:0]  lq,
    output logic [4:0]  lqf,
    output logic [4:0]  lqr,
    output logic [3:0]  scale,
    output logic [7:0]  tap_en,
    output logic [31:0] dac,
    output logic        cal_mode,
    output logic        cal_clk,
    output logic        trim_clk,
    output logic        det_en,
    output logic        done,
    output logic        fault,
    output logic [2:0]  phase,
    output logic [2:0]  tap
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [2:0] PH_RESET = 3'd0;
    localparam logic [2:0] PH_BIAS  = 3'd1;
    localparam logic [2:0] PH_ZQ    = 3'd2;
    localparam logic [2:0] PH_LQ    = 3'd3;
    localparam logic [2:0] PH_TRIM  = 3'd4;
    localparam logic [2:0] PH_READY = 3'd5;
    localparam logic [2:0] PH_SCALE = 3'd6;

    localparam logic [5:0] BIAS_TIMEOUT = 6'd63;  // last of 64 wait cycles
    localparam logic [3:0] CAL_STROBE   = 4'd3;   // three settle cycles, then cal_clk
    localparam logic [3:0] CAL_LOAD     = 4'd4;   // extra lq cycle that loads the far-end codes
    // det - detref settles after a code change with a time constant of up to
    // about 45 ns (slow_hot). The third strobe decides a majority whose
    // strobes approach the settled level from one side, so it must come late
    // enough for the largest step before it to have decayed to the
    // comparator's noise, about 0.2 mV. A step of the reference scale or a
    // change of tap moves the detector by up to about 25 mV, a step of a tap's
    // DAC by up to about 4 mV.
    localparam logic [3:0] TRIM_SETTLE  = 4'd4;   // quiet cycles after a DAC code change: 3rd strobe at 120 ns
    localparam logic [3:0] LONG_SETTLE  = 4'd8;   // after a scale or tap change or the tone start: at 200 ns
    localparam logic [3:0] TRIM_WINDOW  = 4'd5;   // trim_clk cycles, one strobe each
    localparam logic [4:0] CODE_MID     = 5'd16;
    localparam logic [3:0] DAC_MID      = 4'd8;
    localparam logic [3:0] SCALE_MID    = 4'd8;

    // The scale search keeps a bit while tap 7 reads above, so it stops up to
    // one scale step (about 4 DAC codes) below tap 7's level. Holding tap 7
    // half a step high during the search centres its trimmed code on 8.
    // Where one scale step is more than tap 7's DAC moves from code 10 down
    // to code 1 (slow_hot, near scale 1), tap 7's search can run out at code
    // 0; where the reference lands near tap 7's level at code 10 and the taps
    // spread more than their DACs hold (fast_cold), a weak tap runs out at
    // code 15. Once in a trim, and only while fault is low, a tap search that
    // ends at an end code moves the scale one code towards that tap, and every
    // tap is searched again from tap 7. A second end code raises fault. The
    // scale search itself may end at code 0 or 15, because tap 7's level can
    // lie within its DAC's reach beyond either end (ss with low resistors at
    // 1.7 V and -20 C sits below code 0); where it lies further, tap 7's
    // search runs out and faults with the scale at that end.
    localparam logic [3:0] SCALE_TAP_CODE = 4'd10;

    // ------------------------------------------------------------------------
    // Far-end code table
    // ------------------------------------------------------------------------

    // zq leaves the poly factor p = (750 + 18*zq)/1000 and lq the MIM factor
    // kappa = 67/(85 - lq). The line impedance moves as 1/sqrt(1 + s*(kappa - 1))
    // and the far-end array's conductance is (750 + 18*n)/1000 of nominal over
    // p, so the code is the nearest n to p*sqrt(1 + s*(kappa - 1)). It is found
    // by counting the half-code boundaries (741 + 18*k)/1000 that lie at or
    // below it. Squaring and clearing the denominators keeps the test exact.
    function automatic logic [4:0] far_code(input int zq_code, input int lq_code, input int share);
        logic signed [63:0] poly, bound, limit;
        logic [4:0]         code;
        poly  = 64'(750 + 18 * zq_code);
        limit = poly * poly * (64'sd1000 * 64'(85 - lq_code) + 64'(share) * 64'(lq_code - 18));
        code  = 5'd0;
        for (int k = 1; k < 32; k++) begin
            bound = 64'(741 + 18 * k);
            if (bound * bound * 64'sd1000 * 64'(85 - lq_code) <= limit)
                code = 5'(k);
        end
        return code;
    endfunction

    // Each entry is a constant, so synthesis sees two 1024-word ROMs
    logic [4:0] far_fwd [1024];
    logic [4:0] far_ret [1024];

    for (genvar i = 0; i < 1024; i++) begin : g_far
        localparam logic [4:0] FWD = far_code(i / 32, i % 32, SHARE_FWD);
        localparam logic [4:0] RET = far_code(i / 32, i % 32, SHARE_RET);
        assign far_fwd[i] = FWD;
        assign far_ret[i] = RET;
    end

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] rst_sync;
    logic       rst_core_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_core_n = rst_sync[1];

    // Each sel bit is synchronised on its own, so a change of sel can show a
    // mixed code for one cycle. sel is meant to be set while en is low.
    logic [1:0] bias_sync;
    logic [1:0] en_sync;
    logic [2:0] sel_meta;
    logic [2:0] sel_sync;

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            bias_sync <= 2'b00;
            en_sync   <= 2'b00;
            sel_meta  <= 3'd0;
            sel_sync  <= 3'd0;
        end else begin
            bias_sync <= {bias_sync[0], bias_good};
            en_sync   <= {en_sync[0], en};
            sel_meta  <= sel;
            sel_sync  <= sel_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Search datapath
    // ------------------------------------------------------------------------

    logic [2:0] bit_index;
    logic [3:0] step;
    logic [2:0] ones;
    logic [5:0] timer;

    logic [4:0] cal_code;
    logic [4:0] cal_result;
    logic [3:0] tap_code;
    logic [3:0] tap_result;
    logic [3:0] scale_result;
    logic [2:0] strobe_ones;
    logic       keep_tap_bit;
    logic       keep_scale_bit;
    logic [3:0] settle;
    logic [3:0] window_last;
    logic       long_wait;
    logic       retried;

    // Each comparator fires 1 to 2.5 ns after a falling clk edge inside its
    // strobe window and its latch holds the result, so cmp_cal and cmp_trim
    // are steady at the next rising edge and need no synchroniser.
    assign cal_code = (phase == PH_LQ) ? lq : zq;

    assign cal_result = (cal_code & ~(5'd1 << bit_index)) | (5'(cmp_cal) << bit_index);

    // A DAC bit is kept while at most two of its five strobes read above
    assign tap_code     = dac[4 * tap +: 4];
    assign strobe_ones  = ones + 3'(cmp_trim);
    assign keep_tap_bit = (strobe_ones <= 3'd2);

    assign tap_result = (tap_code & ~(4'd1 << bit_index[1:0])) | (4'(keep_tap_bit) << bit_index[1:0]);

    // A reading above asks for a larger reference, so a scale bit is kept
    // while at least three of its five strobes read above.
    assign keep_scale_bit = (strobe_ones >= 3'd3);

    assign scale_result = (scale & ~(4'd1 << bit_index[1:0])) | (4'(keep_scale_bit) << bit_index[1:0]);

    // Strobe window position within a bit. Every scale bit follows a scale
    // change, and the first bit of each tap search follows the change of tap
    // (or, for tap 7, the final scale code), so those wait long.
    assign long_wait   = (phase == PH_SCALE) || (bit_index == 3'd3);
    assign settle      = long_wait ? LONG_SETTLE : TRIM_SETTLE;
    assign window_last = settle + TRIM_WINDOW - 4'd1;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // en and sel are ignored until done, so the trim runs even with en held low
    // from power-up. After done, tap_en follows the synchronised en and sel.
    // Codes leave reset at mid-scale, which keeps the zq-coded bias resistor
    // nominal while the bias starts.
    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            phase     <= PH_RESET;
            tap       <= 3'd7;
            bit_index <= 3'd0;
            step      <= 4'd0;
            ones      <= 3'd0;
            timer     <= 6'd0;
            zq        <= CODE_MID;
            lq        <= CODE_MID;
            lqf       <= CODE_MID;
            lqr       <= CODE_MID;
            scale     <= SCALE_MID;
            dac       <= {8{DAC_MID}};
            retried   <= 1'b0;
            tap_en    <= 8'd0;
            cal_mode  <= 1'b0;
            cal_clk   <= 1'b0;
            trim_clk  <= 1'b0;
            det_en    <= 1'b0;
            done      <= 1'b0;
            fault     <= 1'b0;
        end else begin
            case (phase)

                // The detector starts with the bias wait, because turning on
                // its preamp draws on nb and upsets every current for about
                // 300 ns. bias-good then comes once that has settled.
                PH_RESET: begin
                    phase  <= PH_BIAS;
                    timer  <= 6'd0;
                    det_en <= 1'b1;
                end

                // bias-good wait
                PH_BIAS: begin
                    if (bias_sync[1]) begin
                        phase     <= PH_ZQ;
                        zq        <= 5'b10000;
                        bit_index <= 3'd4;
                        step      <= 4'd0;
                    end else if (timer == BIAS_TIMEOUT) begin
                        zq    <= CODE_MID;
                        lq    <= CODE_MID;
                        lqf   <= CODE_MID;
                        lqr   <= CODE_MID;
                        scale  <= SCALE_MID;
                        dac    <= {8{DAC_MID}};
                        det_en <= 1'b0;
                        fault  <= 1'b1;
                        done   <= 1'b1;
                        phase  <= PH_READY;
                    end else begin
                        timer <= timer + 6'd1;
                    end
                end

                // zq and lq searches
                PH_ZQ, PH_LQ: begin
                    step <= step + 4'd1;
                    if (step == CAL_STROBE - 4'd1)
                        cal_clk <= 1'b1;

                    if (step == CAL_STROBE) begin
                        cal_clk <= 1'b0;
                        if (bit_index != 3'd0) begin
                            if (phase == PH_ZQ)
                                zq <= cal_result | (5'd1 << (bit_index - 3'd1));
                            else
                                lq <= cal_result | (5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            step      <= 4'd0;
                        end else begin
                            if (cal_result == 5'd0 || cal_result == 5'd31)
                                fault <= 1'b1;
                            if (phase == PH_ZQ) begin
                                zq        <= cal_result;
                                lq        <= 5'b10000;
                                cal_mode  <= 1'b1;
                                phase     <= PH_LQ;
                                bit_index <= 3'd4;
                                step      <= 4'd0;
                            end else begin
                                lq <= cal_result;
                            end
                        end
                    end

                    if (phase == PH_LQ && step == CAL_LOAD) begin
                        lqf        <= far_fwd[{zq, lq}];
                        lqr        <= far_ret[{zq, lq}];
                        cal_mode   <= 1'b0;
                        phase      <= PH_SCALE;
                        tap        <= 3'd7;
                        tap_en     <= 8'b1000_0000;
                        dac[31:28] <= SCALE_TAP_CODE;
                        scale      <= 4'b1000;
                        bit_index  <= 3'd3;
                        step       <= 4'd0;
                        ones       <= 3'd0;
                    end
                end

                // scale search, then tap searches from tap 7
                PH_SCALE, PH_TRIM: begin
                    step <= step + 4'd1;

                    // each strobe is counted at the rising edge that ends its cycle
                    if (step == settle - 4'd1)
                        trim_clk <= 1'b1;
                    if (step >= settle && step < window_last)
                        ones <= strobe_ones;

                    if (step == window_last) begin
                        trim_clk <= 1'b0;
                        ones     <= 3'd0;
                        step     <= 4'd0;

                        if (phase == PH_SCALE) begin
                            if (bit_index != 3'd0) begin
                                scale     <= scale_result | (4'd1 << (bit_index[1:0] - 2'd1));
                                bit_index <= bit_index - 3'd1;
                            end else begin
                                scale      <= scale_result;
                                phase      <= PH_TRIM;
                                dac[31:28] <= DAC_MID;
                                bit_index  <= 3'd3;
                            end
                        end else if (bit_index != 3'd0) begin
                            dac[4 * tap +: 4] <= tap_result | (4'd1 << (bit_index[1:0] - 2'd1));
                            bit_index <= bit_index - 3'd1;
                        end else if (!retried && !fault && ((tap_result == 4'd0 && scale != 4'd15)
                                                            || (tap_result == 4'd15 && scale != 4'd0))) begin
                            // the tap ran out of its DAC: one scale code towards
                            // it, and every tap searched again from tap 7
                            scale             <= (tap_result == 4'd0) ? scale + 4'd1 : scale - 4'd1;
                            retried           <= 1'b1;
                            dac[4 * tap +: 4] <= DAC_MID;
                            dac[31:28]        <= DAC_MID;
                            tap               <= 3'd7;
                            tap_en            <= 8'b1000_0000;
                            bit_index         <= 3'd3;
                        end else begin
                            dac[4 * tap +: 4] <= tap_result;
                            if (tap_result == 4'd0 || tap_result == 4'd15)
                                fault <= 1'b1;
                            if (tap != 3'd0) begin
                                tap                     <= tap - 3'd1;
                                tap_en                  <= 8'd1 << (tap - 3'd1);
                                dac[4 * (tap - 1) +: 4] <= 4'b1000;
                                bit_index               <= 3'd3;
                            end else begin
                                tap_en <= 8'd0;
                                det_en <= 1'b0;
                                done   <= 1'b1;
                                phase  <= PH_READY;
                            end
                        end
                    end
                end

                // ready
                PH_READY: begin
                    cal_clk  <= 1'b0;
                    trim_clk <= 1'b0;
                    det_en   <= 1'b0;
                    done     <= 1'b1;
                    tap_en   <= en_sync[1] ? (8'd1 << sel_sync) : 8'd0;
                end

                default: begin
                    phase <= PH_RESET;
                end

            endcase
        end
    end

endmodule
