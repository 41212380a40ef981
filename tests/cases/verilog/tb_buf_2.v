// =============================================================================
// tb_buf_2.v  drives buf_2 and prints its output and each delay
// =============================================================================
// Each line is "A X DELAY", DELAY in ns from the input edge to the output
// edge, or "hold" when the output did not change.

`timescale 1ns / 1fs

module tb;
    reg  A;
    wire X;
    real t_apply, t_change;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
    buf_2 dut (.X(X), .A(A), .VPWR(vpwr), .VGND(vgnd));
`else
    buf_2 dut (.X(X), .A(A));
`endif

    always @(X) t_change = $realtime;

    task apply(input a);
        begin
            t_change = -1.0;
            t_apply = $realtime;
            A = a;
            #5;
            if (t_change < 0.0) $display("%b %b hold", A, X);
            else $display("%b %b %0.6f", A, X, t_change - t_apply);
        end
    endtask

    initial begin
        apply(1'b0);
        apply(1'b1);
        apply(1'b0);
        $display("done");
        $finish;
    end
endmodule
