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
        (D => Q) = (0.302, 0.324);
        (posedge GATE => (Q +: D)) = (0.334, 0.365);
        $setuphold(negedge GATE, posedge D, 0.086, -0.048, notifier);
        $setuphold(negedge GATE, negedge D, 0.155, -0.069, notifier);
        $width(posedge GATE, 0.210, 0, notifier);
    endspecify

endmodule
