# ipctune

ipctune generates ipc12t, a library of asynchronous control cells for SKY130 (sky130A). Every cell is drawn by its own Python generator on one 12-track template, extracted with Magic and judged by the sign-off command `signoff`. The cells are meant for designers who close handshakes with C-elements and arbiters instead of kit gates.

## 1. Commands

The commands below are all a fresh clone needs, and CI runs `make test`, `make sizes` and `make dfm` in that order. Both first set up the package in `.venv` with Python 3.11.

| Command | What it does |
|---|---|
| `make` | generates every cell, extracts it, characterises it at tt and ss, places and routes the block pipe4_arb2 and runs `signoff run signoff/ipc.toml` |
| `make block` | places and routes pipe4_arb2 with OpenROAD, writes its GDS and checks its implant enclosures, taps and disabled timing arcs |
| `make test` | runs the unit tests with pytest, then `make` |
| `make sizes` | draws every corner of the width ranges under its own name, runs the frame and implant checks on each and `signoff run signoff/sizes.toml --only drc,lvs,lef` |
| `make dfm` | checks every cell and every range corner against the yield rule table and for single cuts where two fit (section 4) |

Four targets are run by hand, never by `make`, `make test` or CI. `make tune` sizes inv_1, inv_4, buf_2, c2_1, c2_2 and mutex_1 against their post-layout cost, writes `tune/report.md` and the chosen widths into `cells/` (section 8). `make views` copies the built LEF, site LEF, track file, Liberty and Verilog to their committed paths before a commit, and sign-off compares the committed views with the ones just built. `make bench-char` times the characterisation of the same six cells at each corner. `make bench-block` runs the block flow and prints the seconds of each step with the block's figures.

`.ci/run` prints the wall time of each of its steps, and the Makefile prints that of pytest, extraction, characterisation, the block and each sign-off run. The table below gives the times of `.ci/run` on a fresh clone of commit 09aefd7, limited to 2 cores with `taskset -c 4,5` and with an empty HOME, while a second `.ci/run` of commit 9e00ed7 ran on two other cores of the same machine. The run took 1608 s in all, and the one of commit 9e00ed7 took 1647 s.

| Step | Time (s) |
|---|---|
| pytest (1258 tests) | 378 |
| extraction | 13 |
| characterisation at tt and ss | 784 |
| block | 5 |
| `signoff run signoff/ipc.toml` | 305 |
| `make test` in all | 1532 |
| `make sizes` (its sign-off 34 s) | 52 |
| `make dfm` | 24 |

Within the sign-off run, the specification's benches took 206 s and the planted faults 96 s. The tune bench alone took 30 s on 2 cores in `taskset -c 0,1 signoff sim signoff/ipc.toml tune` on commit 039c5e2, with three cells, and was not timed alone for six.

## 2. Tools

The project needs the tools below on `PATH`. CI checks for each and fails when one is missing.

| Tool | Used for |
|---|---|
| `signoff` | the library's sign-off: DRC, LVS, LEF, abutment, originality, extraction, and the Liberty and Verilog against fresh ngspice runs |
| Magic, Netgen, KLayout, OpenSTA, Yosys | run by `signoff` |
| ngspice | the characteriser, the benches and `signoff` |
| Icarus Verilog, Yosys | the unit tests of the Verilog views and the gate-level test of pipe4_arb2 |
| OpenROAD | place and route of pipe4_arb2 |
| OpenSTA (`sta`) | the disabled-arc check of pipe4_arb2 |
| Python 3.11, make | the generators and the flow |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and no release is cut while that list holds a row.

## 3. Template

The template follows "CMOS VLSI Design, Lab 1" (sections "Design rule" and "Cell Library Guidelines"), drawn in SKY130 numbers. `tech/ipc12t.yaml` holds the kit's layers, the frame, the derivation of the nwell edge, the routing tracks, the yield rule table and the fixed tuning load. `lef/ipc12t_site.lef` and `tech/ipc12t.tracks` are written from it.

The frame of every cell is listed below.

| Item | Value |
|---|---|
| Height | 12 tracks of 0.34 um, 4.08 um |
| Site | `ipc12t`, 0.46 um by 4.08 um |
| Rails | met1, 0.48 um, centred on y = 0 (VGND) and y = 4.08 um (VPWR) |
| Ties | 0.18 um tap strips centred on the rails, one licon and one mcon in every site column |
| Tie implants | psdm over the VGND tie and nsdm over the VPWR tie, 0.43 um tall, reaching 0.23 um past each cell side |
| nfet strip | bottom edge at 0.705 um |
| pfet strip | top edge at 3.375 um |
| nwell bottom | 1.91 um in every cell |
| Poly | on site centres, x = 0.23 + 0.46k |
| Contacts and pins | on site boundaries, x = 0.46k, pins on li1 |
| Pin access | one pin a column, each reaching at least two met1 tracks clear of the rails |
| Labels | each pin label inside its pin, and at most one lower-case li1 label on li1 for an inner net that a bench probes |
| Poly loop channels | 0.145 to 0.325 um and 3.755 to 3.935 um |

The tap strips run to the cell sides, so abutted cells join them into one strip along the row. Where a row ends or a fill cell follows, a strip ends at the side, and its implant must reach 0.125 um past that end (nsd.5a, psd.5a). The tie implants therefore overhang each side by half a site. A shorter overhang would leave a gap under the 0.38 um implant space across a one-site fill, while at half a site the overhangs of the two neighbours meet. Neither of sign-off's decks checks this enclosure. The kit's KLayout deck `sky130A_mr.drc` holds no nsd.5a or psd.5a, and the Magic deck cites them only in spacing rules (diffusion to tap across a butted junction, and precision resistor to diffusion). `python -m ipctune.implants` therefore checks that every diffusion and tap shape lies 0.125 um inside each implant that it touches. `make cells` runs it on every cell, `make sizes` on every range corner and `make block` on the routed pipe4_arb2, and each fails on a finding.

The strips stand 0.615 um off the tie strips. The gap holds a poly channel on each side, where a cell can join two gates of one input around the gates between them.

Two gates that share a diffusion node must have equal widths. The node is 0.31 um wide, and a step in it would need 0.25 um of overhang past the wider gate (poly.7) and 0.075 um to the narrower gate's poly (poly.4). A width may step only across an empty site or at the end of a strip. The generators refuse any other sizing, and any width over the template's bounds (nfet 0.83 um, pfet 1.245 um).

The primitives (the frame with its rails and ties, a diffusion strip with its gates and contacts, a gate contact) are laygo2 `UserDefinedTemplate`s. Each cell is a laygo2 `Design` whose columns come from a laygo2 `PlacementGrid`, with site boundaries on even points and site centres on odd points. laygo2's routing grids are not used, because they need a via template for every layer pair from a technology package that laygo2 does not ship for sky130. The wires are drawn as rectangles on the site grid instead. gdstk writes the database to GDS in the kit's layer numbers.

## 4. Yield rules

Every shape is drawn to the yield rule table of `tech/ipc12t.yaml`, whose targets stand above the kit's minimums, and `make dfm` checks every cell and every range corner against it. The table is given below in um.

| Layer | Kit minimum width | Target width | Kit minimum space | Target space |
|---|---|---|---|---|
| poly | 0.15 | 0.18 | 0.21 | 0.25 |
| diff | 0.15 | 0.18 | 0.27 | 0.31 |
| tap | 0.15 | 0.18 | 0.27 | 0.31 |
| li1 | 0.17 | 0.20 | 0.17 | 0.20 |
| met1 | 0.14 | 0.17 | 0.14 | 0.17 |

The gate length of a transistor is the device's L, so poly over diffusion and within the 0.13 um endcap past it is drawn at 0.15 um and is exempt from the width target. A gate line that runs on through field is a wire and is drawn at 0.18 um. Beside a 0.27 um gate pad in the neighbouring column, such a line would stand only 0.235 um off the pad. The generator therefore keeps the line's near edge where the gate's edge is and widens the line away from the pad, a jog of 0.015 um that gives 0.25 um. The jog runs 0.09 um past each end of the pad, so the space also holds diagonally, and it runs on to the line's end, or to the next jog the same way, so no short step faces a wire that joins the line. A line with pads in both neighbouring columns at one height cannot jog, and the generator refuses it. Gate pads two columns apart therefore sit in different rows. For this reason mutex_1 joins the two gates of g2b by a poly loop under the nfet strip with one contact between the strips. The contacts in the loop channels use the same 0.27 by 0.33 um pad as those between the strips.

Every source, drain, gate and pin connection carries two cuts wherever the two shapes that it joins can hold two. The checker places a pair of cuts by the kit's rules below, which the technology file also holds (lengths in um).

| Cut | Size | Space | Enclosure and clearance |
|---|---|---|---|
| licon | 0.17 | 0.17 | diffusion 0.04, and 0.06 on both sides in one direction, with 0.055 to a gate (licon.5a, 5c, 11) |
| | | | tap 0.12 on both sides in one direction (licon.7) |
| | | | poly 0.05, and 0.08 on both sides in one direction, with 0.19 to diffusion (licon.8, 8a, 14) |
| | | | li1 0.08 on both sides in one direction (li.5) |
| mcon | 0.17 | 0.19 | li1 covers it, met1 0.03, and 0.06 on both sides in one direction (ct.4, met1.4, met1.5) |

`make dfm` draws every cell of `CELLS` and every range corner, and runs `python -m ipctune.dfm` on them. It reads each GDS through the frame check's reader and measures with KLayout regions. It prints one line for each of the findings below, with the measured value, the target and the place, and a summary for each cell.

| Rule | Finding |
|---|---|
| `LAYER_width` | a width under the target, measured across facing edges |
| `LAYER_space` | a space or notch under the target, measured in Euclidean distance |
| `licon_single`, `mcon_single` | a connection held by one cut where two fit |
| `licon_landing`, `mcon_landing` | a cut that does not lie inside one shape of each layer it joins |

