`timescale 1ns / 1ps

module ldd_treg_tb;

    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 50000;
    localparam int SHOWN = 20;

    logic TCK = 1'b0;
    logic RST_N;
    logic SHIFT = 1'b0;
    logic UPDATE = 1'b0;
    logic SDI = 1'b0;
    wire SDO, FORCE_EN, FORCE_VAL, PE_OFF, REP_EN;

    ldd_treg dut (.*);

    always #(PERIOD / 2) TCK = ~TCK;

    // reference model: the last eight bits shifted in, oldest first, and the held copy
    bit chain[$];
    bit [3:0] held;

    integer seed = 20250;
    int failures = 0;
    int checks = 0;
    int ripples = 0;

    task automatic model_reset;
        chain.delete();
        repeat (8) chain.push_back(1'b0);
        held = 4'h0;
    endtask

    // the newest bit is register bit 0, the oldest (SDO) bit 7
    task automatic model_edge(input bit shift, input bit update, input bit sdi);
        if (update)
            for (int i = 0; i < 4; i++)
                held[i] = chain[7 - i];
        if (shift) begin
            chain.push_back(sdi);
            void'(chain.pop_front());
        end
    endtask

    function automatic logic [4:0] expected;
        return {chain[0], held[3], held[2], held[1], held[0]};
    endfunction

    task automatic compare(input string where);
        logic [4:0] seen;
        seen = {SDO, REP_EN, PE_OFF, FORCE_VAL, FORCE_EN};
        checks++;
        if (seen !== expected()) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns (%s): SDO REP_EN PE_OFF FORCE_VAL FORCE_EN %b, model %b",
                         $realtime, where, seen, expected());
        end
    endtask

    // the four outputs must hold through every edge with SHIFT alone
    always @(FORCE_EN or FORCE_VAL or PE_OFF or REP_EN)
        if (RST_N === 1'b1 && SHIFT === 1'b1 && UPDATE === 1'b0) begin
            ripples++;
            failures++;
            if (failures <= SHOWN)
                $display("outputs moved at %0.3f ns with SHIFT alone asserted", $realtime);
        end

    // inputs change on the falling edge, away from the sampling edge
    task automatic cycle(input bit shift, input bit update, input bit sdi);
        @(negedge TCK);
        SHIFT = shift;
        UPDATE = update;
        SDI = sdi;
        @(posedge TCK);
        model_edge(shift, update, sdi);
        #1 compare("edge");
    endtask

    task automatic shift_word(input logic [7:0] word, input int length);
        for (int i = length - 1; i >= 0; i--)
            cycle(1'b1, 1'b0, word[i % 8]);
    endtask

    task automatic load(input logic [7:0] word);
        shift_word(word, 8);
        cycle(1'b0, 1'b1, 1'b0);
    endtask

    // reset asserted at an offset from the last edge, held over an edge with
    // every input active, and released on a falling edge with SHIFT and UPDATE low
    task automatic reset_pulse(input real offset);
        #(offset);
        RST_N = 1'b0;
        model_reset();
        #0.5 compare("reset asserted");
        @(negedge TCK);
        SHIFT = 1'b1;
        UPDATE = 1'b1;
        SDI = 1'b1;
        @(posedge TCK);
        #1 compare("edge in reset");
        @(negedge TCK);
        SHIFT = 1'b0;
        UPDATE = 1'b0;
        SDI = 1'b0;
        #2 RST_N = 1'b1;
        compare("reset released");
    endtask

    function automatic int draw(input int range);
        return ($random(seed) & 32'h7fffffff) % range;
    endfunction

    localparam logic [79:0] WORDS = 80'h01_02_04_08_0f_f0_a5_5a_ff_00;

    function automatic logic [7:0] word(input int index);
        return WORDS[79 - 8 * index -: 8];
    endfunction

    initial begin
        RST_N = 1'b0;
        model_reset();
        #1 compare("power-up reset");
        @(negedge TCK);
        #2 RST_N = 1'b1;

        // single bits and patterns, read back on SDO by the next load
        for (int i = 0; i < 10; i++)
            load(word(i));

        // outputs hold through a whole shift
        load(8'h0f);
        shift_word(8'h00, 8);
        shift_word(8'hff, 11);

        // idle edges with SDI moving
        repeat (6) cycle(1'b0, 1'b0, draw(2));

        // shifts of every length from none to beyond the register
        for (int length = 0; length < 20; length++) begin
            shift_word(draw(256), length);
            cycle(1'b0, 1'b1, draw(2));
        end

        // UPDATE with SHIFT takes the contents ahead of the shift
        load(8'h3c);
        shift_word(8'h96, 8);
        repeat (5) cycle(1'b1, 1'b1, draw(2));

        // UPDATE alone, repeated
        shift_word(8'h0a, 8);
        repeat (3) cycle(1'b0, 1'b1, 1'b0);
        shift_word(8'h05, 4);
        repeat (3) cycle(1'b0, 1'b1, 1'b1);

        // reset in the middle of a shift, at several points of the cycle
        for (int i = 0; i < 10; i++) begin
            load(8'hff);
            shift_word(word(i), 1 + i % 7);
            reset_pulse(0.5 + 1.7 * i);
            load(word(i));
        end

        // random traffic with rare resets
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            if (draw(500) == 0)
                reset_pulse(0.2 + draw(170) * 0.1);
            cycle(draw(4) != 0, draw(8) == 0, draw(2));
        end

        $display("compared %0d times, %0d ripples", checks, ripples);
        if (checks < RANDOM_CYCLES)
            failures++;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
