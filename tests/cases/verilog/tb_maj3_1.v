// =============================================================================
// tb_maj3_1.v  drives every input vector of the kit's maj3_1 model
// =============================================================================
// Each line is "A B C X", written from the Verilog generated from the kit's
// tt Liberty.

`timescale 1ns / 1fs

module tb;
    reg  A, B, C;
    wire X;
    integer vector;

    sky130_fd_sc_hd__maj3_1 dut (.X(X), .A(A), .B(B), .C(C));

    initial begin
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {A, B, C} = vector;
            #5 $display("%b %b %b %b", A, B, C, X);
        end
        $display("done");
        $finish;
    end
endmodule
