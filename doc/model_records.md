# Long records on the Verilog-A model

We ran the behavioural model model/krel_filter.va over its 64 codes, and for THD and two-tone IM3 at its lock code, at the five sign-off corners, outside CI. Every figure in this note comes from the model (Verilog-A, with parameters characterised on the schematic at each corner). None of them is a transistor figure, except the column named as the bench's transistor edge, which the model bench took from the transistor filter at the lock code.

## Runs

We made every record with one command on a clean clone of commit 0c389b1, on 2026-12-24 from 15:14 to 15:17 UTC, in 162 s of wall time on four cores. An earlier run on the uncommitted tree of the same sources gave the same tables.

```
make -j4 records
```

| Record | Command that made it | Run folder and result |
|---|---|---|
| Characterisation, one a corner | `signoff sim signoff/krel.toml model --corner CORNER --out build/records/model.CORNER` | build/records/model.CORNER, parameters in spec/model/CORNER/model_parameters.json |
| Code sweep | `python3 -m krel.model_records sweep CORNER` | build/records/sweep.CORNER, build/records/sweep.CORNER.json |
| THD | `python3 -m krel.model_records thd CORNER` | build/records/thd.CORNER, build/records/thd.CORNER.json |
| Two-tone IM3 | `python3 -m krel.model_records im3 CORNER` | build/records/im3.CORNER, build/records/im3.CORNER.json |
| Tables and plots | `python3 -m krel.model_records report` | build/records/tables.md, doc/plots/model_code_sweep.png, doc/plots/model_thd.png |

The corners are tt, ss_cold, ff_hot, ss_hot and ff_cold. The model bench met its row at all five, with the model's edge 0.18 to 0.77 percent below the transistor filter's at the lock code.

## Set-up

- The model's input is driven from two sources at 0.8 V common mode, each through 50 ohm. The model's input draws no current, so the resistors drop no signal.
- The output is the differential voltage outp - outn, which is V3.
- The code sweep runs one AC deck a code, at 1000 points a decade from 10 kHz to 1 GHz. These records read the edge as the -3 dB point over 1.0247, the measure of their time, which reads a drooping passband high. The ripple is taken from 100 kHz to that edge and the stopband from 40 to 200 MHz.
- The code sweep moves only the unit Gm, along the card's law gm_zero (1 + code/code_offset)^alpha. The node losses and capacitances and the couplings' scales stay those measured at the lock code with its loss trim. Away from the lock code the edge is therefore the model's, not a transistor measurement.
- THD runs a transient at the lock code with its step held to one 2000th of the period. It settles for 4 us and then runs 20 whole periods. THD takes harmonics 2 to 5 over those periods. Each run also checks that the fundamental over the two halves of the window agrees to 1e-3.
- The two-tone run puts 9 and 10 MHz in series on each side, 50 mVpp differential each, with a 0.1 ns step, 4 us of settling and 10 whole periods of the 1 MHz spacing. IM3 is the higher of the products at 8 and 11 MHz against the weaker output tone.
- Each sweep also checks that its edge at the lock code agrees to 0.1 percent with the model bench's own run, and that both lock to the same code.

Before the records we checked the step at tt by hand. THD at 2 MHz (50 and 100 mVpp) and at 10 MHz moved by less than 0.01 dB between 500, 2000 and 8000 steps a period. IM3 moved by less than 0.01 dB between steps of 0.4, 0.1 and 0.025 ns. THD and IM3 grow by 12 dB for each doubling of the input, as third-order products should, so the figures are not numerical noise.

## Code sweep

![Edge against code](plots/model_code_sweep.png)

The band 19.2 to 20.8 MHz is shaded, and the dots mark the lock codes. The figures in brackets are the edge against the 20 MHz target.

