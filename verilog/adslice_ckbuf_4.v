// ------------------------------------------------------------------
// adslice_ckbuf_4.v    Behavioural model with timing at tt_025C_1v80
// ------------------------------------------------------------------
// This file is generated from the Liberty library adslice__tt_025C_1v80
// by adslice characterise (make characterise) and is not to be edited.

`timescale 1ns / 1ps

`celldefine

module adslice_ckbuf_4 (
    input  A,
    output X
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Outputs
    assign X = A;

    // Timing at tt_025C_1v80
    specify
        (A => X) = (0.160, 0.159);
    endspecify

endmodule
`endcelldefine
