# KREL datasheet

KREL is a fifth-order elliptic gm-C low-pass filter with a 20 MHz passband edge, 1 dB ripple and a calibration loop that sets the edge at power-up and on request. It is the anti-alias front end of an on-die supply-droop monitor and drives a sampling ADC at 60 MS/s. It runs from one 1.2 V supply (1.08 to 1.32 V) over 0 to 105 C on IHP SG13G2.

## Description

The filter emulates a doubly terminated pi ladder with five integrators: a finite-Q biquad at the source end (V1, I2), an infinite-Q biquad in the middle (V2, I4) and a lossy integrator at the load end (V3). Nineteen fully differential OTAs, one for each coupling, drive grounded cmim capacitors of 3 pF per side, and the transmission zeros come from currents injected at the nodes. Every OTA tail follows one 6-bit DAC, so one code tunes every Gm together.

A replica integrator of four unit OTAs on 12 pF per side integrates a divided reference for one clock period. A StrongARM comparator decides its sign, and a successive-approximation search sets the code to the highest value at which the replica is still too slow. The inner nodes carry cross-coupled cancellation cells whose 5-bit trim the logic sets from the locked code. An NMOS follower buffer drives the ADC's sampler from V3.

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

## Operation

After `rst_n` is released, the logic synchronises it in two cycles, wakes the replica and the comparator for eight cycles and then searches the six code bits from the MSB. Each bit takes six cycles.

| Cycle of a bit | Replica |
|---|---|
| 0 to 2 | trial code applied, tails settle, capacitors precharged to minus the reference |
| 3 | precharge |
| 4 | integrate the divided reference for one clock period |
| 5 | comparator strobed, decision read at the next edge |

At the last decision the logic sets the loss trim from the locked code through an eight-entry table (one entry for each eighth of the code range, no trim at code 0), so the trim adds no cycles. A final settle of three cycles precedes `locked`. Lock takes 50 cycles from the release of `rst_n`, against 64 allowed, at every corner.

While a calibration runs, the filter follows the trial code and `locked` is low. After lock the replica's tails and the comparator are switched off, the replica's capacitors wait on the references, and the logic gates its own clock through the kit's `sg13g2_lgcp_1`. The request synchroniser keeps running on the free clock.

## Start-up and request timing

- The bias block starts on its own from an all-zero state and settles within 1.2 us of a 100 ns supply ramp. Release `rst_n` at least 1.2 us after the supply reaches 1.08 V.
- A rising edge of `cal_req` after lock starts exactly one new calibration. `locked` falls at the wake and rises again 51 cycles after the edge of `cal_req` in the logic bench.
- A request during a search restarts it from the MSB. A request held high past a whole calibration starts one calibration only.
- `cal_req` held high through the release of `rst_n` is not a request. `rst_n` clears every pending request.
- The references must settle the replica's 12 pF per side within the precharge cycles, so their source impedance is at most 100 ohm per pin.

## Results

Each figure below names the run that made it and what it simulates. "Extracted" means transistors with the middle biquad extracted from its layout (C only) and every other block as a schematic with estimated wire loads. "Schematic" means transistors with estimated wire loads. "Model" means the Verilog-A model with parameters characterised on the schematic at that corner.

RESULTS_TABLE

## Plots

![Response at the locked code over the five corners](plots/response_corners.png)

![Power-up calibration at the five corners](plots/calibration_trajectory.png)

![Power-up calibration, request and tones at tt](plots/main_tt.png)

![Passband edge against code from the model](plots/model_code_sweep.png)

![THD against amplitude from the model](plots/model_thd.png)

![Middle biquad, drawn](plots/biquad_mid_layout.png)

PLOT_NOTES