A width is measured across facing edges because the jog of a 0.18 um gate line leaves 0.165 um between its two inner corners, which a diagonal measure would report at every jog. A diagonal neck where two shapes overlap only at a corner is therefore not found, and it stays a listed miss (`miss:dfm_diagonal_neck`).

A connection is the set of cuts that join one source or drain node (diffusion between gates), tap or poly shape to one li1 shape, or one li1 shape to one met1 shape. A connection that cannot hold two cuts is not a finding, and the summary counts such connections for each cell, as below. Two cuts need 0.59 um of diffusion, so every source and drain contact on the nfet strips (0.42 to 0.55 um) holds one, and every gate contact stands on a pad of one cut.

| Cell | At the sizing of `cells/CELL.cdl` | Over its range corners |
|---|---|---|
| tap | 4 (2 licon, 2 mcon) | |
| fill | 0 | |
| inv_1 | 3 | 3 to 5 |
| inv_4 | 6 | 6 to 11 |
| buf_2 | 6 | 6 to 10 |
| tie | 4 | |
| c2_1 | 14 | 10 to 16 |
| c2_2 | 11 | 11 to 18 |
| mutex_1 | 17 | 17 to 25 |

The counts are those of `taskset -c 2,3 make dfm` on commit 9e00ed7, with the widths chosen by `make tune` (section 8). The counts of tap, fill, inv_1, c2_1 and mutex_1 are the same as on commit 039c5e2. The stack pfets of the tuned c2_1 (0.57 um) are narrower than the 0.59 um that two cuts need, while those of c2_2 (0.69 um) hold two, so c2_2 has fewer single cuts than c2_1. tie has no width range and no range corners.

A finding that cannot be removed yet stands in `signoff/pending` as a row `dfm:CELL:RULE` whose reason starts with its count and worst value, for example `dfm:c2_1:poly_space   2 findings, worst 0.222 um; reason`. A range corner is judged against the rows of its cell. `make dfm` ends with `DFM PASS` when nothing is found, `DFM OPEN` (exit 0) when every finding is covered by its row, and `DFM FAIL` (exit 1) when a finding has no row, when a count or worst value is over its row, or when a row has nothing under it. A missing layer or an unknown rule in the table, an unreadable or empty GDS and a cell that is not in its GDS end `DFM FAIL` with exit 2 and the file named.

On commit 78b4366, `taskset -c 0,1 make dfm` found nothing on the 5 cells and the 24 range corners and ended with `DFM PASS` in 15.5 s of wall time on 2 cores. On commit 9e00ed7, `taskset -c 2,3 make dfm` found nothing on the 9 cells and the 60 range corners and ended with `DFM PASS` in 28.8 s on 2 cores, so `signoff/pending` holds no `dfm:` row. The same checker on the layouts of commit 723c1d9, drawn before this change, found gate lines 0.15 um wide through field (2 pieces in inv_1, 14 in c2_1 and 19 in mutex_1), li1 0.185 um wide (1 in c2_1 and 3 in mutex_1) and poly spaces of 0.222 and 0.227 um (3 each in c2_1 and mutex_1).

`tests/test_dfm.py` holds cases in `tests/cases/dfm/` at the target and 5 nm under it for the width and the space of each layer, a gate with its endcap, a line past the endcap and a line through field, cuts on nodes that fit two and that do not, and a gate contact on a pad of one cut. It checks unequal findings in both orders, a missing layer, a garbled table, garbled rows, unreadable, empty and absent GDS files, and every verdict with its rows. The space that the checker measures between c2_1's gate pad at x = 2.99 um and the jogged gate line beside it is compared with 0.46 - 0.135 - 0.075 = 0.250 um, worked from the generator's coordinates. `tests/test_generate.py` checks that every channel stays 0.15 um long and that a line between two pads at one height is refused.

Four planted faults in `tests/faults/` test the yield checker, LVS and the tie bench. Sign-off's faults check applies each patch to a copy of the project, runs `make cells` there, and requires the catch below. On commit 78b4366, `taskset -c 0,1 signoff run signoff/ipc.toml --only faults` passed the first three in 75 s. On commit 9e00ed7, `signoff run signoff/ipc.toml` passed all four in 136 s.

| Fault | Patch | Caught by |
|---|---|---|
| inv_1's lower Y jog in li1 drawn at the kit's 0.17 um | `yield_margin.patch` | `make dfm`, as an li1_width finding of inv_1 |
| inv_1's VPWR contact cut down to its first of three cuts | `single_contact.patch` | `make dfm`, as licon_single in inv_1 |
| c2_1's one gate contact from Y to the hold gates removed | `gate_contact.patch` | signoff lvs of c2_1 |
| tie's HI pfet gated by HI in both schematic and layout | `tie_diode.patch` | the row `tie_hi` of the tie bench (section 7.5) |

## 5. Cells

The cells below are built. Their device sizes come from `cells/CELL.cdl`, the only source of sizes. The areas and wiring capacitances in the table are those of `signoff run signoff/ipc.toml` on commit 9e00ed7, with the widths chosen by `make tune` (section 8). The five cells that were built first gave the same figures on commit 039c5e2.

| Cell | Function | Sites | Area (um²) | Wiring (fF) |
|---|---|---|---|---|
| tap | ties and rails | 1 | 1.8768 | 0.356 |
| fill | rails and well | 1 | 1.8768 | 0.403 |
| inv_1 | Y = !A | 3 | 5.6304 | 1.531 |
| inv_4 | Y = !A | 6 | 11.261 | 3.019 |
| buf_2 | X = A | 6 | 11.261 | 2.968 |
| tie | HI = 1, LO = 0 | 3 | 5.6304 | 1.606 |
| c2_1 | Y' = A·B + Y·(A + B) | 9 | 16.891 | 5.977 |
| c2_2 | Y' = A·B + Y·(A + B) | 10 | 18.768 | 6.371 |
| mutex_1 | G1 and G2 never high together | 13 | 24.398 | 9.074 |

c2_1 is the static C-element with twelve devices. The hold devices are gated by Y and sit in series with the inputs, so no device fights another. Its gates run B2, A2, YH, A, B, an empty site and X in sites 1 to 7, over the nfet nodes nh, VGND, nh, xb, ns, VGND and Y, so both hold nodes lie on one side of xb. The empty site frees the output inverter's widths from those of the stack, and the VGND node runs under it with a contact on each side. The tuned stack has nfets of 0.42 um and pfets of 0.57 um, and the output inverter an nfet of 0.46 um and a pfet of 0.72 um. The hold-node straps close the middle of sites 1 and 2, so the A gates are joined by a poly loop under the nfet strip and the B gates by a loop over the pfet strip, and each input takes its contact in its own loop's channel. xb reaches the inverter's gate through a poly line in the empty site, under the row that carries Y to the hold gate. The wiring uses li1 and poly only, in three li1 rows between the strips at the 0.40 um pitch of the yield table. The cell is 1.69 times the area of sky130_fd_sc_hd__maj3_1 (10.0096 um²).

c2_2 is c2_1 with a second output finger. X2 is placed in site 8 and shares the Y contact with X1, so both fingers keep one width. Its source is strapped to each rail at boundary 9, and a poly line on the third row joins its gate to that of X1. The stack, the empty site and the pins are those of c2_1, and the cell takes ten sites against the nine of sky130_fd_sc_hd__maj3_2. The tuned stack has nfets of 0.42 um and pfets of 0.69 um, and each output finger an nfet of 0.42 um and a pfet of 0.68 um.

inv_4 has four fingers over the nfet nodes VGND, Y, VGND, Y, VGND and the pfet nodes VPWR, Y, VPWR, Y, VPWR, so neighbouring fingers share their contacts. The cell takes six sites against the five of sky130_fd_sc_hd__inv_4. Every gate has a Y column (x = 0.92 or 1.84 um) on one side, so the four gates are joined by a poly bar and contacted once, on the middle column (x = 1.38 um). Between the strips that column carries pin A, and an li1 bar under A joins the two Y columns. The gate pad on that site boundary would stand 5 nm from the gate lines on either side, so it is widened to take in both lines. Each pfet contact holds at most two cuts. On a wide pfet a third cut would lower the VPWR contact of the middle column far enough to cost pin A its second met1 track. The tuned fingers have nfets of 0.42 um and pfets of 0.65 um.

buf_2 places its input inverter in site 1, leaves site 2 empty and puts its two output fingers in sites 3 and 4. The source of the input inverter reaches the VGND and VPWR contacts on the far side of the empty site, so the input widths are free of the output's, and the column at the empty site's left edge carries pin A. The gate of A is contacted under the nfets, where neither the xb column nor the pin column holds a strap. xb crosses over pin A to a gate contact in the empty site and joins the output gates through a poly bar. The cell takes six sites against the four of sky130_fd_sc_hd__buf_2. On this template every gate takes a site and every cell has an end site on each side (inv_1 takes three sites for one gate), so three gates and the empty site make six. The empty site costs one of them, and it is kept because a width may step only across an empty site (section 3). The tuned input inverter has an nfet of 0.47 um and a pfet of 0.86 um, and each output finger an nfet of 0.44 um and a pfet of 0.75 um.

tie has one pfet that drives HI and is gated by LO, and one nfet that drives LO and is gated by HI, both in site 1. No gate is tied to a rail, because each gate sits behind the channel of the other device. The nfet gate (HI) is contacted low in the gap between the strips and the pfet gate (LO) high. HI runs around the LO pad through the first site, and LO around the HI pad through the last. As the supply ramps from 0 V, LO starts low and turns the pfet on, and HI follows VPWR and turns the nfet on. A tie whose pfet is gated by HI instead is a diode-connected pfet. Its subthreshold current charges HI to the full supply given microseconds, so an operating point shows both versions at 1.80 V, and a supply ramp judges the cell instead (section 7.5). The pfet is 0.84 um and the nfet 0.42 um, the starting sizes, because the tie has no handshake to tune.

Every pin of every cell reaches at least two met1 tracks clear of the rails, with one pin a column. The pins of c2_1 in `lef/c2_1.lef` of commit 039c5e2, rebuilt by `make views` from the tuned cells, are placed as follows.

