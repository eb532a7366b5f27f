`timescale 1ns / 1ps

module ldd_treg_reset_tb;

    // every input unknown at power-up
    logic TCK, RST_N, SHIFT, UPDATE, SDI;
    wire SDO, FORCE_EN, FORCE_VAL, PE_OFF, REP_EN;

    ldd_treg dut (.*);

    int unknown = 0;

    task automatic count(input string when);
        logic [4:0] outputs;
        int found = 0;
        outputs = {SDO, FORCE_EN, FORCE_VAL, PE_OFF, REP_EN};
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found++;
        $display("%s: SDO FORCE_EN FORCE_VAL PE_OFF REP_EN %b", when, outputs);
        unknown += found;
    endtask

    initial begin
        #5 RST_N = 1'b0;
        #5 count("reset with the other inputs unknown");

        // first clocks with known inputs, loading zeros
        TCK = 1'b0;
        SHIFT = 1'b1;
        UPDATE = 1'b1;
        SDI = 1'b0;
        #5 RST_N = 1'b1;
        repeat (4) begin
            #5 TCK = 1'b1;
            #10 TCK = 1'b0;
            #5;
        end
        count("after four clocks");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
