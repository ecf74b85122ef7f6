# KREL

KREL is a self-calibrating fifth-order elliptic gm-C low-pass filter on IHP SG13G2. It is the anti-alias front end of an on-die supply-droop monitor, ahead of a fast sampling ADC. The passband edge is 20 MHz with 1 dB ripple. A replica integrator, a StrongARM comparator and a successive-approximation search set the edge at power-up and on request, by trimming every OTA tail current through one 6-bit DAC. The circuit runs on one 1.2 V supply (1.08 to 1.32 V) over 0 to 105 C and uses sg13_lv MOS, cap_cmim and the kit's poly resistors.

```
            vrefp vrefn                              clk rst_n cal_req
                 |                                        |
         +-------v--------+   +------------+   +----------v---------+
         | replica        |-->| comparator |-->| krel_cal (SAR,     |--> code[5:0], locked,
         | 4 unit OTAs    |   | StrongARM  |   | trim table, gate)  |    out_of_range
         +-------^--------+   +------------+   +----------+---------+
                 | vtail, vcasc                           | code (kit buffers)
 +------+  +-----+---------------------------------------v---------+
 | bias |->| DAC: offset + 6 binary sources, master diode, stack bias |
 +--+---+  +-----+---------------------------------------------------+
    |            | vtail, vcasc, vload to every OTA
    |  inp  +----v-------------+   +-------------+   +----------------+   +--------+  outp
    |  inn->| source biquad    |-->| middle      |-->| load           |-->| buffer |->outn
    |       | V1, I2           |<--| biquad      |<--| integrator V3  |   +---^----+
    |       +------------------+   | V2, I4      |   +----------------+       |
    |                              +-------------+                            |
    +-------------------------------------------------------------------------+
```

The filter emulates a doubly terminated pi ladder with 19 fully differential OTAs, one for every coupling of the table, and grounded cmim capacitors of 3 pF per side. Each OTA is a lightly degenerated NMOS pair with an NMOS cascode, split PMOS loads (a long device on a fixed bias and a short one on the common-mode feedback) and continuous-time common-mode feedback that holds 0.80 V from `vcm`. The inner nodes carry cross-coupled cancellation cells with a 5-bit tail trim, which the logic sets from the locked code and the supply through a table, since the OTAs' raw loss follows 1/A over the corners and the supply's headroom, and not Gm. The comparator reads the supply against two taps of a resistor divider of vdd in the wake cycles. The replica integrates once with each sign (a chop cycle after each integration), so its OTAs' offset cancels, and `out_of_range` rises when the search ends at either end of the code range with the replica still on the wrong side. A constant-gm reference on rppd feeds the DAC, so Gm follows 1/R, and an NMOS follower buffer drives the ADC's sampler from V3. The middle biquad is drawn (layout/biquad_mid.py) and simulated extracted in its place. The design notes are in doc/design_notes.md, the review findings in doc/design_review.rst and the datasheet in doc/datasheet.md.

## Results