| Pin | Column x (um) | met1 tracks reached, y (um) |
|---|---|---|
| A | 2.30 | 0.51, 0.85 |
| B | 2.76 | 2.89, 3.23, 3.57 |
| Y | 3.68 | 0.85, 1.19, 1.53, 1.87, 2.21, 2.55, 2.89, 3.23 |

The pins of inv_4, buf_2 and tie in the LEF of commit 9e00ed7 are placed as below. c2_2 has the pins of c2_1 at the same places.

| Cell | Pin | Column x (um) | met1 tracks reached, y (um) |
|---|---|---|---|
| inv_4 | A | 1.38 | 1.87, 2.21 |
| inv_4 | Y | 1.84 | 0.85, 1.19, 1.53, 1.87, 2.21, 2.55, 2.89, 3.23 |
| buf_2 | A | 0.92 | 0.51, 0.85, 1.19 |
| buf_2 | X | 1.84 | 0.85, 1.19, 1.53, 1.87, 2.21, 2.55, 2.89, 3.23 |
| tie | HI | 0.46 | 2.89, 3.23, 3.57 |
| tie | LO | 0.92 | 0.51, 0.85 |

The widths of each cell may be set within the ranges of `tech/ipc12t.yaml`, and the generator refuses others with the device and the bound named. Gates that share a diffusion node form a width group and keep one width. c2_1 has the groups below, and the widest nfet plus the widest pfet may not exceed 1.275 um, which leaves room for the three li1 rows.

| Group | Devices | Range (um) |
|---|---|---|
| n | MN_A, MN_B, MN_YH, MN_A2, MN_B2 | 0.42 to 0.55 |
| p | MP_A, MP_B, MP_YH, MP_A2, MP_B2 | 0.42 to 0.85 |
| xn | MN_X | 0.42 to 0.55 |
| xp | MP_X | 0.42 to 0.85 |

c2_2 has the same four groups over its stack and its two output fingers, with the same ranges and the same 1.275 um cap. The groups of the drive cells are given below. They have no cap, because neither cell needs three li1 rows between the strips.

| Cell | Group | Devices | Range (um) | Tuned (um) |
|---|---|---|---|---|
| inv_4 | n | MN1, MN2, MN3, MN4 | 0.42 to 0.55 | 0.42 |
| inv_4 | p | MP1, MP2, MP3, MP4 | 0.42 to 1.00 | 0.65 |
| buf_2 | an | MN_A | 0.42 to 0.55 | 0.47 |
| buf_2 | ap | MP_A | 0.42 to 1.00 | 0.86 |
| buf_2 | xn | MN_X1, MN_X2 | 0.42 to 0.55 | 0.44 |
| buf_2 | xp | MP_X1, MP_X2 | 0.42 to 1.00 | 0.75 |

inv_1 takes nfets of 0.42 to 0.55 um and pfets of 0.42 to 1.00 um (tuned to 0.53 and 0.96 um), and mutex_1 one nfet width of 0.42 to 0.55 um and one pfet width of 0.42 to 0.85 um under the same 1.275 um cap. tie has no range, and its generator refuses widths whose strips leave less than the 0.58 um that its two gate contacts need. `make sizes` draws every corner of the ranges and signs them off for drc, lvs and lef. There are 60 corners: 4 each of inv_1, inv_4 and mutex_1, and 16 each of buf_2, c2_1 and c2_2, with the pfets lowered where the cap binds. On commit a64d07e the 24 corners of inv_1, c2_1 and mutex_1 passed in 13 s on 8 cores. On commit 9e00ed7, `taskset -c 2,3 make sizes` passed all 60 in 60 s of wall time on 2 cores, of which its sign-off run took 40 s.

An eight-site c2_1, the same gates in one unbroken strip, is not drawn. Boundary 6 then holds the supply contacts of both B and X, and boundary 5 is the only inner boundary without a diffusion contact, which leaves the two inputs short of pin columns. A scratch CP-SAT model of the cell's li1 and poly wiring on half-site positions and rows (not part of the repository), which approximates the spacings of the yield table, found no wiring for eight sites with two or three rows between the strips, and none for nine sites with two rows. The wider range of the plan (pfets to 1.00 um within 1.58 um of nfet plus pfet) would need xb and Y to cross in two rows, so c2_1 stops at the 1.275 um cap. Both items stay on the pending list.

mutex_1 is the mutual exclusion element for two clients, with requests R1 and R2 and grants G1 and G2. A cross-coupled pair of NAND2 gates (nodes g1b and g2b) forms the latch, and a metastability filter follows on each grant. G1 is pulled up from g2b through a pfet gated by g1b, so it rises only once the two latch nodes stand more than a threshold apart. A second pfet in series and an nfet in parallel, both gated by G2, hold G1 low until G2 has fallen, which keeps the grants apart when the grant is handed over into a large load. G2 is the mirror image. The latch of client 1 and the filter of grant 2 take sites 1 to 4, and the other halves take sites 8 to 11. The pull-up network has four nodes of odd degree (g1b, g2b, G1 and G2), so its pfets cannot form one unbroken strip, and both strips break in sites 5 to 7, where two poly lines pass between them. The wiring uses li1 and poly only, in three li1 rows between the strips. Every nfet is 0.44 um and every pfet 0.81 um, the widths chosen by `make tune`. The generator refuses unequal widths, and widths that leave no room for the three rows (an nfet and a pfet together above 1.275 um). The nfet and pfet contacts of each grant are joined through 0.8 um of poly, so mutex_1 is extracted with wire resistance. The cell is 3.25 times the area of two sky130_fd_sc_hd__nand2_1 (7.5072 um²), which have neither the filter nor the handover devices.

## 6. Characterisation

`make lib` characterises every cell with logic on the netlist that `signoff extract` writes, at the two corners of the locked limits. The kit's `libs.tech/combined` models are used. The Liberty files are `lib/ipc12t_tt_025C_1v80.lib` and `lib/ipc12t_ss_100C_1v60.lib`, and `verilog/CELL.v` is written from the tt file. tap and fill appear in the Liberty with their area and supplies only. On the tree of commit 9e00ed7, the characterisation step of `make` took 219 s for the nine cells at both corners on 8 cores.

Every cell with devices is extracted with wire resistance (`parasitics = "rc"` in `signoff/ipc.toml`). It was added for inv_1, c2_1 and mutex_1, because in each of them poly carries the signal past a gate, and the four later cells follow them. When the resistance was added on commit d00d498, it moved the middle-table delays of inv_1 by 4% to 7% and those of c2_1 by 5% to 8% against wire capacitance alone. That comparison is of the starting sizes and was not rerun. tap and fill have no device and are extracted with capacitance only.

The measurements follow the table below.

| Figure | Measurement |
|---|---|
| Delay | 50% of the input ramp to 50% of the output |
| Transition | 20% to 80% of the output, which is also the input slew of the index |
| Input | a straight ramp, 0 to 100% in the slew over 0.6 |
| Internal energy | energy from VPWR from the input edge until the output has settled, less the quiet current before the edge, less C V² of the load on each output that rises |
| Pin capacitance | charge from the input's source over the swing, at the middle table point, the greatest over the pin's arcs for each edge |
| Leakage | power from every source at the DC operating point of each input vector and held state, the state set by `.nodeset` (on an inner net through the instance) and read back |

The grid is the 7 by 7 grid of sky130_fd_sc_hd__maj3_1 in the kit's Liberty (slews 0.01 to 1.5 ns, loads 0.0005 to 0.1557 pF), so the two cells can be read side by side at any point. Arcs are found from the cell's next-state function. Each input edge that moves an output gives an arc under a `when` condition on the other inputs, and the inputs are first walked from a vector that sets the state. A state-holding cell gets a `statetable` with one node for each output.

One ngspice process runs every point of an arc through a `.control` loop with `alterparam` and `reset`, so the models are loaded once. A process pool runs one process a core, each job in its own folder under `build/char`. An ngspice error, a missing crossing, an output that has not settled to within 2% of its rail, or a table that does not rise along the load axis stops the run with the cell, the arc and the table point named.

