// ------------------------------------------------------------------------------
// tb_reset.sv    unknown-output check of trim_ctrl around reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    localparam int RESETS     = 200;
    localparam int RUN_LIMIT  = 700;    // a full trim takes about 300 cycles
    localparam int HOLD_LIMIT = 6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [2:0]  sel = 3'd0;
    logic        bias_good = 1'b0;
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

    int seed = 4242;
    int unknowns = 0;
    int checks = 0;
    int phases_seen = 0;
    logic checking = 1'b0;

    // ------------------------------------------------------------------------
    // Random stimulus
    // ------------------------------------------------------------------------

    // bias_good mostly high so that most runs get into the searches
    always @(negedge clk) begin
        bias_good <= ($random(seed) & 7) != 0;
        cmp_cal   <= $random(seed);
        cmp_trim  <= $random(seed);
        en        <= $random(seed);
        sel       <= $random(seed);
    end

    // ------------------------------------------------------------------------
    // Unknown check
    // ------------------------------------------------------------------------

    wire [92:0] outputs = {zq, lq, lqf, lqr, scale, tap_en, dac, cal_mode, cal_clk, trim_clk,
                           det_en, done, fault, phase, tap};

    task automatic sample(input string where);
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 5)
                $display("FAIL unknown output %s at %0.1f ns: %b", where, $realtime, outputs);
        end
    endtask

    always @(posedge clk) begin
        #1 if (checking) sample("after a rising edge");
    end

    always @(negedge clk) begin
        if (checking) sample("mid-cycle");
    end

    always @(posedge clk)
        if (checking && !$isunknown(phase))
            phases_seen |= 1 << phase;

    // ------------------------------------------------------------------------
    // Reset points
    // ------------------------------------------------------------------------

    initial begin
        int run_cycles;
        int hold_cycles;

        for (int n = 0; n < RESETS; n++) begin
            // assert at a random point of a random cycle
            run_cycles = (n == 0) ? 0 : ($random(seed) & 32'h7fff_ffff) % RUN_LIMIT;
            repeat (run_cycles) @(posedge clk);
            #(1 + ($random(seed) & 32'h7fff_ffff) % 19);
            rst_n = 1'b0;

            // from the first edge after the fall, through the release
            @(posedge clk);
            checking = 1'b1;
            hold_cycles = 1 + ($random(seed) & 32'h7fff_ffff) % HOLD_LIMIT;
            repeat (hold_cycles) @(posedge clk);
            #(1 + ($random(seed) & 32'h7fff_ffff) % 19);
            rst_n = 1'b1;
        end
        repeat (RUN_LIMIT) @(posedge clk);

        if (checks == 0 || phases_seen != 7'b111_1111) begin
            $display("FAIL reset bench reached too little: checks = %0d, phases seen = %b", checks, phases_seen);
            unknowns++;
        end
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0)
            $fatal(1, "tb_reset failed");
        $finish;
    end

endmodule
