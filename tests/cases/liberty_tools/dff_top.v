// ------------------------------------------------------------------
// dff_top.v    One flip-flop between ports, for OpenSTA
// ------------------------------------------------------------------

module top (input clk, input d, output q);
    adslice_test_dff u0 (.CLK(clk), .D(d), .Q(q));
endmodule
