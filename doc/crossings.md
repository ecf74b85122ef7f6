# KREL at the crossings of its ranges

We ran each block's shortest bench, and `calibrate` for the whole filter, once at five crossings of the specification's ranges, outside CI, with `make -j4 crossings` (crossings/krel_crossings.toml) on the circuit of commit 46a107e. Every block was its schematic in that run, the middle biquad too, since the configuration did not name its layout then. It now does, so `calibrate` there simulates the middle biquad extracted (capacitance only), as the sign-off does. Each figure comes from one run, without mismatch.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| slow_bcs | ss | 1.08 V | 105 C | bcs |
| fast_wcs | ff | 1.32 V | 0 C | wcs |
| slow_hot_high | ss | 1.32 V | 105 C | wcs |

slow_cold is the corner ss_cold of the sign-off. The other four lie outside the five corners. We added slow_hot_high for the loss trim, whose first table was set at the sign-off corners, where the slow corners run at 1.08 V.

## Results

| Figure | Row or budget | slow_cold | fast_hot_low | slow_bcs | fast_wcs | slow_hot_high |
|---|---|---|---|---|---|---|
| Bias start ratio | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias reference (uA) | | 6.87 | 14.44 | 14.07 | 7.10 | 10.96 |
| Largest code step (%) | at most 2 | 1.90 | 1.61 | 1.70 | 1.82 | 1.74 |
| Gm/C at code 0 and 63, against the target | covers 1 | 0.59, 1.06 | 0.88, 1.44 | 0.82, 1.36 | 0.66, 1.16 | 0.59, 1.02 |
| Common-mode phase margin (deg) | at least 45 | 82.5 | 83.0 | 83.7 | 80.7 | 82.7 |
| OTA DC gain at code 0 and 32 (dB) | | 40.0, 37.7 | 33.4, 29.1 | 35.4, 31.0 | 43.1, 41.5 | 40.6, 39.2 |
| Loss at V2, code 0, at the bench's trim | | 0.0061 | 0.016 | 0.013 | 0.0021 | 0.0055 |
| Stack margin at the target code with the swing (mV) | at least 0 (project) | 64.1 | **-14.2** | 23.7 | 27.6 | 23.5 |
| Compression at code 32 (%) | | 1.28 | 0.58 | 0.54 | 1.22 | 0.53 |
| Node capacitance against the replica (%) | at most 1 | 1.00 | **2.54** | **1.99** | **1.001** | 0.66 |
| Buffer THD at 100 mVpp, 2 MHz (dBc) | | -93.5 | -99.3 | -90.0 | -107.3 | -98.8 |
| Buffer power (uW) | | 179 | 452 | 389 | 271 | 378 |
| Comparator decisions wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| Comparator delay at 1 mV (ns) | at most 15 | 7.0 | 7.3 | 9.1 | 3.6 | 6.2 |
| Comparator current, clock low (uA) | at most 1 | 0.40 | 0.54 | 0.55 | 0.30 | 0.46 |
| Replica load margin (mV) | at least 0 | 68 | 5 | 25 | 287 | 255 |
| Locked code and loss trim | | 52, 17 | 6, 3 | 13, 8 | 36, 5 | 56, 12 |
| Code margin (codes) | at least 4 (project) | 11 | 6 | 13 | 27 | 7 |
| Lock (cycles) | at most 64 | 56 | 56 | 56 | 56 | 56 |
| Edge, -3 dB point over 1.0247 (MHz) | 19.2 to 20.8 | 20.14 | **19.10** | 19.29 | 20.29 | 20.05 |
| Ripple (dB) | at most 1.5 | 1.21 | 1.45 | 1.29 | 1.26 | 1.25 |
| Stopband, 40 to 200 MHz (dB) | at least 40 | 50.9 | 47.0 | 48.7 | 48.9 | 49.8 |
| Noise (uVrms) | | 271 | 341 | 346 | 270 | 343 |

The edge in this table is the -3 dB point over 1.0247, the reading of that time, which reads a drooping passband high. The loss at V2 is the node's conductance per side in units of 2 pi f_edge C_node, printed by `ota` with the 1.20 V band's trim for each code. The buffer bench now takes its bias from the bias block, whose current rises at 105 C, so the buffer draws more than with the ideal 10 uA of the earlier table.

## What the crossings show

- The bias block, buffer, comparator and replica keep working at every crossing.
- With the loss table's supply axis, the ripple is met at all five crossings (1.21 to 1.45 dB). slow_hot_high, which rippled 2.69 dB with a table keyed to the code alone, locks at 20.05 MHz with 1.25 dB, and slow_bcs, which missed both rows, at 19.29 MHz with 1.29 dB.
- At fast_hot_low the edge is 19.10 MHz by the -3 dB reading and 18.94 MHz by today's reading (ff_108_hot below), under 19.2 MHz. The nodes carry 2.5 percent more capacitance than the replica's unit there, and the table's trim of 3, which ff at 0 C and 1.08 V also needs, leaves some loss. It is listed in signoff/pending (`krel:spec:edge_fast_hot_low`, the project row at ff_hot and 1.08 V) and in the design notes ("Edge at ff, 1.08 V and 105 C").
- The OTA stack is 14 mV short at fast_hot_low, as at ff_hot (`krel:spec:stack_margin`).
- `main` was not run at the crossings.

