// baton-tune model testbench

`timescale 1ns/1ps

module tb_model;

    localparam int SETTLE = 10;
    localparam int PERIOD = 63;
    localparam int LAG = 5;
    localparam int LENGTH = SETTLE + PERIOD;
    localparam real TARGET_HZ = 2.11e6;

    // Clock, gated so that the signal-mode measurements own the model
    logic clk = 1'b0;
    bit   running = 0;
    real  half_ns = 46.5;

    always begin
        #(half_ns);
        if (running) clk = ~clk;
    end

    // Controller and bench drivers of the model's inputs
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       chop = 1'b0;
    logic       fine = 1'b0;
    logic       d;
    logic       ctrl_chip, ctrl_busy, ctrl_en, done, oor;
    logic [5:0] ctrl_code;

    bit         bench_owns = 0;
    logic       bench_chip = 1'b0;
    logic       bench_busy = 1'b0;
    logic       bench_en = 1'b0;
    logic [5:0] bench_code = 6'd26;

    baton_ctrl controller (
        .clk(clk), .rst_n(rst_n), .start(start), .chop(chop), .fine(fine), .d(d),
        .chip(ctrl_chip), .busy(ctrl_busy), .cmp_en(ctrl_en), .code(ctrl_code),
        .done(done), .oor(oor)
    );

    baton_channel channel (
        .clk(clk),
        .chip(bench_owns ? bench_chip : ctrl_chip),
        .busy(bench_owns ? bench_busy : ctrl_busy),
        .cmp_en(bench_owns ? bench_en : ctrl_en),
        .code(bench_owns ? bench_code : ctrl_code),
        .d(d)
    );

    // Signal-mode steps: 16 a chip, the input held at its value in the middle
    // of each step. The hold multiplies the response by sinc(f h), which the
    // gain divides out.
    localparam int SIGNAL_STEPS = 16;

    // Signal-mode gain at one frequency, input amplitude 1 per side
    task automatic gain_at(input int at_code, input real freq, output real ratio);
        real h, phase_step, inphase, quadrature;
        int  settle_steps, window_steps;
        h = channel.chip_period / SIGNAL_STEPS;
        channel.prepare(at_code, 0, h);
        channel.clear();
        settle_steps = $rtoi(4e-6 / h);
        window_steps = $rtoi($ceil(3e-6 * freq) / freq / h + 0.5);
        inphase = 0.0;
        quadrature = 0.0;
        phase_step = 2.0 * 3.141592653589793 * freq * h;
        for (int n = 0; n < settle_steps + window_steps; n++) begin
            channel.advance($sin((n + 0.5) * phase_step));
            if (n >= settle_steps) begin
                inphase += channel.state[7] * $sin((n + 1) * phase_step);
                quadrature += channel.state[7] * $cos((n + 1) * phase_step);
            end
        end
        ratio = 2.0 * $sqrt(inphase * inphase + quadrature * quadrature) / window_steps;
        ratio = ratio * (0.5 * phase_step) / $sin(0.5 * phase_step);
    endtask

    // Signal-mode DC gain
    task automatic dc_gain(input int at_code, output real ratio);
        real h;
        h = channel.chip_period / SIGNAL_STEPS;
        channel.prepare(at_code, 0, h);
        channel.clear();
        for (int n = 0; n < $rtoi(6e-6 / h); n++) channel.advance(1.0);
        ratio = (channel.state[7] < 0.0) ? -channel.state[7] : channel.state[7];
    endtask

    // Frequency where the gain is 3 dB below DC, by regula falsi on log f
    function automatic real shortfall_db(input real ratio, input real reference);
        return 20.0 * $log10(ratio / reference) + 10.0 * $log10(2.0);
    endfunction

    task automatic f3db(input int at_code, output real hz);
        real reference, low, high, middle, ratio, low_db, high_db, middle_db;
        int  side;
        dc_gain(at_code, reference);
        low = 0.8e6;
        high = 5.0e6;
        gain_at(at_code, low, ratio);
        low_db = shortfall_db(ratio, reference);
        gain_at(at_code, high, ratio);
        high_db = shortfall_db(ratio, reference);
        if (low_db < 0.0 || high_db > 0.0) begin
            $display("error: f-3dB at code %0d lies outside 0.8 to 5 MHz", at_code);
            $fatal(1);
        end
        side = 0;
        for (int iteration = 0; iteration < 30; iteration++) begin
            middle = $exp(($ln(low) * high_db - $ln(high) * low_db) / (high_db - low_db));
            gain_at(at_code, middle, ratio);
            middle_db = shortfall_db(ratio, reference);
            if (middle_db > 0.0) begin
                low = middle;
                low_db = middle_db;
                if (side == 1) high_db *= 0.5;
                side = 1;
            end else begin
                high = middle;
                high_db = middle_db;
                if (side == -1) low_db *= 0.5;
                side = -1;
            end
            if (high / low < 1.0 + 1e-5 || (middle_db < 1e-5 && middle_db > -1e-5)) break;
        end
        hz = middle;
    endtask

    // R(5) at every six-bit code with the bench driving the stimulus
    int r5 [0:63];
    logic [5:0] lfsr = 6'b111111;
    logic [LAG:0] recent = '0;

    // Chips a[n] = a[n-5] xor a[n-6] from all ones, lfsr[5] next out
    task automatic next_chip();
        bench_chip = lfsr[5];
        lfsr = {lfsr[4:0], lfsr[5] ^ lfsr[4]};
    endtask

    task automatic scan();
        int chips;
        bench_owns = 1;
        bench_busy = 1'b1;
        bench_en = 1'b1;
        chips = 0;
        running = 1;
        for (int c = 1; c < 64; c++) begin
            r5[c] = 0;
            for (int step = 0; step < LENGTH; step++) begin
                @(negedge clk);
                bench_code = c;
                next_chip();
                @(posedge clk);
                recent = {recent[LAG-1:0], bench_chip};
                #1;
                if (step >= SETTLE && chips >= LAG)
                    r5[c] += (recent[LAG] ? 1 : -1) * (d ? 1 : -1);
                chips++;
            end
        end
        @(negedge clk);
        bench_busy = 1'b0;
        bench_en = 1'b0;
        bench_owns = 0;
        running = 0;
        r5[0] = -1;
    endtask

    // First code of the scan with R(5) >= 0, or 64 for none
    function automatic int sign_change();
        for (int c = 1; c < 64; c++)
            if (r5[c] >= 0) return c;
        return 64;
    endfunction

    // The controller's search and rule run on the scanned R(5): codes step by
    // two in the five-bit mode, and code 0 is never estimated and counts as -1
    task automatic rule(input bit fine_value, output int rule_code, output bit rule_oor);
        int step, top, prefix, low, high, trial;
        step = fine_value ? 1 : 2;
        top = 64 - step;
        prefix = 0;
        low = -1;
        high = 0;
        for (int bit_index = 5; bit_index >= (fine_value ? 0 : 1); bit_index--) begin
            trial = prefix | (1 << bit_index);
            if (r5[trial] < 0) begin
                prefix = trial;
                low = r5[trial];
            end else high = r5[trial];
        end
        if (prefix == top) begin
            rule_code = top;
            rule_oor = 1;
        end else begin
            rule_code = (high + low <= 0) ? prefix + step : prefix;
            rule_oor = rule_code == 0;
        end
    endtask

    // Chips of one calibration: estimates of the mode, twice with chop high
    function automatic int calibration_chips(input bit fine_value, input bit chop_value);
        return (fine_value ? 6 : 5) * (chop_value ? 2 : 1) * LENGTH;
    endfunction

    // One whole calibration through the controller, from the release of reset
    task automatic calibrate(input bit fine_value, input bit chop_value, output int result,
                             output bit result_oor, output bit finished, output int chips);
        int edges;
        running = 1;
        rst_n = 1'b0;
        fine = fine_value;
        chop = chop_value;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        chips = 0;
        while (done !== 1'b1 && edges < 14 * LENGTH) begin
            @(posedge clk);
            if (ctrl_busy === 1'b1) chips++;
            edges++;
        end
        #1;
        finished = (done === 1'b1);
        result = ctrl_code;
        result_oor = oor;
        @(negedge clk);
        running = 0;
    endtask

    // Cutoff of the calibrated code, measured once per code
    real cutoff [0:63];
    bit  cutoff_known [0:63];

    task automatic cutoff_at(input int at_code, output real hz);
        if (!cutoff_known[at_code]) begin
            f3db(at_code, cutoff[at_code]);
            cutoff_known[at_code] = 1;
        end
        hz = cutoff[at_code];
    endtask

    // Run what the plusargs ask for
    string path, mode, name;
    real   r_scale, c_scale, hz;
    int    result, expected, chips;
    bit    result_oor, expected_oor, finished;
    real   offsets [0:2] = '{0.0, 0.010, -0.010};
    int    loop_codes [0:2] = '{0, 26, 63};

    // RC products of the controller cases, relative to nominal
    real products [0:6] = '{0.62, 0.72, 0.85, 1.0, 1.18, 1.38, 1.55};
    int  failures;

    task automatic fail_case(input string message);
        failures++;
        $display("FAIL: %s", message);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", path)) begin
            $display("error: no +params=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("mode=%s", mode)) mode = "bench";
        if (!$value$plusargs("r_scale=%f", r_scale)) r_scale = 1.0;
        if (!$value$plusargs("c_scale=%f", c_scale)) c_scale = 1.0;
        channel.load(path);
        channel.r_scale = r_scale;
        channel.c_scale = c_scale;
        half_ns = 0.5e9 * channel.chip_period;
        $display("info: chip of %0.3f ns", 1e9 * channel.chip_period);
        foreach (cutoff_known[c]) cutoff_known[c] = 0;

        if (mode == "bench") begin
            // Cutoff at both ends and the middle of the code
            foreach (loop_codes[k]) begin
                cutoff_at(loop_codes[k], hz);
                $display("f3db_model_hz_code%0d = %0.6e", loop_codes[k], hz);
            end

            // Sign change of R(5) over the codes, and the rule of each mode on it
            scan();
            for (int c = 1; c < 64; c++) $display("info: R(5) at code %0d is %0d", c, r5[c]);
            $display("sign_change_code = %0d", sign_change());
            rule(1'b1, expected, expected_oor);
            $display("rule_fine_code = %0d", expected);
            rule(1'b0, expected, expected_oor);
            $display("rule_five_code = %0d", expected);

            // Whole calibrations with chop high, as the cal bench runs them
            for (int fine_value = 1; fine_value >= 0; fine_value--) begin
                name = fine_value ? "fine" : "five";
                calibrate(fine_value[0], 1'b1, result, result_oor, finished, chips);
                if (!finished) begin
                    $display("error: the %s calibration did not finish", name);
                    $fatal(1);
                end
                cutoff_at(result, hz);
                $display("cal_%s_code = %0d", name, result);
                $display("cal_%s_oor = %0d", name, result_oor);
                $display("cal_%s_chips = %0d", name, chips);
                $display("cal_%s_f3db_err_pct = %0.4f", name, 100.0 * (hz / TARGET_HZ - 1.0));
            end
        end else if (mode == "sweep") begin
            for (int fine_value = 1; fine_value >= 0; fine_value--)
                for (int chop_value = 0; chop_value < 2; chop_value++)
                    foreach (offsets[k]) begin
                        channel.offset_out = offsets[k];
                        calibrate(fine_value[0], chop_value[0], result, result_oor, finished, chips);
                        cutoff_at(result, hz);
                        $display("case %0.3f %0.3f %0d %0d %0.1f %0d %0d %0d %0d %0.6e %0.4f", r_scale,
                                 c_scale, fine_value, chop_value, 1e3 * offsets[k], result, result_oor,
                                 finished, chips, hz, 100.0 * (hz / TARGET_HZ - 1.0));
                    end
        end else if (mode == "ctrl") begin
            // Calibrations across the trim range and beyond both ends in every
            // mode, each against the controller's rule on the model's own R(5)
            failures = 0;
            foreach (products[p]) begin
                channel.c_scale = products[p];
                scan();
                for (int fine_value = 0; fine_value < 2; fine_value++) begin
                    rule(fine_value[0], expected, expected_oor);
                    for (int chop_value = 0; chop_value < 2; chop_value++) begin
                        calibrate(fine_value[0], chop_value[0], result, result_oor, finished, chips);
                        name = $sformatf("RC %0.2f fine %0d chop %0d", products[p], fine_value, chop_value);
                        $display("case: %s code %0d oor %0d chips %0d, model %0d oor %0d", name, result,
                                 result_oor, chips, expected, expected_oor);
                        if (!finished) fail_case({name, ": done never rose"});
                        if (result != expected)
                            fail_case($sformatf("%s: code %0d, the rule on the model's R(5) gives %0d", name,
                                                result, expected));
                        if (result_oor != expected_oor)
                            fail_case($sformatf("%s: oor %0d, expected %0d", name, result_oor, expected_oor));
                        if (chips != calibration_chips(fine_value[0], chop_value[0]))
                            fail_case($sformatf("%s: busy for %0d chips, expected %0d", name, chips,
                                                calibration_chips(fine_value[0], chop_value[0])));
                    end
                end
            end
            $display("failures = %0d", failures);
        end else begin
            $display("error: unknown mode %s", mode);
            $fatal(1);
        end
        $finish;
    end

endmodule
