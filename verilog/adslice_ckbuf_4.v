// ------------------------------------------------------------------
// adslice_ckbuf_4.v    Balanced clock buffer, behavioural model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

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

    buf (X, A);

endmodule