## Calibration at the ends of the ranges

We ran `calibrate` once at 1.08 and 1.32 V and at 0 and 105 C for each of tt, ss and ff, with the passives of the sign-off corners, outside CI, with `make -j6 ends` on the tree of commit 47403ad. The middle biquad is extracted (capacitance only) and every other block is its schematic. The edge is the highest frequency below 40 MHz at which the gain lies within 1 dB of its passband maximum, and the ripple is the gain's spread from 100 kHz to that edge.

| Point | Process, supply, temperature, passives | Code, trim | Code margin | Lock (cycles) | Edge (MHz) | Ripple (dB) | Stopband (dB) | Edge at code 32 (MHz) | out_of_range |
|---|---|---|---|---|---|---|---|---|---|
| tt_108_cold | tt, 1.08 V, 0 C, typical | 22, 6 | 22 | 56 | 20.01 | 1.13 | 49.8 | 21.60 | 0 |
| tt_108_hot | tt, 1.08 V, 105 C, typical | 27, 11 | 27 | 56 | 19.22 | 1.15 | 48.3 | 15.50 | 0 |
| tt_132_cold | tt, 1.32 V, 0 C, typical | 21, 3 | 21 | 56 | 20.35 | 1.16 | 49.9 | 22.43 | 0 |
| tt_132_hot | tt, 1.32 V, 105 C, typical | 26, 4 | 26 | 56 | 19.98 | 1.13 | 48.8 | 20.91 | 0 |
| ss_108_cold | ss, 1.08 V, 0 C, wcs | 52, 17 | 11 | 56 | 20.32 | 1.37 | 51.0 | 17.20 | 0 |
| ss_108_hot | ss, 1.08 V, 105 C, wcs | 61, 28 | 2 | 56 | 19.54 | 1.17 | 49.1 | 12.88 | 0 |
| ss_132_cold | ss, 1.32 V, 0 C, wcs | 47, 6 | 16 | 56 | 20.21 | 1.22 | 51.1 | 18.10 | 0 |
| ss_132_hot | ss, 1.32 V, 105 C, wcs | 56, 12 | 7 | 56 | 20.23 | 1.38 | 49.9 | 17.25 | 0 |
| ff_108_cold | ff, 1.08 V, 0 C, bcs | 3, 3 | 3 | 56 | 19.82 | 1.35 | 48.4 | 27.05 | 0 |
| ff_108_hot | ff, 1.08 V, 105 C, bcs | 6, 3 | 6 | 56 | **18.94** | 1.13 | 47.2 | 18.52 | 0 |
| ff_132_cold | ff, 1.32 V, 0 C, bcs | 2, 1 | 2 | 56 | 19.98 | 1.40 | 48.6 | 27.74 | 0 |
| ff_132_hot | ff, 1.32 V, 105 C, bcs | 6, 1 | 6 | 56 | 19.77 | 1.10 | 47.7 | 25.33 | 0 |

- The edge and the ripple hold at eleven of the twelve points. ff_108_hot is the listed miss above, at 18.94 MHz.
- tt at 1.08 V and 105 C locks in the fourth eighth of the code range, whose entry below 1.14 V is 11 (below). With the earlier entry of 7 the same point gave 18.76 MHz and 1.28 dB.
- ss_108_cold is the sign-off corner ss_cold, ss_108_hot is ss_hot, ff_132_hot is ff_hot and ff_132_cold is ff_cold.
- ff_108_cold locks 3 codes from the bottom, and ff_132_cold and ss_108_hot 2 codes from an end, against the project's 4 (signoff/pending, `krel:spec:code_margin`).
- The edge at code 32 is read with the reset trim of 4.

## Loss trims at the crossings

The loss table of the calibration logic has one entry per eighth of the code range in each of three supply bands, which the comparator reads against two taps of a resistor divider of vdd during the wake cycles (below 1.14 V, 1.14 to 1.26 V, above 1.26 V). We set its entries from trim sweeps with `signoff sim crossings/krel_trims.toml trims --samples 0`, outside CI. Each run locks the filter, then sets every trim from 0 to 31 at the locked code and prints the ripple and the edge. The middle biquad is extracted (capacitance only) and the other blocks are schematics.

- All nineteen sweeps ran with the edge read 1 dB below the passband maximum, on the tree of commit 47403ad before its entry of 11 was set. The entry does not move a sweep, since the replica sets the code without the trim. The three first (tt_108_hot, tt_113_hot, tt_108_warm) ran before trims.py took its best trim from those that meet both rows, so their columns here are worked out from the per-trim figures of their logs.
- A trim meets when the ripple is at most 1.5 dB and the edge lies from 19.2 to 20.8 MHz. The best trim is the flattest of those.
- The last two columns give the ripple and the edge at the table's entry for that code and band, from the same sweep. The closed-loop runs at the ends of the ranges are above.

