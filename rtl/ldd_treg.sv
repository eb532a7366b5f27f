`timescale 1ns / 1ps

module ldd_treg (
    input  logic TCK,
    input  logic RST_N,
    input  logic SHIFT,
    input  logic UPDATE,
    input  logic SDI,
    output logic SDO,
    output logic FORCE_EN,
    output logic FORCE_VAL,
    output logic PE_OFF,
    output logic REP_EN
);

    // first bit shifted in lands in bit 7 after eight clocks
    logic [7:0] shift_reg;
    logic [3:0] update_reg;

    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N)
            shift_reg <= 8'h00;
        else if (SHIFT)
            shift_reg <= {shift_reg[6:0], SDI};
    end

    // bits 7 to 4 are spare: they shift through and drive nothing
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N)
            update_reg <= 4'h0;
        else if (UPDATE)
            update_reg <= shift_reg[3:0];
    end

    assign SDO       = shift_reg[7];
    assign FORCE_EN  = update_reg[0];
    assign FORCE_VAL = update_reg[1];
    assign PE_OFF    = update_reg[2];
    assign REP_EN    = update_reg[3];

endmodule
