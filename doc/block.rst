=====================================
pipe4_arb2 micropipeline with arbiter
=====================================

pipe4_arb2 is a four-stage micropipeline controller whose input stage is
shared by two clients through a mutex and whose output forks to four
consumers. It is written as a structural netlist of ipc12t cells
(``block/pipe4_arb2.v``) and placed and routed by ``make block``. It uses
every row cell of the library as the cells are drawn: inv_1, inv_4, buf_2,
tie, c2_1, c2_2, mutex_1, tap and fill.


1. Operation
============

1.1 Pipeline and arbiter
------------------------

Every channel follows the four-phase protocol, with active-high requests and
acknowledges that return to zero. Each stage is a c2_1 whose A input is the
request from the stage before and whose B input is the inverted output of
the stage after. A stage therefore takes a token when the stage before holds
one and the stage after is empty, and it is emptied when the stage before has
returned to zero and the stage after has taken the token.

mutex_1 guards the input stage. Client 1 (the input channel) raises in_req,
and its grant G1 is the request into stage1, whose output is in_ack. Client 2
(the side channel) raises side_req, and its grant is side_ack. While
side_ack is high G1 is low, so stage1 accepts no token. A side token leaves
the block on side_ack and never enters the pipeline. The library has no OR
gate, so the two grants are not merged into one request.

1.2 Output fork and join
------------------------

The token of stage4 (token4) is sent to four consumers at once, each on its
own request pin out_req[k] with its own acknowledge out_ack[k]. ack3 already
makes free3, the inverse of token4, for stage3. inv_4 inverts free3 into
broadcast, and four buf_2 drive the four out_req pins from it.

The four acknowledges are joined by a tree of C-elements. join01 and join23
(c2_1) join them in pairs, and join0123 (c2_2) joins the pairs into joined,
which ack4 inverts into the B input of stage4. stage4 is therefore emptied
only after every consumer has acknowledged the token, and takes the next
token only after every consumer has returned its acknowledge to zero.

Every join input is low while the consumers are idle, so the joins clear
through their own inputs and need no reset. In a later release the stages
become c2r_1 on a block reset. A plain C-element between two reset stages
would keep its power-up state, so c2_1 and c2_2 stay in the block as the
joins.

1.3 Identification
------------------

The tie cell ident drives id[0] from HI and id[1] from LO, so the block
reads 01 on id[1:0] from power-up on. The bits identify the block for
test.

1.4 Instances
-------------

The instances and their connections are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Instance
     - Cell
     - Connections
   * - arbiter
     - mutex_1
     - R1 = in_req, R2 = side_req, G1 = grant, G2 = side_ack
   * - stage1 to stage4
     - c2_1
     - A = grant, in_ack, token2, token3; B = free1 to free4;
       Y = in_ack, token2, token3, token4
   * - ack1 to ack4
     - inv_1
     - A = token2, token3, token4, joined; Y = free1 to free4
   * - fanout
     - inv_4
     - A = free3, Y = broadcast
   * - send0 to send3
     - buf_2
     - A = broadcast, X = out_req[0] to out_req[3]
   * - join01, join23
     - c2_1
     - A = out_ack[0], out_ack[2]; B = out_ack[1], out_ack[3];
       Y = joined01, joined23
   * - join0123
     - c2_2
     - A = joined01, B = joined23, Y = joined
   * - ident
     - tie
     - HI = id[0], LO = id[1]

The reason for each cell's place is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Cell
     - Instances
     - Reason
   * - c2_1
     - stage1 to stage4
     - the pipeline stages, which become c2r_1 with the block reset
   * - c2_1
     - join01, join23
     - the leaves of the join tree, which need no reset
   * - c2_2
     - join0123
     - the root of the join tree. Its load is one inv_1 input, which does
       not need the stronger output. It sits at the root so that the block
       contains every row cell, as the routed check of sign-off requires.
   * - inv_1
     - ack1 to ack4
     - the acknowledge inverters into the B inputs
   * - inv_4
     - fanout
     - broadcast is the net of greatest fan-out in the block (four buffer
       inputs). Taking free3 as its input adds no inverter to the fork.
   * - buf_2
     - send0 to send3
     - each out_req leaves the block on a consumer's own wire, and the
       buffer keeps that load off broadcast and the pipeline
   * - tie
     - ident
     - the identification bits, because a constant in a routed block comes
       from a tie cell and never straight from a rail
   * - mutex_1
     - arbiter
     - the choice between the two clients


