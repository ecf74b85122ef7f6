# KREL at the crossings of its ranges

We ran each block's shortest bench once at four crossings of the specification's ranges, outside CI, with `make crossings` (crossings/krel_crossings.toml). All figures come from the schematic of the blocks as committed with this table, and from one run each, without mismatch.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| slow_bcs | ss | 1.08 V | 105 C | bcs |
| fast_wcs | ff | 1.32 V | 0 C | wcs |

slow_cold is the corner ss_cold of the sign-off. The other three lie outside the five corners.

## Results

| Figure | Row or budget | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| Bias start ratio | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias reference (uA) | | 7.66 | 14.54 | 14.23 | 8.16 |
| Largest code step (%) | at most 2 | 1.92 | 1.68 | 1.75 | 1.83 |
| Gm/C at code 0 and 63, against the target | covers 1 | 0.61, 1.11 | 0.91, 1.51 | 0.82, 1.39 | 0.71, 1.24 |
| Common-mode phase margin (deg) | at least 45 | 82.5 | 83.0 | 83.6 | 80.5 |
| OTA DC gain at code 0 and 63 (dB) | | 39.3, 35.8 | 33.7, 25.6 | 35.4, 27.5 | 42.2, 40.4 |
| Loss at V2, code 0 and 63 | within 0.004 | 0.0045, 0.015 | 0.014, 0.070 | 0.010, 0.050 | 0.001, 0.003 |
| Headroom window less the swing (mV) | printed | 158 | -15 | -76 | 457 |
| Compression at code 32 (%) | | 1.23 | 0.48 | 0.48 | 1.10 |
| Node capacitance against the replica (%) | at most 1 | 0.43 | 3.48 | 2.81 | 0.27 |
| Buffer THD at 100 mVpp, 2 MHz (dBc) | | -95.6 | -96.7 | -94.0 | -111.6 |
| Buffer power (uW) | | 232 | 299 | 258 | 338 |
| Comparator decisions wrong | 0 | 0 | 0 | 0 | 0 |
| Comparator delay at 1 mV (ns) | at most 15 | 7.0 | 7.3 | 9.1 | 3.6 |
| Comparator current, clock low (uA) | at most 1 | 0.40 | 0.54 | 0.55 | 0.30 |
| Replica load margin, code 63 (mV) | at least 0 | 73 | 8 | 26 | 287 |

## What the crossings show

- The bias block, buffer, comparator and replica keep working at every crossing.
- The OTA stack is overfull at 1.08 V and 105 C with fast transistors or with bcs passives. The gain falls to 26 to 28 dB at code 63 and the raw node loss reaches 0.05 to 0.07. Their Gm/C places their lock below code 32, where the gain is 29 to 35 dB. This is the open item of the ripple at the corners (design notes, "Residual node loss over the corners"), and it is listed there.
- The node capacitance departs from the replica's by 2.8 to 3.5 percent at the two bcs crossings at 105 C, against 1.9 percent at ff_hot. It is listed with the row `node_capacitance`.
- The calibration, `main` and the whole filter's response were not run at the crossings.