All figures come from one run of .ci/run on a clean clone of commit 47403ad with an empty HOME, which ended SIGNOFF OPEN for krel and SIGNOFF PASS for krel_biquad in 46 minutes, against the 30 minutes that CI aims at. Every row that it did not meet is on the pending list. The last column names the bench and what it simulates.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Bench, kind |
|---|---|---|---|---|---|---|---|
| Locked code | printed | 22 | 52 | 6 | 61 | 2 | calibrate, extracted |
| Code margin (codes) | at least 4 (project) | 22 | 11 | 6 | 2 | 2 | calibrate, extracted |
| Loss trim from the table | printed | 4 | 17 | 1 | 28 | 1 | calibrate, extracted |
| Passband edge (MHz) | 19.2 to 20.8 | 20.10 | 20.32 | 19.77 | 19.54 | 19.98 | calibrate, extracted |
| Edge at code 32, uncalibrated, reset trim (MHz) | printed | 21.84 | 17.20 | 25.33 | 12.88 | 27.74 | calibrate, extracted |
| Edge step at the locked code (%) | printed | 0.92 | 0.60 | 1.27 | 0.28 | 1.62 | calibrate, extracted |
| Passband ripple (dB) | at most 1.5 | 1.14 | 1.37 | 1.10 | 1.17 | 1.40 | calibrate, extracted |
| Attenuation 40 to 200 MHz (dB) | at least 40 | 49.6 | 51.0 | 47.7 | 49.1 | 48.6 | calibrate, extracted |
| Lock (cycles) | at most 64 | 56 | 56 | 56 | 56 | 56 | calibrate, extracted |
| Output noise, 10 Hz to 20 MHz, from .noise (uVrms) | at most 500 at tt | 291 |  |  |  |  | calibrate, extracted |
| THD at 100 mVpp, 2 MHz (dBc) | at most -35 | -58.5 | -51.8 | -61.8 | -51.5 | -56.7 | main, extracted |
| Alias rejection, 60 against 5 MHz (dB) | at least 40 | 49.6 | 50.9 | 47.7 | 49.4 | 48.6 | main, extracted |
| Code change after a request | at most 1 | 0 | 0 | 1 | 0 | 0 | main, extracted |
| Supply power after lock (mW) | at most 2.5 at tt | 1.54 |  |  |  |  | main, extracted |
| Model edge against the transistors (%) | within 2 | -0.46 | -0.62 | -0.27 | -1.32 | -0.29 | model, model against extracted |
| Largest Gm step between codes (%) | at most 2 | 1.80 | 1.90 | 1.63 | 1.74 | 1.77 | ota, schematic |
| Common-mode phase margin (deg) | at least 45 | 80.9 | 82.5 | 80.3 | 84.8 | 78.6 | ota, schematic |
| Stack margin at the target code with the swing (mV) | at least 0 (project) | 40.2 | 64.1 | -13.8 | 8.6 | 21.1 | ota, schematic |
| Bias start ratio, slow and fast ramps | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | bias, schematic |
| Node capacitance against the replica (%) | at most 1 (project) | 0.71 | 1.00 | 0.55 | 1.01 | 0.40 | nodes, schematic |
| Replica load margin (mV) | at least 0 (project) | 168 | 68 | 235 | 23 | 286 | replica, schematic |
| Comparator delay at 1 mV (ns) | at most 15 (project) | 5.1 | 7.0 | 5.0 | 9.4 | 3.5 | comparator, schematic |
| Buffer THD with the sampler, 100 mVpp, 2 MHz (dBc) | at most -45 (project) | -104.7 | -93.5 | -103.7 | -91.5 | -111.1 | buffer, schematic |

Rows that no process corner bears on, and the project's rows at other supplies:

| Row | Limit | Result | Bench, kind |
|---|---|---|---|
| Edge over 10 mismatch samples at tt (MHz) | 18.8 to 21.2 | 19.68 to 20.38, lock codes 18 to 26, trims 4, 5 | calibrate, extracted |
| Edge spread over the same samples, sigma over mean (%) | at most 1.5 (project) | 0.93 | calibrate, extracted |
| Edge at ss_hot, 1.20 V (MHz) (project) | 19.2 to 20.8 | 20.17, code 58, trim 14 | calibrate, extracted |
| Ripple at ss_hot, 1.20 V (dB) (project) | at most 1.5 | 1.21, code 58, trim 14 | calibrate, extracted |
| Edge at ss_hot, 1.32 V (MHz) (project) | 19.2 to 20.8 | 20.22, code 56, trim 12 | calibrate, extracted |
| Ripple at ss_hot, 1.32 V (dB) (project) | at most 1.5 | 1.38, code 56, trim 12 | calibrate, extracted |
| Edge at ff_hot, 1.08 V (MHz) (project) | 19.2 to 20.8 | 18.94, code 6, trim 3 | calibrate, extracted |
| Ripple at ff_hot, 1.08 V (dB) (project) | at most 1.5 | 1.13, code 6, trim 3 | calibrate, extracted |
| Edge at tt, 1.08 V, 105 C (MHz) (project) | 19.2 to 20.8 | 19.22, code 27, trim 11 | calibrate, extracted |
| Ripple at tt, 1.08 V, 105 C (dB) (project) | at most 1.5 | 1.15, code 27, trim 11 | calibrate, extracted |
| Comparator offset sigma over 30 samples at tt (mV) | at most 1.5 (project) | 0.97 | comparator, schematic |
| Supply bands read wrong at 1.08, 1.20 and 1.32 V, each corner | 0 (project) | 0 | supply, schematic |
| Logic bench failures | 0 | 0 in Icarus and in Verilator | logic, RTL |
| Unknown outputs after reset | 0 | 0 over 5 reset scenarios | logic, RTL in Icarus |
| Routing violations of the calibration logic | 0 | 0 | flow, routed |
| Worst slack at the slow corner (ns) | at least 0 | 0.324 | flow, routed |
| Worst slack at the fast corner (ns) | at least 0 | 0.107 | flow, routed |

Notes:

- The passband edge is the highest frequency below 40 MHz at which the gain still lies within 1 dB of its passband maximum, where scipy.signal.ellip places the edge of a 1 dB ripple filter. A drooping passband therefore reads a low edge. The ripple is the gain's spread from 100 kHz to that edge.
- The noise is estimated from .noise with the code held, since ngspice has no periodic noise analysis. The specification sets noise and power at tt only.
- THD is read from four whole periods of the 2 MHz tone after 1 us of settling, harmonics 2 to 9.
- The stretch rows: the edge lies within 2 percent at every corner but ss_hot, and 50 dB of attenuation is reached at ss_cold only.
- The stack margin at ff_hot, the code margin at ss_hot and ff_cold, the node capacitance at ss_hot and the edge at ff_hot and 1.08 V miss their rows. They are listed in signoff/pending with the attempts made, as is the ripple of 1.51 dB that the loss table leaves at tt, 1.13 V and 75 C in a trim sweep outside CI.
- The crossings of the supply, temperature and passive ranges are in doc/crossings.md (`make -j4 crossings` and `make -j6 ends`, outside CI), the edge's spread over mismatch by block in doc/mismatch_record.md (`make mismatch`) and the drawn cell's wire resistance in doc/wiring_record.md (`make wiring-record`, on an earlier circuit).
- The long records on the model, the 64-code edge sweep, THD and two-tone IM3, are in doc/model_records.md. They predate the chop and the supply reading.

Rows that are not met are listed in signoff/pending with their best figures.

## Use

KREL needs these tools on the path: `signoff` (the project's sign-off command), ngspice with Verilator support (`ngspice vlnggen`), Verilator, Icarus Verilog (`iverilog`, `vvp`), OpenVAF, OpenROAD and Yosys with the stock OpenROAD-flow-scripts at `$FLOW_HOME`, KLayout's Python module (pinned in requirements.txt), GNU make and Python 3 with the packages in requirements.txt. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

| Command | Does |
|---|---|
| `make` | builds the generated netlist (ngspice measures each node's capacitance at tt), the logic library for d_cosim, the Verilog-A model (OpenVAF), the drawn middle biquad's schematic and its GDS in build/layout |
| `make sim` | builds everything, then runs the main bench at the typical corner and prints its figures |
| `make test` | runs the Python tests, our own LU.b and wide-metal checks on the GDS, then `signoff run` on signoff/krel.toml and signoff/krel_biquad.toml |
| `make -j6 crossings` | runs each block's shortest bench and `calibrate` at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make -j6 ends` | runs `calibrate` at 1.08 and 1.32 V, 0 and 105 C, for tt, ss and ff, outside CI (doc/crossings.md) |
| `make flow` | takes the calibration logic through the stock OpenROAD flow alone, as the bench `flow` does |
| `make -j4 records` | runs the long records on the model outside CI: the 64-code edge sweep, THD against amplitude and frequency, and two-tone IM3 (doc/model_records.md) |
| `make plots RUNS=... RUN=...` | redraws the datasheet's plots from the run folders of one sign-off |
| `make layout-plot` | redraws doc/plots/biquad_mid_layout.png |
| `make mismatch` | runs the shares bench over 30 fixed-seed samples at tt outside CI and writes each block's share of the edge's spread to build/mismatch_chop1.md (`MISMATCH_CHOP=0` runs the replica without its chop cycle) |
| `make wiring-record` | extracts the middle biquad with wire resistance, prints each lead's wiring, and runs `calibrate` at tt and ss_hot with and without resistance, outside CI (doc/wiring_record.md) |
| `signoff sim crossings/krel_trims.toml trims --samples 0` | sweeps the loss trim at the locked code at each point of that configuration, outside CI (doc/crossings.md) |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the pinned Python packages, builds from source, prints signoff/pending, runs `make test` and fails on SIGNOFF FAIL.

## Files

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block, sizes.spice, which krel/synthesis.py generates, and biquad_mid_drawn.spice, the drawn cell's schematic, which layout/biquad_mid_netlist.py generates |
| rtl/ | the calibration sequencer, its d_cosim wrapper, a function model of the kit's clock gate for Verilator, and in rtl/tb the logic's self-checking bench, its replica and comparator model and its reset test |
| model/ | the Verilog-A model of the filter and its tuning loop |
| flow/ | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| bench/ | the decks of `ota`, `bias`, `buffer`, `comparator`, `replica`, `supply`, `main` and `biquad`, the command benches `calibrate`, `nodes`, `model`, `logic`, `trims` and the figures of `flow`, the ADC sampler and the d_cosim top |
| layout/ | the klayout.db script of the middle biquad, its netlist generator and its picture |
| crossings/ | the configurations of the crossing runs and of the trim sweeps |
| mismatch/ | the configuration of the shares bench |
| records/ | the configuration that extracts the middle biquad with wire resistance |
| krel/ | ladder synthesis, measurements, the model's characterisation and long records, the figure scripts of the benches, the plots and our own layout rule checks |
| tests/ | tests of the measurements and the synthesis, their inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design notes, review table, crossing table, mismatch and wiring records, and plots |