The delays of c2_1 at the middle table point (slew 0.1225 ns, load 8.82 fF) are set beside those of sky130_fd_sc_hd__maj3_1 in the table below. The c2_1 figures are read from the Liberty files of commit 039c5e2, rebuilt by `make views` from the tuned cells, and those at the starting sizes from the Liberty files of commit 3c7a46d. The maj3_1 figures are read from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`.

| Arc | c2_1, tuned (ps) | c2_1, starting sizes (ps) | maj3_1 (ps) |
|---|---|---|---|
| A rising to output rising | 235.8 | 238.6 | 213.2 |
| A falling to output falling | 293.6 | 254.5 | 412.1 |
| B rising to output rising | 230.7 | 231.4 | 212.3 |
| B falling to output falling | 297.5 | 261.9 | 392.6 |

The figures of the drive cells and c2_2 at the same table point, read from the Liberty files of commit 9e00ed7, are given below. The conditions of c2_2 are those of c2_1 (the other input high for a rising output and low for a falling one).

| Cell | Arc | tt delay (ps) | tt transition (ps) | ss delay (ps) | ss transition (ps) |
|---|---|---|---|---|---|
| inv_4 | A rising, Y falling | 59.3 | 41.6 | 87.5 | 49.1 |
| inv_4 | A falling, Y rising | 79.9 | 59.6 | 95.2 | 67.2 |
| buf_2 | A rising, X rising | 136.8 | 66.5 | 186.4 | 86.5 |
| buf_2 | A falling, X falling | 145.9 | 46.8 | 193.3 | 70.9 |
| c2_2 | A rising, Y rising | 216.1 | 90.9 | 329.4 | 124.9 |
| c2_2 | A falling, Y falling | 268.8 | 76.8 | 380.7 | 117.0 |
| c2_2 | B rising, Y rising | 209.7 | 90.9 | 324.6 | 124.8 |
| c2_2 | B falling, Y falling | 274.1 | 76.8 | 389.5 | 116.9 |

In the same tt file the input capacitance is 7.06 fF on A of inv_4, 2.47 fF on A of buf_2, and 3.86 and 4.17 fF on A and B of c2_2. tie has the functions 1 on HI and 0 on LO and no timing arc, so sign-off's arcs check has nothing of it to simulate. Both its devices hold source and drain at one rail, and its leakage is a numerical zero (9.4e-9 nW at tt and -1.1e-8 nW at ss).

`make bench-char` gave the figures below on commit 423bdb8, on a machine of 8 cores with 8 workers. They are of the starting sizes and were not rerun for the tuned cells. The extracted netlists of that commit carried 13 wire resistors in inv_1, 148 in c2_1 and 217 in mutex_1, and those of `signoff run signoff/ipc.toml` on commit 9e00ed7 carry 13, 105 and 217, with 86 in inv_4, 49 in buf_2, 13 in tie and 185 in c2_2. The table has no figures of the four later cells, because `make bench-char` was not run for them. With wire capacitance alone, c2_1 took 23.8 to 24.5 s on commit 1814dcc. The figures of one cell vary by about a third between runs on a shared machine (inv_1 at tt took 11.7 s on commit 7e01912). Each cell and corner runs in a fresh process, and the peak is the largest resident set in its process tree.

| Cell | Corner | Seconds | ngspice processes | Peak (MiB) |
|---|---|---|---|---|
| inv_1 | tt | 14.4 | 3 | 77 |
| inv_1 | ss | 16.4 | 3 | 77 |
| c2_1 | tt | 35.0 | 5 | 83 |
| c2_1 | ss | 38.8 | 5 | 83 |
| mutex_1 | tt | 52.2 | 9 | 96 |
| mutex_1 | ss | 48.7 | 9 | 96 |

mutex_1 is characterised for requests that change one at a time. A simultaneous request from no grant has no defined winner in the transistor cell, so its statetable row gives X on both grants, and sign-off's logic check follows the cell's own vector list in `signoff/ipc.toml`. The Verilog model grants client 1 on an exact tie and keeps client 2 waiting. A grant rises through two series pfets from the other latch node, so each run waits 150 kohm times the load, instead of 60 kohm, before the output is judged settled (`settle_kohm` in the technology file). While an arc of mutex_1 is characterised, the other grant carries the same load as the arc's own grant. A handover waits for the releasing grant to fall through its own load before the new grant rises, so a handover is later than its table when the releasing grant carries more load than the rising one, and earlier when it carries less. The figures of mutex_1 at the middle table point, read from the Liberty files of commit f6d6dce, are given below. G1 and G2 agree within 1.5% at that point.

| Arc of G1 | Condition | tt delay (ps) | tt transition (ps) | ss delay (ps) | ss transition (ps) |
|---|---|---|---|---|---|
| R1 rising, G1 rising | R2 low | 416.4 | 350.4 | 596.7 | 463.3 |
| R1 falling, G1 falling | R2 low | 220.9 | 105.7 | 306.9 | 165.8 |
| R1 falling, G1 falling | R2 high, G1 held | 220.0 | 104.4 | 305.9 | 163.7 |
| R2 falling, G1 rising | R1 high, handover | 556.7 | 350.7 | 782.0 | 463.4 |

The input capacitance of R1 and R2 in the same tt file is 2.38 and 2.36 fF.

tap and fill have no logic. The testbench `benches/rails.sp` stands in for them in sign-off. It holds the DC current between each cell's rails under 1 pA and prints the rail capacitance, which `signoff run signoff/ipc.toml` on commit 039c5e2 gave as 0.356 fF for tap and 0.080 fF for fill at both corners.

## 7. Benches

The benches measure the rows of the specification that the characterisation does not. Each is a deck in `benches/` that a module of `ipctune/benches/` completes with the models, the cells and its stimulus, runs in ngspice and measures. `signoff run signoff/ipc.toml` calls the modules as its own commands with the netlists that `signoff extract` writes, and a candidate sizing can be run through the same functions with its own netlists.

Every input of a cell under test is driven by its own extracted sky130_fd_sc_hd__inv_1, so the input capacitance of a cell shows in its delay and in the drivers' energy. Each driver input is a straight ramp from rail to rail whose 20% to 80% time is the fourth slew of the characterisation grid (0.1225 ns). Each output carries the tuning load of the technology file (8.75 fF) times the cell's drive, which gives 35 fF for inv_4 and 17.5 fF for buf_2 and c2_2, and a kit cell run beside one of them carries the same load. The drive is part of the load so that the tuner does not shrink a drive cell back to a unit cell. Delays run from 50% of the driver input to 50% of the cell output.

`signoff run signoff/ipc.toml` on commit 9e00ed7 gave the same figures of c2_1 and mutex_1 as the run on commit 039c5e2 that sections 7.1 and 7.3 quote, to the digits given there.

### 7.1 Handshake

c2_1 and sky130_fd_sc_hd__maj3_1, with X fed back to C, run side by side from the same driver inputs. Each side has one supply for the cell and one for its two drivers. Each cell goes through two four-phase handshakes, first A rises, B rises, A falls and B falls, then the same with B first, with the input edges 2.5 ns apart. The delay of a handshake is the mean of the last input's rise to the output's rise and the last input's fall to the output's fall. Its energy is the charge drawn from both supplies of the side over a 10 ns window around the handshake, times the supply. A run fails where the output misses one of the rails by more than 2% before an edge or at the end of its window, or does not cross 50% before the next edge.

The table below gives the figures of `signoff run signoff/ipc.toml` on commit eb926d6, at the starting sizes of c2_1 (nfets 0.42 um, pfets 0.84 um).

| Corner | Order | c2_1 delay (ps) | maj3_1 delay (ps) | c2_1 energy (fJ) | maj3_1 energy (fJ) |
|---|---|---|---|---|---|
| tt | A first | 308.9 | 382.7 | 103.70 | 97.40 |
| tt | B first | 305.6 | 386.7 | 103.81 | 98.01 |
| ss | A first | 452.2 | 615.3 | 83.29 | 77.37 |
| ss | B first | 447.8 | 621.2 | 83.33 | 78.07 |

`signoff run signoff/ipc.toml` on commit 039c5e2, with the tuned c2_1 of section 5, gave the figures below.

| Corner | Order | c2_1 delay (ps) | maj3_1 delay (ps) | c2_1 energy (fJ) | maj3_1 energy (fJ) |
|---|---|---|---|---|---|
| tt | A first | 322.6 | 382.7 | 96.97 | 97.40 |
| tt | B first | 319.6 | 386.7 | 96.91 | 98.01 |
| ss | A first | 471.2 | 615.3 | 77.74 | 77.37 |
| ss | B first | 466.6 | 621.2 | 77.65 | 78.07 |

The ratios of c2_1 to maj3_1, over the mean of both orders, are given below for both runs. Area is taken from the LEF of each cell (16.891 and 10.0096 um²). The tuned figures are given to four places because the energy ratio at ss is 0.03% under its limit.

| Corner | Sizing | Delay ratio | Energy ratio | Area times delay times energy |
|---|---|---|---|---|
| tt | starting, commit eb926d6 | 0.799 | 1.062 | 1.431 |
| ss | starting, commit eb926d6 | 0.728 | 1.072 | 1.317 |
| tt | tuned, commit 039c5e2 | 0.8347 | 0.9922 | 1.3975 |
| ss | tuned, commit 039c5e2 | 0.7585 | 0.9997 | 1.2795 |

The tuned c2_1 meets both `c2_delay_ratio` and `c2_energy_ratio` at both corners. At the starting sizes it drew 6% to 7% more energy per handshake than maj3_1 and missed `c2_energy_ratio`. The tuner that chose the widths is described in section 8. The output fall of maj3_1 is its slow edge (445 to 757 ps in both runs).

The supplies of each side split the energy as below, read from the waveforms of the A-first handshake in the run on commit eb926d6. This split is of the starting sizes and was not rerun for the tuned c2_1. At those sizes the cell itself drew less than maj3_1, and the drivers of its larger inputs (A 4.1 fF and B 4.4 fF in the tt Liberty of that commit, against 2.7 fF and 2.5 fF on A and B of maj3_1) made up the difference. In the tt Liberty of commit 039c5e2 the tuned c2_1 has 3.62 fF on A and 3.94 fF on B.

| Corner | c2_1 cell (fJ) | c2_1 drivers (fJ) | maj3_1 cell (fJ) | maj3_1 drivers (fJ) |
|---|---|---|---|---|
| tt | 64.8 | 38.9 | 68.3 | 29.1 |
| ss | 52.1 | 31.2 | 54.1 | 23.2 |

signoff extracts a kit cell with wire capacitance only, so maj3_1 and the drivers carry no wire resistance while c2_1 does. `ipctune.benches.handshake.run` on the C-only extraction of c2_1 at commit 1814dcc gave a c2_1 delay of 292.7 ps and a delay ratio of 0.761 at tt, against 307.2 ps and 0.799 on commit eb926d6, with the energy ratio 1.066 against 1.062. This comparison is of the starting sizes and was not rerun.

At the starting sizes, the layouts of section 4, with the gate lines through field at 0.18 um, raised the input capacitance of c2_1 in the tt Liberty from 4.13 to 4.16 fF on A and from 4.42 to 4.46 fF on B. On commit 78b4366, `signoff sim signoff/ipc.toml handshake` gave delay ratios of 0.801 (tt) and 0.730 (ss), energy ratios of 1.066 and 1.076, and area times delay times energy of 1.440 and 1.325, so `c2_delay_ratio` held at both corners before tuning.

### 7.2 Keeper

c2_1 and c2_2 each run in a deck of their own (`benches/keeper_c2_1.sp` and `keeper_c2_2.sp`), with the same stimulus. The cell starts in the held state Y = 0 with A = B = 0. Both inputs rise together through their drivers, and 5 ns later both fall. An overwrite counts when Y comes within 10% of the new rail inside 2 ns of the driver inputs' 50% point and stays within that band until the next edge, or until the end of the run after the last one. `c2_1_flips` and `c2_2_flips` are 1 only when both overwrites of the cell count. c2_2 carries its cost load of 17.5 fF. The table below gives the figures of `signoff run signoff/ipc.toml` on commit 9e00ed7, with the tuned cells. The 30 mismatch samples are drawn by signoff with fixed seeds at tt and 1.8 V.

| Cell | Corner | Supply | Flips | Rising overwrite (ps) | Falling overwrite (ps) |
|---|---|---|---|---|---|
| c2_1 | tt | 1.44 V | 1 | 492.4 | 514.0 |
| c2_1 | ss | 1.44 V | 1 | 584.5 | 605.6 |
| c2_1 | tt, 30 samples | 1.80 V | 1 in every sample | 316.5 to 342.1, mean 328.2 | 304.6 to 352.3, mean 328.0 |
| c2_2 | tt | 1.44 V | 1 | 530.1 | 531.9 |
| c2_2 | ss | 1.44 V | 1 | 642.4 | 622.8 |
| c2_2 | tt, 30 samples | 1.80 V | 1 in every sample | 338.3 to 374.7, mean 353.1 | 325.2 to 358.7, mean 343.8 |

The slowest overwrite of c2_1, the falling one at ss and 1.44 V, crosses 50% 0.61 ns after the inputs, and that of c2_2, the rising one at ss and 1.44 V, 0.64 ns after them. Neither cell has a ratioed keeper, since the hold devices sit in series with the inputs, so the overwrite takes the plain delay of the cell and its driver.

At the starting sizes, on commit 78b4366, `signoff sim signoff/ipc.toml keeper` gave `c2_1_flips` of 1 at both corners at 1.44 V and in every sample, with rising and falling overwrites of 507.2 and 448.8 ps at tt and 610.1 and 533.5 ps at ss.

### 7.3 Mutex

mutex_1 runs beside a latch of two cross-coupled sky130_fd_sc_hd__nand2_1 whose outputs each drive the input of one extracted sky130_fd_sc_hd__inv_1, the first gate of the filter that an arbiter of kit gates needs. Each grant of mutex_1 carries the tuning load. Each request drives the nand input next to the output, as R1 and R2 do in mutex_1. The requests are ramps from ideal sources with the same 0.204 ns rail-to-rail time as the driver inputs above. R1 starts at 0.5 ns and R2 one separation later, so a positive separation favours client 1. `ipctune/benches/mutex.py` runs the decks `benches/mutex.sp`, `mutex_nand2.sp`, `mutex_handover.sp` and `mutex_power_up.sp`, and `ipctune/benches/resolution.py` holds the estimator.

An extracted latch is never exactly symmetric, so the bench first finds the balance separation of each latch, at which neither client wins. It reads the differential voltage of the latch nodes (g2b less g1b) at 0.35, 0.70 and 1.05 ns after R1's edge. A secant search finds its zero at the first of these times from runs at -1 ps and +1 ps, and then at each later time from the runs whose voltage there is within 10% of the supply of zero. At the later times the part of the voltage that does not regenerate has faded, so the zero moves towards the true balance. Two runs 1e-17 s apart around the last zero must then be won by opposite clients. Where both go to one client, the runs step away by doubling distances and bisection closes the gap. Every separation is rounded to 1e-18 s. Request corners a few 1e-18 s apart aborted ngspice with a timestep too small (seen at ss at 3e-18 s), so the decks merge breakpoints closer than 1e-15 s (`minbreak`), which left the resolution times unchanged to 0.01 ps where both ran. A search has 20 runs a latch and corner, and fails beyond them, and the sweep adds 8 more, so a latch takes at most 28 runs at a corner.

The sweep then runs at 1e-12, 1e-13, 1e-14 and 1e-15 s from the balance on both sides, and each run must be won by the client on its side. The resolution time runs from the earlier request's 50% point to the winning grant's crossing of half the supply, or for the nand pair to a latch differential of half the supply. A run stops once its winning grant is within 10% of the supply, or the nand pair's winning node within 10% of ground, and a run that has not decided by 8 ns fails. The fitted time constant is the numpy least-squares slope of resolution time against the logarithm of the offset over both sides. The estimator refuses a side of fewer than three offsets, a smallest offset under 100 brackets, and decade slopes that differ by more than 10%. The bench's own estimate is the regeneration rate of the differential voltage between 1% and 10% of the supply in the run of the search that took longest to resolve. `fit_error_pct` is the larger of the two latches' differences between the two estimates, over the regeneration estimate. `both_granted` counts the runs of mutex_1, search and sweep, in which both grants exceed half the supply at once, and `glitch_pct` is the largest value of the losing grant over those runs.

The handover runs put the largest load of the characterisation table (0.15565 pF) on the releasing grant and the tuning load on the other. One client requests, the other requests one phase later, and the first releases one phase after that. A phase is 25.35 ns, the 2 ns plus 150 kohm times the load that the characteriser waits for a mutex grant. Both clients release in turn. The power-up run holds both requests high and releases both latch nodes from 0 V by initial condition, the state in which the switch-level test grants both for one pass. ngspice runs with one thread, reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V and a largest step of 2 ps (20 ps in the handover). The runs of each latch share one ngspice process in pipe mode, with `alterparam` and `reset` between runs, and the two latches and the handover and power-up runs go to a pool of up to three workers.

The table below gives the figures of `signoff sim signoff/ipc.toml mutex` on commit 78b4366, which ran the bench at both corners at the starting sizes, on the layout that joins the g2b gates by a poly loop (section 4).

| Figure | mutex_1, tt | nand pair, tt | mutex_1, ss | nand pair, ss |
|---|---|---|---|---|
| Balance separation (ps) | -0.460 | -0.000005 | -0.906 | 0.000002 |
| Runs of the balance search | 17 | 6 | 10 | 5 |
| Time constant, fit (ps) | 59.56 | 71.37 | 116.53 | 153.53 |
| Time constant, regeneration rate (ps) | 59.69 | 71.93 | 116.79 | 153.77 |
| Fit error | -0.22% | -0.78% | -0.23% | -0.16% |
| Largest difference between neighbouring decades | 2.18% | 1.82% | 1.47% | 2.45% |
| Losing grant at most (share of the supply) | 0.91% | 42.8% | 0.89% | 39.3% |

`signoff run signoff/ipc.toml` on commit 039c5e2, with the tuned mutex_1, gave the figures below. The nand pair does not change with the sizing and gave the same figures in both runs.

| Figure | mutex_1, tt | nand pair, tt | mutex_1, ss | nand pair, ss |
|---|---|---|---|---|
| Balance separation (ps) | -0.417 | -0.000005 | -0.821 | 0.000002 |
| Runs of the balance search | 18 | 6 | 8 | 5 |
| Time constant, fit (ps) | 59.00 | 71.37 | 111.93 | 153.53 |
| Time constant, regeneration rate (ps) | 60.28 | 71.93 | 113.29 | 153.77 |
| Fit error | -2.11% | -0.78% | -1.20% | -0.16% |
| Largest difference between neighbouring decades | 2.35% | 1.82% | 1.60% | 2.45% |
| Losing grant at most (share of the supply) | 0.88% | 42.8% | 0.86% | 39.3% |

In the run on commit 039c5e2 the time constant of mutex_1 is 0.827 times that of the nand pair at tt and 0.729 times at ss, against 0.834 and 0.759 on commit 78b4366 at the starting sizes. `mutex_tau_ratio` therefore holds at both corners, and so do `mutex_fit_error` (2.11% and 1.20%), `mutex_exclusion` (no run with both grants high) and `mutex_glitch` (0.88% and 0.86%). Client 1 wins when it leads by more than the balance separation, which is a little under zero in both runs, so at the bench's conditions (ideal request ramps of 0.204 ns and 8.75 fF on each grant) an exact tie goes to client 1. The balance separation moves with the request edge rate, the grant loads and mismatch, so the cell has no fixed winner on an exact tie. In single runs of the extracted cells of commit 5f6ce17, with both requests through sky130_fd_sc_hd__inv_1 drivers on identical input ramps and 8.75 fF on each grant, an exact tie went to client 2 with 2 ns ramps and to client 1 with 0.1 ns ramps, at tt and at ss. The Verilog model's choice of client 1 is a convention. With both g2b contacts in one row, on commit 7be918e at the starting sizes, the balance stood at 2.197 ps (tt) and 2.647 ps (ss), and an exact tie went to client 2. In the run on commit 039c5e2, no handover run, from either client at either corner, had both grants above half the supply, and both stood together at no more than 32.1% (tt) and 33.5% (ss) of the supply. From both latch nodes low, one grant rose and both stood together at no more than 5.0% (tt) and 15.6% (ss) of the supply, so the one-pass overlap of the switch-level model does not appear in the extracted cell.

The plot below shows the resolution times of `signoff run signoff/ipc.toml` on commit 039c5e2, with the tuned mutex_1. It is drawn by `doc/mutex_resolution.py` from the bench's printed figures.

![Resolution time against offset from the balance separation](doc/mutex_resolution.png)

The tolerances were to be chosen so that neighbouring decades of the nand pair agree within 2%. At ss its decade from 1e-12 to 1e-13 s is 2.45% shorter than the next. On the netlists of `make extract`, reltol from 1e-4 to 1e-7 and a largest step from 2 ps to 0.5 ps moved those decade slopes by under 0.01 ps, so the shortfall is the law bending near 1e-12 s, as the decade above it does more strongly, and it stays a listed miss (`miss:mutex_nand2_decades`).

On commit 9eb7b7a, at the starting sizes, `taskset -c 0,1 signoff sim signoff/ipc.toml mutex` ran the bench at both corners in 26 s of wall time on 2 cores. That time was not measured again for the tuned mutex_1.

The bench `mutex_arcs` simulates the handover arcs of mutex_1 again and compares them with the committed Liberty of each corner. `ipctune/benches/mutex_arcs.py` runs the deck `benches/mutex_arcs.sp` on the netlist that `signoff extract` writes. One client is granted, the other requests one phase later, and the first releases one phase after that in a straight ramp of the table point's slew over 0.6. Both grants carry the table's load, and a phase is 2 ns plus 150 kohm times that load. The runs cover the first, middle and last slew by the first, middle and last load from each client, 18 runs a corner in two ngspice sessions, with reltol 1e-5 and a largest step of 5 ps. The delay and transition of the releasing and of the acquiring grant are set against the table entries, 72 comparisons a corner, which the bench writes to `mutex_arcs.csv` in its run folder. `mutex_handover_arcs` holds the largest difference within the allowance of sign-off's arcs check (5% of the ngspice figure, or 2 ps where that is more), and `mutex_handover_arcs_error` prints that difference in percent of the ngspice figure.

The figures of `signoff run signoff/ipc.toml` on commit f6d6dce are given below. At both corners the largest difference is that of a grant rising in a handover at 0.01 ns and 8.82 fF, with the table early.

| Figure | tt | ss |
|---|---|---|
| Largest difference over its allowance | 0.191 | 0.143 |
| Largest difference | -0.95% | -0.72% |

### 7.4 Drive

The drive bench (`ipctune/benches/drive.py`) sets each drive cell and c2_2 beside its kit counterpart. inv_4 and buf_2 run in their own cost decks (section 8.1), and each kit cell runs in a copy of the same deck through a wrapper with the ports of our cell, so both see the same kit inv_1 driver, the same stimulus and the same load. Delay is the mean of the output's rising and falling delays, and energy the charge drawn from the cell's and the driver's supplies over one rise and fall of A, times the supply. c2_2 runs beside sky130_fd_sc_hd__maj3_2, with X fed back to C, in the handshake bench of section 7.1 (`benches/handshake_c2_2.sp`), on 17.5 fF and with the delay and energy of that bench averaged over both orders. tie has no delay or energy to set beside sky130_fd_sc_hd__conb_1 and is compared by area only. The rows of the bench are stretch rows without a limit, so it gates nothing.

The table below gives the figures at tt of `signoff run signoff/ipc.toml` on commit 9e00ed7. The areas are printed by `.venv/bin/python -m ipctune.benches.drive --areas`, which read the LEF files of commit 9e00ed7 in `lef/` and the kit's `sky130_fd_sc_hd.lef`. The last column gives the area that the kit cell's width takes at the 4.08 um height of this template.

| Cell | Kit cell | Load (fF) | Delay (ps) | Kit delay (ps) | Energy (fJ) | Kit energy (fJ) | Area (um²) | Kit area at 2.72 um (um²) | Kit area at 4.08 um (um²) |
|---|---|---|---|---|---|---|---|---|---|
| inv_4 | sky130_fd_sc_hd__inv_4 | 35 | 202.5 | 200.5 | 156.66 | 170.05 | 11.2608 | 6.2560 | 9.3840 |
| buf_2 | sky130_fd_sc_hd__buf_2 | 17.5 | 210.5 | 217.7 | 95.08 | 98.59 | 11.2608 | 5.0048 | 7.5072 |
| tie | sky130_fd_sc_hd__conb_1 | | | | | | 5.6304 | 3.7536 | 5.6304 |
| c2_2 | sky130_fd_sc_hd__maj3_2 | 17.5 | 338.9 | 384.3 | 135.29 | 143.24 | 18.7680 | 11.2608 | 16.8912 |

The ratios of our cells to the kit's are given below at both corners. The area ratios are taken against the kit cell at its own 2.72 um height and at 4.08 um.

| Cell | Delay ratio, tt | Delay ratio, ss | Energy ratio, tt | Energy ratio, ss | Area ratio at 2.72 um | Area ratio at 4.08 um |
|---|---|---|---|---|---|---|
| inv_4 | 1.010 | 1.008 | 0.921 | 0.920 | 1.800 | 1.200 |
| buf_2 | 0.967 | 0.926 | 0.964 | 0.969 | 2.250 | 1.500 |
| tie | | | | | 1.500 | 1.000 |
| c2_2 | 0.882 | 0.838 | 0.944 | 0.950 | 1.667 | 1.111 |

inv_4 is 1% slower than sky130_fd_sc_hd__inv_4 and draws 8% less energy. Its input is 7.06 fF against the 9.00 fF of the kit cell in the kit's tt Liberty. buf_2 is 3% faster than sky130_fd_sc_hd__buf_2 at tt and 7% faster at ss. c2_2 takes 12% less delay and 6% less energy than maj3_2 at tt. The output fall of maj3_2 is its slow edge (409.1 and 421.4 ps at tt), as it is for maj3_1. Area times delay times energy of c2_2 against maj3_2 is 1.388 at tt and 1.327 at ss. The kit cells are extracted with wire capacitance only, while our cells carry wire resistance (section 7.1).

### 7.5 Tie

The tie bench (`ipctune/benches/tie.py`) runs `benches/tie.sp`, which takes the tie's ports in the order HI, LO, VGND, VPWR, and the bench refuses a netlist whose ports come in another order. VPWR ramps from 0 V to the corner's supply in 1 ns, each output carries the tuning load (8.75 fF), and HI and LO are read at 5 ns, 4 ns after the ramp, as a share of the supply. A run whose VPWR stands more than 1% off the corner's supply at that time fails. The row `tie_hi` needs HI at 90% of the supply or more, and `tie_lo` needs LO between -10% and 10% of the supply. An operating point cannot judge the cell (section 5), but a diode-connected pfet still leaves HI far short of the rail 4 ns after the ramp. The table below gives the figures of `signoff run signoff/ipc.toml` on commit 9e00ed7.

| Corner | HI (% of supply) | LO (% of supply) |
|---|---|---|
| tt | 100.0 | 9.7e-10 |
| ss | 100.0 | 4.0e-9 |

The planted fault `tests/faults/tie_diode.patch` gates the HI pfet by HI in both the schematic and the generator, so LVS still matches. In the same run the faults check caught it through `tie_hi`, with HI at 67.5% (tt) and 69.5% (ss) of the supply.

### 7.6 Measurement tests

`tests/test_handshake.py` and `tests/test_keeper.py` run the decks on stand-in cells of ideal switches and known capacitors, in `tests/cases/bench/`. The handshake energy agrees with C V² of every capacitor that the side charges, and each delay with ln 2 R C of the driver into the cell input plus the cell into its output, both within 2%. A stand-in of the opposite sense, a stuck output, a missing netlist, a renamed supply, a garbled waveform file and an ngspice error each fail with the cell and the figure named. Synthetic waveforms put the output just inside and just outside the 2% rail band of the handshake and the 10% band and 2 ns window of the keeper, and the mean over orders is checked with unequal orders both ways round.

`tests/test_keeper.py` runs both keeper decks on stand-ins with the load of each cell (8.75 and 17.5 fF), and a stand-in with a weak pull-up fails to flip in each. A sign-off run without c2_2 and a run of a cell that has no deck fail. `tests/test_drive.py` runs the drive bench on switch stand-ins of every cell and kit cell. Delays agree with ln 2 R C and energies with C V² for inv_4, buf_2 and their kit cells, and c2_2 runs beside maj3_2 on twice the tuning load. The ratios follow which side is ours with unequal figures in both orders. A kit output just inside the rail band passes and one just short of it fails. A deck without waveforms, a missing or garbled c2_2 waveform file, a missing kit netlist, a kit pin without a port, a port that no kit pin reaches and a deck with two instances of the cell each fail. The area table is checked against a small LEF, and cells one grid step apart in height, a garbled LEF and an absent macro fail. `tests/test_tie.py` puts HI at 90.1% and 89.9% of the supply and LO at 9.9%, 10.1%, -9.9% and -10.1%, each passing or failing its row as it should. A stand-in with a resistive pull-up agrees with the hand-calculated RC response within 0.5%, and one ten times weaker fails `tie_hi`. The drawn schematic passes and its diode-connected twin fails at tt. A missing or garbled waveform file, a waveform that ends before the sample, a supply that never reaches its corner's value, an unknown port, ports in another order, a missing deck and a missing netlist each fail.

`tests/test_resolution.py` checks the estimator on synthetic latches and sweeps. A fit recovers a known time constant within 1%, and sweeps with a flat top decade, a floor, two offsets a side, slopes 10.1% apart and a smallest offset of 99 brackets are refused, each with its reason, while slopes 9.9% apart and a smallest offset of exactly 100 brackets pass. The search brackets balance points that are positive, negative, zero and 200 others drawn with a fixed seed, and fails past its budget or where the voltage never moves. The regeneration rate of an exponential comes back within 0.5%. Synthetic waveforms fix the winner, resolution time, glitch and overlap of one run of each latch, and a run without a settled winner, a run won on the wrong side of the balance, a garbled deck in an ngspice session and a missing waveform file each fail. `tests/test_mutex.py` checks the printed figures, the largest fit error and slope difference with unequal values in both orders, the handover timing against a hand calculation and the handover and power-up measures on synthetic waves.

`tests/test_mutex_arcs.py` checks the arc bench against a small hand-written Liberty in `tests/cases/bench/mutex_arcs/`, whose every table has a value of its own, so a lookup of the wrong group, edge, pin or axis gives a wrong figure. Delays and transitions of synthetic handovers from each client agree with the hand values, and a grant 30 mV off its rail before the edge or at the end passes while one 40 mV off fails. Differences just inside and just past 5%, and where the 2 ps floor decides, each pass or fail the row as they should, and the largest share is picked in every order of three comparisons. A missing or garbled Liberty, a missing or doubled timing group, a table without the grid point or indexed load first, thresholds other than 50%, 20% and 80%, a garbled unit, a technology file without a grid, and a simulated delay or transition of 0 s, -1 fs or NaN each fail, while 1 fs passes.

## 8. Sizing

`make tune` sizes every cell with a handshake against its cost after extraction. The tuner (`ipctune/tune/`) draws each candidate sizing, extracts it as sign-off extracts the cell, measures its cost and the binding rows of the specification, and searches the width groups of section 5 for the cheapest sizing that meets those rows. The chosen widths are written into `cells/CELL.cdl`, and `make views` then rebuilds the LEF, Liberty and Verilog. The range corners of `make sizes` do not move with them. tie, tap and fill have no handshake, and the tuner's report lists them as misses of the tuner.

### 8.1 Cost

The cost of a sizing is the product of three ratios to the starting sizing, all at tt, 1.80 V and 25 C: delay, energy per handshake and width in sites. The starting sizings are the rule-of-thumb ones (every nfet 0.42 um, every pfet 0.84 um), copied from `cells/` into `tune/start/` before the first tuning. A cost bench in `ipctune/benches/cost.py` drives every input through its own extracted sky130_fd_sc_hd__inv_1 from the fourth slew and puts the load of section 7 on every output, the tuning load times the cell's drive. Delay is the mean of the output edges' delays from 50% of the driver input, and energy the charge drawn from VPWR and from the drivers' supply over one handshake, times the supply. Width is read from the candidate's LEF.

| Cell | Deck | Handshake | Delay is the mean of |
|---|---|---|---|
| inv_1 | `benches/cost_inv_1.sp` | A rises, then falls | Y falling and Y rising |
| inv_4 | `benches/cost_inv_4.sp` | A rises, then falls | Y falling and Y rising |
| buf_2 | `benches/cost_buf_2.sp` | A rises, then falls | X rising and X falling |
| c2_1 | `benches/cost_c2_1.sp` | the c2_1 half of the handshake bench, both orders | Y rising and falling in each order |
| c2_2 | `benches/cost_c2_2.sp` | the handshakes of `cost_c2_1.sp` with c2_2 in place of c2_1 | Y rising and falling in each order |
| mutex_1 | `benches/cost_mutex_1.sp` | R1 rises and falls with R2 low, then R2 with R1 low | G1 and G2, rising and falling |

c2_1's cost deck is measured by the handshake bench's own functions. Every evaluation of c2_1 compares the two benches at tt, and fails when delay or energy differ by more than 0.1%. In `make tune` on commit 3c7a46d the largest difference was 0.0008%. c2_2's deck is measured by the same functions, so both C-elements are costed over the same two handshakes. The drive bench of section 7.4 gave the chosen c2_2 the same delay (338.9 ps) and energy (135.29 fJ) as the tuner. `tests/test_cost.py` holds the delays of the inv_1, inv_4, buf_2, c2_2 and mutex_1 decks to ln 2 R C and their energies to C V² on stand-ins of ideal switches, within 2%, and checks that each cell's load is the tuning load times its drive.

The table below gives the cost bench's terms of the starting and chosen sizings, from the evaluations of the `make tune` run of section 8.4.

| Cell | Load (fF) | Start delay (ps) | Start energy (fJ) | Chosen delay (ps) | Chosen energy (fJ) | Sites |
|---|---|---|---|---|---|---|
| inv_1 | 8.75 | 152.04 | 46.604 | 144.69 | 48.001 | 3 |
| inv_4 | 35 | 200.90 | 160.439 | 202.50 | 156.661 | 6 |
| buf_2 | 17.5 | 211.41 | 95.191 | 210.46 | 95.082 | 6 |
| c2_1 | 8.75 | 308.02 | 104.145 | 321.10 | 96.941 | 9 |
| c2_2 | 17.5 | 330.41 | 140.787 | 338.95 | 135.285 | 10 |
| mutex_1 | 8.75 | 356.45 | 83.609 | 356.78 | 83.390 | 13 |

### 8.2 Search

The variables are the width groups of `tech/ipc12t.yaml` on a 0.01 um grid, within each group's range and the 1.275 um nfet-plus-pfet cap of c2_1, c2_2 and mutex_1. A move changes every device of a group, and a CDL whose group does not hold one width is refused by the tuner and by the generator. Each evaluation writes the candidate CDL under `build/tune/runs/`, draws the cell under a name that gives its widths (c2_1_n042_p057_xn046_xp072), and extracts it with `signoff extract signoff/tune.toml`, with the parasitics of the cell's own entry in `signoff/ipc.toml`. It then runs the cost bench at tt and the benches of the cell's binding rows at tt and ss, with the limits read from the locked limits file. The mismatch samples are left to sign-off.

| Cell | Binding rows | Benches |
|---|---|---|
| inv_1 | none | |
| inv_4 | none | |
| buf_2 | none | |
| c2_1 | c2_delay_ratio, c2_energy_ratio, c2_1_keeper_flips at 1.44 V | handshake, keeper |
| c2_2 | c2_2_keeper_flips at 1.44 V | keeper |
| mutex_1 | mutex_tau_ratio, mutex_fit_error, mutex_exclusion, mutex_glitch | mutex |

The pattern search starts from the starting sizing and tries a step down and up on each group, first 0.08 um, halving to 0.01 um. A move is clipped to the group's range and the cap. While the current point fails a binding row, the search moves to the neighbour with the smallest worst excess over its limit, the excess being the distance past the limit as a share of it. Once the point is feasible, it moves only to the cheapest feasible neighbour that is cheaper. When no move is left the step halves, and the search ends at 0.01 um. Ties go to the lower widths, so the order in which evaluations finish never changes a move. The budgets are 40 evaluations for inv_1 and inv_4, 120 for buf_2 and c2_2, 100 for c2_1 and 50 for mutex_1, and a search that reaches its budget says that it did not converge. From the starting sizing, a search over two groups reaches a bowl anywhere in their ranges within 35 evaluations, and a search over four groups reaches the slowest bowl of a 0.03 um grid in 117. c2_1 keeps the 100 of its first tuning. The tuner returns the cheapest feasible point no costlier than the start, and the start itself when there is none. Neighbours of one step go to a pool of workers, each in a run folder of its own, with one ngspice thread a run. The nand pair of the mutex bench does not change with the candidate, so its study is run once a session at each corner and shared.

Results are cached in `build/tune/cache` under a hash of every input of an evaluation: the candidate CDL, every source file of the package, the decks, the technology file, `signoff/tune.toml`, `signoff/ipc.toml` and the locked limits, the extracted kit netlists and the kit's model library, and the versions of signoff, Magic and ngspice. A change to any of them runs every evaluation again, and a garbled entry stops the tuner with the cell named.

### 8.3 Width sweep

`ipctune/tune/sweep.py` shares only the evaluation with the search. For each group it evaluates the chosen point with that group moved over its whole range in 0.02 um steps and at both bounds, the other groups held. The top of each range is clipped to the cap given the held groups, and the clip is reported. The chosen cost may exceed the sweep's lowest feasible cost by a tenth of the gain from the start to that cost, and by 2% of the start. A cell that misses either is a listed miss.

### 8.4 Results

The table below gives the result of the latest `make tune`, from `tune/report.md`, which the tuner writes with its margins, sweep clips and times. The tuner ran on the working tree that became commit 9e00ed7, before the commit, so its report names commit 6d17dba with uncommitted changes. Every file that it read is unchanged in commit 9e00ed7, other than the CDLs of inv_4, buf_2 and c2_2, into which it wrote the chosen widths.

| Cell | Start (um) | Chosen (um) | Cost | Delay | Energy | Evaluations | Sweep lowest | Gap |
|---|---|---|---|---|---|---|---|---|
| inv_1 | n 0.42, p 0.84 | n 0.53, p 0.96 | 0.9802 | 0.9516 | 1.0300 | 27 of 40 | 0.9802 | 0 |
| inv_4 | n 0.42, p 0.84 | n 0.42, p 0.65 | 0.9842 | 1.0080 | 0.9765 | 20 of 40 | 0.9842 | 0 |
| buf_2 | an 0.42, ap 0.84, xn 0.42, xp 0.84 | an 0.47, ap 0.86, xn 0.44, xp 0.75 | 0.9944 | 0.9955 | 0.9988 | 87 of 120 | 0.9944 | 0 |
| c2_1 | n 0.42, p 0.84, xn 0.42, xp 0.84 | n 0.42, p 0.57, xn 0.46, xp 0.72 | 0.9704 | 1.0425 | 0.9308 | 71 of 100 | 0.9704 | 0 |
| c2_2 | n 0.42, p 0.84, xn 0.42, xp 0.84 | n 0.42, p 0.69, xn 0.42, xp 0.68 | 0.9858 | 1.0258 | 0.9609 | 54 of 120 | 0.9858 | 0 |
| mutex_1 | n 0.42, p 0.84 | n 0.44, p 0.81 | 0.9983 | 1.0009 | 0.9974 | 19 of 50 | 0.9983 | 0 |

Every search converged, and every chosen point is the lowest feasible cost of its sweep. No cell is costlier than its start. inv_1, c2_1 and mutex_1 chose the widths of the run on commit 3c7a46d, at the same cost and after the same number of evaluations.

In the run on commit 3c7a46d, c2_1's start failed c2_energy_ratio (1.066 at tt, 1.076 at ss). The search walked its stack pfets from 0.84 um down in four 0.08 um steps, and the first sizing that passed at both corners was the 19th, at 0.52 um. The chosen c2_1 draws 0.9922 (tt) and 0.9997 (ss) of the energy of maj3_1 a handshake, with delay ratios of 0.835 and 0.759, so `c2_energy_ratio` is met with 0.03% to spare at ss. The ss ratio stood 0.51% to 1.02% above the tt one over the 120 sizings of c2_1 evaluated, and 18 sizings that passed at tt failed at ss. The chosen point sits on the edge of that row at ss. In the sweep, stack pfets of 0.58 um and more or an output pfet of 0.74 um and more fail it there, and every narrower one costs more. inv_1 gains 2% by trading 3% more energy for 5% less delay. mutex_1's cost moves little with its widths, and its sweep found nothing below 0.9983. In the tuner's runs its chosen point keeps `mutex_tau_ratio` at 0.827 (tt) and 0.733 (ss), and sign-off's own run gave 0.827 and 0.729 (section 7.3).

inv_4 gains 1.6% by trading 0.8% more delay for 2.4% less energy, with its pfets narrowed from 0.84 to 0.65 um. buf_2 gains 0.6%, with a slightly wider input inverter and output pfets narrowed to 0.75 um. Neither has a binding row. c2_2 gains 1.4% by trading 2.6% more delay for 3.9% less energy, with its stack pfets at 0.69 um and its output pfets at 0.68 um. Its start and its chosen point both overwrite the held state at 1.44 V at both corners, and the 1.275 um cap clipped none of its sweeps.

The `tune` bench of `signoff/ipc.toml` evaluates the committed start and chosen sizings of every cell with a cost bench in one run at tt. Each start is drawn and extracted through `signoff/tune.toml`, and each chosen sizing is the cell that sign-off itself extracted, with sign-off's own kit driver for both. It prints `worse_cells` and `improved_cells` for the rows `tune_never_worse` and `tune_improved`, and `tuner_gap_pct`, the largest difference between its cost and the tuner's in `tune/chosen.csv`, which the row `tune_agrees_with_tuner` holds under 1%. On commit 9e00ed7, `signoff run signoff/ipc.toml` gave `worse_cells` 0 and `improved_cells` 6, with the costs of the table above to four places, and `tuner_gap_pct` of 0.00005%. `tune_improved` needs 8 improved cells, and it stays on the pending list until c2r_1 and c2p_1 are drawn. On commit 039c5e2, with three cells, `taskset -c 0,1 signoff sim signoff/ipc.toml tune` took 30 s on 2 cores. The bench was not timed again with six cells.

### 8.5 Time

The `make tune` run of section 8.4 used 7 worker processes, one ngspice thread each, and tuned the six cells at once. Its report gives the wall-clock times below. A search's time includes waits for the other cells' evaluations, and an evaluation read from the cache is not counted in the mean.

| Cell | Evaluations run | Mean evaluation (s) | Search (s) | Sweep (s) |
|---|---|---|---|---|
| inv_1 | 53 | 13.0 | 986 | 183 |
| inv_4 | 38 | 14.5 | 704 | 161 |
| buf_2 | 152 | 13.5 | 1323 | 206 |
| c2_1 | 113 | 61.9 | 2051 | 502 |
| c2_2 | 96 | 38.1 | 1363 | 531 |
| mutex_1 | 36 | 121.3 | 2139 | 764 |

### 8.6 Tests

`tests/test_search.py` runs the search on synthetic landscapes. A start whose every neighbour is costlier is returned, a cheaper infeasible neighbour is rejected, two neighbours of unequal cost in both orders give the cheaper move, and equal costs go to the lower widths. A budget one evaluation short of convergence returns the best point so far and says that the search did not converge. An infeasible start with no feasible cheaper point returns the start, and a feasible region three 0.08 um steps from an infeasible start is reached. `tests/test_sweep.py` sweeps n at 0.42 and 0.43 um only from c2_1's start and names the cap, and puts a gap just inside and just past each tolerance. `tests/test_tune.py` misses the cache after one changed byte of `layout.py` or of c2_1's parasitics entry and hits it with the inputs unchanged. A garbled cache entry, a missing bench figure and a candidate that the generator refuses each fail with the cell named, and a cost bench that differs from the handshake bench by just over 0.1% fails.

For the later cells, `tests/test_search.py` gives every tunable cell a budget, and checks that the budget of each two-group cell reaches a bowl anywhere in its ranges and that of each four-group cell the slowest bowl of a 0.03 um grid. `tests/test_sweep.py` sweeps every range of inv_4 and buf_2 whole, with no cap, and clips c2_2's start at its cap as it clips c2_1's. `tests/test_tune.py` costs each cell on its own load, judges c2_2 on its own keeper figure at both corners, finds a c2_2 that keeps its state at either corner infeasible, and fails a keeper run that prints no `c2_2_flips` and a limits file without the c2_2 keeper row. It also checks that the tune bench of `signoff/ipc.toml` covers every cell with a cost bench.

## 9. Block

pipe4_arb2 is the library's routed block. It is a four-stage micropipeline of c2_1 stages whose input stage mutex_1 shares between an input channel and a side channel, and whose output forks to four consumers on out_req[3:0] and out_ack[3:0]. It contains every row cell of the library, as sign-off's routed check requires. Its netlist, SDC, OpenROAD script and testbench are in `block/`, and its datasheet is `doc/block.rst`. `make block` places and routes it with OpenROAD on the ipc12t site, writes `build/block/pipe4_arb2.gds` with KLayout from the routed DEF and the cells' own GDS, and checks taps, antennas and the SDC's disabled arcs. Sign-off's routed check then runs DRC and LVS on that GDS.

The table below gives the place of every cell besides the arbiter, the pipeline stages and the acknowledge inverters, with the reason for it.

| Cell | Instances | Place |
|---|---|---|
| inv_4 | fanout | drives broadcast, the net of greatest fan-out (four buffer inputs), from free3, the inverse of the last stage that ack3 already makes, so the fork needs no inverter of its own |
| buf_2 | send0 to send3 | each drives one out_req from broadcast and keeps the consumer's wire off broadcast and the pipeline |
| c2_1 | join01, join23 | join the four acknowledges in pairs |
| c2_2 | join0123 | joins the pairs into joined, which ack4 inverts into B of the last stage, so that stage is emptied only after every consumer has acknowledged |
| tie | ident | drives id[0] from HI and id[1] from LO, so id[1:0] reads 01 from power-up on |

The joins need no reset, because every out_ack is low while its consumer is idle and the joins clear through their inputs. The load of join0123 is one inv_1 input, which does not need the stronger output of c2_2. It is placed at the root of the join tree so that the block contains c2_2. A constant in the routed block comes from the tie cell and never straight from a rail, and the id bits identify the block for test.

The figures below were printed by `taskset -c 2,3 make bench-block` on commit 9e00ed7, with two OpenROAD threads. The whole command, with the `make cells` that it runs first, took 9.6 s of wall time.

| Figure | Value |
|---|---|
| die | 31.28 um by 28.56 um, 893.36 um² |
| core | five rows of 48 sites, 450.43 um² |
| cells | 6 c2_1, 1 c2_2, 4 inv_1, 1 inv_4, 4 buf_2, 1 tie, 1 mutex_1, 10 tap, 108 fill |
| cell area without tap and fill | 228.97 um² |
| utilisation (cells and taps over the core) | 55.0% |
| routed wire | 370.86 um (met1 173.48 um, met2 197.38 um) |
| farthest cell from a tap | 3.22 um, join01 on the n-well (limit 15 um) |
| OpenROAD, all steps | 3.21 s, of which detailed routing 2.55 s |
| GDS, tap check and OpenSTA | 0.12 s |

OpenROAD's own totals agree with the figures read from the DEF: its detailed router gave 173 um of met1 and 197 um of met2, and global placement 247.738 um² of cells and taps in a core of 450.432 um².

`report_disabled_edges` on the routed block lists the three `set_disable_timing` arcs of the SDC, each under both conditions of its other input, and two wires from ident to id[0] and id[1], which OpenSTA disables as constants because the Liberty functions of HI and LO are 1 and 0. The check of `make block` accepts exactly the SDC's arcs, and besides them only wire edges that leave an output of a tie cell and are disabled as constants for no other reason. A constant edge of any other cell fails the check, and so does a tie wire that is disabled for another reason as well. The tie wires carry no timing path. On commit 9e00ed7, `signoff run signoff/ipc.toml` passed the routed check (12 of 12 items) on the 136 instances of the block, with LVS matching 144 devices.

`tests/test_block.py` checks the DEF figures and the tap distance against a hand calculation on a small DEF in `tests/cases/block/`, and the disabled arcs on a block that OpenROAD routes during the test, with and without one arc of the SDC. It passes the constant wires of a tie and fails a constant wire from buf_2, a tie wire also disabled as a loop and a constant arc inside the tie cell. A cell that the Liberty lacks, which OpenSTA would time as a black box, and a report without the list of tie cells fail. The routed block must use every row cell. `tests/test_block_sim.py` runs the gate-level test of the datasheet on 20 seeds, with every consumer a four-phase client with random delays and the id bits read at the release of the deposited state and at the end. Seven planted bugs each fail every seed, among them a join that ignores one consumer, the tie's outputs swapped and its LO left open. They are listed in the datasheet of pipe4_arb2, section 6.

## 10. Layout

| Path | Contents |
|---|---|
| `ipctune/` | package: technology loader, CDL reader, switch-level evaluator, frame checker, implant enclosure checker (`implants.py`), yield checker (`dfm.py`), templates, views, characteriser, Liberty reader and writer, Verilog writer |
| `ipctune/cells/` | one generator a family: `inv.py` (inv_1, inv_4), `buf.py` (buf_2), `tie.py`, `c2.py` (c2_1, c2_2), `mutex.py`, and `wells.py` (tap, fill) |
| `cells/` | hand-written CDL schematics, with the widths that `make tune` chose |
| `ipctune/tune/` | the tuner: evaluation and cache, pattern search, width sweep and report |
| `tune/` | the starting sizings (`tune/start/`), copied from `cells/` before the first tuning, and the generated `report.md` and `chosen.csv` |
| `lef/`, `lib/`, `verilog/` | committed views, generated |
| `benches/` | testbench decks: `rails.sp` for tap and fill, the handshake decks of c2_1 and c2_2, the keeper decks `keeper_c2_1.sp` and `keeper_c2_2.sp`, the mutex decks, the tie's supply-ramp deck `tie.sp`, and the cost decks `cost_CELL.sp` of the six tuned cells |
| `ipctune/benches/` | the modules that complete, run and measure the decks, the drive bench (`drive.py`), the tie bench (`tie.py`), which writes its own deck, and the tune bench |
| `signoff/` | sign-off configurations (`ipc.toml` for the library, `sizes.toml` for the range corners, `tune.toml` for the tuner's extractions), locked limits and the pending list |
| `tests/` | unit tests, with own inputs in `tests/cases/` and the planted faults of sign-off in `tests/faults/` |
| `block/` | pipe4_arb2: netlist, SDC, OpenROAD script and gate-level testbench |
| `ipctune/block/` | the block flow, its GDS writer and its implant, tap, disabled-arc and gate-level checks |
| `doc/block.rst` | the datasheet of pipe4_arb2 |
| `doc/design_review.rst` | the design review of the plan and what covers each fault |
