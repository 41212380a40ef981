// =============================================================================
// tb_c2_1.v  drives c2_1 through every step of both inputs
// =============================================================================
// Each line is "A B Y DELAY", DELAY in ns from the input edge to the output
// edge, or "hold" when the output did not change.

`timescale 1ns / 1fs

module tb;
    reg  A, B;
    wire Y;
    real t_apply, t_change;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
    c2_1 dut (.Y(Y), .A(A), .B(B), .VPWR(vpwr), .VGND(vgnd));
`else
    c2_1 dut (.Y(Y), .A(A), .B(B));
`endif

    always @(Y) t_change = $realtime;

    task apply(input a, input b);
        begin
            t_change = -1.0;
            t_apply = $realtime;
            A = a;
            B = b;
            #5;
            if (t_change < 0.0) $display("%b %b %b hold", A, B, Y);
            else $display("%b %b %b %0.6f", A, B, Y, t_change - t_apply);
        end
    endtask

    initial begin
        apply(1'b0, 1'b0);   // from x to 0
        apply(1'b1, 1'b0);   // holds 0
        apply(1'b1, 1'b1);   // B rises last: 1 after the B rise delay
        apply(1'b0, 1'b1);   // holds 1
        apply(1'b0, 1'b0);   // B falls last: 0 after the B fall delay
        apply(1'b0, 1'b1);   // holds 0
        apply(1'b1, 1'b1);   // A rises last: 1 after the A rise delay
        apply(1'b1, 1'b0);   // holds 1
        apply(1'b0, 1'b0);   // A falls last: 0 after the A fall delay
        apply(1'b1, 1'b1);   // both rise together: 1
        apply(1'b0, 1'b0);   // both fall together: 0
        $display("done");
        $finish;
    end
endmodule
