`timescale 1ps / 1fs

// drives ldd_model with a bit pattern, one step a picosecond
//   +bits=FILE          the pattern, one bit a line
//   +start=PS +ui=PS    first bit boundary and bit period
//   +wave=FILE          time (s) and die current (mA) at every step
//   +judge_from=N +judge_count=N   bits of the eye
//   +density=FILE       eye density over two bits, for plots
module ldd_model_tb;

    localparam int MAX_BITS = 40000;
    localparam int SHIFTS = 4;
    localparam int MAX_UI = 1000;
    localparam int PHASE_BINS = 200;
    localparam int LEVEL_BINS = 240;
    localparam real LEVEL_LOW = 10.0;
    localparam real LEVEL_STEP = 0.25;

    logic clk = 1'b0;
    logic data;
    real i_die;
    real v_pad;

    ldd_model #(
`include "model_parameters.svh"
    ) model (.clk(clk), .data(data), .i_die(i_die), .v_pad(v_pad));

    logic bits[MAX_BITS];
    int bit_count;
    int start;
    int ui;
    int judge_from;
    int judge_count;
    int wave_file;
    int density_file;
    int stop;
    logic finished = 1'b0;
    string path;

    real lowest_one[SHIFTS][MAX_UI];
    real highest_zero[SHIFTS][MAX_UI];
    int density[PHASE_BINS][LEVEL_BINS];

    always #0.5 clk = ~clk;

    function automatic logic bit_at(int t);
        int index;
        if (t < start) return bits[0];
        index = (t - start) / ui;
        if (index >= bit_count) return bits[bit_count - 1];
        return bits[index];
    endfunction

    initial begin
        int handle;
        int value;

        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits file");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot read %s", path);
        bit_count = 0;
        while (bit_count < MAX_BITS && $fscanf(handle, "%d", value) == 1) begin
            if (value != 0 && value != 1) $fatal(1, "%s: bit %0d is %0d", path, bit_count, value);
            bits[bit_count] = value[0];
            bit_count++;
        end
        $fclose(handle);
        if (bit_count < 2) $fatal(1, "%s: only %0d bits", path, bit_count);
        if (!$value$plusargs("start=%d", start)) start = 2000;
        if (!$value$plusargs("ui=%d", ui)) ui = 400;
        if (ui > MAX_UI) $fatal(1, "bit period over %0d ps", MAX_UI);
        if (!$value$plusargs("judge_from=%d", judge_from)) judge_from = 0;
        if (!$value$plusargs("judge_count=%d", judge_count)) judge_count = 0;
        if (judge_from + judge_count > bit_count) $fatal(1, "judged bits run past the pattern");
        wave_file = 0;
        if ($value$plusargs("wave=%s", path)) begin
            wave_file = $fopen(path, "w");
            if (wave_file == 0) $fatal(1, "cannot write %s", path);
        end
        density_file = 0;
        if ($value$plusargs("density=%s", path)) begin
            density_file = $fopen(path, "w");
            if (density_file == 0) $fatal(1, "cannot write %s", path);
        end
        for (int s = 0; s < SHIFTS; s++) begin
            for (int p = 0; p < MAX_UI; p++) begin
                lowest_one[s][p] = 1.0e9;
                highest_zero[s][p] = -1.0e9;
            end
        end
        data = bits[0];

        stop = start + (bit_count + 2) * ui;
        wait (finished);
        report();
        $finish;
    end

    // sample the step just taken, then set the bit of the next one
    always @(negedge clk) begin
        int t;
        int bit_index;
        int phase;
        int judged;
        real current;

        t = int'($realtime);
        current = 1.0e3 * i_die;
        if (wave_file != 0) $fwrite(wave_file, "%.6e %.6f\n", 1.0e-12 * t, current);

        if (t >= start) begin
            bit_index = (t - start) / ui;
            phase = (t - start) % ui;
            for (int s = 0; s < SHIFTS; s++) begin
                judged = bit_index - s;
                if (judged >= judge_from && judged < judge_from + judge_count) begin
                    if (bits[judged]) begin
                        if (current < lowest_one[s][phase]) lowest_one[s][phase] = current;
                    end else begin
                        if (current > highest_zero[s][phase]) highest_zero[s][phase] = current;
                    end
                end
            end
            if (density_file != 0 && bit_index >= judge_from && bit_index < judge_from + judge_count) begin
                int column;
                int row;
                column = ((t - start) % (2 * ui)) * PHASE_BINS / (2 * ui);
                row = int'($floor((current - LEVEL_LOW) / LEVEL_STEP));
                if (row >= 0 && row < LEVEL_BINS) density[column][row]++;
            end
        end

        data = bit_at(t);
        if (t >= stop) finished = 1'b1;
    end

    task automatic report();
        real best;
        int best_shift;
        int best_phase;
        real high;
        real low;

        if (wave_file != 0) $fclose(wave_file);
        if (density_file != 0) begin
            for (int column = 0; column < PHASE_BINS; column++) begin
                for (int row = 0; row < LEVEL_BINS; row++)
                    $fwrite(density_file, "%.1f %.3f %0d\n", (column + 0.5) * 2.0 * ui / PHASE_BINS,
                            LEVEL_LOW + (row + 0.5) * LEVEL_STEP, density[column][row]);
                $fwrite(density_file, "\n");
            end
            $fclose(density_file);
        end

        high = 1.0e3 * model.settled_current(1.0);
        low = 1.0e3 * model.settled_current(0.0);
        $display("high_ma = %.4f", high);
        $display("low_ma = %.4f", low);
        if (judge_count == 0) return;

        best = -1.0e9;
        best_shift = 0;
        best_phase = 0;
        for (int s = 0; s < SHIFTS; s++) begin
            for (int p = 0; p < ui; p++) begin
                if (lowest_one[s][p] - highest_zero[s][p] > best) begin
                    best = lowest_one[s][p] - highest_zero[s][p];
                    best_shift = s;
                    best_phase = p;
                end
            end
        end
        $display("eye_ma = %.4f", best);
        $display("eye_pct = %.3f", 100.0 * best / (high - low));
        $display("eye_phase_ps = %0d", best_shift * ui + best_phase);
    endtask

endmodule