| Point | Process, supply, temperature, passives | Locked code | Trims that meet both rows | Best trim, ripple (dB) | Table's trim | Ripple at it (dB) | Edge at it (MHz) |
|---|---|---|---|---|---|---|---|
| ss_hot_108 | ss, 1.08 V, 105 C, wcs | 61 | 23 to 31 | 30, 1.135 | 28 | 1.172 | 19.54 |
| ss_hot_120 | ss, 1.20 V, 105 C, wcs | 58 | 4 to 17 | 13, 1.145 | 14 | 1.209 | 20.17 |
| ss_hot_132 | ss, 1.32 V, 105 C, wcs | 56 | 2 to 13 | 9, 1.163 | 12 | 1.381 | 20.22 |
| ff_hot_108 | ff, 1.08 V, 105 C, bcs | 6 | 7 to 10 | 7, 1.064 | 3 | 1.132 | 18.94 |
| ff_hot_132 | ff, 1.32 V, 105 C, bcs | 6 | 0 to 3 | 1, 1.097 | 1 | 1.097 | 19.77 |
| slow_bcs | ss, 1.08 V, 105 C, bcs | 13 | 8 to 16 | 11, 1.074 | 8 | 1.108 | 19.24 |
| tt_108 | tt, 1.08 V, 27 C, typical | 23 | 0 to 10 | 7, 1.119 | 6 | 1.133 | 19.93 |
| tt_120 | tt, 1.20 V, 27 C, typical | 22 | 0 to 7 | 4, 1.144 | 4 | 1.144 | 20.09 |
| tt_132 | tt, 1.32 V, 27 C, typical | 21 | 0 to 5 | 3, 1.151 | 3 | 1.151 | 20.12 |
| tt_108_warm | tt, 1.08 V, 55 C, typical | 24 | 3 to 12 | 9, 1.104 | 11 | 1.329 | 19.86 |
| tt_108_80 | tt, 1.08 V, 80 C, typical | 26 | 5 to 15 | 11, 1.101 | 11 | 1.101 | 19.77 |
| tt_108_hot | tt, 1.08 V, 105 C, typical | 27 | 11 to 19 | 15, 1.094 | 11 | 1.153 | 19.22 |
| tt_113_warm | tt, 1.13 V, 55 C, typical | 23 | 0 to 9 | 6, 1.123 | 6 | 1.123 | 19.82 |
| tt_113_75 | tt, 1.13 V, 75 C, typical | 25 | 1 to 10 | 7, 1.117 | 11 | 1.511 | 19.96 |
| tt_113_hot | tt, 1.13 V, 105 C, typical | 27 | 3 to 13 | 10, 1.104 | 11 | 1.213 | 19.77 |
| ss_cold_108 | ss, 1.08 V, 0 C, wcs | 52 | 5 to 18 | 14, 1.163 | 17 | 1.372 | 20.32 |
| ss_cold_132 | ss, 1.32 V, 0 C, wcs | 47 | sweep stopped | | 6 | | |
| ff_cold_108 | ff, 1.08 V, 0 C, bcs | 3 | 0 to 3 | 1, 1.127 | 3 | 1.353 | 19.82 |
| ff_cold_132 | ff, 1.32 V, 0 C, bcs | 2 | sweep stopped | | 1 | | |

- Below 1.14 V the fourth eighth (codes 24 to 31) serves tt from about 55 to 105 C. Trims 11 to 19 meet at 1.08 V and 105 C, 3 to 12 at 1.08 V and 55 C, and 1 to 10 at 1.13 V and 75 C, so no entry serves all three. The entry of 11 leaves tt at 1.13 V and 75 C at 1.51 dB (signoff/pending, `loss_table_low_band`).
- The first eighth below 1.14 V serves ff at 0 C (0 to 3) and ff at 105 C (7 to 10), so its entry of 3 meets ff at 0 C only (signoff/pending, `krel:spec:edge_fast_hot_low`).
- At ss_hot_132 and ss_cold_108 the entry lies three trims above the flattest and still meets both rows.
- The sweeps at ss_cold_132 and ff_cold_132 stopped at the held response, whose operating point fell back to a transient one, which the bench refuses. Their entries stand from the sweep of commit f47d323, with the edge then read as the -3 dB point over 1.0247 (2 to 11 and 0 to 1 met the ripple). The closed-loop runs ss_132_cold and ff_132_cold above meet both rows with them.
- Entries that no point hit are interpolated between their neighbours in the same band.
- Under mismatch, a die at ss and 1.08 V whose code moves into the seventh eighth gets 17, which suits ss at 0 C and is low for ss at 105 C. The mismatch row is set at tt only, where the table's entries around code 22 are flat.
