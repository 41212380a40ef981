// =============================================================================
// pipe4_arb2.v  four-stage micropipeline with a two-client arbiter
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module pipe4_arb2 (
    input  wire in_req,
    output wire in_ack,
    input  wire side_req,
    output wire side_ack,
    output wire out_req,
    input  wire out_ack
);

    wire grant;
    wire token2, token3;
    wire free1, free2, free3, free4;

    // Arbiter
    mutex_1 arbiter (.R1 (in_req), .R2 (side_req), .G1 (grant), .G2 (side_ack));

    // Stages: request from the stage before, free from the stage after
    c2_1 stage1 (.A (grant),   .B (free1), .Y (in_ack));
    c2_1 stage2 (.A (in_ack),  .B (free2), .Y (token2));
    c2_1 stage3 (.A (token2),  .B (free3), .Y (token3));
    c2_1 stage4 (.A (token3),  .B (free4), .Y (out_req));

    // Acknowledge inverters
    inv_1 ack1 (.A (token2),  .Y (free1));
    inv_1 ack2 (.A (token3),  .Y (free2));
    inv_1 ack3 (.A (out_req), .Y (free3));
    inv_1 ack4 (.A (out_ack), .Y (free4));

endmodule

`default_nettype wire