2. Ports
========

The ports of the block are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 18 55

   * - Port
     - Direction
     - Channel
     - Role
   * - in_req
     - input
     - input (client 1)
     - request, held until in_ack rises and again until it falls
   * - in_ack
     - output
     - input (client 1)
     - acknowledge, the output of stage1
   * - side_req
     - input
     - side (client 2)
     - request for the input stage
   * - side_ack
     - output
     - side (client 2)
     - grant, high while the side channel holds the input stage
   * - out_req[3:0]
     - output
     - output (consumer k)
     - request to consumer k, token4 through fanout and its own buf_2
   * - out_ack[3:0]
     - input
     - output (consumer k)
     - acknowledge from consumer k, low while the consumer is idle
   * - id[1:0]
     - output
     - none
     - identification, 01
   * - VPWR
     - inout
     - supply
     - 1.8 V, on met4
   * - VGND
     - inout
     - supply
     - ground, on met4


3. Power-up
===========

The block has no reset, so its stages power up in any state. A stage that
powers up full passes a token that no client sent to the consumers. The
consumers must answer such tokens until the pipeline drains with both
requests low. This is an open item of the library (``block:power_up_token``)
until c2r_1 exists, when every stage becomes a c2r_1 on a block RESET_B.

The joins also power up in any state. Because every out_ack is low while its
consumer is idle, each join clears through its inputs within two cell delays.
A join that powers up high can still empty a full stage4 before the consumers
have answered its token, which is part of the same open item.


4. Timing constraints
=====================

Each stage and the stage after it form a loop through the acknowledge
inverter between them. ``block/pipe4_arb2.sdc`` cuts each of the three loops
with ``set_disable_timing`` at the B to Y arc of the earlier stage, as listed
in the table below. The request path from in_req through the arbiter, the
stages and the fork to every out_req stays timed, and so does every out_ack
through the joins into stage4. The fork and the joins close no loop inside
the block.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Instance
     - Arc
     - Loop
   * - stage1
     - B to Y
     - stage1, stage2, ack1
   * - stage2
     - B to Y
     - stage2, stage3, ack2
   * - stage3
     - B to Y
     - stage3, stage4, ack3

OpenSTA breaks every loop that it finds when it levelizes the graph, and it
does so whatever the SDC has disabled. It picks these same three arcs, so
``report_disabled_edges`` lists each of them once, as both a constraint and a
loop. An arc cut anywhere else in a loop would show as a second disabled
edge. The report also lists the two wires from ident to id[0] and id[1],
disabled as constants, because the Liberty functions of HI and LO are 1 and
0. They carry no timing path.

``make block`` runs OpenSTA on the routed netlist with the tt Liberty and
fails unless ``report_disabled_edges`` shows exactly the SDC's arcs, each
disabled by the SDC. The only other edges accepted are wires that leave an
output of a tie cell and are disabled as constants and for no other reason.
A constant edge of any other cell fails the check.


5. Physical design
==================

``make block`` runs ``block/pnr.tcl`` in OpenROAD with two threads and the
detailed router's seed fixed at 1. It reads the kit's technology LEF
(sky130_fd_sc_hd__nom.tlef), the site LEF and cell LEF that ``make cells``
writes to ``build/lef/``, and ``tech/ipc12t.tracks``. The block is therefore
built from the same drawing as the cell GDS in ``build/gds/``, before any
view is copied to its committed path. The steps are floorplan, taps, power
grid, pins, global and detailed placement, global and detailed routing,
antenna check and fill. A step that fails stops the flow with its name.

The floorplan is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Die
     - 31.28 um by 28.56 um
   * - Core
     - five rows of 48 ipc12t sites (22.08 um by 20.40 um), 4.60 um and
       4.08 um in from the die's corner
   * - Taps
     - tap, staggered by tapcell with a distance of 7 um
   * - Power
     - met1 rails of 0.48 um on the rows, met4 straps of 1.20 um at a
       10.12 um pitch, block pins on met4
   * - Signal routing
     - met1 to met3, pins on met2 and met3
   * - Fill
     - fill in every empty site

