// ------------------------------------------------------------------
// adslice_plat_1.v    Behavioural model with timing at tt_025C_1v80
// ------------------------------------------------------------------
// This file is generated from the Liberty library adslice__tt_025C_1v80
// by adslice characterise (make characterise) and is not to be edited.

`timescale 1ns / 1ps

`celldefine

module adslice_plat_1 (
    input  D,
    input  P,
    input  PB,
    output Q
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Register
    reg  IQ;
    wire IQN;

    always @*
        if (P)
            IQ = D;
    assign IQN = ~IQ;

    // Outputs
    assign Q = IQ;

    // Timing at tt_025C_1v80
    specify
        (D => Q) = (0.228, 0.261);
        (posedge P => (Q +: D)) = (0.218, 0.237);
        $setuphold(negedge P, posedge D, 0.440, -0.237);
        $setuphold(negedge P, negedge D, 0.641, -0.428);
        $width(posedge P, 0.517);
    endspecify

endmodule
`endcelldefine
