// baton_ctrl reset testbench

`timescale 1ns/1ps

module tb_reset;

    localparam real HALF = 45.65;

    // Every input starts unknown, and the RTL has no initial values
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       chop;
    logic       fine;
    logic       d;
    logic       chip;
    logic       busy;
    logic       cmp_en;
    logic [5:0] code;
    logic       done;
    logic       oor;
    logic       running = 1'b0;

    baton_ctrl dut (.*);

    always begin
        #HALF;
        if (running) clk = ~clk;
    end

    int unknown = 0;
    int checks = 0;

    function automatic int count_unknown();
        logic [10:0] outputs;
        int total;
        outputs = {chip, busy, cmp_en, code, done, oor};
        total = 0;
        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) total++;
        return total;
    endfunction

    task automatic check(input string label);
        int found;
        found = count_unknown();
        checks++;
        if (found != 0) $display("unknown: %0d output bits %s at %0.1f ns: %b %b %b %b %b %b", found, label, $realtime, chip, busy, cmp_en, code, done, oor);
        unknown += found;
    endtask

    // Drive d from the strobe while the comparator is enabled, unknown otherwise
    logic toggle = 1'b0;

    always @(posedge clk) begin
        toggle = ~toggle;
        if (cmp_en === 1'b1) #1 d = toggle;
        else #1 d = 1'bx;
        check("after a clock edge");
    end

    initial begin : script
        int chips;

        // Outputs must read unknown before reset, or this test sees nothing
        #5;
        if (count_unknown() != 11) begin
            $display("error: outputs known before any reset, X is hidden");
            $fatal(1);
        end

        // Assert reset with the clock unknown and stopped
        #5 rst_n = 1'b0;
        #1 check("after rst_n fell with no clock");
        if (code !== 6'd26 || busy !== 1'b0 || cmp_en !== 1'b0) begin
            $display("error: reset values wrong, code %b busy %b cmp_en %b", code, busy, cmp_en);
            $fatal(1);
        end

        // Clock in reset, then release into a calibration
        clk = 1'b0;
        start = 1'b0;
        chop = 1'b0;
        fine = 1'b0;
        d = 1'bx;
        running = 1'b1;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        @(posedge done);
        repeat (50) @(negedge clk);

        // Reset in the middle of a six-bit chop-high calibration, then let one run
        chop = 1'b1;
        fine = 1'b1;
        start = 1'b1;
        @(posedge busy);
        start = 1'b0;
        repeat (400) @(negedge clk);
        rst_n = 1'b0;
        #1 check("after rst_n fell during a calibration");
        repeat (5) @(negedge clk);
        rst_n = 1'b1;

        // Count the chips of the calibration that the release starts
        @(posedge busy);
        chips = 0;
        forever begin
            @(negedge clk);
            if (busy !== 1'b1) break;
            chips++;
        end
        if (chips != 876 || done !== 1'b1) begin
            $display("error: six-bit chop-high calibration ran %0d chips, done %b", chips, done);
            $fatal(1);
        end
        $display("six-bit chop-high calibration: %0d chips, code %0d", chips, code);
        repeat (50) @(negedge clk);

        $display("checks = %0d", checks);
        $display("x_after_reset = %0d", unknown);
        $finish;
    end

    initial begin : watchdog
        #5ms;
        $display("watchdog: the reset bench did not finish");
        $fatal(1);
    end

endmodule
