// =============================================================================
// rh_dlhq_1.v          functional model of the DICE latch
// =============================================================================

`timescale 1ns/1ps

module rh_dlhq_1 (D, GATE, Q);

    input  D;
    input  GATE;
    output Q;

    reg state;

    always @*
        if (GATE)
            state = D;

    assign Q = state;

endmodule
