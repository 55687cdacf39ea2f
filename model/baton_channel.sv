// baton-tune channel, real-number model

`timescale 1ns/1ps

// Every voltage is the differential-mode half (vp - vn)/2 about vocm. Each
// biquad is its multiple-feedback network in node equations around an
// amplifier of DC gain a0 with poles wp and we:
//
//   X:    C1 dvx/dt = Gin (vin - vx) + G2 (vs - vx) + G3 (vo - vx)
//   sum:  (C2 + Cs) dvs/dt = G2 (vx - vs) + C2 dvo/dt
//   amp:  dva/dt = wp (-a0 vs - va),  dvo/dt = we (va - vo)
//
// biquad1's input is the signal through the bench source, the mux and R1, or
// in calibration the stimulus level through its own resistance into X.
// biquad2's input is biquad1's output. The comparator is a sign with an offset.
module baton_channel (
    input  logic       clk,
    input  logic       chip,
    input  logic       busy,
    input  logic       cmp_en,
    input  logic [5:0] code,
    output logic       d
);

    // Parameters from the block simulations
    real chip_period;
    real r1 [0:1], r2 [0:1], r3 [0:1], a0 [0:1];
    real c1 [0:1][0:63], c2 [0:1][0:63], cs [0:1][0:63];
    real wp [0:1][0:63], we [0:1][0:63];
    real stim_level, stim_r, mux_r, bench_r, cmp_offset;
    int  known;
    bit  loaded = 0;
    real made_h, made_r_scale, made_c_scale;

    // Spread applied by a testbench: resistor and capacitor scale, output offset
    real r_scale = 1.0;
    real c_scale = 1.0;
    real offset_out = 0.0;

    // Code of a name stem_NN, or -1 when the name is not of that form
    function automatic int code_of(input string name, input string stem);
        string digits;
        int    n;
        if (name.len() < stem.len() + 2 || name.len() > stem.len() + 3) return -1;
        if (name.substr(0, stem.len() - 1) != stem || name.substr(stem.len(), stem.len()) != "_") return -1;
        digits = name.substr(stem.len() + 1, name.len() - 1);
        n = digits.atoi();
        if ($sformatf("%0d", n) != digits) return -1;
        return (n < 64) ? n : -1;
    endfunction

    // Store one named parameter, counting the names that the model knows
    task automatic store(input string name, input real number);
        string prefix;
        int n;
        known++;
        if (name == "chip_period") chip_period = number;
        else if (name == "stim_level") stim_level = number;
        else if (name == "stim_r") stim_r = number;
        else if (name == "mux_r") mux_r = number;
        else if (name == "bench_r") bench_r = number;
        else if (name == "cmp_offset") cmp_offset = number;
        else begin
            known--;
            for (int k = 0; k < 2; k++) begin
                prefix = $sformatf("b%0d_", k + 1);
                if (name == {prefix, "r1"}) begin r1[k] = number; known++; end
                if (name == {prefix, "r2"}) begin r2[k] = number; known++; end
                if (name == {prefix, "r3"}) begin r3[k] = number; known++; end
                if (name == {prefix, "a0"}) begin a0[k] = number; known++; end
                n = code_of(name, {prefix, "c1"});
                if (n >= 0) begin c1[k][n] = number; known++; end
                n = code_of(name, {prefix, "c2"});
                if (n >= 0) begin c2[k][n] = number; known++; end
                n = code_of(name, {prefix, "cs"});
                if (n >= 0) begin cs[k][n] = number; known++; end
                n = code_of(name, {prefix, "wp"});
                if (n >= 0) begin wp[k][n] = number; known++; end
                n = code_of(name, {prefix, "we"});
                if (n >= 0) begin we[k][n] = number; known++; end
            end
        end
    endtask

    // Read the parameter file, which must name every parameter once
    task automatic load(input string path);
        int fd, status;
        string name, rest;
        real number;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open model parameters %s", path);
            $fatal(1);
        end
        known = 0;
        while (!$feof(fd)) begin
            status = $fscanf(fd, " %s", name);
            if (status != 1) break;
            if (name.substr(0, 0) == "#") begin
                status = $fgets(rest, fd);
                continue;
            end
            status = $fscanf(fd, " %f", number);
            if (status != 1) begin
                $display("error: model parameter %s has no number", name);
                $fatal(1);
            end
            store(name, number);
        end
        $fclose(fd);
        if (known != 6 + 2 * (4 + 5 * 64)) begin
            $display("error: %s holds %0d model parameters, %0d expected", path, known, 6 + 2 * (4 + 5 * 64));
            $fatal(1);
        end
        made_h = 0.0;
        loaded = 1;
        clear();
    endtask

    // Node order of the state: X, sum, first stage and output of biquad1, then biquad2
    localparam int NODES = 8;
    localparam int ORDER = 9;

    // Second poles above this are taken as none, so that the output follows
    // the first stage. biquad1's loop has more than 90 degrees of margin at
    // some corners, which the fit returns as a pole at 1e12 rad/s.
    localparam real NO_POLE = 1e11;

    // Continuous system dy/dt = A y + B vin at one code and mode
    real a_matrix [0:NODES-1][0:NODES-1];
    real b_vector [0:NODES-1];

    task automatic equations(input int at_code, input bit cal_mode);
        real gin, g2, g3, c1k, c2k, csum, wp_k, we_k;
        int  x, s, a, o;
        for (int row = 0; row < NODES; row++) begin
            b_vector[row] = 0.0;
            for (int column = 0; column < NODES; column++) a_matrix[row][column] = 0.0;
        end
        for (int k = 0; k < 2; k++) begin
            x = 4 * k;
            s = x + 1;
            a = x + 2;
            o = x + 3;
            g2 = 1.0 / (r2[k] * r_scale);
            g3 = 1.0 / (r3[k] * r_scale);
            c1k = c1[k][at_code] * c_scale;
            c2k = c2[k][at_code] * c_scale;
            csum = c2k + cs[k][at_code];
            wp_k = wp[k][at_code];
            we_k = we[k][at_code];
            if (k == 1)        gin = 1.0 / (r1[k] * r_scale);
            else if (cal_mode) gin = 1.0 / (stim_r * r_scale);
            else               gin = 1.0 / (r1[k] * r_scale + mux_r + bench_r);

            // X: C1 dvx/dt = Gin (vin - vx) + G2 (vs - vx) + G3 (vo - vx)
            a_matrix[x][x] = -(gin + g2 + g3) / c1k;
            a_matrix[x][s] = g2 / c1k;
            a_matrix[x][o] = g3 / c1k;
            if (k == 0) b_vector[x] = gin / c1k;
            else        a_matrix[x][3] = gin / c1k;

            // amplifier: dva/dt = wp (-a0 vs - va), dvo/dt = we (va - vo)
            a_matrix[a][s] = -wp_k * a0[k];
            a_matrix[a][a] = -wp_k;
            if (we_k < NO_POLE) begin
                a_matrix[o][a] = we_k;
                a_matrix[o][o] = -we_k;
            end else begin
                a_matrix[o][s] = a_matrix[a][s];
                a_matrix[o][a] = a_matrix[a][a];
            end

            // sum: (C2 + Cs) dvs/dt = G2 (vx - vs) + C2 dvo/dt
            a_matrix[s][x] = g2 / csum;
            a_matrix[s][s] = -g2 / csum;
            for (int column = 0; column < NODES; column++)
                a_matrix[s][column] += c2k / csum * a_matrix[o][column];
        end
    endtask

    // Exact step of h with the input held: the exponential of [A B; 0 0] h
    real work [0:ORDER-1][0:ORDER-1];
    real power [0:ORDER-1][0:ORDER-1];
    real total [0:ORDER-1][0:ORDER-1];
    real product [0:ORDER-1][0:ORDER-1];

    task automatic next_power();
        real sum;
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++) begin
                sum = 0.0;
                for (int inner = 0; inner < ORDER; inner++) sum += power[row][inner] * work[inner][column];
                product[row][column] = sum;
            end
    endtask

    task automatic square_total();
        real sum;
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++) begin
                sum = 0.0;
                for (int inner = 0; inner < ORDER; inner++) sum += total[row][inner] * total[inner][column];
                product[row][column] = sum;
            end
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++) total[row][column] = product[row][column];
    endtask

    task automatic exponential(input real h);
        real norm, row_sum;
        int  squarings;

        // Scale the augmented matrix until its norm is below 0.5
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++)
                work[row][column] = (row < NODES && column < NODES) ? a_matrix[row][column] * h :
                                    (row < NODES && column == NODES) ? b_vector[row] * h : 0.0;
        norm = 0.0;
        for (int row = 0; row < ORDER; row++) begin
            row_sum = 0.0;
            for (int column = 0; column < ORDER; column++)
                row_sum += (work[row][column] < 0.0) ? -work[row][column] : work[row][column];
            if (row_sum > norm) norm = row_sum;
        end
        squarings = 0;
        while (norm > 0.5) begin
            norm *= 0.5;
            squarings++;
        end
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++)
                work[row][column] = work[row][column] / (2.0 ** squarings);

        // Sum the Taylor series, then square back
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++) begin
                total[row][column] = (row == column) ? 1.0 : 0.0;
                power[row][column] = total[row][column];
            end
        for (int term = 1; term <= 14; term++) begin
            next_power();
            for (int row = 0; row < ORDER; row++)
                for (int column = 0; column < ORDER; column++) begin
                    power[row][column] = product[row][column] / term;
                    total[row][column] += power[row][column];
                end
        end
        for (int step = 0; step < squarings; step++) square_total();
    endtask

    // Discrete systems, one for each code and mode, made when first needed
    real phi [0:127][0:NODES-1][0:NODES-1];
    real gamma [0:127][0:NODES-1];
    bit  made [0:127];
    int  slot;

    task automatic prepare(input int at_code, input bit cal_mode, input real h);
        // Compare the step loosely, because a clock period read from $realtime
        // differs from the last in its last bits
        if ((h - made_h) * (h - made_h) > 1e-12 * h * h || r_scale != made_r_scale || c_scale != made_c_scale) begin
            foreach (made[n]) made[n] = 0;
            made_h = h;
            made_r_scale = r_scale;
            made_c_scale = c_scale;
        end
        slot = 2 * at_code + cal_mode;
        if (!made[slot]) begin
            equations(at_code, cal_mode);
            exponential(h);
            for (int row = 0; row < NODES; row++) begin
                gamma[slot][row] = total[row][NODES];
                for (int column = 0; column < NODES; column++) phi[slot][row][column] = total[row][column];
            end
            made[slot] = 1;
        end
    endtask

    // Advance the prepared system by one step with the input held at vin
    real state [0:NODES-1];
    real next [0:NODES-1];

    task automatic advance(input real vin);
        real sum;
        for (int row = 0; row < NODES; row++) begin
            sum = gamma[slot][row] * vin;
            for (int column = 0; column < NODES; column++) sum += phi[slot][row][column] * state[column];
            next[row] = sum;
        end
        for (int row = 0; row < NODES; row++) state[row] = next[row];
    endtask

    // Discharge every node
    task automatic clear();
        for (int row = 0; row < NODES; row++) state[row] = 0.0;
    endtask

    // Differential output at the comparator
    function automatic real output_voltage();
        return 2.0 * state[7];
    endfunction

    // Clocked operation: strobe and stimulus flip-flop on the rising edge,
    // then step the chip once the controller's code and busy have settled.
    // The level is held across the chip, so one exact step covers it.
    logic    level;
    realtime last_edge = -1.0;
    real     period;

    always @(posedge clk) begin
        if (loaded) begin
            if (cmp_en === 1'b1) d <= (output_voltage() + offset_out - cmp_offset > 0.0);
            level <= chip;
            period = (last_edge >= 0.0) ? ($realtime - last_edge) * 1e-9 : chip_period;
            last_edge = $realtime;
        end
    end

    always @(negedge clk) begin
        if (loaded) begin
            prepare(((^code) === 1'bx) ? 26 : code, busy === 1'b1, period);
            if (busy === 1'b1) advance((level === 1'b1) ? stim_level : -stim_level);
            else               advance(0.0);
        end
    end

    initial d = 1'b0;

endmodule
