// baton-tune calibration controller

`timescale 1ns/1ps

module baton_ctrl (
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

    localparam int SETTLE = 10;
    localparam int LENGTH = 73;
    localparam logic [5:0] CODE_IDLE = 6'd26;
    localparam logic [5:0] CODE_FIRST = 6'd32;
    localparam logic [5:0] MASK_FIRST = 6'b100000;

    // Synchronise reset release
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Synchronise start
    logic [2:0] start_pipe;
    logic       launch;
    logic       begin_cal;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_pipe <= 3'b111;
            launch     <= 1'b1;
        end else begin
            start_pipe <= {start_pipe[1:0], start};
            launch     <= 1'b0;
        end

    // Synchronise chop and fine without a reset, so that they are valid by the
    // first calibration, which starts on the edge after the reset synchroniser releases
    logic [1:0] chop_pipe;
    logic [1:0] fine_pipe;

    always_ff @(posedge clk) begin
        chop_pipe <= {chop_pipe[0], chop};
        fine_pipe <= {fine_pipe[0], fine};
    end

    assign begin_cal = launch | (start_pipe[1] & ~start_pipe[2]);

    // Capture the decision on the falling edge, because the comparator's
    // latch output changes within a few ns after the rising edge that strobes it.
    logic decision;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)    decision <= 1'b0;
        else if (cmp_en) decision <= d;

    // Calibration state
    logic              chop_mode;
    logic              fine_mode;
    logic              second;
    logic [5:0]        lfsr;
    logic [5:0]        history;
    logic [6:0]        count;
    logic [5:0]        mask;
    logic [5:0]        prefix;
    logic signed [7:0] total;
    logic signed [7:0] low_r;
    logic signed [7:0] high_r;
    logic [5:0]        first_code;
    logic              first_oor;

    // The five-bit search holds code[0] at 0, so its last estimate tests code[1]
    // and its codes step by two
    logic [5:0] step;
    logic [5:0] code_top;
    logic       last_bit;

    assign step     = fine_mode ? 6'd1 : 6'd2;
    assign code_top = fine_mode ? 6'd63 : 6'd62;
    assign last_bit = fine_mode ? mask[0] : mask[1];

    // Correlate with the chip that the stimulus held five chips before the
    // strobe. history[5] is that chip, because the stimulus flip-flop adds a cycle.
    logic              in_window;
    logic              last;
    logic              invert;
    logic signed [7:0] sum;

    assign in_window = count >= 7'(SETTLE);
    assign last      = count == 7'(LENGTH - 1);
    assign sum       = !in_window ? total :
                       (decision == history[5]) ? total + 8'sd1 : total - 8'sd1;

    // Complement the chips of the second search, starting with the chip that
    // the stimulus holds across its code change
    assign invert = chop_mode & (second | (last_bit & (count >= 7'(LENGTH - 2))));

    // Close the estimate
    logic              keep;
    logic [5:0]        next_prefix;
    logic signed [7:0] next_low;
    logic signed [7:0] next_high;
    logic [5:0]        result;
    logic              result_oor;
    logic [6:0]        pair_sum;
    logic [5:0]        average;

    assign keep        = sum < 0;
    assign next_prefix = keep ? code : prefix;
    assign next_low    = keep ? sum : low_r;
    assign next_high   = keep ? high_r : sum;

    // Pick between the bracketing codes, ties to the upper one. Code 0 is
    // never estimated and counts as R(5) = -1, so code 1 wins unless R(5)
    // there is +3 or more.
    logic signed [7:0] bracket_low;

    assign bracket_low = (next_prefix == 6'd0) ? -8'sd1 : next_low;

    always_comb begin
        if (next_prefix == code_top) begin
            result     = code_top;
            result_oor = 1'b1;
        end else begin
            result     = (next_high + bracket_low <= 0) ? next_prefix + step : next_prefix;
            result_oor = result == 6'd0;
        end
    end

    // Average the two searches in steps of the mode, half-way rounding up
    assign pair_sum = {1'b0, first_code} + {1'b0, result} + {1'b0, step};
    assign average  = pair_sum[6:1] & {5'b11111, fine_mode};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            chip       <= 1'b0;
            busy       <= 1'b0;
            cmp_en     <= 1'b0;
            code       <= CODE_IDLE;
            done       <= 1'b0;
            oor        <= 1'b0;
            chop_mode  <= 1'b0;
            fine_mode  <= 1'b0;
            second     <= 1'b0;
            lfsr       <= 6'h3f;
            history    <= 6'h00;
            count      <= 7'd0;
            mask       <= MASK_FIRST;
            prefix     <= 6'd0;
            total      <= 8'sd0;
            low_r      <= 8'sd0;
            high_r     <= 8'sd0;
            first_code <= 6'd0;
            first_oor  <= 1'b0;
        end else if (begin_cal) begin
            chip      <= 1'b1;
            busy      <= 1'b1;
            cmp_en    <= 1'b1;
            code      <= CODE_FIRST;
            done      <= 1'b0;
            oor       <= 1'b0;
            chop_mode <= chop_pipe[1];
            fine_mode <= fine_pipe[1];
            second    <= 1'b0;
            lfsr      <= 6'h3f;
            history   <= {history[4:0], chip};
            count     <= 7'd0;
            mask      <= MASK_FIRST;
            prefix    <= 6'd0;
            total     <= 8'sd0;
        end else if (busy) begin
            lfsr    <= {lfsr[1] ^ lfsr[0], lfsr[5:1]};
            chip    <= lfsr[1] ^ invert;
            history <= {history[4:0], chip};
            count   <= count + 7'd1;
            total   <= sum;

            if (last) begin
                count  <= 7'd0;
                total  <= 8'sd0;
                prefix <= next_prefix;
                low_r  <= next_low;
                high_r <= next_high;

                if (!last_bit) begin
                    mask <= mask >> 1;
                    code <= next_prefix | (mask >> 1);
                end else if (chop_mode && !second) begin
                    first_code <= result;
                    first_oor  <= result_oor;
                    second     <= 1'b1;
                    mask       <= MASK_FIRST;
                    prefix     <= 6'd0;
                    code       <= CODE_FIRST;
                end else begin
                    code   <= chop_mode ? average : result;
                    oor    <= chop_mode ? (first_oor | result_oor) : result_oor;
                    done   <= 1'b1;
                    busy   <= 1'b0;
                    cmp_en <= 1'b0;
                    chip   <= 1'b0;
                end
            end
        end

endmodule
