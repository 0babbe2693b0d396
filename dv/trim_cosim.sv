// ------------------------------------------------------------------------------
// trim_cosim.sv    d_cosim wrapper of trim_ctrl and the tap 7 probe
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Icarus shim keeps each port in one 32-bit word, so a port wider than 32
// bits comes out dead. The outputs are therefore split over three vectors. The
// shim takes ports in declaration order and the bits of each port MSB first, so
// the d_cosim pin list starts with din[9], then dout_code[31] ... dout_code[0],
// dout_dac[31] ... dout_dac[0] and dout_stat[21] ... dout_stat[0].
//
// Benches run by signoff build it with dv/build_cosim.sh build/cosim and load it
// with the line below. signoff replaces $ROOT with the project root, and ngspice
// lowers the case of the path, so the root must have no capitals.
//   .model trim_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_cosim.vvp"]
//
// With probe_en high the controller clock stops as soon as tap moves from 7 to
// 6, and the probe drives tap_en, dac[31:28], trim_clk and det_en. After
// probe_done, tap 7 stays on at its found code with det_en and trim_clk low.
// Dropping probe_en hands the outputs back, and the controller trims taps 6 to 0.
//
//   port        bits     signal
//   ----------  -------  ---------------------------------------------------
//   din         0        clk
//               1        rst_n
//               2        en
//               5:3      sel[2:0]
//               6        bias_good
//               7        cmp_cal
//               8        cmp_trim
//               9        probe_en (high: stop after tap 7 and probe it)
//   dout_code   4:0      zq[4:0]
//               9:5      lq[4:0]
//               14:10    lqf[4:0]
//               19:15    lqr[4:0]
//               27:20    tap_en[7:0]
//               28       cal_mode
//               29       cal_clk
//               30       trim_clk
//               31       det_en
//   dout_dac    31:0     dac[31:0], tap k in bits 4k+3..4k
//   dout_stat   0        done
//               1        fault
//               5:2      probe found code F[3:0]
//               10:6     probe threshold T[4:0] (16: nothing reads above)
//               11       probe_done
//               14:12    phase[2:0]
//               17:15    tap[2:0]
//               21:18    scale[3:0]

module trim_cosim (
    input  logic [9:0]  din,
    output logic [31:0] dout_code,
    output logic [31:0] dout_dac,
    output logic [21:0] dout_stat
);

    logic        clk;
    logic        rst_n;
    logic        probe_en;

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

    logic        hold;
    logic [3:0]  probe_code;
    logic        probe_strobe;
    logic        probe_det_en;
    logic [3:0]  probe_found;
    logic [4:0]  probe_threshold;
    logic        probe_done;

    // An adc_bridge with in_low below in_high passes x through each edge, and
    // 0-x-1 counts as two rising edges. Only a clean 1 is taken as high.
    assign clk      = (din[0] === 1'b1);
    assign rst_n    = din[1];
    assign probe_en = din[9];

    // ------------------------------------------------------------------------
    // Controller clock gate
    // ------------------------------------------------------------------------

    // The enable is taken on the falling edge so the gated clock cannot glitch.
    // It starts open because the first rising edge comes before any falling one.
    logic gate_open = 1'b1;
    logic ctrl_clk;

    always @(negedge clk)
        gate_open <= !hold;

    assign ctrl_clk = clk & gate_open;

    // ------------------------------------------------------------------------
    // Controller and probe
    // ------------------------------------------------------------------------

    trim_ctrl ctrl (
        .clk       (ctrl_clk),
        .rst_n     (rst_n),
        .en        (din[2]),
        .sel       (din[5:3]),
        .bias_good (din[6]),
        .cmp_cal   (din[7]),
        .cmp_trim  (din[8]),
        .zq        (zq),
        .lq        (lq),
        .lqf       (lqf),
        .lqr       (lqr),
        .scale     (scale),
        .tap_en    (tap_en),
        .dac       (dac),
        .cal_mode  (cal_mode),
        .cal_clk   (cal_clk),
        .trim_clk  (trim_clk),
        .det_en    (det_en),
        .done      (done),
        .fault     (fault),
        .phase     (phase),
        .tap       (tap)
    );

    code_probe probe (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (probe_en),
        .ctrl_phase (phase),
        .ctrl_tap   (tap),
        .ctrl_code  (dac[31:28]),
        .cmp_trim   (din[8]),
        .hold       (hold),
        .code       (probe_code),
        .strobe     (probe_strobe),
        .det_en     (probe_det_en),
        .found      (probe_found),
        .threshold  (probe_threshold),
        .done       (probe_done)
    );

    // ------------------------------------------------------------------------
    // Output vectors
    // ------------------------------------------------------------------------

    assign dout_code = {
        hold ? probe_det_en : det_en,
        hold ? probe_strobe : trim_clk,
        cal_clk,
        cal_mode,
        hold ? 8'b1000_0000 : tap_en,
        lqr,
        lqf,
        lq,
        zq
    };

    assign dout_dac = hold ? {probe_code, dac[27:0]} : dac;

    assign dout_stat = {
        scale,
        tap,
        phase,
        probe_done,
        probe_threshold,
        probe_found,
        fault,
        done
    };

endmodule
