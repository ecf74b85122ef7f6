# KREL at the crossings of its ranges

We ran each block's shortest bench, and `calibrate` for the whole filter, once at five crossings of the specification's ranges, outside CI, with `make -j6 crossings` (crossings/krel_crossings.toml). All figures come from the schematic of the blocks as committed with this table, the middle biquad included, and from one run each, without mismatch.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| slow_bcs | ss | 1.08 V | 105 C | bcs |
| fast_wcs | ff | 1.32 V | 0 C | wcs |
| slow_hot_high | ss | 1.32 V | 105 C | wcs |

slow_cold is the corner ss_cold of the sign-off. The other four lie outside the five corners. We added slow_hot_high for the loss trim, whose table is set at the sign-off corners, where the slow corners run at 1.08 V.

## Results

| Figure | Row or budget | slow_cold | fast_hot_low | slow_bcs | fast_wcs | slow_hot_high |
|---|---|---|---|---|---|---|
| Bias start ratio | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias reference (uA) | | 7.66 | 14.54 | 14.23 | 8.16 | 11.33 |
| Largest code step (%) | at most 2 | 1.92 | 1.68 | 1.75 | 1.83 | 1.78 |
| Gm/C at code 0 and 63, against the target | covers 1 | 0.61, 1.11 | 0.91, 1.51 | 0.82, 1.39 | 0.71, 1.24 | 0.60, 1.05 |
| Common-mode phase margin (deg) | at least 45 | 82.5 | 83.1 | 83.7 | 80.6 | 83.0 |
| OTA DC gain at code 0 and 63 (dB) | | 39.3, 35.8 | 33.7, 25.6 | 35.4, 27.5 | 42.2, 40.4 | 40.5, 37.6 |
| Loss at V2, code 0 with no trim | | 0.0088 | 0.019 | 0.015 | 0.0072 | 0.0074 |
| Headroom window less the swing (mV) | printed | 158 | -15 | -76 | 457 | 221 |
| Compression at code 32 (%) | | 1.23 | 0.48 | 0.48 | 1.10 | 0.46 |
| Node capacitance against the replica (%) | at most 1 | 0.31 | 3.44 | 2.81 | 0.33 | 0.41 |
| Buffer THD at 100 mVpp, 2 MHz (dBc) | | -95.6 | -96.7 | -94.0 | -111.6 | -102.9 |
| Buffer power (uW) | | 232 | 299 | 258 | 338 | 319 |
| Comparator decisions wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| Comparator delay at 1 mV (ns) | at most 15 | 7.0 | 7.3 | 9.1 | 3.6 | 6.2 |
| Comparator current, clock low (uA) | at most 1 | 0.40 | 0.54 | 0.55 | 0.30 | 0.46 |
| Replica load margin, code 63 (mV) | at least 0 | 71 | 5 | 25 | 286 | 256 |
| Locked code and loss trim | | 43, 14 | 4, 1 | 12, 3 | 28, 6 | 51, 26 |
| Lock (cycles) | at most 64 | 50 | 50 | 50 | 50 | 50 |
| Edge (MHz) | 19.2 to 20.8 | 19.80 | **18.83** | **19.03** | 20.22 | 20.05 |
| Ripple (dB) | at most 1.5 | 1.09 | **1.56** | **1.59** | 1.42 | **2.69** |
| Stopband, 40 to 200 MHz (dB) | at least 40 | 50.7 | 47.4 | 48.8 | 49.0 | 50.4 |
| Noise (uVrms) | | 272 | 338 | 339 | 274 | 370 |

The loss at V2 is the node's conductance per side in units of 2 pi f_edge C_node, printed by `ota` with the table's trim for each code. At code 0 the table sets no trim, so it is the raw loss.

## What the crossings show

- The bias block, buffer, comparator and replica keep working at every crossing.
- At 1.08 V and 105 C with fast transistors or bcs passives (fast_hot_low, slow_bcs) the filter misses both the edge (18.83 and 19.03 MHz) and the ripple (1.56 and 1.59 dB). The OTA stack is overfull there, the raw loss at V2 reaches 0.015 to 0.019 at code 0, and these crossings lock at low codes, where the loss trim's table expects a fast, lightly lossy corner. The node capacitance also departs from the replica's by 2.8 to 3.4 percent, which slows the filter against the replica.
- At slow_hot_high the table's trim of 26, set for ss at 1.08 V, cancels too much, and the response peaks to 2.69 dB of ripple.
- These three misses are listed in signoff/pending (key `crossings_filter`) and in the design notes ("Loss trim and the supply"). `main` was not run at the crossings.
