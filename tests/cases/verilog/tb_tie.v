// =============================================================================
// tb_tie.v  prints the two outputs of tie
// =============================================================================
// Each line is "HI LO", 1 ns and 5 ns after the start.

`timescale 1ns / 1fs

module tb;
    wire HI, LO;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
    tie dut (.HI(HI), .LO(LO), .VPWR(vpwr), .VGND(vgnd));
`else
    tie dut (.HI(HI), .LO(LO));
`endif

    initial begin
        #1;
        $display("%b %b", HI, LO);
        #4;
        $display("%b %b", HI, LO);
        $display("done");
        $finish;
    end
endmodule
