# KREL

KREL is a self-calibrating fifth-order elliptic gm-C low-pass filter on IHP SG13G2. It is the anti-alias front end of an on-die supply-droop monitor, ahead of a fast sampling ADC. The passband edge is 20 MHz with 1 dB ripple. A replica integrator, a StrongARM comparator and a successive-approximation search set the edge at power-up and on request, by trimming every OTA tail current through one 6-bit DAC. The circuit runs on one 1.2 V supply (1.08 to 1.32 V) over 0 to 105 C and uses sg13_lv MOS, cap_cmim and the kit's poly resistors.

```
            vrefp vrefn                              clk rst_n cal_req
                 |                                        |
         +-------v--------+   +------------+   +----------v---------+
         | replica        |-->| comparator |-->| krel_cal (SAR,     |--> code[5:0], locked
         | 4 unit OTAs    |   | StrongARM  |   | clock gate)        |
         +-------^--------+   +------------+   +----------+---------+
                 | vtail, vcasc                           | code (kit buffers)
         +-------+---------------------------------------v---------+
ibias -->| DAC: offset + 6 binary sources, master diode, cascode bias |
         +-------+---------------------------------------------------+
                 | vtail, vcasc to every OTA
   inp  +--------v---------+   +-------------+   +----------------+  outp
   inn->| source biquad    |-->| middle      |-->| load           |->outn
        | V1, I2           |<--| biquad      |<--| integrator V3  |
        +------------------+   | V2, I4      |   +----------------+
                               +-------------+
```

The filter emulates a doubly terminated pi ladder with 17 fully differential OTAs and grounded cmim capacitors. Each OTA is a lightly degenerated NMOS pair with an NMOS cascode, PMOS current-source loads and continuous-time common-mode feedback that holds 0.80 V from `vcm`. The inner nodes carry cross-coupled cancellation cells. The design notes are in doc/design_notes.md, the review findings in doc/design_review.rst and the datasheet in doc/datasheet.md.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), at the typical corner, from the run named beside it. Nothing is drawn or extracted yet. The figures at the other corners are in the datasheet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Passband edge after calibration | 19.2 to 20.8 MHz | 19.95 MHz (code 30) | `signoff sim signoff/krel.toml calibrate --corner tt` |
| Edge over 10 mismatch samples | 18.8 to 21.2 MHz | 19.43 to 20.59 MHz | same run |
| Edge at code 32 before calibration | printed | 20.29 MHz | same run |
| Passband ripple | at most 1.5 dB | 1.16 dB | same run |
| Attenuation from 40 to 200 MHz | at least 40 dB | 47.9 dB | same run |
| Lock time | at most 64 cycles | 55 cycles | same run |
| Output noise, 10 Hz to 20 MHz, from .noise | at most 500 uVrms | 262 uVrms | same run |
| THD at 100 mVpp and 2 MHz | at most -35 dBc | -49.6 dBc | `signoff sim signoff/krel.toml main --corner tt` |
| Alias rejection, 60 MHz against 5 MHz | at least 40 dB | 49.1 dB | same run |
| Supply power after lock | at most 2.5 mW | 0.97 mW | same run |
| Largest Gm step between codes | at most 2 % | 1.92 % | `signoff sim signoff/krel.toml ota --corner tt` |
| Common-mode loop phase margin | at least 45 deg | 74.7 deg | same run |
| Headroom at code 63 | printed | 34 mV (cascode) | same run |

The noise figure is an estimate from .noise with the code held, since ngspice has no periodic noise analysis. Rows that are not met yet, and parts that are not built yet, are listed in signoff/pending with their best figures.

## Use

KREL needs these tools on the path: `signoff` (the project's sign-off command), ngspice with Verilator support (`ngspice vlnggen`), Verilator, GNU make and Python 3 with the packages in requirements.txt. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

| Command | Does |
|---|---|
| `make sim` | builds the logic library and the generated netlist, then runs the main bench at the typical corner and prints its figures |
| `make test` | runs the Python tests, then `signoff run signoff/krel.toml` |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the pinned Python packages, builds from source, prints signoff/pending, runs `make test` and fails on SIGNOFF FAIL.

## Files

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block, and sizes.spice, which krel/synthesis.py generates |
| rtl/ | the calibration sequencer, its d_cosim wrapper and a function model of the kit's clock gate for Verilator |
| bench/ | the `ota` and `main` decks, the `calibrate` command bench and the d_cosim top |
| krel/ | ladder synthesis, measurements and the figure scripts of the benches |
| tests/ | tests of the measurements and the synthesis, their inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, review table and plots |
