// Controller wrapper for the calibration bench

`timescale 1ns/1ps

module cal_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       chop,
    input  logic       fine,
    input  logic       d,
    output logic       chip,
    output logic       busy,
    output logic       cmp_en,
    output logic [5:0] code,
    output logic       done,
    output logic       oor
);

    baton_ctrl controller (.*);

    // Report each estimate and the result as bench figures
    int estimate = 0;

    always @(posedge clk) begin
        if (controller.busy && controller.last) begin
            estimate <= estimate + 1;
            $display("estimate%0d_code = %0d", estimate + 1, controller.code);
            $display("estimate%0d_r5 = %0d", estimate + 1, controller.sum);
        end
    end

    always @(posedge done) begin
        $display("final_code = %0d", code);
        $display("oor = %0d", oor);
    end

endmodule