KLayout then writes ``build/block/pipe4_arb2.gds`` from the routed DEF, the
kit's layer map and each cell's GDS, never from a LEF abstract. Every placed
cell's centre must lie within 15 um of a tap on each of its two wells, the
tap distance of sign-off for sky130. A flipped row shares its n-well with the
row below and its p-well with the row above, so a tap in either row counts.

The area, cell count, utilisation, wire length and run time of the routed
block, as printed by ``make bench-block``, are given in the README, section 9.

``[routed]`` in ``signoff/ipc.toml`` points sign-off at the database and GDS.
Its routed check confirms that the block uses every row cell as now drawn and
runs DRC in Magic and KLayout and LVS in Netgen on the GDS.


6. Verification
===============

The checks on the block are listed in the table below. Each runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it covers
   * - signoff routed
     - every row cell used as now drawn, DRC in Magic and KLayout, LVS of the
       GDS against the routed database
   * - taps step of ``make block``
     - every cell within 15 um of a tap on each well
   * - antennas step of ``make block``
     - no antenna violation in OpenROAD's check_antennas
   * - disabled arcs (``ipctune/block/timing.py``)
     - ``report_disabled_edges`` on the routed netlist shows exactly the
       SDC's arcs, besides the constant wires of the tie cell
   * - gate-level test (``ipctune/block/sim.py``)
     - the handshake behaviour below, on the cells' own Verilog in Icarus
       with their specify delays

The gate-level testbench (``block/pipe4_arb2_tb.v``) runs 20 fixed seeds.
Each seed first deposits a random state into every stage, every join and the
mutex by forcing the C-elements' input pins and releasing them together.
Between them the seeds deposit all 16 stage states, all 8 join states, and
the empty pipeline with no grant, with G1 and with G2. Both requests are
then held low and the consumers answer out_req until the pipeline has been
quiet for 20 ns. Each consumer is a four-phase client of its out_req with
random delays of up to 3 ns. The exclusion and in_ack checks run from the
release of the deposit on. The counts of grants, tokens and handshakes and
the fork check start only after the drain, when both clients make random
numbers of handshakes with random delays. The test checks that:

- the two grants are never high together, and in_ack never rises while
  side_ack is high.
- token4 rises never more often than G1 has risen, and exactly as often by
  the end, so tokens leave in the order in which they were granted.
- each out_req rises only while its out_ack is low and falls only while it
  is high, and every consumer completes one handshake for every token.
- every handshake of both clients completes, and none stalls for 200 ns.
- a lone handshake of client 1 shows the specify delays of mutex_1 and c2_1.
- both requests rise in one time step in two rounds, one in each statement
  order, and exactly one client is granted while the other waits until the
  winner releases.
- in a third round client 1 requests while client 2 holds the grant, and
  stage1 takes no token until client 2 has released it.
- in four more rounds client 1 sends one token while one consumer answers
  20 ns late in both phases, so that stage4 must wait for that consumer
  alone.
- id[1:0] reads 01 at the release of the deposit and at the end, and never
  changes.

The consumers start 2 ns after the release of the deposit. The deposit
forces free3, which also feeds the fork, so out_req follows the deposited
stage4 only once the release has reached it.

The mutex_1 model gives an exact tie to client 1. A copy that gives it to
client 2 passes every seed as well, because a mutex may grant either client.
Seven planted bugs, each a patch applied to a copy of the netlist or the
model in ``tests/cases/block/sim/``, fail every seed. They are listed in the
table below with the check that each fails.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Planted bug
     - Failing check
   * - G2 of the mutex ignores G1
     - exclusion
   * - side_req left off the arbiter
     - served
   * - stage2 fed token3 without its inverter
     - progress
   * - stage1 fed in_req instead of the grant
     - in_ack
   * - join23 fed out_ack[2] on both inputs
     - fork
   * - HI and LO of the tie swapped
     - id
   * - LO of the tie left open
     - id
