// =============================================================================
// rh_dfrbpq_1.v          model of the DICE flip-flop, written by iterchain.verilog
// =============================================================================

// The cell is not characterised yet, so the model has no specify block.

`timescale 1ns/1ps

module rh_dfrbpq_1 (CLK, D, RESET_B, Q);

    input  CLK;
    input  D;
    input  RESET_B;
    output Q;

    reg state;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= D;

    assign Q = state;

endmodule
