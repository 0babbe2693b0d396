// ------------------------------------------------------------------------------
// tap_model.sv    real-number model of the analog core for the trim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tap_model #(
    parameter real BIAS_GOOD_NS    = 300.0,  // well inside the controller's 64-cycle wait
    parameter real STROBE_DELAY_NS = 2.5,    // falling clk edge to trim strobe, slowest corner
    parameter real CMP_DELAY_NS    = 1.0     // strobe to latched output, slowest corner
) (
    input  logic        clk,
    input  logic [4:0]  zq,
    input  logic [4:0]  lq,
    input  logic [4:0]  lqf,
    input  logic [4:0]  lqr,
    input  logic [3:0]  scale,
    input  logic [7:0]  tap_en,
    input  logic [31:0] dac,
    input  logic        cal_mode,
    input  logic        cal_clk,
    input  logic        trim_clk,
    input  logic        det_en,
    input  real         tone_mv,   // bench tone at 4 GHz, peak EMF
    output logic        bgood,
    output logic        cmp_cal,
    output logic        cmp_trim
);

    localparam int TAPS       = 8;
    localparam int CODES      = 16;
    localparam int MAX_POINTS = 16;
    localparam int FORMAT     = 5;

    // The calibration searches are not modelled. The comparator answers so that
    // each search ends at the code given in the parameter file.

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------

    real gain_table  [TAPS][CODES];   // transducer gain at 4 GHz, dB
    real delay_table [TAPS][CODES];   // tap's own group delay, ps
    real common_ps;                   // balun and output stage, ps
    real line_ps     [TAPS];          // both lines to tap k and back, with echoes, ps
    real det_vod_mv  [MAX_POINTS];    // differential output, peak
    real det_out_mv  [MAX_POINTS];    // det - detref at the strobe
    int  det_points;
    int  cal_zq;                      // codes at which the calibration searches end
    int  cal_lq;
    real noise_uv;                    // detector and comparator noise, rms at det - detref
    real offset_mv;                   // detector and comparator offset, referred to det - detref
    real shift_mv    [CODES];         // reference shift of detref - det per scale code
    string reference_run;             // the run that measured shift_mv

    bit  loaded = 1'b0;
    int  noise_seed;
    int  strobes = 0;
    int  unmodelled_strobes = 0;

    // ------------------------------------------------------------------------
    // Transfer functions
    // ------------------------------------------------------------------------

    function automatic real gain_db(input int k, input int code);
        return gain_table[k][code];
    endfunction

    function automatic real delay_ps(input int k, input int code);
        return common_ps + line_ps[k] + delay_table[k][code];
    endfunction

    // gain is 20 log|Vod/EMF| + 3, from a matched source into 100 ohm
    function automatic real output_mv(input real emf_mv, input real gain);
        return emf_mv * $pow(10.0, (gain - 3.0) / 20.0);
    endfunction

    // The datasheet's reference as the comparator sees it at a scale code,
    // from the reference deck of the circuit
    function automatic real scaled_ref_mv(input int code);
        return shift_mv[code];
    endfunction

    // Piecewise linear between the points; the end segments are extended.
    // The curve is taken from its no-tone point, because the detector's own
    // offset in a mismatch sample comes with offset_mv.
    function automatic real detector_mv(input real vod_mv);
        int i;
        i = 0;
        while (i < det_points - 2 && vod_mv > det_vod_mv[i + 1])
            i++;
        return det_out_mv[i] - det_out_mv[0] + (vod_mv - det_vod_mv[i]) * (det_out_mv[i + 1] - det_out_mv[i])
                                              / (det_vod_mv[i + 1] - det_vod_mv[i]);
    endfunction

    // Output amplitude at which the detector gives the level; the inverse of
    // detector_mv, with the same extended end segments
    function automatic real detector_vod_mv(input real level_mv);
        int i;
        real base;
        base = level_mv + det_out_mv[0];
        i = 0;
        while (i < det_points - 2 && base > det_out_mv[i + 1])
            i++;
        return det_vod_mv[i] + (base - det_out_mv[i]) * (det_vod_mv[i + 1] - det_vod_mv[i])
                                                    / (det_out_mv[i + 1] - det_out_mv[i]);
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    task automatic expect_word(input int fd, input string word);
        string found;
        if ($fscanf(fd, "%s", found) != 1 || found != word)
            $fatal(1, "tap_model: parameter file has '%s' where '%s' belongs", found, word);
    endtask

    task automatic read_real(input int fd, input string what, output real value);
        if ($fscanf(fd, "%f", value) != 1)
            $fatal(1, "tap_model: parameter file has no number for %s", what);
    endtask

    task automatic read_int(input int fd, input string what, output int value);
        if ($fscanf(fd, "%d", value) != 1)
            $fatal(1, "tap_model: parameter file has no integer for %s", what);
    endtask

    function automatic string trimmed(input string text);
        int first;
        int last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == "\n" || text[last] == "\r" || text[last] == " "
                                 || text[last] == "\t"))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // Icarus crashes on an indexed array element as a task output, so every
    // value goes through a local first.
    task automatic read_params(input string path);
        int    fd;
        int    number;
        real   value;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tap_model: cannot open %s", path);

        expect_word(fd, "tap_model_params");
        read_int(fd, "format", number);
        if (number != FORMAT)
            $fatal(1, "tap_model: parameter format %0d, expected %0d", number, FORMAT);

        expect_word(fd, "calibration");
        read_int(fd, "zq code", number);
        cal_zq = number;
        read_int(fd, "lq code", number);
        cal_lq = number;

        expect_word(fd, "noise_estimate_uv");
        read_real(fd, "noise_estimate_uv", noise_uv);
        expect_word(fd, "offset_mv");
        read_real(fd, "offset_mv", offset_mv);
        expect_word(fd, "common_ps");
        read_real(fd, "common_ps", common_ps);
        expect_word(fd, "line_delay");
        for (int k = 0; k < TAPS; k++) begin
            read_real(fd, "line_delay", value);
            line_ps[k] = value;
        end

        for (int k = 0; k < TAPS; k++) begin
            expect_word(fd, "gain");
            read_int(fd, "gain tap", number);
            if (number != k)
                $fatal(1, "tap_model: gain row for tap %0d where tap %0d belongs", number, k);
            for (int code = 0; code < CODES; code++) begin
                read_real(fd, "gain", value);
                gain_table[k][code] = value;
            end
        end

        for (int k = 0; k < TAPS; k++) begin
            expect_word(fd, "tap_delay");
            read_int(fd, "tap_delay tap", number);
            if (number != k)
                $fatal(1, "tap_model: tap_delay row for tap %0d where tap %0d belongs", number, k);
            for (int code = 0; code < CODES; code++) begin
                read_real(fd, "tap_delay", value);
                delay_table[k][code] = value;
            end
        end

        expect_word(fd, "detector");
        read_int(fd, "detector points", det_points);
        if (det_points < 2 || det_points > MAX_POINTS)
            $fatal(1, "tap_model: %0d detector points, 2 to %0d allowed", det_points, MAX_POINTS);
        for (int i = 0; i < det_points; i++) begin
            read_real(fd, "detector amplitude", value);
            det_vod_mv[i] = value;
            read_real(fd, "detector output", value);
            det_out_mv[i] = value;
            if (i > 0 && (det_vod_mv[i] <= det_vod_mv[i - 1] || det_out_mv[i] <= det_out_mv[i - 1]))
                $fatal(1, "tap_model: detector point %0d does not rise", i);
        end
        if (det_vod_mv[0] != 0.0)
            $fatal(1, "tap_model: the first detector point is at %f mV, not the no-tone point", det_vod_mv[0]);

        expect_word(fd, "reference");
        if ($fgets(line, fd) == 0)
            line = "";
        reference_run = trimmed(line);
        if (reference_run.len() == 0)
            $fatal(1, "tap_model: the reference table names no run");
        expect_word(fd, "shift_mv");
        for (int code = 0; code < CODES; code++) begin
            read_real(fd, "shift_mv", value);
            shift_mv[code] = value;
            if (code == 0 && value <= 0.0)
                $fatal(1, "tap_model: reference shift %f mV at scale code 0, not above zero", value);
            if (code > 0 && value <= shift_mv[code - 1])
                $fatal(1, "tap_model: reference shift does not rise at scale code %0d", code);
        end

        expect_word(fd, "end");
        $fclose(fd);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "tap_model: give the parameter file as +model_params=PATH");
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            $fatal(1, "tap_model: give the noise seed as +noise_seed=N");
        read_params(path);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Bias-good
    // ------------------------------------------------------------------------

    initial begin
        bgood = 1'b0;
        #(BIAS_GOOD_NS) bgood = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Calibration comparator
    // ------------------------------------------------------------------------

    // 1 while the code under test is at or below the given code
    initial cmp_cal = 1'b0;

    always @(posedge cal_clk)
        cmp_cal <= #(CMP_DELAY_NS) (int'(cal_mode ? lq : zq) <= (cal_mode ? cal_lq : cal_zq));

    // ------------------------------------------------------------------------
    // Detector and trim comparator
    // ------------------------------------------------------------------------

    // The detector output is its settled value. The controller waits four
    // cycles after a DAC code change, and eight after a scale or tap change,
    // before its strobe window opens, which lets the transistor detector
    // settle (see the trim decisions bench).
    function automatic int enabled_tap();
        int on_tap;
        on_tap = -1;
        for (int k = 0; k < TAPS; k++)
            if (tap_en == 8'd1 << k)
                on_tap = k;
        return on_tap;
    endfunction

    initial cmp_trim = 1'b0;

    // one strobe after each falling clk edge inside a trim_clk window
    always @(negedge clk) begin
        int  k;
        real level;
        real noise_mv;

        if (trim_clk) begin
            strobes++;
            level = 0.0;
            if (det_en) begin
                k = enabled_tap();
                // tap states other than one tap on have no gain in the table
                if (k < 0)
                    unmodelled_strobes++;
                else
                    level = detector_mv(output_mv(tone_mv, gain_db(k, int'(dac[4 * k +: 4]))));
            end
            noise_mv = noise_uv * 1.0e-3 * real'($dist_normal(noise_seed, 0, 1_000_000)) / 1.0e6;
            cmp_trim <= #(STROBE_DELAY_NS + CMP_DELAY_NS)
                (level + offset_mv - scaled_ref_mv(int'(scale)) + noise_mv > 0.0);
        end
    end

endmodule
