// baton_ctrl testbench with scripted decisions

`timescale 1ns/1ps

module tb_baton_ctrl;

    localparam real HALF = 45.65;
    localparam int LENGTH = 73;
    localparam int SETTLE = 10;
    localparam int PERIOD = 63;
    localparam int LATENCY = 3;
    localparam int MAX_EDGES = 65536;
    localparam int MAX_CYCLES = 1024;

    logic       clk = 1'b0;
    logic       running = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       chop = 1'b0;
    logic       fine = 1'b0;
    logic       d = 1'b0;
    logic       chip;
    logic       busy;
    logic       cmp_en;
    logic [5:0] code;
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
    int   scripted [0:1][0:63];
    logic model_bits [0:MAX_CYCLES-1];
    int   model_cycles = 0;
    bit   use_model = 0;

    // Bench view of the calibration
    int  edges = 0;
    int  origin = -1;
    int  estimates = 5;
    bit  chop_now = 0;
    bit  fine_now = 0;
    bit  busy_expect = 0;
    bit  done_expect = 0;
    logic analog [0:MAX_EDGES-1];

    // Own correlation and search, to follow the controller estimate by estimate
    int  own_r = 0;
    int  trial = 32;
    int  prefix = 0;
    int  bit_weight = 32;
    bit  second = 0;

    // Chips counted while busy and cmp_en are high
    int  busy_chips = 0;
    int  enable_chips = 0;
    int  last_busy_chips = 0;
    int  last_enable_chips = 0;
    bit  busy_before = 0;
    bit  enable_before = 0;

    // Stimulus chips a[n] = a[n-5] xor a[n-6], seeded with all ones
    logic stimulus [0:MAX_CYCLES-1];

    initial begin
        for (int n = 0; n < MAX_CYCLES; n++)
            stimulus[n] = (n < 6) ? 1'b1 : stimulus[n - 5] ^ stimulus[n - 6];
    end

    // Dump of the stimulus chips
    int  dump_fd = 0;

    function automatic int per_search();
        return fine_now ? 6 : 5;
    endfunction

    function automatic logic decide(input int k);
        int m, estimate, step, search, target, agree;
        logic earlier;
        m = k - origin;
        earlier = (k >= 5) ? analog[k - 5] : 1'b0;
        if (use_model) return (m >= 0 && m < model_cycles) ? model_bits[m] : 1'b0;
        estimate = m / LENGTH;
        step = m % LENGTH;
        search = (chop_now && estimate >= per_search()) ? 1 : 0;
        target = scripted[search][code];
        if (step < SETTLE) return (target < 0) ? earlier : ~earlier;
        agree = (PERIOD + target) / 2;
        return (step - SETTLE < agree) ? earlier : ~earlier;
    endfunction

    // Close one estimate as the controller should. R(5) is read over one
    // 63-chip period, so it is always odd: a sum of +2 at code 1, possible with
    // two-period estimates, cannot occur here, and +1 and +3 bracket it.
    task automatic close_estimate(input int m);
        if (dut.last !== 1'b1) fail($sformatf("estimate at code %0d did not close at chip %0d", trial, m));
        if (dut.sum[0] !== 1'b1) fail($sformatf("R(5) = %0d at code %0d is not odd", dut.sum, trial));
        if (dut.sum !== 8'(own_r))
            fail($sformatf("R(5) = %0d at code %0d, the decisions give %0d", dut.sum, trial, own_r));
        if (own_r < 0) prefix = trial;
        own_r = 0;
        if (bit_weight > (fine_now ? 1 : 2)) begin
            bit_weight = bit_weight / 2;
            trial = prefix | bit_weight;
        end else if (chop_now && !second) begin
            second = 1;
            prefix = 0;
            bit_weight = 32;
            trial = 32;
        end else
            trial = -1;
    endtask

    // Model the stimulus flip-flop and the comparator at every rising edge
    always @(posedge clk) begin : edge_model
        logic strobe;
        logic value;
        int   k, m;
        edges++;
        k = edges;
        m = (origin >= 0) ? k - origin : -1;
        analog[k] = chip;
        strobe = cmp_en;

        // Check the chip held over the last cycle, complemented in the second search
        if (m >= 1 && m < estimates * LENGTH &&
            chip !== (stimulus[m - 1] ^ (chop_now && m >= estimates * LENGTH / 2)))
            fail($sformatf("chip %b at cycle %0d of the stimulus", chip, m));
        if (strobe === 1'b1) value = decide(k);

        // Follow the search
        if (m == 0) begin
            own_r = 0;
            prefix = 0;
            bit_weight = 32;
            trial = 32;
            second = 0;
        end else if (m > 0 && m <= estimates * LENGTH && m % LENGTH == 0)
            close_estimate(m);
        if (m >= 0 && m < estimates * LENGTH && m % LENGTH >= SETTLE)
            own_r += (value === analog[k - 5]) ? 1 : -1;

        // Let the latch settle after the edge, as the comparator does
        #1;
        if (strobe === 1'b1) d = value;

        // Check the outputs launched by this edge
        if (m == 0) begin
            busy_expect = 1;
            done_expect = 0;
            busy_chips = 0;
            enable_chips = 0;
        end
        if (m == estimates * LENGTH) begin
            busy_expect = 0;
            done_expect = 1;
        end
        if (busy !== busy_expect) fail($sformatf("busy %b, expected %b at chip %0d", busy, busy_expect, m));
        if (cmp_en !== busy_expect) fail($sformatf("cmp_en %b, expected %b at chip %0d", cmp_en, busy_expect, m));
        if (done !== done_expect) fail($sformatf("done %b, expected %b at chip %0d", done, done_expect, m));
        if (busy === 1'b1 && m >= 0 && m < estimates * LENGTH && code !== 6'(trial))
            fail($sformatf("code %0d at chip %0d, expected trial code %0d", code, m, trial));
        // Icarus misreads $isunknown of a concatenation, so reduce it instead
        if ((^{chip, busy, cmp_en, code, done, oor}) === 1'bx) fail("unknown output");

        // Count the chips between the edges of busy and cmp_en
        if (busy === 1'b1) busy_chips++;
        if (cmp_en === 1'b1) enable_chips++;
        if (busy_before && busy === 1'b0) last_busy_chips = busy_chips;
        if (enable_before && cmp_en === 1'b0) last_enable_chips = enable_chips;
        busy_before = busy === 1'b1;
        enable_before = cmp_en === 1'b1;

        if (dump_fd != 0 && m >= 0 && m < estimates * LENGTH)
            $fdisplay(dump_fd, "%0d %0d %0d %0d %0d %0d", chop_now, fine_now, m, analog[k], code, busy);
    end

    // Scripted R(5): below the step code, at it, over the next width codes, beyond
    task automatic set_step(input int search, input int step_code, input int width, input int below,
                            input int at, input int above, input int beyond);
        for (int c = 0; c < 64; c++)
            scripted[search][c] = (c < step_code) ? below : (c == step_code) ? at :
                                  (c <= step_code + width) ? above : beyond;
    endtask

    task automatic set_all(input int search, input int value);
        for (int c = 0; c < 64; c++) scripted[search][c] = value;
    endtask

    // Note which calibration the bench expects from this edge on
    task automatic expect_start(input bit fine_value, input bit chop_value);
        origin = edges + LATENCY;
        fine_now = fine_value;
        chop_now = chop_value;
        estimates = (fine_value ? 6 : 5) * (chop_value ? 2 : 1);
    endtask

    task automatic begin_by_start(input bit fine_value, input bit chop_value);
        @(negedge clk);
        fine = fine_value;
        chop = chop_value;
        repeat (3) @(negedge clk);
        start = 1'b1;
        expect_start(fine_value, chop_value);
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
        else if (last_busy_chips != estimates * LENGTH || last_enable_chips != estimates * LENGTH)
            fail($sformatf("%s: busy high for %0d chips and cmp_en for %0d, expected %0d", label,
                           last_busy_chips, last_enable_chips, estimates * LENGTH));
        if (code !== want_code[5:0] || oor !== want_oor)
            fail($sformatf("%s: code %0d oor %b, expected %0d oor %b", label, code, oor, want_code, want_oor));
        else
            $display("pass: %s (code %0d, oor %b, %0d chips)", label, code, oor, last_busy_chips);
    endtask

    task automatic calibrate(input bit fine_value, input bit chop_value, input int want_code,
                             input bit want_oor, input string label);
        begin_by_start(fine_value, chop_value);
        expect_result(want_code, want_oor, label);
    endtask

    // Read a decision table written by scripts/chip_clock.py
    task automatic load_case(input string path, output int want_code, output bit want_oor,
                             output bit fine_value, output bit chop_value, output bit loaded);
        int fd, value, status, cycles, found;
        string key, line, extra;
        bit [4:0] seen;
        int slot;
        loaded = 0;
        want_code = -1;
        want_oor = 0;
        fine_value = 0;
        chop_value = 0;
        cycles = 0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail({"cannot open ", path});
            return;
        end

        // Take the comment, then the five keys in any order
        status = $fgets(line, fd);
        if (status == 0 || line.substr(0, 0) != "#") begin
            fail({path, " does not start with a comment line"});
            $fclose(fd);
            return;
        end
        seen = 5'b0;
        for (int i = 0; i < 5; i++) begin
            status = $fgets(line, fd);
            found = (status == 0) ? 0 : $sscanf(line, "%s %d %s", key, value, extra);
            slot = (key == "code") ? 0 : (key == "oor") ? 1 : (key == "chop") ? 2 :
                   (key == "fine") ? 3 : (key == "cycles") ? 4 : -1;
            if (found != 2 || slot < 0 || seen[slot]) begin
                fail($sformatf("%s: garbled header line %0d", path, i + 2));
                $fclose(fd);
                return;
            end
            seen[slot] = 1'b1;
            if (key == "code") want_code = value;
            else if (key == "oor") want_oor = value[0];
            else if (key == "chop") chop_value = value[0];
            else if (key == "fine") fine_value = value[0];
            else cycles = value;
            if (key != "code" && key != "cycles" && value != 0 && value != 1) begin
                fail($sformatf("%s: %s %0d", path, key, value));
                $fclose(fd);
                return;
            end
        end
        if (want_code < 0 || want_code > 63 || (!fine_value && want_code % 2 != 0)) begin
            fail($sformatf("%s: code %0d with fine %0d", path, want_code, fine_value));
            $fclose(fd);
            return;
        end
        if (cycles != (fine_value ? 6 : 5) * (chop_value ? 2 : 1) * LENGTH) begin
            fail($sformatf("%s holds %0d cycles for fine %0d chop %0d", path, cycles, fine_value, chop_value));
            $fclose(fd);
            return;
        end

        // Take one decision a line and nothing after the last
        for (int i = 0; i < cycles; i++) begin
            status = $fgets(line, fd);
            found = (status == 0) ? 0 : $sscanf(line, "%d %s", value, extra);
            if (found != 1 || (value != 0 && value != 1)) begin
                fail($sformatf("%s: bad decision at cycle %0d", path, i));
                $fclose(fd);
                return;
            end
            model_bits[i] = value[0];
        end
        status = $fgets(line, fd);
        $fclose(fd);
        if (status != 0) begin
            fail($sformatf("%s holds more than %0d decisions", path, cycles));
            return;
        end
        model_cycles = cycles;
        loaded = 1;
    endtask

    task automatic model_case(input string plusarg, input bit fine_want, input bit chop_want);
        string path;
        int want_code;
        bit want_oor, fine_value, chop_value, loaded;
        if (!$value$plusargs({plusarg, "=%s"}, path)) begin
            fail({"no +", plusarg, " given"});
            return;
        end
        load_case(path, want_code, want_oor, fine_value, chop_value, loaded);
        if (!loaded) return;
        if (fine_value != fine_want || chop_value != chop_want) begin
            fail($sformatf("+%s=%s holds fine %0d chop %0d", plusarg, path, fine_value, chop_value));
            return;
        end
        use_model = 1;
        calibrate(fine_value, chop_value, want_code, want_oor, {"model table ", path});
        use_model = 0;
    endtask

    initial begin : script
        string dump_path;
        int edges_before;

        // Calibrate at reset release in the five-bit mode, tie at 24
        set_step(0, 24, 2, -9, -1, 1, 9);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        expect_start(0, 0);
        expect_result(26, 0, "release of rst_n, five bits, tie at 24");

        // Five bits: bracket rule and ties, codes step by two
        set_step(0, 34, 2, -9, -1, 1, 9);
        calibrate(0, 0, 36, 0, "five bits, tie at 34");
        set_step(0, 24, 2, -9, -1, 3, 9);
        calibrate(0, 0, 24, 0, "five bits, smaller |R| at the lower code 24");
        set_step(0, 34, 2, -9, -3, 1, 9);
        calibrate(0, 0, 36, 0, "five bits, smaller |R| at the upper code 36");
        for (int c = 1; c < 64; c += 2) scripted[0][c] = 61;
        calibrate(0, 0, 36, 0, "five bits, odd codes never estimated");
        for (int c = 0; c < 64; c++)
            scripted[0][c] = (c < 40) ? -11 : (c == 40) ? -1 : (c < 48) ? -3 : (c == 48) ? 1 : 5;
        calibrate(0, 0, 48, 0, "five bits, offset pattern keeps the bracket 46/48");

        // Five bits: range ends and code 0
        set_all(0, 5);
        calibrate(0, 0, 0, 1, "five bits, R > 0 everywhere gives 0 and oor");
        set_all(0, -5);
        calibrate(0, 0, 62, 1, "five bits, R < 0 everywhere gives 62 and oor");
        set_step(0, 0, 2, -9, -1, 1, 9);
        calibrate(0, 0, 2, 0, "five bits, R(5) = +1 at code 2 gives 2, code 0 counts as -1");
        set_step(0, 0, 2, -9, -1, 3, 9);
        calibrate(0, 0, 0, 1, "five bits, R(5) = +3 at code 2 gives 0 and oor");
        set_step(0, 2, 2, -9, -1, 1, 9);
        calibrate(0, 0, 4, 0, "five bits, step at code 2 gives 4");
        set_step(0, 60, 2, -9, -1, 1, 9);
        calibrate(0, 0, 62, 0, "five bits, step at code 60 gives 62 without oor");

        // Five bits, chop high: one search per polarity, averaged in steps of two
        set_step(0, 24, 2, -9, -1, 1, 9);
        set_step(1, 32, 2, -9, -1, 1, 9);
        calibrate(0, 1, 30, 0, "five bits, chop high, searches 26 and 34");
        set_step(1, 34, 2, -9, -1, 1, 9);
        calibrate(0, 1, 32, 0, "five bits, chop high, searches 26 and 36 round up");
        set_all(0, -5);
        set_step(1, 54, 2, -9, -1, 1, 9);
        calibrate(0, 1, 60, 1, "five bits, chop high, searches 62 (oor) and 56");
        set_step(0, 0, 2, -9, -1, 1, 9);
        set_step(1, 0, 2, -9, -1, 1, 9);
        calibrate(0, 1, 2, 0, "five bits, chop high, R(5) = +1 at code 2 in both searches gives 2");
        set_step(0, 0, 2, -9, -1, 3, 9);
        set_step(1, 0, 2, -9, -1, 3, 9);
        calibrate(0, 1, 0, 1, "five bits, chop high, R(5) = +3 at code 2 in both searches gives 0 and oor");
        set_step(1, 0, 2, -9, -1, 1, 9);
        calibrate(0, 1, 2, 1, "five bits, chop high, searches 0 (oor) and 2 round up to 2");

        // Six bits: bracket rule and ties
        set_step(0, 26, 1, -9, -1, 1, 9);
        calibrate(1, 0, 27, 0, "six bits, tie at even code 26");
        set_step(0, 35, 1, -9, -1, 1, 9);
        calibrate(1, 0, 36, 0, "six bits, tie at odd code 35");
        set_step(0, 24, 1, -9, -1, 3, 9);
        calibrate(1, 0, 24, 0, "six bits, smaller |R| at the lower code 24");
        set_step(0, 35, 1, -9, -3, 1, 9);
        calibrate(1, 0, 36, 0, "six bits, smaller |R| at the upper code 36");

        // Offset pattern where the least |R| of all visited codes would pick 40
        for (int c = 0; c < 64; c++)
            scripted[0][c] = (c < 40) ? -11 : (c == 40) ? -1 : (c < 47) ? -3 : (c == 47) ? 3 : 5;
        calibrate(1, 0, 47, 0, "six bits, offset pattern keeps the bracket 46/47");

        // Six bits: range ends and code 0
        set_all(0, 5);
        calibrate(1, 0, 0, 1, "six bits, R > 0 everywhere gives 0 and oor");
        set_all(0, -5);
        calibrate(1, 0, 63, 1, "six bits, R < 0 everywhere gives 63 and oor");
        set_step(0, 0, 1, -9, -1, 1, 9);
        calibrate(1, 0, 1, 0, "six bits, R(5) = +1 at code 1 gives 1, code 0 counts as -1");
        set_step(0, 0, 1, -9, -1, 3, 9);
        calibrate(1, 0, 0, 1, "six bits, R(5) = +3 at code 1 gives 0 and oor");
        set_step(0, 1, 1, -9, -1, 1, 9);
        calibrate(1, 0, 2, 0, "six bits, step at code 1 gives 2");
        set_step(0, 62, 1, -9, -1, 1, 9);
        calibrate(1, 0, 63, 0, "six bits, step at code 62 gives 63 without oor");

        // Six bits, chop high
        set_step(0, 26, 1, -9, -1, 1, 9);
        set_step(1, 32, 1, -9, -1, 1, 9);
        calibrate(1, 1, 30, 0, "six bits, chop high, searches 27 and 33");
        set_step(1, 33, 1, -9, -1, 1, 9);
        calibrate(1, 1, 31, 0, "six bits, chop high, searches 27 and 34 round up");
        set_step(1, 27, 1, -9, -1, 1, 9);
        calibrate(1, 1, 28, 0, "six bits, chop high, searches 27 and 28 round up to an even code");
        set_all(0, -5);
        set_step(1, 55, 1, -9, -1, 1, 9);
        calibrate(1, 1, 60, 1, "six bits, chop high, searches 63 (oor) and 56");
        set_step(0, 0, 1, -9, -1, 1, 9);
        set_step(1, 0, 1, -9, -1, 1, 9);
        calibrate(1, 1, 1, 0, "six bits, chop high, R(5) = +1 at code 1 in both searches gives 1");
        set_step(0, 0, 1, -9, -1, 3, 9);
        set_step(1, 0, 1, -9, -1, 3, 9);
        calibrate(1, 1, 0, 1, "six bits, chop high, R(5) = +3 at code 1 in both searches gives 0 and oor");
        set_step(1, 0, 1, -9, -1, 1, 9);
        calibrate(1, 1, 1, 1, "six bits, chop high, searches 0 (oor) and 1 round up to 1");

        // Change fine and chop while idle, every mode after every other
        set_step(0, 26, 2, -9, -1, 1, 9);
        set_step(1, 30, 2, -9, -1, 1, 9);
        calibrate(1, 1, 29, 0, "mode change while idle, six bits chop high");
        calibrate(0, 0, 28, 0, "mode change while idle, five bits chop low");
        calibrate(1, 0, 27, 0, "mode change while idle, six bits chop low");
        calibrate(0, 1, 30, 0, "mode change while idle, five bits chop high");
        calibrate(1, 1, 29, 0, "mode change while idle, back to six bits chop high");

        // Change fine and chop during a calibration, which only the next start takes
        begin_by_start(0, 0);
        repeat (100) @(negedge clk);
        fine = 1'b1;
        chop = 1'b1;
        expect_result(28, 0, "fine and chop raised during a five-bit calibration");
        calibrate(1, 1, 29, 0, "next start takes fine and chop high");
        begin_by_start(1, 1);
        repeat (500) @(negedge clk);
        fine = 1'b0;
        chop = 1'b0;
        expect_result(29, 0, "fine and chop dropped during a six-bit chop-high calibration");
        begin_by_start(1, 0);
        repeat (200) @(negedge clk);
        fine = 1'b0;
        expect_result(27, 0, "fine dropped during a six-bit calibration");
        calibrate(0, 0, 28, 0, "next start takes fine low");

        // Restart by start during a calibration
        set_step(0, 12, 1, -9, -1, 1, 9);
        begin_by_start(1, 0);
        repeat (150) @(negedge clk);
        set_step(0, 40, 1, -9, -1, 1, 9);
        calibrate(1, 0, 41, 0, "restart during a six-bit chop-low calibration");
        set_step(0, 12, 2, -9, -1, 1, 9);
        set_step(1, 16, 2, -9, -1, 1, 9);
        begin_by_start(0, 1);
        repeat (500) @(negedge clk);
        set_step(0, 7, 1, -9, -1, 1, 9);
        calibrate(1, 0, 8, 0, "restart during the second five-bit search into six bits");
        set_step(0, 12, 1, -9, -1, 1, 9);
        set_step(1, 16, 1, -9, -1, 1, 9);
        begin_by_start(1, 1);
        repeat (600) @(negedge clk);
        set_step(0, 20, 2, -9, -1, 1, 9);
        calibrate(0, 0, 22, 0, "restart during the second six-bit search into five bits");

        // Stop the clock while busy, then reset with no clock edge
        set_step(0, 12, 1, -9, -1, 1, 9);
        begin_by_start(1, 0);
        repeat (100) @(negedge clk);
        running = 1'b0;
        edges_before = edges;
        #500;
        if (busy !== 1'b1) fail("busy fell while the clock was stopped");
        rst_n = 1'b0;
        origin = -1;
        busy_expect = 0;
        done_expect = 0;
        busy_before = 0;
        enable_before = 0;
        #5;
        if (busy !== 1'b0 || cmp_en !== 1'b0 || code !== 6'd26 || done !== 1'b0 || chip !== 1'b0)
            fail($sformatf("reset with the clock stopped left busy %b cmp_en %b code %0d done %b chip %b",
                           busy, cmp_en, code, done, chip));
        else
            $display("pass: asynchronous reset with the clock stopped (code %0d)", code);
        if (edges != edges_before) fail("a clock edge ran during the stopped-clock reset");
        #500 rst_n = 1'b1;
        #500;
        expect_start(1, 0);
        running = 1'b1;
        expect_result(13, 0, "six-bit calibration after the stopped-clock reset");

        // Release rst_n with fine and chop held high, so that both six-bit searches run
        set_step(0, 26, 1, -9, -1, 1, 9);
        set_step(1, 32, 1, -9, -1, 1, 9);
        @(negedge clk);
        fine = 1'b1;
        chop = 1'b1;
        rst_n = 1'b0;
        origin = -1;
        busy_expect = 0;
        done_expect = 0;
        busy_before = 0;
        enable_before = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        expect_start(1, 1);
        expect_result(30, 0, "release of rst_n with fine and chop high, searches 27 and 33");

        // Decision tables from the model
        model_case("case_low", 0, 0);
        model_case("case_high", 0, 1);
        model_case("case_fine_low", 1, 0);
        model_case("case_fine_high", 1, 1);

        // Dump the chip streams for the model
        if ($value$plusargs("chips=%s", dump_path)) begin
            dump_fd = $fopen(dump_path, "w");
            if (dump_fd == 0) fail({"cannot write ", dump_path});
            else begin
                $fdisplay(dump_fd, "# baton_ctrl chip stream: chop fine cycle chip code busy");
                set_step(0, 24, 2, -9, -1, 1, 9);
                set_step(1, 24, 2, -9, -1, 1, 9);
                calibrate(0, 0, 26, 0, "chip stream, five bits, chop low");
                calibrate(0, 1, 26, 0, "chip stream, five bits, chop high");
                set_step(0, 26, 1, -9, -1, 1, 9);
                set_step(1, 26, 1, -9, -1, 1, 9);
                calibrate(1, 0, 27, 0, "chip stream, six bits, chop low");
                calibrate(1, 1, 27, 0, "chip stream, six bits, chop high");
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
