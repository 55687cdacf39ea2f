// baton_ctrl testbench with scripted decisions

`timescale 1ns/1ps

module tb_baton_ctrl;

    localparam real HALF = 45.65;
    localparam int LENGTH = 73;
    localparam int SETTLE = 10;
    localparam int PERIOD = 63;
    localparam int LATENCY = 3;
    localparam int MAX_EDGES = 65536;

    logic       clk = 1'b0;
    logic       running = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       chop = 1'b0;
    logic       d = 1'b0;
    logic       chip;
    logic       busy;
    logic       cmp_en;
    logic [4:0] code;
    logic       done;
    logic       oor;

    baton_ctrl dut (.*);

    // Run the clock until stopped
    always begin
        #HALF;
        if (running) clk = ~clk;
    end

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Decision sources
    int  scripted [0:1][0:31];
    logic model_bits [0:1023];
    bit  use_model = 0;

    // Bench view of the calibration
    int  edges = 0;
    int  origin = -1;
    int  estimates = 5;
    bit  chop_now = 0;
    bit  busy_expect = 0;
    bit  done_expect = 0;
    logic analog [0:MAX_EDGES-1];

    // Dump of the stimulus chips
    int  dump_fd = 0;

    function automatic logic decide(input int k);
        int m, estimate, step, search, target, agree;
        logic earlier;
        m = k - origin;
        earlier = (k >= 5) ? analog[k - 5] : 1'b0;
        if (use_model) return model_bits[m];
        estimate = m / LENGTH;
        step = m % LENGTH;
        search = (chop_now && estimate >= 5) ? 1 : 0;
        target = scripted[search][code];
        if (step < SETTLE) return (target < 0) ? earlier : ~earlier;
        agree = (PERIOD + target) / 2;
        return (step - SETTLE < agree) ? earlier : ~earlier;
    endfunction

    // Model the stimulus flip-flop and the comparator at every rising edge
    always @(posedge clk) begin : edge_model
        logic strobe;
        logic value;
        int   k;
        edges++;
        k = edges;
        analog[k] = chip;
        strobe = cmp_en;
        if (strobe === 1'b1) value = decide(k);

        // Let the latch settle after the edge, as the comparator does
        #1;
        if (strobe === 1'b1) d = value;

        // Check the outputs launched by this edge
        if (k == origin) begin
            busy_expect = 1;
            done_expect = 0;
            if (code !== 5'd16) fail($sformatf("code %0d at the calibration start", code));
        end
        if (origin >= 0 && k == origin + estimates * LENGTH) begin
            busy_expect = 0;
            done_expect = 1;
        end
        if (busy !== busy_expect) fail($sformatf("busy %b, expected %b at edge %0d", busy, busy_expect, k - origin));
        if (cmp_en !== busy_expect) fail($sformatf("cmp_en %b, expected %b at edge %0d", cmp_en, busy_expect, k - origin));
        if (done !== done_expect) fail($sformatf("done %b, expected %b at edge %0d", done, done_expect, k - origin));
        // Icarus misreads $isunknown of a concatenation, so reduce it instead
        if ((^{chip, busy, cmp_en, code, done, oor}) === 1'bx) fail("unknown output");
        if (dump_fd != 0 && origin >= 0 && k >= origin && k < origin + estimates * LENGTH)
            $fdisplay(dump_fd, "%0d %0d %0d %0d %0d", chop_now, k - origin, analog[k], code, busy);
    end

    // Scripted R(5): low below and at the step code, high above it
    task automatic set_step(input int search, input int step_code, input int below, input int at,
                            input int above, input int beyond);
        for (int c = 0; c < 32; c++)
            scripted[search][c] = (c < step_code) ? below : (c == step_code) ? at :
                                  (c == step_code + 1) ? above : beyond;
    endtask

    task automatic begin_by_start(input bit chop_value);
        @(negedge clk);
        chop = chop_value;
        repeat (3) @(negedge clk);
        start = 1'b1;
        origin = edges + LATENCY;
        chop_now = chop_value;
        estimates = chop_value ? 10 : 5;
        repeat (4) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic expect_result(input int want_code, input bit want_oor, input string label);
        int guard;
        guard = 0;
        while (edges < origin + estimates * LENGTH && guard < 2000) begin
            @(negedge clk);
            guard++;
        end
        if (busy !== 1'b0 || done !== 1'b1)
            fail($sformatf("%s: not finished after %0d chips", label, estimates * LENGTH));
        if (code !== want_code[4:0] || oor !== want_oor)
            fail($sformatf("%s: code %0d oor %b, expected %0d oor %b", label, code, oor, want_code, want_oor));
        else
            $display("pass: %s (code %0d, oor %b)", label, code, oor);
    endtask

    task automatic calibrate(input bit chop_value, input int want_code, input bit want_oor,
                             input string label);
        begin_by_start(chop_value);
        expect_result(want_code, want_oor, label);
    endtask

    // Read a decision table written by scripts/chip_clock.py
    task automatic load_case(input string path, output int want_code, output bit want_oor,
                             output bit chop_value, output bit loaded);
        int fd, value, status, cycles;
        string key, line;
        loaded = 0;
        want_code = -1;
        want_oor = 0;
        chop_value = 0;
        cycles = 0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail({"cannot open ", path});
            return;
        end
        status = $fgets(line, fd);
        for (int i = 0; i < 4; i++) begin
            status = $fscanf(fd, "%s %d", key, value);
            if (status != 2) fail({"garbled header in ", path});
            else if (key == "code") want_code = value;
            else if (key == "oor") want_oor = value;
            else if (key == "chop") chop_value = value;
            else if (key == "cycles") cycles = value;
        end
        if (cycles != (chop_value ? 10 : 5) * LENGTH) begin
            fail($sformatf("%s holds %0d cycles", path, cycles));
            $fclose(fd);
            return;
        end
        for (int i = 0; i < cycles; i++) begin
            status = $fscanf(fd, "%d", value);
            if (status != 1 || (value != 0 && value != 1)) begin
                fail($sformatf("%s: bad decision at cycle %0d", path, i));
                $fclose(fd);
                return;
            end
            model_bits[i] = value[0];
        end
        $fclose(fd);
        loaded = 1;
    endtask

    task automatic model_case(input string plusarg);
        string path;
        int want_code;
        bit want_oor, chop_value, loaded;
        if (!$value$plusargs({plusarg, "=%s"}, path)) begin
            fail({"no +", plusarg, " given"});
            return;
        end
        load_case(path, want_code, want_oor, chop_value, loaded);
        if (!loaded) return;
        use_model = 1;
        calibrate(chop_value, want_code, want_oor, {"model table ", path});
        use_model = 0;
    endtask

    initial begin : script
        string dump_path;
        int edges_before;

        // Calibrate at reset release, tie at an even step
        set_step(0, 12, -9, -1, 1, 9);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        origin = edges + LATENCY;
        expect_result(13, 0, "release of rst_n, tie at even code 12");

        // Bracket rule and ties
        set_step(0, 17, -9, -1, 1, 9);
        calibrate(0, 18, 0, "tie at odd code 17");
        set_step(0, 12, -9, -1, 3, 9);
        calibrate(0, 12, 0, "smaller |R| at the lower code 12");
        set_step(0, 17, -9, -3, 1, 9);
        calibrate(0, 18, 0, "smaller |R| at the upper code 18");

        // Offset pattern where the least |R| of all visited codes would pick 20
        for (int c = 0; c < 32; c++)
            scripted[0][c] = (c < 20) ? -11 : (c == 20) ? -1 : (c < 24) ? -3 : (c == 24) ? 1 : 5;
        calibrate(0, 24, 0, "offset pattern keeps the bracket 23/24");

        // Range ends
        for (int c = 0; c < 32; c++) scripted[0][c] = 5;
        calibrate(0, 0, 1, "R > 0 everywhere gives 0 and oor");
        for (int c = 0; c < 32; c++) scripted[0][c] = -5;
        calibrate(0, 31, 1, "R < 0 everywhere gives 31 and oor");
        set_step(0, 0, -9, -1, 1, 9);
        calibrate(0, 1, 0, "R(5) = +1 at code 1 gives 1, code 0 counts as -1");
        set_step(0, 0, -9, -1, 3, 9);
        calibrate(0, 0, 1, "R(5) = +3 at code 1 gives 0 and oor");
        set_step(0, 1, -9, -1, 1, 9);
        calibrate(0, 2, 0, "step at code 1 gives 2");
        set_step(0, 30, -9, -1, 1, 9);
        calibrate(0, 31, 0, "step at code 30 gives 31 without oor");

        // Chop high: one search per polarity, averaged
        set_step(0, 12, -9, -1, 1, 9);
        set_step(1, 16, -9, -1, 1, 9);
        calibrate(1, 15, 0, "chop high, searches 13 and 17");
        set_step(1, 17, -9, -1, 1, 9);
        calibrate(1, 16, 0, "chop high, searches 13 and 18 round up");
        for (int c = 0; c < 32; c++) scripted[0][c] = -5;
        set_step(1, 27, -9, -1, 1, 9);
        calibrate(1, 30, 1, "chop high, searches 31 (oor) and 28");
        set_step(0, 0, -9, -1, 1, 9);
        set_step(1, 0, -9, -1, 1, 9);
        calibrate(1, 1, 0, "chop high, R(5) = +1 at code 1 in both searches gives 1");
        set_step(0, 0, -9, -1, 3, 9);
        set_step(1, 0, -9, -1, 3, 9);
        calibrate(1, 0, 1, "chop high, R(5) = +3 at code 1 in both searches gives 0 and oor");

        // Restart by start during a calibration
        set_step(0, 12, -9, -1, 1, 9);
        begin_by_start(0);
        repeat (150) @(negedge clk);
        set_step(0, 20, -9, -1, 1, 9);
        calibrate(0, 21, 0, "restart during a chop-low calibration");
        set_step(0, 12, -9, -1, 1, 9);
        set_step(1, 16, -9, -1, 1, 9);
        begin_by_start(1);
        repeat (500) @(negedge clk);
        set_step(0, 7, -9, -1, 1, 9);
        calibrate(0, 8, 0, "restart during the second search");

        // Stop the clock while busy, then reset with no clock edge
        set_step(0, 12, -9, -1, 1, 9);
        begin_by_start(0);
        repeat (100) @(negedge clk);
        running = 1'b0;
        edges_before = edges;
        #500;
        if (busy !== 1'b1) fail("busy fell while the clock was stopped");
        rst_n = 1'b0;
        origin = -1;
        busy_expect = 0;
        done_expect = 0;
        #5;
        if (busy !== 1'b0 || cmp_en !== 1'b0 || code !== 5'd13 || done !== 1'b0 || chip !== 1'b0)
            fail($sformatf("reset with the clock stopped left busy %b cmp_en %b code %0d done %b",
                           busy, cmp_en, code, done));
        else
            $display("pass: asynchronous reset with the clock stopped");
        if (edges != edges_before) fail("a clock edge ran during the stopped-clock reset");
        #500 rst_n = 1'b1;
        #500;
        origin = edges + LATENCY;
        estimates = 5;
        chop_now = 0;
        running = 1'b1;
        expect_result(13, 0, "calibration after the stopped-clock reset");

        // Release of rst_n with chop held high runs both searches
        set_step(0, 12, -9, -1, 1, 9);
        set_step(1, 16, -9, -1, 1, 9);
        @(negedge clk);
        chop = 1'b1;
        rst_n = 1'b0;
        origin = -1;
        busy_expect = 0;
        done_expect = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        origin = edges + LATENCY;
        estimates = 10;
        chop_now = 1;
        expect_result(15, 0, "release of rst_n with chop high, searches 13 and 17");

        // Decision tables from the model
        model_case("case_low");
        model_case("case_high");

        // Dump the chip streams for the model
        if ($value$plusargs("chips=%s", dump_path)) begin
            dump_fd = $fopen(dump_path, "w");
            if (dump_fd == 0) fail({"cannot write ", dump_path});
            else begin
                $fdisplay(dump_fd, "# baton_ctrl chip stream: chop cycle chip code busy");
                set_step(0, 12, -9, -1, 1, 9);
                set_step(1, 12, -9, -1, 1, 9);
                calibrate(0, 13, 0, "chip stream, chop low");
                calibrate(1, 13, 0, "chip stream, chop high");
                $fclose(dump_fd);
                dump_fd = 0;
            end
        end

        // Stay idle with the comparator off
        repeat (300) @(negedge clk);

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that cannot finish
    initial begin : watchdog
        #20ms;
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
