// =============================================================================
// rh_dlhq_1.v          model of the DICE latch, written by iterchain.verilog
// =============================================================================

// Delays, setup, hold and pulse width are read from rhcells_typ_1p20V_25C.lib at an
// input slew of 96.6 ps and a load of 23.4 fF.

`timescale 1ns/1ps

module rh_dlhq_1 (D, GATE, Q);

    input  D;
    input  GATE;
    output Q;

    reg state;
    reg notifier;

    always @*
        if (GATE)
            state = D;

    assign Q = state;

    specify
        (D => Q) = (0.301, 0.326);
        (posedge GATE => (Q +: D)) = (0.357, 0.392);
        $setuphold(negedge GATE, posedge D, 0.097, -0.056, notifier);
        $setuphold(negedge GATE, negedge D, 0.169, -0.073, notifier);
        $width(posedge GATE, 0.243, 0, notifier);
    endspecify

endmodule
