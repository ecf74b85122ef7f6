# KREL datasheet

KREL is a fifth-order elliptic gm-C low-pass filter with a 20 MHz passband edge, 1 dB ripple and a calibration loop that sets the edge at power-up and on request. It is the anti-alias front end of an on-die supply-droop monitor and drives a sampling ADC at 60 MS/s. It runs from one 1.2 V supply (1.08 to 1.32 V) over 0 to 105 C on IHP SG13G2.

## Description

The filter emulates a doubly terminated pi ladder with five integrators: a finite-Q biquad at the source end (V1, I2), an infinite-Q biquad in the middle (V2, I4) and a lossy integrator at the load end (V3). Nineteen fully differential OTAs, one for each coupling, drive grounded cmim capacitors of 3 pF per side, and the transmission zeros come from currents injected at the nodes. Every OTA tail follows one 6-bit DAC, so one code tunes every Gm together.

A replica integrator of four unit OTAs on 12 pF per side integrates a divided reference for one clock period. A StrongARM comparator decides its sign, and a successive-approximation search sets the code to the highest value at which the replica is still too slow. The inner nodes carry cross-coupled cancellation cells whose 5-bit trim the logic sets from the locked code and from a reading of the supply, which the comparator takes against two taps of a resistor divider of vdd before the search. An NMOS follower buffer drives the ADC's sampler from V3.

```
            vrefp vrefn                              clk rst_n cal_req
                 |                                        |
         +-------v--------+   +------------+   +----------v---------+
         | replica        |-->| comparator |-->| krel_cal (SAR,     |--> code[5:0], locked
         | 4 unit OTAs    |   | StrongARM  |   | trim table, gate)  |
         +-------^--------+   +------------+   +----------+---------+
                 | vtail, vcasc                           | code, trim (kit buffers)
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

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| inp, inn | in | signal, common mode 0.80 V |
| outp, outn | out | V3 through NMOS followers, common mode 0.23 to 0.39 V (0.30 V at tt), gain -1.5 to -1.7 dB, for an ADC that samples 1 pF per side at 60 MS/s |
| vcm | in | 0.80 V common-mode reference |
| vrefp, vrefn | in | 300 mV differential calibration reference about 0.80 V, source impedance at most 100 ohm per pin |
| clk | in | 25 MHz calibration clock |
| rst_n | in | asserted low; a calibration starts when it is released |
| cal_req | in | a rising edge requests a new calibration; high and low for at least two clock periods |
| code[5:0], locked | out | DAC code and its valid flag |
| out_of_range | out | high with `locked` when the search ended at code 63 still too slow or at code 0 still too fast. The replica has run out of code range, and the filter's edge can still lie inside its row. |

## Operation

After `rst_n` is released, the logic synchronises it in two cycles, wakes the replica and the comparator for eight cycles and then searches the six code bits from the MSB. Each bit takes seven cycles.

In the wake cycles the comparator reads the supply. It compares the low tap of a divider of vdd (21/30) with vcm in wake cycle 2 and the high tap (19/30) in wake cycle 4, so the logic knows whether vdd lies below 1.14 V, between 1.14 and 1.26 V or above 1.26 V. The divider is 30 rppd units of about 17 kohm in all. It draws about 70 uA while the replica is enabled and nothing after lock.

| Cycle of a bit | Replica |
|---|---|
| 0 to 2 | trial code applied, tails settle, capacitors precharged to minus the reference |
| 3 | precharge |
| 4 | integrate the divided reference for one clock period |
| 5 | inputs shorted, and outputs crossed about 2 ns later for the rest of the period, so that the OTAs' offset integrates with the opposite sign |
| 6 | comparator strobed, decision read at the next edge |

At the last decision the logic sets the loss trim from the locked code and the supply band through a table of 24 entries (one for each eighth of the code range in each of the three bands), so the trim adds no cycles. The entries come from trim sweeps over the supply, temperature, process and passive ranges (doc/crossings.md). A final settle of three cycles precedes `locked`. Lock takes 56 cycles from the release of `rst_n`, against 64 allowed. When the search ends at code 0, one more integration and chop at code 0 decides `out_of_range`, and lock takes 63 cycles.

While a calibration runs, the filter follows the trial code and `locked` is low. After lock the replica's tails and the comparator are switched off, the replica's capacitors wait on the references, and the logic gates its own clock through the kit's `sg13g2_lgcp_1`. The request synchroniser keeps running on the free clock.

## Start-up and request timing

- The bias block starts on its own from an all-zero state. At the slow corners it is still settling 1.2 us after a 100 ns ramp, which the search tolerates. Release `rst_n` at least 1.2 us after the supply reaches 1.08 V.
- A rising edge of `cal_req` after lock starts exactly one new calibration. `locked` falls at the wake and rises again 57 cycles after the edge of `cal_req` in the logic bench.
- A request during a search restarts it from the MSB. A request held high past a whole calibration starts one calibration only.
- `cal_req` held high through the release of `rst_n` is not a request. `rst_n` clears every pending request.
- The references must settle the replica's 12 pF per side within the precharge cycles, so their source impedance is at most 100 ohm per pin.
- The edge and ripple rows hold at the supply and temperature of the last lock. The code and the loss trim are set for the OTAs' Gm and loss at that moment (tt at 1.08 V locks at code 24 at 55 C and at code 27 at 105 C, doc/crossings.md), so a die that warms or moves in supply after the lock leaves its rows. Request a new calibration after either has moved.

## Results

Each figure below names the run that made it and what it simulates. "Extracted" means transistors with the middle biquad extracted from its layout (C only) and every other block as a schematic with estimated wire loads. "Schematic" means transistors with estimated wire loads. "Model" means the Verilog-A model with parameters characterised on the schematic at that corner.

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

## Plots

![Response at the locked code over the five corners](plots/response_corners.png)

![Power-up calibration at the five corners](plots/calibration_trajectory.png)

![Power-up calibration, request and tones at tt](plots/main_tt.png)

![Passband edge against code from the model](plots/model_code_sweep.png)

![THD against amplitude from the model](plots/model_thd.png)

![Middle biquad, drawn](plots/biquad_mid_layout.png)

- The response, passband detail and calibration trajectory are drawn from the `calibrate` runs of the CI run of 47403ad, with `make plots RUNS=build/signoff/krel/spec RUN="CI run of 47403ad"` on that clone. They are transistor figures with the middle biquad extracted. Each corner's edge in the legend is read 1 dB below its passband maximum.
- The request and tone record is the `main` bench at tt of the same run.
- The code sweep and THD curves come from the Verilog-A model, from `make -j4 records` on a clean clone of 0c389b1 (doc/model_records.md). They are model figures and not transistor figures.
- The drawn cell is the middle biquad's layout from `make`, drawn by KLayout.
