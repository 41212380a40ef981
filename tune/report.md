# Tuner report

Written by ipctune.tune.report (`make tune`) on commit 3c7a46d, with 7 worker processes, one ngspice thread each. The generator is the source, so the file is never edited by hand.

## 1. Sizings

Each tuned cell is listed below with its starting and chosen group widths (um) and the chosen cost over the start, with its three terms, at tt, 1.80 V and 25 C.

| Cell | Start | Chosen | Cost | Delay | Energy | Sites | Evaluations | Search |
|---|---|---|---|---|---|---|---|---|
| inv_1 | n 0.42 p 0.84 | n 0.53 p 0.96 | 0.9802 | 0.9516 | 1.0300 | 3/3 | 27 of 40 | converged (no cheaper feasible neighbour at the smallest step) |
| c2_1 | n 0.42 p 0.84 xn 0.42 xp 0.84 | n 0.42 p 0.57 xn 0.46 xp 0.72 | 0.9704 | 1.0425 | 0.9308 | 9/9 | 71 of 100 | converged (no cheaper feasible neighbour at the smallest step) |
| mutex_1 | n 0.42 p 0.84 | n 0.44 p 0.81 | 0.9983 | 1.0009 | 0.9974 | 13/13 | 19 of 50 | converged (no cheaper feasible neighbour at the smallest step) |

## 2. Binding rows

The margin of each binding row is its distance from the limit as a share of the limit (the count itself where the limit is zero), positive when the row passes.

| Cell | Row | Corner | Start | Chosen | Limit | Start margin | Chosen margin |
|---|---|---|---|---|---|---|---|
| inv_1 | none | | | | | | |
| c2_1 | c2_delay_ratio | tt, 1.8 V | 0.80067 | 0.83468 | max 1 | +19.93% | +16.53% |
| c2_1 | c2_delay_ratio | ss, 1.6 V | 0.73003 | 0.75878 | max 1 | +27.00% | +24.12% |
| c2_1 | c2_energy_ratio | tt, 1.8 V | 1.0659 | 0.99219 | max 1 | -6.59% | +0.78% |
| c2_1 | c2_energy_ratio | ss, 1.6 V | 1.076 | 0.99974 | max 1 | -7.60% | +0.03% |
| c2_1 | c2_1_keeper_flips | tt, 1.44 V | 1 | 1 | min 1 | -0.00% | -0.00% |
| c2_1 | c2_1_keeper_flips | ss, 1.44 V | 1 | 1 | min 1 | -0.00% | -0.00% |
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
| c2_1 | 56 | 0.9704 | +0.0000 | 0.0030 | within | p clipped to 0.81 um by the 1.275 um nfet-plus-pfet cap; xp clipped to 0.81 um by the 1.275 um nfet-plus-pfet cap |
| mutex_1 | 25 | 0.9983 | +0.0000 | 0.0002 | within | n clipped to 0.46 um by the 1.275 um nfet-plus-pfet cap; p clipped to 0.83 um by the 1.275 um nfet-plus-pfet cap |

## 4. Cells not tuned

The other cells of the first release are listed below with the reason the tuner leaves them alone.

| Cell | Reason |
|---|---|
| tap | miss of the tuner: no handshake (taps and ties only) |
| fill | miss of the tuner: no handshake (rails and well only) |
| inv_4 | not drawn yet |
| buf_2 | not drawn yet |
| tie | miss of the tuner: no handshake (it has no input), and not drawn yet |
| c2_2 | not drawn yet |
| c2r_1 | not drawn yet |
| c2p_1 | not drawn yet |

## 5. Time

Times are wall-clock seconds. The cells were tuned at once, sharing 7 worker processes, so a search's time includes waits for the other cells' evaluations. An evaluation taken from the cache is not counted in the mean.

| Cell | Evaluations run | Mean evaluation | Search | Sweep |
|---|---|---|---|---|
| inv_1 | 0 | all cached | 1 s | 1 s |
| c2_1 | 113 | 60.2 s | 1010 s | 462 s |
| mutex_1 | 36 | 125.5 s | 1799 s | 375 s |
