// ------------------------------------------------------------------------------
// code_probe.sv    tap 7 threshold probe for the trim bench
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module code_probe (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] ctrl_phase,
    input  logic [2:0] ctrl_tap,
    input  logic [3:0] ctrl_code,
    input  logic       cmp_trim,
    output logic       hold,
    output logic [3:0] code,
    output logic       strobe,
    output logic       det_en,
    output logic [3:0] found,
    output logic [4:0] threshold,
    output logic       done
);

    localparam logic [2:0] PH_TRIM     = 3'd4;
    localparam logic [3:0] READ_SETTLE = 4'd4;   // quiet cycles after a code change, as the controller's
    localparam logic [3:0] READ_WINDOW = 4'd5;   // strobe cycles, one strobe each
    localparam logic [3:0] READ_LAST   = READ_SETTLE + READ_WINDOW - 4'd1;

    typedef enum logic [1:0] {
        IDLE,
        READ,
        FINISHED
    } state_t;

    state_t     state;
    logic [1:0] rst_sync;
    logic       rst_probe_n;
    logic [3:0] held_code;
    logic [3:0] step;
    logic [2:0] ones;
    logic [2:0] ones_next;
    logic       first_read;
    logic       rising;
    logic       above;
    logic       going_up;
    logic       start;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_probe_n = rst_sync[1];

    // ------------------------------------------------------------------------
    // Hand-over from the controller
    // ------------------------------------------------------------------------

    // The controller has just moved from tap 7 to tap 6. hold also selects the
    // override, which starts in that same cycle, so tap 7 never drops out
    // before the clock gate closes. The scale search runs on tap 7 in its own
    // phase, so it cannot start the probe.
    assign start  = enable && state == IDLE && ctrl_phase == PH_TRIM && ctrl_tap == 3'd6;
    assign hold   = enable && (state != IDLE || start);
    assign code   = (state == IDLE) ? ctrl_code : held_code;
    assign det_en = (state != FINISHED);

    // ------------------------------------------------------------------------
    // Code stepping
    // ------------------------------------------------------------------------

    assign ones_next = ones + 3'(cmp_trim);
    assign above     = (ones_next >= 3'd3);
    assign going_up  = first_read ? !above : rising;

    always_ff @(posedge clk or negedge rst_probe_n) begin
        if (!rst_probe_n) begin
            state      <= IDLE;
            held_code  <= 4'd0;
            found      <= 4'd0;
            threshold  <= 5'd0;
            step       <= 4'd0;
            ones       <= 3'd0;
            first_read <= 1'b1;
            rising     <= 1'b1;
            strobe     <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)

                IDLE: begin
                    if (start) begin
                        found      <= ctrl_code;
                        held_code  <= ctrl_code;
                        step       <= 4'd0;
                        ones       <= 3'd0;
                        first_read <= 1'b1;
                        state      <= READ;
                    end
                end

                // each strobe is counted at the rising edge that ends its cycle
                READ: begin
                    step <= step + 4'd1;
                    if (step == READ_SETTLE - 4'd1)
                        strobe <= 1'b1;
                    if (step >= READ_SETTLE && step < READ_LAST)
                        ones <= ones_next;

                    if (step == READ_LAST) begin
                        strobe     <= 1'b0;
                        ones       <= 3'd0;
                        step       <= 4'd0;
                        first_read <= 1'b0;
                        rising     <= going_up;
                        if (going_up) begin
                            if (above) begin
                                threshold <= {1'b0, held_code};
                                held_code <= found;
                                done      <= 1'b1;
                                state     <= FINISHED;
                            end else if (held_code == 4'd15) begin
                                threshold <= 5'd16;
                                held_code <= found;
                                done      <= 1'b1;
                                state     <= FINISHED;
                            end else begin
                                held_code <= held_code + 4'd1;
                            end
                        end else begin
                            if (!above) begin
                                threshold <= {1'b0, held_code} + 5'd1;
                                held_code <= found;
                                done      <= 1'b1;
                                state     <= FINISHED;
                            end else if (held_code == 4'd0) begin
                                threshold <= 5'd0;
                                held_code <= found;
                                done      <= 1'b1;
                                state     <= FINISHED;
                            end else begin
                                held_code <= held_code - 4'd1;
                            end
                        end
                    end
                end

                // tap 7 stays on at the found code
                FINISHED: ;

                default: state <= IDLE;

            endcase
        end
    end

endmodule
