=============================
ipc12t design review findings
=============================

The plan of the ipc12t library went through one review round before any design
work started. It was read in three passes, each hunting one kind of failure
(ordinary operation, then limits, errors and mode changes, then budgets), with
the requirements and the whole plan side by side. Each fault was shown with a
failing case worked with numbers from the kit's rules and from ngspice and
Magic runs at schematic level. No requirement was eased. The full findings
are in the design review of the ipctune plan, and the fixes are carried in
the ipctune architecture.

Where a row says not built yet, the part named there carries the check, and
its item is on the pending list ``signoff/pending`` until it exists.


1. First review
===============

The table below lists the eleven findings of the first review. The Plan column
gives the section of the ipctune architecture that holds each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 6 21

   * - Item
     - Failing case
     - Severity
     - Fix
     - Plan
     - Covered by
   * - R1
     - inv_1, three sites wide, with its gate on x = 0.46 um. The source
       licon (0.145 to 0.315 um) needs 0.04 um of diffusion around it, so
       diffusion comes within 0.105 um of the side. Beside its mirror image
       the diffusions are 0.21 um apart, under difftap.3 (0.27 um). Without
       the contact the 0.25 um overhang gives exactly 0.27 um, still under
       the 0.31 um target.
     - high
     - Poly sits on site centres x = 0.23 + 0.46k, and diffusion contacts and
       li1 pin columns on site boundaries x = 0.46k. No gate is placed in a
       cell's first or last site. Side clearances are diffusion 0.155 um,
       poly 0.125 um and npc 0.135 um, with li1 0.10 um and met1 0.085 um
       added by the second review. Gate contacts are staggered in height and
       their poly pads offset, so pads in neighbouring columns stay 0.25 um
       apart.
     - 1.1
     - The frame test (``tests/test_frame.py``) on every generated cell, and
       signoff abutment on tap, fill, inv_1 and c2_1. ``make dfm`` measures
       diffusion space against 0.31 um and poly space, pads included,
       against 0.25 um on every cell and range corner, and found nothing on
       commit 78b4366.
   * - R2
     - Start sizing (stack nfet 0.42 um, pfet 0.84 um, ratioed keeper
       0.42/0.15) with A and B falling from Y = 1. The internal node peaks at
       0.13 to 0.18 V against a 0.88 V trip, so Y never falls, even at tt and
       1.8 V. Sizings that flip at 1.44 V at both corners need stack pfets
       near 2.6 um or a keeper L of 1 to 2 um, and then draw 1.57 to 1.91
       times the handshake energy of maj3_1 (bound 1.0).
     - high
     - Every C-element is static and free of contention. c2_1 is the static
       12-device C-element, with its Y-gated hold devices in series with the
       inputs. At minimum sizes this measured 0.52 to 0.71 of the delay and
       0.78 to 0.86 of the energy of maj3_1 with feedback. The keeper rows
       stay and still run, and the tuner rejects a candidate that fails a
       binding row of its cell.
     - 2.1
     - The function of c2_1 is checked by ``tests/test_cdl.py``. The keeper
       bench overwrites c2_1 at 1.44 V at tt and ss and in 30 mismatch
       samples, and the handshake bench sets its delay and energy beside
       those of maj3_1, both in ``signoff run signoff/ipc.toml``. Not built
       yet: the tuner's infeasible-neighbour test (``tuner``).
   * - R3
     - One nfet_01v8 at W = 0.36, 0.37, 0.41 or 0.419 um, at tt or ss, aborts
       with "could not find a valid modelname", because every bin of the
       combined models starts at 0.42 um. A start sizing or tuner bound at
       0.36 um evaluates nothing, and signoff's logic and arcs fail.
     - high
     - 0.42 um is the lower width bound for both devices, in
       ``tech/ipc12t.yaml``, the start CDLs and the tuner.
     - 1.1
     - ``tests/test_cdl.py`` checks every width against the model bins
       (0.41 um refused, 0.42 um accepted). The tuner's bound is not built
       yet and comes with the tuner.
   * - R4
     - ``lib/ipc12t_tt.lib`` is committed from an older CDL. If ``make``
       copies ``build/lib`` over ``lib/`` before ``signoff run``, the rebuilt
       check compares the build with its own copy and passes.
     - high
     - ``make views`` and ``make datasheets`` are hand targets, run before a
       commit and never by ``make``, ``make test`` or CI. Datasheets read the
       committed Liberty, the locked limits and a committed copy of a named
       signoff run's figures.
     - 3.1
     - ``tests/test_make.py`` reads ``make -n`` for ``make`` and
       ``make test`` and finds no write to ``lef/``, ``lib/``, ``verilog/``
       or ``doc/``. signoff rebuilt compares the committed LEF, track file,
       Liberty and Verilog with the ones just built.
   * - R5
     - Power-up in stage states (1,0,0,0) with both requests and the output
       acknowledge low. The pipeline passes on a token that no client sent,
       and 15 of the 16 power-up states do so. In Verilog every c2_1 starts
       at X and C(0, X) holds X, so the test sees no acknowledge.
     - medium
     - The first block's test deposits random states with fixed seeds,
       drains the pipeline with constant inputs, and only then checks
       exclusion and acknowledgement. The power-up token is a listed miss
       until c2r_1 exists. Every stage then becomes a c2r_1 on a block
       RESET_B.
     - 6
     - The gate-level test of pipe4_arb2 (``tests/test_block_sim.py``), whose
       20 seeds deposit all 16 stage states and each state of the mutex. The
       power-up token stays listed (``block:power_up_token``).
   * - R6
     - The plan gave c2p_1 as "B in the pull-up stack only". Read on a cell
       with an internal node and an output inverter, that gives a Y that
       rises on A alone and falls only when both inputs are low, the reverse
       of the function. Such a cell passes LVS against its own CDL and fails
       signoff logic, and the planted swap fault would then test a broken
       cell.
     - medium
     - The cell table gives the next-state function of each cell (c2p_1 has
       Y' = A·(B + Y)).
     - 2.1
     - ``tests/test_cdl.py`` runs every CDL at switch level in every input and
       state. c2p_1 is not built yet and joins that test when its CDL is
       written.
   * - R7
     - c2r_1 at ss and 1.44 V with A = B = 1 and Y = 1, reset asserted at
       5 ns, with a reset device in series in the pull-down and the keeper
       cut. The internal node has no path to VPWR and stays at -0.03 V, and Y
       is still at 1.44 V after 1 us.
     - medium
     - An active-low RESET_B cuts the pull-down of the internal node and
       pulls the node high. The Liberty carries the RESET_B arc and a
       recovery check for release while A and B are high.
     - 2.1
     - Not built yet: c2r_1, the reset bench from every state at 1.44 V, and
       signoff logic and arcs on c2r_1.
   * - R8
     - Two cross-coupled nand2_1 at tt. From 1e-12 to 1e-17 s the resolution
       time grows 112.5 ps a decade (tau 48.9 ps), but the decade above
       1e-12 s gives 97.6 ps, and an offset of 1e-18 s aborts with "Timestep
       too small". Two points below the floor move the numpy fit error from
       -0.2% to -9.3%.
     - medium
     - Bisection stops at a 1e-18 s bracket. The sweep covers offsets from
       2e-12 to 2e-18 s with a step of 1 fs or less, and an abort fails the
       run. The estimator refuses a sweep whose decade slopes differ by more
       than 10%.
     - 3.5
     - The bracket was later set at 1e-17 s and the sweep at 1e-12 to
       1e-15 s (R18, R19). ``tests/test_resolution.py`` refuses synthetic
       sweeps with a flat top decade, a floor and too few offsets, and slope
       spreads of 10.1% against 9.9%. The mutex bench fails a run that
       aborts, and ``signoff run signoff/ipc.toml`` on commit 7be918e ran it
       at tt and ss with largest neighbouring-decade differences of 1.82%
       and 2.45% for the nand pair.
   * - R9
     - tap, fill and tie have no handshake, so all eight other cells must
       improve to reach 8 of 11. With an FO4 load that grows with the
       candidate, the delay of inv_1 stays constant while its energy grows
       with W. Its start is then already optimal and the count tops out at
       7.
     - medium
     - The load is four times the input capacitance of the starting inv_1,
       fixed once in the technology file. tie, tap and fill are printed as
       misses, and the report shows the margin of each cell.
     - 4.1, 4.2
     - The fixed load is in ``tech/ipc12t.yaml`` (8.75 fF, four times the
       2.188 fF that ``tech/tuning_load.sp`` measured on the extracted
       inv_1), and the handshake and keeper benches load each output with
       it. Not built yet: the tuner, the tune bench and the tuner report.
   * - R10
     - The 10.0096 um² of maj3_1 over the 4.08 um height allows 2.45 um, five
       sites. The static C-element needs six gate columns, which is eight
       sites with the side clearances of R1.
     - medium
     - The area-only stretch row is replaced by a stretch row on area times
       delay times energy against maj3_1, and the datasheet prints both
       areas side by side. As drawn, c2_1 is nine sites wide (4.14 um by
       4.08 um, 16.89 um², 1.69 times maj3_1). The template's 0.20 um li1
       pitch and 0.25 um poly space leave room for only three rows of li1
       between the strips at the starting sizes. The A and B gate pairs are
       therefore joined by poly loops in channels above and below the
       strips, and one spacer site keeps the gate contacts of A and B apart.
     - 7.1
     - The handshake bench prints the area, delay and energy product of
       c2_1 over that of maj3_1 (``c2_ade_ratio``), which the stretch row
       c2_ade_ratio_stretch reads.
   * - R11
     - Four planted faults, each built with ``make``, re-characterise the
       library in their own copy. That adds about 40 minutes on 2 cores to a
       run of about 30 minutes.
     - medium
     - The build of a fault is ``make cells`` or the one step it needs.
     - 7
     - Three of the four faults are built, each with ``make cells`` in its
       copy: signoff's faults check passed them in 75 s on 2 cores on commit
       78b4366. The cost shows in the CI run time printed at the end of
       ``.ci/run``. Not built yet: c2p_1's swapped inputs
       (``fault:c2p_swap``).


2. Second review
================

A later review found four more cases. The plan and the specification were
read, and nothing was simulated. The table below gives each case, its fix and
what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - During a handover both mutex grants can be high at once when the
       releasing grant drives the larger load.
     - The filter of each grant takes the other grant as a second input.
     - ``tests/test_cdl.py`` holds each grant low at switch level while the
       other grant is high, and a copy of mutex_1 without the second input
       (``tests/cases/cdl/mutex_1_no_handover.cdl``) fails that test. The
       mutex bench hands the grant over from each client with 0.15565 pF on
       the releasing grant, and on commit 7be918e no run at tt or ss had
       both grants above half the supply (at most 32.8% and 34.3% of the
       supply together). ``tests/test_mutex.py`` checks the overlap count on
       synthetic waves.
   * - 2
     - Input capacitance costs nothing in the sizing cost or the handshake
       figures, so a cell with oversized inputs wins.
     - The handshake and tune benches drive every input, those of the kit
       references too, through one fixed-size inverter. Delay is measured
       from that inverter's input, and its supply energy is added.
     - The handshake bench drives every input of c2_1 and of maj3_1 through
       its own extracted sky130_fd_sc_hd__inv_1, measures delay from the
       driver's input and adds the drivers' supply energy
       (``benches/handshake.sp``). ``tests/test_handshake.py`` checks the
       energy against C V squared, with the cell inputs' capacitance in it,
       and the delay against ln 2 R C through the driver and the cell. The
       keeper bench uses the same drivers. Not built yet: the tune bench
       (``bench:tune``).
   * - 3
     - The mutex Verilog gives no defined output when both requests rise
       together.
     - The Verilog grants exactly one client by a fixed choice and keeps the
       other waiting.
     - The Verilog of mutex_1 grants client 1 on an exact tie and keeps
       client 2 waiting (``tests/test_verilog.py``). The gate-level test of
       pipe4_arb2 raises both requests at once in both statement orders
       (``tests/test_block_sim.py``). The extracted cell's own choice on
       an exact tie follows its balance separation, the lead that client 1
       needs to win. The mutex bench put it at 2.197 ps (tt) and 2.647 ps
       (ss) on commit 7be918e, so a tie went to client 2, and at -0.460 ps
       and -0.906 ps on commit 78b4366, after the g2b gates were joined by
       a poly loop, so at the bench's conditions a tie goes to client 1.
       The cell has no fixed winner on an exact tie, since slower request
       edges were seen to give it to client 2, and the Verilog model's
       choice of client 1 is a convention.
   * - 4
     - The frame set no side clearance for li1 or met1, so nothing kept the
       li1 and met1 of abutted cells apart.
     - Fixed in the template. li1 keeps 0.10 um and met1 0.085 um from each
       side, rails and their tie straps aside.
     - ``tests/test_frame.py`` on every generated cell.


3. Review of the c2_1 redraw
============================

A third review read the requirements, the plan and a change to the c2_1
arrangement (eight sites, pins on two met1 tracks, a width range for the
tuner and range corners in a second configuration). It used the kit's rule
numbers, one Magic spacing run and one signoff run on a scratch copy. The
table below gives its four findings and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - R12
     - The gate order B2, B, A, YH, A2, X puts the hold-node contacts on
       both sides of xb, so pin B reaches only the met1 track at 1.87 um.
     - The order keeps both hold nodes on one side of xb (B2, A2, YH, A, B,
       X), with an empty site before X.
     - The frame test's pin_access rule (``tests/test_frame.py``), which
       counts two met1 tracks for every pin of every generated cell and of
       every range corner. ``make dfm`` holds the li1 rows of every cell and
       range corner to the 0.20 um width and space of the yield table. The
       eight-site arrangement is not drawn (``cell:c2_1_eight_sites``).
   * - R13
     - At nfet 0.65 um and pfet 1.00 um no eight-site order fits its gate
       contacts between the strips.
     - The ranges of every width group are stated in the technology file,
       and the generator refuses a width outside them. c2_1 needs three li1
       rows between the strips, so its cap is 1.275 um of nfet plus pfet
       rather than 1.58 um (``tune:c2_1_bounds``).
     - ``tests/test_sizes.py`` and ``tests/test_generate.py``. ``make
       sizes`` signs off every range corner for drc, lvs and lef in
       ``signoff/sizes.toml``, in CI after the main sign-off.
   * - R14
     - In an unbroken strip every neighbouring gate pair shares a node, so a
       search that moves one device width is refused at every step.
     - The tuner's variables are the width groups of the technology file,
       and the arrangement itself.
     - The groups and their one-width rule are checked by
       ``tests/test_sizes.py``. The tuner moves whole groups, and
       ``tests/test_tune.py`` draws a group move and refuses a CDL in which
       one device of a group was moved, both in the tuner and in the
       generator.
   * - R15
     - The range corners were to be checked by kit DRC and LVS only, which
       pass the faults of R12 and R13.
     - The frame test and ``make dfm`` run on every range corner.
     - ``make sizes`` runs the frame check on every corner before sign-off,
       and ``tests/test_frame.py`` does too. ``make dfm`` runs the yield
       check on the 24 corners after ``make sizes`` in CI, and found nothing
       on commit 78b4366. ``tests/test_dfm.py`` draws every corner and
       expects no finding.


4. Review of the benches, the yield checker and the tuner
=========================================================

A fourth review read the requirements, the plan and the work orders of the
handshake and keeper benches, the mutex bench and ``make dfm``. It ran a
handshake testbench of its own, 84 sizings of c2_1 made by width edits of the
extracted netlist at tt and ss, the extracted pair of nand2_1 at both corners,
and KLayout width and space checks on the built cells. The table below gives
its five findings and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The rows c2_delay_ratio and c2_energy_ratio bind at tt and ss, and the
       energy ratio of the ss corner ran 0.5% to 0.8% above that of tt at
       every sizing tried. A tuner that checks tt alone accepts stack nfet
       0.42 um, stack pfet 0.57 um and inverter 0.55/0.70 um, whose energy
       ratio is 0.998 at tt and 1.004 at ss.
     - high
     - Each evaluation runs the handshake bench at every corner where its
       rows bind. The tuner returns the cheapest feasible point no costlier
       than the start, and the start when there is none.
     - Each tuner evaluation runs the handshake bench at tt and ss
       (``ipctune/tune/evaluate.py``). ``tests/test_search.py`` returns the
       start from an infeasible start with no feasible cheaper point and
       rejects a cheaper infeasible neighbour. In ``make tune`` on commit
       3c7a46d, 61 of the 120 sizings of c2_1 evaluated failed
       c2_energy_ratio at ss, 18 of them while passing it at tt, and the ss
       ratio ran 0.51% to 1.02% above the tt one. The chosen sizing's energy
       ratio is 0.9922 at tt and 0.9997 at ss.
   * - R17
     - The cheapest sizing of c2_1 that passes at both corners costs about
       0.984 of the start, so every feasible point no costlier than the
       start lies within 1.6% of the sweep's minimum, and a fixed 2%
       tolerance cannot fail.
     - medium
     - The chosen cost may exceed the sweep's lowest feasible cost by at most
       a tenth of the gain from the start to that cost, and by at most 2%.
     - ``tests/test_sweep.py`` fails the start and a point halfway to an
       optimum 1.6% below it, and places a gap just inside and just past
       each tolerance. ``make tune`` on commit 3c7a46d found every chosen
       cost equal to its sweep's lowest feasible cost (``tune/report.md``).
   * - R18
     - Two identical nand2_1 balance at exactly zero separation. Runs at plus
       and minus 5e-19 s abort with "Timestep too small" at the request
       sources, so a bracket of 1e-18 s around zero puts a confirming run
       where ngspice cannot go.
     - high
     - The bracket stops at 1e-17 s, and the sweep ends at 1e-15 s, 100 times
       the bracket.
     - The mutex bench at tt and ss on commit 7be918e, which bracketed
       every balance to 1e-17 s on a 1e-18 s grid. Request corners a few
       1e-18 s apart still aborted at ss (3e-18 s), so the decks merge
       breakpoints closer than 1e-15 s, which left the resolution times
       unchanged to 0.01 ps where both ran. ``tests/test_resolution.py``
       refuses a smallest offset of 0.99e-15 s at a 1e-17 s bracket and
       takes one of exactly 100 brackets.
   * - R19
     - The decade of the nand pair from 1e-11 to 1e-12 s is 9.4% short of
       the decades below at tt with 2 fF, 13.5% at ss, and 15.4% to 21% with
       the bench's own inv_1 load, so a sweep from 1e-11 s trips the 10%
       slope refusal.
     - high
     - The sweep runs from 1e-12 s down to 100 times the confirmed bracket
       (1e-15 s).
     - The mutex bench at tt and ss on commit 7be918e, whose sweeps from
       1e-12 s passed the 10% refusal with largest neighbouring-decade
       differences of 2.38% and 1.56% (mutex_1) and 1.82% and 2.45% (nand
       pair). ``tests/test_resolution.py`` refuses synthetic sweeps with a
       flat top decade and a floor.
   * - R20
     - Gate lines run through field at the 0.15 um poly minimum (2 such
       lines in inv_1, 10 in c2_1 and 13 in mutex_1), with li1 0.185 um wide
       and poly spaces of 0.222 and 0.227 um beside them. A pending row for
       each cell and layer would also hide a later finding on that layer.
     - medium
     - The gate length's exemption covers the channel and its 0.13 um
       endcap only. Lines through field are drawn at the target and jogged
       0.015 um away from a neighbouring gate pad. A finding that stays is
       listed by cell and rule with its count and worst value, and a new,
       more numerous or worse finding ends DFM FAIL.
     - ``make dfm`` on every cell and range corner, in CI, which found
       nothing on commit 78b4366. The same checker found 2, 14 and 19 gate
       line pieces through field, 1 and 3 li1 widths of 0.185 um and 3 poly
       spaces of 0.222 to 0.227 um in each of c2_1 and mutex_1 on the
       layouts of commit 723c1d9. ``tests/test_dfm.py`` ends DFM FAIL for a
       second finding under a listed cell and rule, a worse value than its
       row and a row with nothing under it, exempts a gate and its endcap
       and judges a line past the endcap and through field.
       ``tests/test_generate.py`` refuses a line with pads on both sides at
       one height.



5. Review of the tuner, the drive cells and the reset
=====================================================

A fifth review read the requirements, the plan and the work orders of the
tuner, the drive cells (inv_4, buf_2, tie, c2_2) and c2r_1 with the block's
reset. It ran the handshake bench on width edits of the extracted c2_1 at tt
and ss, called the generators at the first points of the width sweep, timed
characterisation and a keeper run on 2 cores, and ramped the supply of a tie
at five corners. The table below gives its five findings and what covers
each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - c2_1's start fails c2_energy_ratio at both corners, and no single
       step of 0.08 to 0.01 um reaches a feasible cheaper point, so a search
       that moves only to such points stays at the start. The stack pfets
       pass at 0.52 um, four steps away.
     - high
     - While the current point fails a binding row, the search moves to the
       neighbour with the smallest worst excess over its limit. Once a point
       is feasible the cost rules apply, and the return rule stays.
     - ``tests/test_search.py`` reaches a feasible region three 0.08 um steps
       from an infeasible start. In ``make tune`` on commit 3c7a46d, c2_1
       walked its stack pfets from 0.84 um to 0.52 um in four steps, where
       its 19th evaluation was the first to pass at both corners, and
       converged after 71 of its 100 evaluations.
   * - R22
     - With every stage a c2r_1, the block no longer uses c2_1 or c2_2, and
       signoff's routed check requires every row cell.
     - high
     - The block's output forks to four consumers, and a tree of
       C-elements without a reset (two c2_1 and one c2_2) joins their
       acknowledges into the acknowledge of the last stage.
     - Built for the drive cells: ``tests/test_block_sim.py`` runs every
       consumer as a four-phase client on 20 seeds, fails a planted join
       that ignores one consumer on every seed, and checks the ``id`` bits
       of the tie. On commit 9e00ed7, ``signoff run signoff/ipc.toml``
       passed the routed check (12 of 12 items) with every row cell of the
       library in the block. The stages become c2r_1 with issue 23
       (``cell:c2r_1``, ``block:power_up_token``).
   * - R23
     - With the pfets held at 0.84 um, the first sweep point n = 0.44 um
       breaks the 1.275 um cap, and the generator refuses it.
     - medium
     - The sweep clips each group's range to the cap given the held groups,
       reports the clip, and takes a clipped end as a bound.
     - ``tests/test_sweep.py`` sweeps n at 0.42 and 0.43 um only from c2_1's
       start and names the cap. ``make tune`` on commit 3c7a46d clipped
       c2_1's p and xp to 0.81 um and mutex_1's n to 0.46 um and p to
       0.83 um (``tune/report.md``).
   * - R24
     - A cache key of the candidate CDL, the generator and the technology
       file misses the extraction settings, which moved c2_1's delay by
       4.7%, more than its whole gain.
     - medium
     - The key hashes every input of an evaluation: the candidate CDL, the
       package source, the decks, the technology file, the tuning and library
       configurations with the limits, the kit netlists and models, and the
       versions of signoff, Magic and ngspice.
     - ``tests/test_tune.py`` misses the cache after one changed byte of
       ``layout.py``, a changed parasitics entry, candidate, kit netlist,
       tool version, deck and limits file, and hits it with the inputs
       unchanged. A garbled entry fails with the cell named.
   * - R25
     - The CI estimate left out ``make sizes``, pytest and the tune bench,
       and its items add up to more than its total.
     - medium
     - ``.ci/run`` prints the time of each step, and the Makefile the time of
       pytest, extraction, characterisation, the block and each sign-off run.
     - ``.ci/run`` on a fresh clone of commit 4414785 with
       ``taskset -c 0,1`` printed every step: pytest 213 s, characterisation
       520 s, the main sign-off 200 s (benches 138 s, faults 59 s), ``make
       sizes`` 23 s and ``make dfm`` 12 s, 1020 s in all. With the nine
       cells of commit 09aefd7 the same run on ``taskset -c 4,5`` took
       1608 s, of which characterisation 784 s and pytest 378 s. The README
       gives the table.
