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
        (D => Q) = (0.341, 0.325);
        (posedge P => (Q +: D)) = (0.327, 0.304);
        $setuphold(negedge P, posedge D, 0.401, -0.254);
        $setuphold(negedge P, negedge D, 0.584, -0.412);
        $width(posedge P, 0.465);
    endspecify

endmodule
`endcelldefine
