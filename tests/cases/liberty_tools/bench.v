// ------------------------------------------------------------------
// bench.v    Function of the generated Verilog models
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module bench;
    reg     a, b, clk, d, reset_b, enable;
    wire    x, y, z, plain_q, q, q_n, latched, strobe, strobe_bar;
    integer failures, i;

    // Cells under test
    adslice_ckbuf_4    buffer     (.A(a), .X(x));
    adslice_test_nand2 gate_nand  (.A(a), .B(b), .Y(y));
    adslice_test_xor2  gate_xor   (.A(a), .B(b), .X(z));
    adslice_test_dff   plain_flop (.CLK(clk), .D(d), .Q(plain_q));
    adslice_test_dfrtp clear_flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q), .Q_N(q_n));
    adslice_test_plat  latch      (.D(d), .P(enable), .PB(~enable), .Q(latched));
    adslice_test_plsgen generator (.CLK(clk), .P(strobe), .PB(strobe_bar));

    task verify(input value, input wanted, input [8*24-1:0] what);
        if (value !== wanted) begin
            $display("FAIL %0s is %b, wanted %b at %0t ns", what, value, wanted, $time);
            failures = failures + 1;
        end
    endtask

    task pulse;
        begin
            #5 clk = 1;
            #5 clk = 0;
            #5;
        end
    endtask

    initial begin
        failures = 0;
        {a, b, clk, d, reset_b, enable} = 6'b000000;

        // Gates
        for (i = 0; i < 4; i = i + 1) begin
            {a, b} = i;
            #5;
            verify(x, a, "buffer X");
            verify(y, ~(a & b), "nand Y");
            verify(z, a ^ b, "xor X");
        end

        // Clear holds the flop while the plain one captures
        d = 1;
        pulse;
        verify(q, 1'b0, "cleared Q");
        verify(q_n, 1'b1, "cleared Q_N");
        verify(plain_q, 1'b1, "plain Q");

        // Capture after the clear
        reset_b = 1;
        pulse;
        verify(q, 1'b1, "Q after a one");
        verify(q_n, 1'b0, "Q_N after a one");
        d = 0;
        pulse;
        verify(q, 1'b0, "Q after a zero");
        verify(plain_q, 1'b0, "plain Q after a zero");

        // Clear without a clock
        d = 1;
        pulse;
        reset_b = 0;
        #5;
        verify(q, 1'b0, "Q cleared without a clock");

        // Latch follows D while P is high and holds it once P falls
        reset_b = 1;
        d = 1;
        enable = 1;
        #5 verify(latched, 1'b1, "open latch Q");
        d = 0;
        #5 verify(latched, 1'b0, "open latch Q after D fell");
        enable = 0;
        #5 d = 1;
        #5 verify(latched, 1'b0, "closed latch Q");

        // One pulse on a rising CLK, from 0.254 to 0.587 ns, and none on a falling one
        clk = 1;
        #0.2 verify(strobe, 1'b0, "P before its start");
        verify(strobe_bar, 1'b1, "PB before its start");
        #0.2 verify(strobe, 1'b1, "P within the pulse");
        verify(strobe_bar, 1'b0, "PB within the pulse");
        #0.3 verify(strobe, 1'b0, "P after its end");
        verify(strobe_bar, 1'b1, "PB after its end");
        #5 clk = 0;
        #0.4 verify(strobe, 1'b0, "P after a falling CLK");
        verify(strobe_bar, 1'b1, "PB after a falling CLK");

        if (failures == 0)
            $display("bench PASS");
        else
            $display("bench FAIL with %0d failures", failures);
        $finish;
    end
endmodule
