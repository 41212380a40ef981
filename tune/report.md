# Tuner report

Written by ipctune.tune.report (`make tune`) on commit 6d17dba with uncommitted changes, with 7 worker processes, one ngspice thread each. The generator is the source, so the file is never edited by hand.

## 1. Sizings

Each tuned cell is listed below with its starting and chosen group widths (um) and the chosen cost over the start, with its three terms, at tt, 1.80 V and 25 C.

| Cell | Start | Chosen | Cost | Delay | Energy | Sites | Evaluations | Search |
|---|---|---|---|---|---|---|---|---|
| inv_1 | n 0.42 p 0.84 | n 0.53 p 0.96 | 0.9802 | 0.9516 | 1.0300 | 3/3 | 27 of 40 | converged (no cheaper feasible neighbour at the smallest step) |
| inv_4 | n 0.42 p 0.84 | n 0.42 p 0.65 | 0.9842 | 1.0080 | 0.9765 | 6/6 | 20 of 40 | converged (no cheaper feasible neighbour at the smallest step) |
| buf_2 | an 0.42 ap 0.84 xn 0.42 xp 0.84 | an 0.47 ap 0.86 xn 0.44 xp 0.75 | 0.9944 | 0.9955 | 0.9988 | 6/6 | 87 of 120 | converged (no cheaper feasible neighbour at the smallest step) |
| c2_1 | n 0.42 p 0.84 xn 0.42 xp 0.84 | n 0.42 p 0.57 xn 0.46 xp 0.72 | 0.9704 | 1.0425 | 0.9308 | 9/9 | 71 of 100 | converged (no cheaper feasible neighbour at the smallest step) |
| c2_2 | n 0.42 p 0.84 xn 0.42 xp 0.84 | n 0.42 p 0.69 xn 0.42 xp 0.68 | 0.9858 | 1.0258 | 0.9609 | 10/10 | 54 of 120 | converged (no cheaper feasible neighbour at the smallest step) |
| mutex_1 | n 0.42 p 0.84 | n 0.44 p 0.81 | 0.9983 | 1.0009 | 0.9974 | 13/13 | 19 of 50 | converged (no cheaper feasible neighbour at the smallest step) |

The terms that the cost bench measured for each start and chosen sizing are given below. Each output carries the tuning load times the cell's drive.

| Cell | Load (fF) | Start delay (ps) | Start energy (fJ) | Chosen delay (ps) | Chosen energy (fJ) | Start cost | Chosen cost |
|---|---|---|---|---|---|---|---|
| inv_1 | 8.75 | 152.04 | 46.604 | 144.69 | 48.001 | 1.0000 | 0.9802 |
| inv_4 | 35 | 200.90 | 160.439 | 202.50 | 156.661 | 1.0000 | 0.9842 |
| buf_2 | 17.5 | 211.41 | 95.191 | 210.46 | 95.082 | 1.0000 | 0.9944 |
| c2_1 | 8.75 | 308.02 | 104.145 | 321.10 | 96.941 | 1.0000 | 0.9704 |
| c2_2 | 17.5 | 330.41 | 140.787 | 338.95 | 135.285 | 1.0000 | 0.9858 |
| mutex_1 | 8.75 | 356.45 | 83.609 | 356.78 | 83.390 | 1.0000 | 0.9983 |

## 2. Binding rows

The margin of each binding row is its distance from the limit as a share of the limit (the count itself where the limit is zero), positive when the row passes.

