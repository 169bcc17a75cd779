// ------------------------------------------------------------------
// adslice_plsgen_1.v    Behavioural model with timing at tt_025C_1v80
// ------------------------------------------------------------------
// This file is generated from the Liberty library adslice__tt_025C_1v80
// by adslice characterise (make characterise) and is not to be edited.

`timescale 1ns / 1ps

`celldefine

module adslice_plsgen_1 (
    input  CLK,
    output P,
    output PB
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Pulses
    reg P_pulse;
    initial P_pulse = 1'b0;
    always @(posedge CLK) begin
        P_pulse <= #0.117 1'b1;
        P_pulse <= #0.456 1'b0;
    end
    assign P = P_pulse;

    reg PB_pulse;
    initial PB_pulse = 1'b1;
    always @(posedge CLK) begin
        PB_pulse <= #0.163 1'b0;
        PB_pulse <= #0.456 1'b1;
    end
    assign PB = PB_pulse;

    // Timing at tt_025C_1v80
    specify
        (posedge CLK => (P +: 1'b1)) = (0.117, 0.456);
        (posedge CLK => (PB -: 1'b1)) = (0.456, 0.163);
    endspecify

endmodule
`endcelldefine
