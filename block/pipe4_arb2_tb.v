// =============================================================================
// pipe4_arb2_tb.v  gate-level runs of pipe4_arb2 from random power-up
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

// -----------------------------------------------------------------------------
// One client of the block, four-phase
// -----------------------------------------------------------------------------

module pipe4_arb2_client (req, ack);

    output reg  req;
    input  wire ack;

    parameter real STALL_NS = 200.0;

    integer done;
    reg     ok;
    reg     stalled;

    initial begin
        done    = 0;
        stalled = 1'b0;
    end

    task raise;
        req = 1'b1;
    endtask

    task drop;
        req = 1'b0;
    endtask

    // A wait that runs past STALL_NS leaves ok low and marks the client stalled
    task await(input level);
        begin
            ok = 1'b0;
            fork : race
                begin
                    wait (ack === level);
                    ok = 1'b1;
                    disable race;
                end
                begin
                    #(STALL_NS);
                    disable race;
                end
            join
            if (!ok)
                stalled = 1'b1;
        end
    endtask

    task handshake(input integer think_ps, input integer hold_ps);
        begin
            #(think_ps * 0.001);
            raise;
            await(1'b1);
            if (ok) begin
                #(hold_ps * 0.001);
                drop;
                await(1'b0);
                if (ok)
                    done = done + 1;
            end
        end
    endtask

endmodule

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------

module pipe4_arb2_tb;

    // Times in ns
    localparam real    FORCE_NS     = 2.0;
    localparam real    QUIET_NS     = 20.0;
    localparam real    DRAIN_NS     = 500.0;
    localparam integer DRAIN_TOKENS = 8;
    localparam real    STALL_NS     = 200.0;
    localparam real    LAG_NS       = 20.0;
    localparam real    SETTLE_NS    = 2.0;
    localparam real    LIMIT_NS     = 100000.0;

    // Random handshakes of a client, besides the lone one and the rounds of
    // both kinds
    localparam integer FEWEST = 4;
    localparam integer MOST   = 12;

    // Arbitration rounds: two ties and one with client 2 ahead
    localparam integer ROUNDS = 3;
    localparam integer LEAD   = 2;

    // Consumers of the output fork and the identification bits
    localparam integer   CONSUMERS = 4;
    localparam reg [1:0] ID        = 2'b01;

    // Random streams, consumer k on CONSUMER + k
    localparam integer POWER    = 1;
    localparam integer FIRST    = 2;
    localparam integer SECOND   = 3;
    localparam integer ARBITER  = 4;
    localparam integer CONSUMER = 5;

    // Checks, in the order printed
    localparam integer DEPOSIT   = 0;
    localparam integer DRAIN     = 1;
    localparam integer SPECIFY   = 2;
    localparam integer EXCLUSION = 3;
    localparam integer IN_ACK    = 4;
    localparam integer ORDER     = 5;
    localparam integer FORK      = 6;
    localparam integer SERVED    = 7;
    localparam integer PROGRESS  = 8;
    localparam integer TIE       = 9;
    localparam integer IDENTITY  = 10;
    localparam integer CHECKS    = 11;

    wire                 in_req, side_req;
    wire                 in_ack, side_ack;
    wire [CONSUMERS-1:0] out_req;
    reg  [CONSUMERS-1:0] out_ack;
    wire [1:0]           id;

    pipe4_arb2 dut (.in_req (in_req), .in_ack (in_ack), .side_req (side_req),
                    .side_ack (side_ack), .out_req (out_req), .out_ack (out_ack), .id (id));

    pipe4_arb2_client #(.STALL_NS (STALL_NS)) first  (.req (in_req),   .ack (in_ack));
    pipe4_arb2_client #(.STALL_NS (STALL_NS)) second (.req (side_req), .ack (side_ack));

    integer seed, grant_ps, stage_ps;
    reg     [1:4] stages;
    reg     [1:3] joins;
    integer mutex;
    integer first_count, second_count;

    reg     failed    [0:CHECKS-1];
    real    failed_at [0:CHECKS-1];
    integer index;

    reg     released, draining, checking, counting, reported;
    reg     [CONSUMERS-1:0] lagging;
    integer drain_tokens, grants, tokens, side_grants;
    integer handshakes [0:CONSUMERS-1];
    integer first_index, second_index, winners [0:ROUNDS-1];
    integer lone_grant_ps, lone_stage_ps;
    real    last_change, released_at, drain_ns, lone_request, lone_grant;
    reg     ok;

    // -------------------------------------------------------------------------
    // Random numbers
    // -------------------------------------------------------------------------

    function [31:0] mix(input [31:0] value);
        reg [31:0] x;
        begin
            x = value;
            x = (x ^ (x >> 16)) * 32'h7feb352d;
            x = (x ^ (x >> 15)) * 32'h846ca68b;
            mix = x ^ (x >> 16);
        end
    endfunction

    // Draw `count` of stream `stream`, from low to high
    function integer pick(input integer stream, input integer count,
                          input integer low, input integer high);
        reg [31:0] key;
        begin
            key  = mix(mix(mix(seed) ^ stream) ^ count);
            pick = low + key % (high - low + 1);
        end
    endfunction

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------

    // Every line reads "CHECK seed=N pass|fail KEY=VALUE ...", in the order of
    // the checks, and a failing check adds the time of its first failure
    // (at=NS). The last line is "end seed=N pass|fail".
    task fail(input integer check);
        if (!failed[check]) begin
            failed[check]    = 1'b1;
            failed_at[check] = $realtime;
        end
    endtask

    task verdict(input integer check);
        if (failed[check])
            $write(" fail at=%0.3f", failed_at[check]);
        else
            $write(" pass");
    endtask

    task report;
        reg     any;
        integer check;
        begin
            reported = 1'b1;
            any = 1'b0;
            for (check = 0; check < CHECKS; check = check + 1)
                any = any | failed[check];

            $write("deposit seed=%0d", seed);
            verdict(DEPOSIT);
            $write(" stages=%b joins=%b mutex=", stages, joins);
            if (mutex == 1)
                $write("g1\n");
            else if (mutex == 2)
                $write("g2\n");
            else
                $write("none\n");
            $write("drain seed=%0d", seed);
            verdict(DRAIN);
            $write(" tokens=%0d ns=%0.3f\n", drain_tokens, drain_ns);
            $write("specify seed=%0d", seed);
            verdict(SPECIFY);
            $write(" grant_ps=%0d stage_ps=%0d\n", lone_grant_ps, lone_stage_ps);
            $write("exclusion seed=%0d", seed);
            verdict(EXCLUSION);
            $write("\n");
            $write("in_ack seed=%0d", seed);
            verdict(IN_ACK);
            $write("\n");
            $write("order seed=%0d", seed);
            verdict(ORDER);
            $write(" grants=%0d tokens=%0d side=%0d\n", grants, tokens, side_grants);
            $write("fork seed=%0d", seed);
            verdict(FORK);
            $write(" consumers=%0d,%0d,%0d,%0d\n", handshakes[0], handshakes[1],
                   handshakes[2], handshakes[3]);
            $write("served seed=%0d", seed);
            verdict(SERVED);
            $write(" first=%0d/%0d second=%0d/%0d\n", first.done, first_count,
                   second.done, second_count);
            $write("progress seed=%0d", seed);
            verdict(PROGRESS);
            $write("\n");
            $write("tie seed=%0d", seed);
            verdict(TIE);
            $write(" winners=%0d,%0d,%0d\n", winners[0], winners[1], winners[2]);
            $write("id seed=%0d", seed);
            verdict(IDENTITY);
            $write(" value=%b\n", id);
            $write("end seed=%0d %s\n", seed, any ? "fail" : "pass");
        end
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    always @(dut.grant or side_ack or in_ack or dut.token2 or dut.token3 or dut.token4
             or out_req or out_ack or dut.joined01 or dut.joined23 or dut.joined)
        last_change = $realtime;

    always @(dut.grant or side_ack)
        if (checking && dut.grant === 1'b1 && side_ack === 1'b1)
            fail(EXCLUSION);

    always @(posedge in_ack)
        if (checking && side_ack === 1'b1)
            fail(IN_ACK);

    always @(posedge out_ack[0])
        if (draining)
            drain_tokens = drain_tokens + 1;

    always @(posedge dut.grant)
        if (counting)
            grants = grants + 1;

    always @(posedge side_ack)
        if (counting)
            side_grants = side_grants + 1;

    // A token leaves ahead of its grant
    always @(posedge dut.token4)
        if (counting) begin
            tokens = tokens + 1;
            if (tokens > grants)
                fail(ORDER);
        end

    always @(id)
        if (released)
            fail(IDENTITY);

    // Delay of a consumer's answer
    function real answer_ns(input integer consumer, input integer draw);
        if (lagging[consumer])
            answer_ns = LAG_NS;
        else
            answer_ns = pick(CONSUMER + consumer, draw, 0, 3000) * 0.001;
    endfunction

    // Consumers of the output fork, four-phase with random delays. The
    // deposit forces free3, which also feeds the fork, so the consumers start
    // FORCE_NS after the release, once out_req follows the last stage again.
    genvar consumer;
    generate
        for (consumer = 0; consumer < CONSUMERS; consumer = consumer + 1) begin : consumers
            integer draws;

            initial begin
                draws = 0;
                wait (released);
                #(FORCE_NS);
                forever begin
                    wait (out_req[consumer] === 1'b1);
                    #(answer_ns(consumer, draws));
                    out_ack[consumer] = 1'b1;
                    draws = draws + 1;
                    wait (out_req[consumer] === 1'b0);
                    #(answer_ns(consumer, draws));
                    out_ack[consumer] = 1'b0;
                    draws = draws + 1;
                    if (counting)
                        handshakes[consumer] = handshakes[consumer] + 1;
                end
            end

            // A request may rise only while its acknowledge is low and fall
            // only while it is high.
            always @(out_req[consumer])
                if (counting && out_req[consumer] !== ~out_ack[consumer])
                    fail(FORK);
        end
    endgenerate

    initial begin
        #(LIMIT_NS);
        if (!reported) begin
            fail(PROGRESS);
            report;
            $finish(0);
        end
    end

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    function quiet(input dummy);
        quiet = dut.grant === 1'b0 && side_ack === 1'b0 && in_ack === 1'b0
                && dut.token2 === 1'b0 && dut.token3 === 1'b0 && dut.token4 === 1'b0
                && out_req === 0 && out_ack === 0 && dut.joined01 === 1'b0
                && dut.joined23 === 1'b0 && dut.joined === 1'b0
                && $realtime - last_change >= QUIET_NS;
    endfunction

    // Waits up to DRAIN_NS for every net to stay low for QUIET_NS
    task settle(output done);
        real start;
        begin
            start = $realtime;
            while (!quiet(0) && $realtime - start < DRAIN_NS && drain_tokens <= DRAIN_TOKENS)
                #1;
            done = quiet(0);
        end
    endtask

    // Forces follow held1 to held7, which are scalars because Icarus
    // evaluates a force from a bit select only once.
    reg held1, held2, held3, held4, held5, held6, held7;

    // Stages, then joins
    task hold_cells(input [1:7] values);
        begin
            {held1, held2, held3, held4, held5, held6, held7} = values;
            force dut.stage1.A   = held1;
            force dut.stage1.B   = held1;
            force dut.stage2.A   = held2;
            force dut.stage2.B   = held2;
            force dut.stage3.A   = held3;
            force dut.stage3.B   = held3;
            force dut.stage4.A   = held4;
            force dut.stage4.B   = held4;
            force dut.join01.A   = held5;
            force dut.join01.B   = held5;
            force dut.join23.A   = held6;
            force dut.join23.B   = held6;
            force dut.join0123.A = held7;
            force dut.join0123.B = held7;
        end
    endtask

    task release_cells;
        begin
            release dut.stage1.A;
            release dut.stage1.B;
            release dut.stage2.A;
            release dut.stage2.B;
            release dut.stage3.A;
            release dut.stage3.B;
            release dut.stage4.A;
            release dut.stage4.B;
            release dut.join01.A;
            release dut.join01.B;
            release dut.join23.A;
            release dut.join23.B;
            release dut.join0123.A;
            release dut.join0123.B;
        end
    endtask

    // A C-element keeps its state in a UDP, which no statement can write. The
    // input pins of every stage and join are forced low for FORCE_NS, then to
    // the cell's state for FORCE_NS, and all are released in one step.
    // Forcing a pin forces its whole net, so where a netlist joins two pins
    // the clearing step still keeps X out. A C-element holds while one of its
    // pins is forced, so the release order does not matter. The mutex regs
    // are written while the requests are still X, and the requests fall in
    // the release step, so a deposited grant falls after its own path delay.
    // The acknowledges of the consumers are nets forced through the leaf
    // joins, so they are assigned again once released.
    task power_up;
        begin
            stages = pick(POWER, 0, 0, 15);
            mutex  = pick(POWER, 1, 0, 2);
            joins  = pick(POWER, 2, 0, 7);

            out_ack = 0;
            dut.arbiter.IQ1 = mutex == 1;
            dut.arbiter.IQ2 = mutex == 2;
            hold_cells(7'b0000000);
            #(FORCE_NS);
            hold_cells({stages, joins});
            #(FORCE_NS);

            first.drop;
            second.drop;
            release_cells;
            out_ack     = 0;
            released    = 1'b1;
            released_at = $realtime;

            // Read back before the first cell delay
            #0.001;
            if ({dut.stage1.Y, dut.stage2.Y, dut.stage3.Y, dut.stage4.Y} !== stages
                || {dut.join01.Y, dut.join23.Y, dut.join0123.Y} !== joins
                || dut.grant !== (mutex == 1) || side_ack !== (mutex == 2))
                fail(DEPOSIT);
            if (id !== ID)
                fail(IDENTITY);
        end
    endtask

    task drain;
        begin
            draining = 1'b1;
            settle(ok);
            draining = 1'b0;
            drain_ns = (ok ? last_change : $realtime) - released_at;
            if (drain_ns < 0.0)
                drain_ns = 0.0;
            if (!ok)
                fail(DRAIN);
        end
    endtask

    function integer picoseconds(input real ns);
        picoseconds = $rtoi(ns * 1000.0 + (ns < 0.0 ? -0.5 : 0.5));
    endfunction

    // The first handshake of client 1 runs alone into an empty pipeline, so the
    // grant and stage delays are those of single specify paths.
    task lone;
        begin
            lone_request = $realtime;
            lone_grant = -1.0;
            first.raise;
            fork : race
                begin
                    wait (dut.grant === 1'b1);
                    lone_grant = $realtime;
                    disable race;
                end
                begin
                    #(STALL_NS);
                    disable race;
                end
            join
            first.await(1'b1);
            if (first.ok && lone_grant >= 0.0) begin
                lone_grant_ps = picoseconds(lone_grant - lone_request);
                lone_stage_ps = picoseconds($realtime - lone_grant);
            end
            if (!first.ok || lone_grant < 0.0 || lone_grant_ps != grant_ps
                || lone_stage_ps != stage_ps)
                fail(SPECIFY);
            if (first.ok) begin
                first.drop;
                first.await(1'b0);
                if (first.ok)
                    first.done = first.done + 1;
            end
        end
    endtask

    task traffic;
        fork
            for (first_index = 0;
                 first_index < first_count - 1 - ROUNDS - CONSUMERS && !first.stalled;
                 first_index = first_index + 1)
                first.handshake(pick(FIRST, 2 * first_index, 0, 3000),
                                pick(FIRST, 2 * first_index + 1, 0, 3000));
            for (second_index = 0; second_index < second_count - ROUNDS && !second.stalled;
                 second_index = second_index + 1)
                second.handshake(pick(SECOND, 2 * second_index, 0, 3000),
                                 pick(SECOND, 2 * second_index + 1, 0, 3000));
        join
    endtask

    // Waits for a grant to either client
    task await_grant(output granted);
        begin
            granted = 1'b0;
            fork : race
                begin
                    wait (dut.grant === 1'b1 || side_ack === 1'b1);
                    granted = 1'b1;
                    disable race;
                end
                begin
                    #(STALL_NS);
                    disable race;
                end
            join
        end
    endtask

    // In the two ties both requests rise in one step, client 1 assigned first
    // and then client 2. Either client may win a tie. In the last round client
    // 2 is granted before client 1 requests, and it must win. The winner holds
    // its grant while the loser waits, then hands it over.
    task arbitrate(input integer round);
        reg granted;
        begin
            #(pick(ARBITER, round, 0, 3000) * 0.001);
            if (round == 0) begin
                first.raise;
                second.raise;
            end else if (round == 1) begin
                second.raise;
                first.raise;
            end else begin
                second.raise;
                second.await(1'b1);
                #(pick(ARBITER, round + ROUNDS, 0, 3000) * 0.001);
                first.raise;
            end

            await_grant(granted);
            #(SETTLE_NS);
            // 1 or 2 for one client, 3 for both
            winners[round] = (dut.grant === 1'b1) + 2 * (side_ack === 1'b1);
            if (!granted || winners[round] == 3 || round == LEAD && winners[round] != 2)
                fail(TIE);

            if (winners[round] == 1) begin
                first.await(1'b1);
                if (!first.ok)
                    fail(TIE);
                #(pick(ARBITER, round + 2 * ROUNDS, 0, 3000) * 0.001);
                if (side_ack !== 1'b0)
                    fail(TIE);
                first.drop;
                second.await(1'b1);
                if (!second.ok)
                    fail(TIE);
                first.await(1'b0);
                if (first.ok)
                    first.done = first.done + 1;
                second.drop;
                second.await(1'b0);
                if (second.ok)
                    second.done = second.done + 1;
            end else if (winners[round] == 2) begin
                #(pick(ARBITER, round + 2 * ROUNDS, 0, 3000) * 0.001);
                if (dut.grant !== 1'b0 || in_ack !== 1'b0)
                    fail(TIE);
                second.drop;
                first.await(1'b1);
                if (!first.ok)
                    fail(TIE);
                second.await(1'b0);
                if (second.ok)
                    second.done = second.done + 1;
                first.drop;
                first.await(1'b0);
                if (first.ok)
                    first.done = first.done + 1;
            end else begin
                first.drop;
                second.drop;
                first.await(1'b0);
                second.await(1'b0);
            end
        end
    endtask

    // Client 1 sends one token while the consumer answers LAG_NS late in both
    // phases and the others answer at their random delays, so the last stage
    // must wait for that consumer alone.
    task lag(input integer consumer);
        begin
            lagging = 1 << consumer;
            first.handshake(0, 0);
            settle(ok);
            lagging = 0;
            if (!ok)
                fail(FORK);
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        for (index = 0; index < CHECKS; index = index + 1) begin
            failed[index]    = 1'b0;
            failed_at[index] = 0.0;
        end
        {released, draining, checking, counting, reported} = 5'b0;
        lagging = 0;
        {drain_tokens, grants, tokens, side_grants} = {4{32'sd0}};
        {lone_grant_ps, lone_stage_ps} = {2{32'sd0}};
        for (index = 0; index < ROUNDS; index = index + 1)
            winners[index] = 0;
        for (index = 0; index < CONSUMERS; index = index + 1)
            handshakes[index] = 0;
        drain_ns    = 0.0;
        released_at = 0.0;
        last_change = 0.0;

        // The runner reads the two delays of the lone handshake from the models
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("grant_ps=%d", grant_ps)
            || !$value$plusargs("stage_ps=%d", stage_ps)) begin
            $display("pipe4_arb2_tb: +seed, +grant_ps and +stage_ps are all needed");
            $finish(0);
        end
        first_count  = 1 + pick(FIRST, -1, FEWEST, MOST) + ROUNDS + CONSUMERS;
        second_count = pick(SECOND, -1, FEWEST, MOST) + ROUNDS;

        power_up;
        checking = 1'b1;
        drain;

        counting = 1'b1;
        lone;
        traffic;

        // A stalled client leaves the rounds unrun
        for (index = 0; index < ROUNDS; index = index + 1)
            if (first.stalled || second.stalled)
                fail(TIE);
            else
                arbitrate(index);
        for (index = 0; index < CONSUMERS; index = index + 1)
            if (first.stalled || second.stalled)
                fail(FORK);
            else
                lag(index);

        settle(ok);
        if (!ok || first.stalled || second.stalled)
            fail(PROGRESS);
        if (tokens != grants || grants != first.done || side_grants != second.done)
            fail(ORDER);
        for (index = 0; index < CONSUMERS; index = index + 1)
            if (handshakes[index] != tokens)
                fail(FORK);
        if (first.done != first_count || second.done != second_count
            || first.done == 0 || second.done == 0)
            fail(SERVED);
        if (id !== ID)
            fail(IDENTITY);

        report;
        $finish(0);
    end

endmodule

`default_nettype wire