| Corner | Code 0 (MHz) | Code 63 (MHz) | Covers 20 MHz | Codes in 19.2 to 20.8 MHz | First step (%) | Largest step (%) | Smallest step (%) |
|---|---|---|---|---|---|---|---|
| tt | 15.41 (0.771) | 27.44 (1.372) | yes | 15 to 22 | 1.90 | 1.90 (code 0 to 1) | 0.51 |
| ss_cold | 12.34 (0.617) | 22.37 (1.118) | yes | 39 to 50 | 1.97 | 1.97 (code 0 to 1) | 0.52 |
| ff_hot | 18.29 (0.915) | 31.55 (1.577) | yes | 3 to 8 | 1.79 | 1.79 (code 0 to 1) | 0.48 |
| ss_hot | 11.55 (0.577) | 20.07 (1.003) | yes | 55 to 63 | 1.87 | 1.87 (code 0 to 1) | 0.48 |
| ff_cold | 19.90 (0.995) | 35.24 (1.762) | yes | 0 to 2 | 1.88 | 1.88 (code 0 to 1) | 0.50 |

At the lock code, and at the worst of the codes whose edge lies in the band:

| Corner | Lock code | Edge (MHz) | Bench's model edge (MHz) | Bench's transistor edge (MHz) | Ripple (dB) | Stopband (dB) | Worst ripple, codes in band (dB) | Worst stopband, codes in band (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 19 | 20.075 | 20.072 | 20.189 | 1.04 | 53.7 | 1.07 | 53.7 |
| ss_cold | 43 | 19.878 | 19.875 | 20.009 | 1.04 | 53.2 | 1.04 | 51.7 |
| ff_hot | 4 | 19.556 | 19.552 | 19.588 | 1.10 | 52.4 | 1.17 | 52.4 |
| ss_hot | 54 | 19.178 | 19.175 | 19.323 | 1.07 | 53.9 | 1.07 | 53.9 |
| ff_cold | 0 | 19.903 | 19.901 | 19.988 | 1.14 | 52.8 | 1.20 | 52.8 |

Every corner's range covers 20 MHz. The first step, from code 0 to 1, is the largest at every corner, 1.79 to 1.97 percent, and the steps fall to about 0.5 percent at code 63 as the power law flattens. No step is negative.

Edge (MHz), ripple (dB) and stopband (dB) at each code. The lock code is in bold.

| Code | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | 15.41, 1.24, 53.6 | 12.34, 1.07, 55.0 | 18.29, 1.07, 52.4 | 11.55, 1.26, 53.5 | **19.90, 1.14, 52.8** |
| 1 | 15.70, 1.23, 53.6 | 12.59, 1.07, 55.0 | 18.62, 1.06, 52.4 | 11.76, 1.25, 53.5 | 20.28, 1.17, 52.8 |
| 2 | 15.99, 1.22, 53.6 | 12.82, 1.07, 55.0 | 18.94, 1.07, 52.4 | 11.97, 1.25, 53.5 | 20.64, 1.20, 52.8 |
| 3 | 16.27, 1.20, 53.6 | 13.06, 1.07, 55.0 | 19.25, 1.09, 52.4 | 12.18, 1.24, 53.5 | 21.00, 1.23, 52.8 |
| 4 | 16.54, 1.19, 53.6 | 13.28, 1.07, 55.0 | **19.56, 1.10, 52.4** | 12.38, 1.24, 53.5 | 21.35, 1.26, 52.8 |
| 5 | 16.81, 1.18, 53.7 | 13.51, 1.06, 55.0 | 19.85, 1.12, 52.4 | 12.57, 1.23, 53.6 | 21.69, 1.29, 52.8 |
| 6 | 17.07, 1.16, 53.7 | 13.72, 1.06, 55.0 | 20.15, 1.13, 52.4 | 12.76, 1.22, 53.6 | 22.02, 1.32, 52.8 |
| 7 | 17.32, 1.15, 53.7 | 13.94, 1.06, 55.0 | 20.43, 1.15, 52.4 | 12.95, 1.22, 53.6 | 22.35, 1.34, 52.8 |
| 8 | 17.57, 1.14, 53.7 | 14.15, 1.06, 55.1 | 20.71, 1.17, 52.4 | 13.13, 1.21, 53.6 | 22.67, 1.37, 52.8 |
| 9 | 17.82, 1.13, 53.7 | 14.35, 1.06, 55.1 | 20.99, 1.19, 52.4 | 13.31, 1.21, 53.6 | 22.98, 1.40, 52.8 |
| 10 | 18.06, 1.12, 53.7 | 14.55, 1.06, 55.1 | 21.26, 1.22, 52.4 | 13.48, 1.20, 53.6 | 23.29, 1.42, 52.8 |
| 11 | 18.30, 1.11, 53.7 | 14.75, 1.05, 55.1 | 21.52, 1.24, 52.4 | 13.65, 1.20, 53.7 | 23.60, 1.45, 52.8 |
| 12 | 18.54, 1.10, 53.7 | 14.95, 1.05, 55.1 | 21.78, 1.27, 52.4 | 13.82, 1.20, 53.7 | 23.90, 1.47, 52.8 |
| 13 | 18.77, 1.09, 53.7 | 15.14, 1.05, 55.1 | 22.04, 1.29, 52.4 | 13.99, 1.19, 53.7 | 24.19, 1.50, 52.8 |
| 14 | 18.99, 1.08, 53.7 | 15.33, 1.05, 55.1 | 22.29, 1.31, 52.4 | 14.15, 1.19, 53.7 | 24.48, 1.53, 52.8 |
| 15 | 19.22, 1.07, 53.7 | 15.51, 1.05, 55.1 | 22.54, 1.34, 52.4 | 14.31, 1.18, 53.7 | 24.76, 1.56, 52.8 |
| 16 | 19.44, 1.06, 53.7 | 15.70, 1.05, 55.1 | 22.78, 1.36, 52.4 | 14.47, 1.18, 53.7 | 25.05, 1.59, 52.8 |
| 17 | 19.65, 1.05, 53.7 | 15.88, 1.05, 55.1 | 23.02, 1.38, 52.5 | 14.62, 1.17, 53.7 | 25.32, 1.62, 52.8 |
| 18 | 19.86, 1.04, 53.7 | 16.05, 1.05, 55.1 | 23.25, 1.40, 52.5 | 14.77, 1.17, 53.7 | 25.59, 1.65, 52.8 |
| 19 | **20.08, 1.04, 53.7** | 16.23, 1.04, 55.1 | 23.49, 1.43, 52.5 | 14.92, 1.17, 53.7 | 25.86, 1.68, 52.8 |
| 20 | 20.28, 1.03, 53.7 | 16.40, 1.04, 55.1 | 23.72, 1.46, 52.5 | 15.07, 1.16, 53.7 | 26.13, 1.71, 52.8 |
| 21 | 20.49, 1.02, 53.7 | 16.57, 1.04, 55.1 | 23.94, 1.49, 52.5 | 15.22, 1.16, 53.8 | 26.39, 1.74, 52.8 |
| 22 | 20.69, 1.02, 53.7 | 16.74, 1.04, 55.1 | 24.17, 1.51, 52.5 | 15.36, 1.16, 53.8 | 26.65, 1.76, 52.8 |
| 23 | 20.89, 1.03, 53.7 | 16.91, 1.04, 55.1 | 24.39, 1.54, 52.5 | 15.50, 1.15, 53.8 | 26.90, 1.79, 51.2 |
| 24 | 21.09, 1.03, 53.7 | 17.07, 1.04, 55.1 | 24.60, 1.57, 52.5 | 15.64, 1.15, 53.8 | 27.15, 1.82, 49.2 |
| 25 | 21.28, 1.04, 53.7 | 17.23, 1.04, 55.1 | 24.82, 1.59, 52.5 | 15.78, 1.15, 53.8 | 27.40, 1.84, 47.5 |
| 26 | 21.47, 1.04, 53.7 | 17.39, 1.04, 55.1 | 25.03, 1.62, 52.5 | 15.92, 1.14, 53.8 | 27.65, 1.87, 45.9 |
| 27 | 21.66, 1.05, 53.7 | 17.55, 1.04, 55.1 | 25.24, 1.64, 52.5 | 16.05, 1.14, 53.8 | 27.89, 1.90, 44.5 |
| 28 | 21.85, 1.06, 53.5 | 17.71, 1.04, 55.1 | 25.45, 1.67, 52.5 | 16.18, 1.14, 53.8 | 28.13, 1.92, 43.2 |
| 29 | 22.04, 1.07, 53.4 | 17.86, 1.04, 55.1 | 25.65, 1.69, 52.5 | 16.31, 1.13, 53.8 | 28.37, 1.95, 41.9 |
| 30 | 22.22, 1.08, 53.3 | 18.02, 1.04, 55.1 | 25.85, 1.72, 52.5 | 16.44, 1.13, 53.8 | 28.60, 1.97, 40.8 |
| 31 | 22.40, 1.08, 53.3 | 18.17, 1.04, 55.2 | 26.05, 1.74, 52.5 | 16.57, 1.13, 53.8 | 28.83, 2.00, 39.7 |
| 32 | 22.58, 1.09, 53.3 | 18.32, 1.04, 55.2 | 26.25, 1.77, 52.5 | 16.70, 1.13, 53.8 | 29.06, 2.02, 38.6 |
| 33 | 22.76, 1.10, 53.3 | 18.47, 1.04, 55.2 | 26.45, 1.79, 52.5 | 16.82, 1.12, 53.8 | 29.29, 2.04, 37.6 |
| 34 | 22.94, 1.11, 53.3 | 18.62, 1.04, 55.2 | 26.64, 1.81, 51.8 | 16.95, 1.12, 53.8 | 29.51, 2.07, 36.6 |
| 35 | 23.11, 1.12, 53.3 | 18.76, 1.04, 55.2 | 26.83, 1.84, 50.3 | 17.07, 1.12, 53.9 | 29.74, 2.09, 35.7 |
| 36 | 23.29, 1.13, 53.3 | 18.91, 1.04, 55.2 | 27.02, 1.86, 49.0 | 17.19, 1.11, 53.9 | 29.96, 2.11, 34.8 |
| 37 | 23.46, 1.13, 53.3 | 19.05, 1.04, 55.0 | 27.21, 1.88, 47.7 | 17.31, 1.11, 53.9 | 30.17, 2.14, 33.9 |
| 38 | 23.63, 1.14, 53.3 | 19.19, 1.04, 54.6 | 27.40, 1.91, 46.5 | 17.43, 1.11, 53.9 | 30.39, 2.16, 33.1 |
| 39 | 23.79, 1.15, 53.3 | 19.33, 1.04, 54.3 | 27.58, 1.93, 45.5 | 17.54, 1.11, 53.9 | 30.60, 2.18, 32.3 |
| 40 | 23.96, 1.16, 53.3 | 19.47, 1.04, 54.0 | 27.76, 1.95, 44.4 | 17.66, 1.10, 53.9 | 30.82, 2.21, 31.5 |
| 41 | 24.13, 1.16, 53.3 | 19.61, 1.04, 53.7 | 27.94, 1.97, 43.5 | 17.78, 1.10, 53.9 | 31.03, 2.23, 30.7 |
| 42 | 24.29, 1.17, 53.3 | 19.74, 1.04, 53.4 | 28.12, 1.99, 42.5 | 17.89, 1.10, 53.9 | 31.23, 2.25, 29.9 |
| 43 | 24.45, 1.18, 53.3 | **19.88, 1.04, 53.2** | 28.30, 2.01, 41.7 | 18.00, 1.10, 53.9 | 31.44, 2.27, 29.2 |
| 44 | 24.61, 1.19, 53.3 | 20.01, 1.04, 52.9 | 28.47, 2.04, 40.8 | 18.11, 1.09, 53.9 | 31.64, 2.29, 28.5 |
| 45 | 24.77, 1.19, 53.3 | 20.14, 1.04, 52.7 | 28.65, 2.06, 40.0 | 18.22, 1.09, 53.9 | 31.85, 2.32, 27.8 |
| 46 | 24.93, 1.20, 53.3 | 20.28, 1.04, 52.5 | 28.82, 2.08, 39.2 | 18.33, 1.09, 53.9 | 32.05, 2.34, 27.1 |
| 47 | 25.09, 1.21, 53.3 | 20.41, 1.04, 52.2 | 28.99, 2.10, 38.5 | 18.44, 1.09, 53.9 | 32.25, 2.36, 26.4 |
| 48 | 25.24, 1.22, 53.3 | 20.54, 1.04, 52.0 | 29.16, 2.12, 37.7 | 18.55, 1.08, 53.9 | 32.45, 2.38, 25.7 |
| 49 | 25.40, 1.22, 53.3 | 20.67, 1.04, 51.9 | 29.33, 2.14, 37.0 | 18.66, 1.08, 53.9 | 32.64, 2.40, 25.0 |
| 50 | 25.55, 1.23, 53.3 | 20.79, 1.04, 51.7 | 29.50, 2.16, 36.3 | 18.76, 1.08, 53.9 | 32.84, 2.42, 24.4 |
| 51 | 25.70, 1.24, 53.3 | 20.92, 1.04, 51.5 | 29.66, 2.18, 35.6 | 18.87, 1.08, 53.9 | 33.03, 2.44, 23.7 |
| 52 | 25.85, 1.24, 53.3 | 21.05, 1.04, 51.4 | 29.82, 2.20, 35.0 | 18.97, 1.07, 53.9 | 33.22, 2.46, 23.1 |
| 53 | 26.00, 1.25, 53.3 | 21.17, 1.04, 51.2 | 29.99, 2.22, 34.3 | 19.08, 1.07, 53.9 | 33.41, 2.48, 22.5 |
| 54 | 26.15, 1.26, 53.3 | 21.29, 1.04, 51.1 | 30.15, 2.24, 33.7 | **19.18, 1.07, 53.9** | 33.60, 2.50, 21.8 |
| 55 | 26.30, 1.26, 53.3 | 21.42, 1.04, 51.0 | 30.31, 2.26, 33.1 | 19.28, 1.07, 53.9 | 33.79, 2.52, 21.2 |
| 56 | 26.44, 1.27, 53.3 | 21.54, 1.04, 50.9 | 30.47, 2.27, 32.5 | 19.38, 1.07, 54.0 | 33.97, 2.54, 20.6 |
| 57 | 26.59, 1.28, 53.3 | 21.66, 1.04, 50.8 | 30.63, 2.29, 31.9 | 19.48, 1.06, 54.0 | 34.16, 2.56, 20.0 |
| 58 | 26.73, 1.28, 53.3 | 21.78, 1.05, 50.7 | 30.78, 2.31, 31.3 | 19.58, 1.06, 54.0 | 34.34, 2.58, 19.4 |
| 59 | 26.87, 1.29, 51.9 | 21.90, 1.05, 50.6 | 30.94, 2.33, 30.8 | 19.68, 1.06, 54.0 | 34.52, 2.60, 18.8 |
| 60 | 27.02, 1.30, 50.7 | 22.02, 1.05, 50.5 | 31.09, 2.35, 30.2 | 19.78, 1.06, 54.0 | 34.70, 2.62, 18.2 |
| 61 | 27.16, 1.30, 49.5 | 22.14, 1.05, 50.5 | 31.25, 2.37, 29.7 | 19.87, 1.06, 54.0 | 34.88, 2.64, 17.6 |
| 62 | 27.30, 1.31, 48.4 | 22.25, 1.05, 50.4 | 31.40, 2.39, 29.1 | 19.97, 1.06, 54.0 | 35.06, 2.66, 17.0 |
| 63 | 27.44, 1.31, 47.4 | 22.37, 1.05, 50.4 | 31.55, 2.40, 28.6 | 20.07, 1.06, 54.0 | 35.24, 2.68, 16.4 |

## THD

![THD against amplitude](plots/model_thd.png)

The tt and ss_cold curves lie within 0.2 dB of each other, so the tt curve is hidden.

THD (dBc) at 2 MHz against the input amplitude (mVpp differential):

| Corner | Lock code | 50 mVpp | 100 mVpp | 200 mVpp | 400 mVpp | 800 mVpp |
|---|---|---|---|---|---|---|
| tt | 19 | -71.5 | -59.5 | -47.5 | -35.7 | -24.3 |
| ss_cold | 43 | -71.4 | -59.3 | -47.4 | -35.5 | -24.2 |
| ff_hot | 4 | -75.6 | -63.5 | -51.5 | -39.6 | -28.1 |
| ss_hot | 54 | -80.3 | -68.3 | -56.2 | -44.3 | -32.5 |
| ff_cold | 0 | -65.5 | -53.5 | -41.6 | -29.9 | -19.3 |

THD (dBc) at 100 mVpp against frequency:

| Corner | Lock code | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|---|
| tt | 19 | -63.4 | -59.5 | -54.5 | -58.0 |
| ss_cold | 43 | -63.3 | -59.3 | -54.5 | -57.7 |
| ff_hot | 4 | -67.2 | -63.5 | -59.0 | -62.6 |
| ss_hot | 54 | -71.1 | -68.3 | -64.6 | -67.5 |
| ff_cold | 0 | -57.4 | -53.5 | -48.7 | -52.4 |

Output amplitude, third harmonic and settling of the same runs:

| Corner | Output at 100 mVpp, 2 MHz (mVpp) | HD3 at 100 mVpp, 2 MHz (dBc) | Output at 800 mVpp, 2 MHz (mVpp) | Largest settling change (ppm) |
|---|---|---|---|---|
| tt | 91.3 | -59.5 | 653.7 | 0.07 |
| ss_cold | 91.5 | -59.3 | 654.2 | 0.08 |
| ff_hot | 90.0 | -63.5 | 670.1 | 0.07 |
| ss_hot | 87.7 | -68.3 | 667.8 | 0.07 |
| ff_cold | 91.0 | -53.5 | 580.9 | 0.07 |

### Against the THD row

The specification's THD row is -35 dBc at 100 mVpp and 2 MHz. The model gives -53.5 dBc at ff_cold to -68.3 dBc at ss_hot there, 18.5 to 33 dB below the row. This is the model's figure and not a transistor figure. The model's only nonlinearity is each OTA's tanh limiting, fitted to the unit OTA over plus and minus 0.25 V. It leaves out the output conductance's change with swing, the common-mode loop, the loss trim cells and any mismatch. It reaches -35 dBc between 200 and 400 mVpp at ff_cold, near 400 mVpp at tt and ss_cold, and between 400 and 800 mVpp at ff_hot and ss_hot.

## Two-tone IM3

Two tones at 9 and 10 MHz, 50 mVpp differential each, at the lock code. The products are given against the weaker output tone.

| Corner | Lock code | Tone at 9 MHz (mVpp) | Tone at 10 MHz (mVpp) | Product at 8 MHz (dBc) | Product at 11 MHz (dBc) | IM3 (dBc) |
|---|---|---|---|---|---|---|
| tt | 19 | 43.3 | 44.3 | -62.1 | -57.4 | -57.4 |
| ss_cold | 43 | 43.6 | 44.6 | -61.9 | -56.9 | -56.9 |
| ff_hot | 4 | 43.1 | 44.2 | -66.0 | -60.9 | -60.9 |
| ss_hot | 54 | 42.5 | 43.3 | -70.2 | -65.5 | -65.5 |
| ff_cold | 0 | 43.3 | 44.5 | -56.2 | -51.2 | -51.2 |

The upper product at 11 MHz is 4.7 to 5.1 dB above the lower one at every corner, so it sets IM3.

## Odd results

- No run failed, and every settling and consistency check passed.
- At ss_hot the replica relation locks to code 54, whose model edge of 19.18 MHz lies just below the 19.2 MHz band. Codes 55 to 63 lie in the band. The model bench's transistor filter gave 19.32 MHz at the same code.
- At ss_hot the top of the range is 20.07 MHz at code 63, 0.3 percent above the target.
- At ff_cold the lock is code 0, the bottom of the range, at 19.90 MHz. Code 0's replica swing is 0.983 of the reference and code 1's is 1.0007, so a slightly faster die has no code left below.
- At the fast corners the ripple grows with the code, to 2.40 dB at ff_hot and 2.68 dB at ff_cold at code 63. We expect the OTA's delay, fixed at the lock code's value, to cost more phase as the edge rises. These codes lie far from the lock and are the model's own figures.
- The stopband from 40 MHz falls below 40 dB once the edge passes about 28.7 MHz (ff_hot from code 45, ff_cold from code 31), as 40 MHz then lies in the transition band.
- The model has no even harmonics, since its limiting is odd and its two sides match. THD is the third harmonic with a little of the fifth.
- THD against frequency is worst at 5 MHz. At 10 MHz the third harmonic at 30 MHz lies in the transition band and is attenuated by the filter itself.
- ff_cold has the smallest fitted limit (212 mV) and the worst THD and IM3. ss_hot has the largest (500 mV) and the best.
- The characterisation at ss_cold and ss_hot gives small negative losses at x2, v2 and x4 (-0.61 to -1.29 uS per side), where the loss trim cancels more than the nodes lose. The model takes them as measured.

## Not run

- THD and IM3 of the transistor filter. These records do not replace them.
- The code sweep with node losses, capacitances and scales characterised at each code.
- Mismatch, supply and temperature points other than the five corners.
