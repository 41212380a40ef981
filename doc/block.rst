=====================================
pipe4_arb2 micropipeline with arbiter
=====================================

pipe4_arb2 is a four-stage micropipeline controller whose input stage is
shared by two clients through a mutex. It is written as a structural netlist
of ipc12t cells (``block/pipe4_arb2.v``) and placed and routed by
``make block``. It uses every row cell of the library as the cells are drawn:
inv_1, c2_1, mutex_1, tap and fill.


1. Operation
============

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

The instances are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Instance
     - Cell
     - Connections
   * - arbiter
     - mutex_1
     - R1 = in_req, R2 = side_req, G1 = grant, G2 = side_ack
   * - stage1 to stage4
     - c2_1
     - A = grant, in_ack, token2, token3; B = free1 to free4;
       Y = in_ack, token2, token3, out_req
   * - ack1 to ack4
     - inv_1
     - A = token2, token3, out_req, out_ack; Y = free1 to free4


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
   * - out_req
     - output
     - output
     - request, the output of stage4
   * - out_ack
     - input
     - output
     - acknowledge from the receiver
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
powers up full passes a token that no client sent to out_req. The
receiver must answer such tokens until the pipeline drains with both
requests low. This is an open item of the library (``block:power_up_token``)
until c2r_1 exists, when every stage becomes a c2r_1 on a block RESET_B.


4. Timing constraints
=====================

Each stage and the stage after it form a loop through the acknowledge
inverter between them. ``block/pipe4_arb2.sdc`` cuts each of the three loops
with ``set_disable_timing`` at the B to Y arc of the earlier stage, as listed
in the table below. The request path from in_req through the arbiter to
out_req stays timed, and so does out_ack into stage4.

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
edge. ``make block`` runs OpenSTA on the routed netlist with the tt Liberty
and fails unless ``report_disabled_edges`` shows exactly the SDC's arcs, each
disabled by the SDC.


5. Physical design
==================

``make block`` runs ``block/pnr.tcl`` in OpenROAD with two threads and the
detailed router's seed fixed at 1. It reads the kit's technology LEF
(sky130_fd_sc_hd__nom.tlef), ``lef/ipc12t_site.lef``, the cells' LEF and
``tech/ipc12t.tracks``. The steps are floorplan, taps, power grid, pins,
global and detailed placement, global and detailed routing, antenna check
and fill. A step that fails stops the flow with its name.

The floorplan is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Die
     - 30.36 um by 20.40 um
   * - Core
     - three rows of 46 ipc12t sites (21.16 um by 12.24 um), 4.60 um and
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
block, as printed by ``make bench-block``, are in section 7 of the README.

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
       SDC's arcs
   * - gate-level test (``ipctune/block/sim.py``)
     - the handshake behaviour below, on the cells' own Verilog in Icarus
       with their specify delays

The gate-level testbench (``block/pipe4_arb2_tb.v``) runs 20 fixed seeds.
Each seed first deposits a random state into every stage and into the mutex
by forcing the cells' input pins and releasing them together. Between them
the seeds deposit all 16 stage states, and the empty pipeline with no grant,
with G1 and with G2. Both requests are then held low and the receiver
answers out_req until the pipeline has been quiet for 20 ns. The exclusion
and in_ack checks run from the release of the deposit on, and the counts of
grants, tokens and handshakes start only after the drain, when both clients
make random numbers of handshakes with random delays:

- the two grants are never high together, and in_ack never rises while
  side_ack is high;
- out_req rises never more often than G1 has risen, and exactly as often by
  the end, so tokens leave in the order in which they were granted;
- every handshake of both clients completes, and none stalls for 200 ns;
- a lone handshake of client 1 shows the specify delays of mutex_1 and c2_1;
- both requests rise in one time step in two rounds, one in each statement
  order, and exactly one client is granted while the other waits until the
  winner releases;
- in a third round client 1 requests while client 2 holds the grant, and
  stage1 takes no token until client 2 has released it.

The mutex_1 model gives an exact tie to client 1. A copy that gives it to
client 2 passes every seed as well, because a mutex may grant either client.
Four planted bugs, each a patch applied to a copy of the netlist or the
model in ``tests/cases/block/sim/``, fail every seed. They are a mutex whose
G2 ignores G1, side_req left off the arbiter, a stage fed the acknowledge
without its inverter, and stage1 fed in_req instead of the grant.
