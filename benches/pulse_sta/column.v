// ------------------------------------------------------------------
// column.v    Two pulsed latches on one generator
// ------------------------------------------------------------------
module column (CLK, IN, OUT);
  input CLK, IN; output OUT;
  wire p, pb, q0, q1, d1;
  gen g (.CLK(CLK), .P(p), .PB(pb));
  lat l0 (.D(IN), .P(p), .PB(pb), .Q(q0));
  dly b0 (.A(q0), .X(d1));
  lat l1 (.D(d1), .P(p), .PB(pb), .Q(q1));
  assign OUT = q1;
endmodule