| Cell | Row | Corner | Start | Chosen | Limit | Start margin | Chosen margin |
|---|---|---|---|---|---|---|---|
| inv_1 | none | | | | | | |
| inv_4 | none | | | | | | |
| buf_2 | none | | | | | | |
| c2_1 | c2_delay_ratio | tt, 1.8 V | 0.80067 | 0.83468 | max 1 | +19.93% | +16.53% |
| c2_1 | c2_delay_ratio | ss, 1.6 V | 0.73003 | 0.75878 | max 1 | +27.00% | +24.12% |
| c2_1 | c2_energy_ratio | tt, 1.8 V | 1.0659 | 0.99219 | max 1 | -6.59% | +0.78% |
| c2_1 | c2_energy_ratio | ss, 1.6 V | 1.076 | 0.99974 | max 1 | -7.60% | +0.03% |
| c2_1 | c2_1_keeper_flips | tt, 1.44 V | 1 | 1 | min 1 | -0.00% | -0.00% |
| c2_1 | c2_1_keeper_flips | ss, 1.44 V | 1 | 1 | min 1 | -0.00% | -0.00% |
| c2_2 | c2_2_keeper_flips | tt, 1.44 V | 1 | 1 | min 1 | -0.00% | -0.00% |
| c2_2 | c2_2_keeper_flips | ss, 1.44 V | 1 | 1 | min 1 | -0.00% | -0.00% |
| mutex_1 | mutex_tau_ratio | tt, 1.8 V | 0.83442 | 0.82669 | max 1 | +16.56% | +17.33% |
| mutex_1 | mutex_tau_ratio | ss, 1.6 V | 0.7628 | 0.73272 | max 1 | +23.72% | +26.73% |
| mutex_1 | mutex_fit_error | tt, 1.8 V | 0.7754 | 2.109 | max 10 | +92.25% | +78.91% |
| mutex_1 | mutex_fit_error | ss, 1.6 V | 0.22709 | 1.1975 | max 10 | +97.73% | +88.03% |
| mutex_1 | mutex_exclusion | tt, 1.8 V | 0 | 0 | max 0 | -0.00% | -0.00% |
| mutex_1 | mutex_exclusion | ss, 1.6 V | 0 | 0 | max 0 | -0.00% | -0.00% |
| mutex_1 | mutex_glitch | tt, 1.8 V | 0.91106 | 0.87987 | max 10 | +90.89% | +91.20% |
| mutex_1 | mutex_glitch | ss, 1.6 V | 0.88907 | 0.85534 | max 10 | +91.11% | +91.45% |

## 3. Width sweep

The sweep moves one group at a time over its range in 0.02 um steps, the others held at the chosen widths. The chosen cost may exceed the sweep's lowest feasible cost by a tenth of the gain from the start to that cost, and by 2% of the start.

| Cell | Points | Lowest feasible cost | Gap | Allowed | Verdict | Clipped by the cap |
|---|---|---|---|---|---|---|
| inv_1 | 38 | 0.9802 | +0.0000 | 0.0020 | within | nothing |
| inv_4 | 38 | 0.9842 | +0.0000 | 0.0016 | within | nothing |
| buf_2 | 75 | 0.9944 | +0.0000 | 0.0006 | within | nothing |
| c2_1 | 56 | 0.9704 | +0.0000 | 0.0030 | within | p clipped to 0.81 um by the 1.275 um nfet-plus-pfet cap; xp clipped to 0.81 um by the 1.275 um nfet-plus-pfet cap |
| c2_2 | 60 | 0.9858 | +0.0000 | 0.0014 | within | nothing |
| mutex_1 | 25 | 0.9983 | +0.0000 | 0.0002 | within | n clipped to 0.46 um by the 1.275 um nfet-plus-pfet cap; p clipped to 0.83 um by the 1.275 um nfet-plus-pfet cap |

## 4. Cells not tuned

The other cells of the first release are listed below with the reason the tuner leaves them alone.

| Cell | Reason |
|---|---|
| tap | miss of the tuner: no handshake (taps and ties only) |
| fill | miss of the tuner: no handshake (rails and well only) |
| tie | miss of the tuner: no handshake (it has no input) |
| c2r_1 | not drawn yet |
| c2p_1 | not drawn yet |

## 5. Time

Times are wall-clock seconds. The cells were tuned at once, sharing 7 worker processes, so a search's time includes waits for the other cells' evaluations. An evaluation taken from the cache is not counted in the mean.

| Cell | Evaluations run | Mean evaluation | Search | Sweep |
|---|---|---|---|---|
| inv_1 | 53 | 13.0 s | 986 s | 183 s |
| inv_4 | 38 | 14.5 s | 704 s | 161 s |
| buf_2 | 152 | 13.5 s | 1323 s | 206 s |
| c2_1 | 113 | 61.9 s | 2051 s | 502 s |
| c2_2 | 96 | 38.1 s | 1363 s | 531 s |
| mutex_1 | 36 | 121.3 s | 2139 s | 764 s |
