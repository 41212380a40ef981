// =============================================================================
// tb_mutex_1.v  drives mutex_1 through grants, waits, handovers and ties
// =============================================================================
// Each line is "R1 R2 G1 G2 DELAY1 DELAY2", each DELAY in ns from the input
// change to the change of G1 or G2, or "hold" when that grant did not change.
// A line "overlap" is printed whenever both grants are high.

`timescale 1ns / 1fs

module tb;
    reg  R1, R2;
    wire G1, G2;
    real t_apply, t_g1, t_g2;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
    mutex_1 dut (.G1(G1), .G2(G2), .R1(R1), .R2(R2), .VPWR(vpwr), .VGND(vgnd));
`else
    mutex_1 dut (.G1(G1), .G2(G2), .R1(R1), .R2(R2));
`endif

    always @(G1) t_g1 = $realtime;
    always @(G2) t_g2 = $realtime;
    always @(G1 or G2) if (G1 === 1'b1 && G2 === 1'b1) $display("overlap");

    task report;
        begin
            $write("%b %b %b %b", R1, R2, G1, G2);
            if (t_g1 < 0.0) $write(" hold"); else $write(" %0.6f", t_g1 - t_apply);
            if (t_g2 < 0.0) $write(" hold"); else $write(" %0.6f", t_g2 - t_apply);
            $write("\n");
        end
    endtask

    // both requests in one assignment
    task apply(input r1, input r2);
        begin
            t_g1 = -1.0;
            t_g2 = -1.0;
            t_apply = $realtime;
            {R1, R2} = {r1, r2};
            #5;
            report;
        end
    endtask

    // R2 assigned before R1 in the same time step
    task apply_r2_first(input r1, input r2);
        begin
            t_g1 = -1.0;
            t_g2 = -1.0;
            t_apply = $realtime;
            R2 = r2;
            R1 = r1;
            #5;
            report;
        end
    endtask

    initial begin
        apply(1'b0, 1'b0);         // from x to idle
        apply(1'b1, 1'b0);         // R1 alone
        apply(1'b0, 1'b0);
        apply(1'b0, 1'b1);         // R2 alone
        apply(1'b0, 1'b0);
        apply(1'b1, 1'b0);
        apply(1'b1, 1'b1);         // R2 waits
        apply(1'b0, 1'b1);         // R1 releases first: handover to R2
        apply(1'b1, 1'b1);         // R1 waits
        apply(1'b1, 1'b0);         // R2 releases first: handover to R1
        apply(1'b1, 1'b1);         // R2 waits
        apply(1'b1, 1'b0);         // the waiting R2 withdraws
        apply(1'b0, 1'b0);
        apply(1'b0, 1'b1);
        apply(1'b1, 1'b1);         // R1 waits
        apply(1'b0, 1'b1);         // the waiting R1 withdraws
        apply(1'b0, 1'b0);
        apply(1'b1, 1'b1);         // tie: R1 is granted, R2 waits
        apply(1'b0, 1'b1);         // R2 is granted on the release of R1
        apply(1'b0, 1'b0);
        apply_r2_first(1'b1, 1'b1); // tie in the other statement order
        apply(1'b1, 1'b0);
        apply(1'b0, 1'b0);
        $display("done");
        $finish;
    end
endmodule
