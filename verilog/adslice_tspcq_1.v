// ------------------------------------------------------------------
// adslice_tspcq_1.v    Behavioural model with timing at tt_025C_1v80
// ------------------------------------------------------------------
// This file is generated from the Liberty library adslice__tt_025C_1v80
// by adslice characterise (make characterise) and is not to be edited.

`timescale 1ns / 1ps

`celldefine

module adslice_tspcq_1 (
    input  CLK,
    input  D,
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

    always @(posedge CLK)
        IQ <= D;
    assign IQN = ~IQ;

    // Outputs
    assign Q = IQ;

    // Timing at tt_025C_1v80
    specify
        (posedge CLK => (Q +: D)) = (0.396, 0.383);
        $width(posedge CLK, 0.652);
        $width(negedge CLK, 0.551);
        $setup(posedge D, posedge CLK, 0.000);
        $hold(posedge CLK, posedge D, 0.331);
        $setuphold(posedge CLK, negedge D, 0.548, -0.346);
    endspecify

endmodule
`endcelldefine
