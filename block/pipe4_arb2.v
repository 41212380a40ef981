// =============================================================================
// pipe4_arb2.v  four-stage micropipeline with a two-client arbiter
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module pipe4_arb2 (
    input  wire       in_req,
    output wire       in_ack,
    input  wire       side_req,
    output wire       side_ack,
    output wire [3:0] out_req,
    input  wire [3:0] out_ack,
    output wire [1:0] id
);

    wire grant;
    wire token2, token3, token4;
    wire free1, free2, free3, free4;
    wire broadcast;
    wire joined01, joined23, joined;

    // Arbiter
    mutex_1 arbiter (.R1 (in_req), .R2 (side_req), .G1 (grant), .G2 (side_ack));

    // Stages: request from the stage before, free from the stage after
    c2_1 stage1 (.A (grant),   .B (free1), .Y (in_ack));
    c2_1 stage2 (.A (in_ack),  .B (free2), .Y (token2));
    c2_1 stage3 (.A (token2),  .B (free3), .Y (token3));
    c2_1 stage4 (.A (token3),  .B (free4), .Y (token4));

    // Acknowledge inverters
    inv_1 ack1 (.A (token2), .Y (free1));
    inv_1 ack2 (.A (token3), .Y (free2));
    inv_1 ack3 (.A (token4), .Y (free3));
    inv_1 ack4 (.A (joined), .Y (free4));

    // Output fork. free3 is already the inverse of the last stage, so inv_4
    // restores the request and carries the four buffers.
    inv_4 fanout (.A (free3),     .Y (broadcast));
    buf_2 send0  (.A (broadcast), .X (out_req[0]));
    buf_2 send1  (.A (broadcast), .X (out_req[1]));
    buf_2 send2  (.A (broadcast), .X (out_req[2]));
    buf_2 send3  (.A (broadcast), .X (out_req[3]));

    // Acknowledge join. Every join input is low while the consumers are idle,
    // so the joins clear through their inputs and take no reset.
    c2_1 join01   (.A (out_ack[0]), .B (out_ack[1]), .Y (joined01));
    c2_1 join23   (.A (out_ack[2]), .B (out_ack[3]), .Y (joined23));
    c2_2 join0123 (.A (joined01),   .B (joined23),   .Y (joined));

    // Identification
    tie ident (.HI (id[0]), .LO (id[1]));

endmodule

`default_nettype wire
