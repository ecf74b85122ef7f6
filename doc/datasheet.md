# KREL datasheet

KREL is a fifth-order elliptic gm-C low-pass filter with a 20 MHz passband edge, 1 dB ripple and a calibration loop that sets the edge at power-up and on request. It runs from one 1.2 V supply (1.08 to 1.32 V) over 0 to 105 C on IHP SG13G2.

All figures here come from the schematic, with estimated wire loads and no layout. They are first-cut figures, and the rows that are not met yet are listed in signoff/pending.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| inp, inn | in | signal, common mode 0.80 V |
| outp, outn | out | filter node V3, for an ADC sampler of 1 pF per side |
| vcm | in | 0.80 V common-mode reference |
| vrefp, vrefn | in | 300 mV differential calibration reference about 0.80 V, source impedance at most 100 ohm per pin |
| ibias | in | 10 uA reference current, sunk by the DAC |
| clk | in | 25 MHz calibration clock |
| rst_n | in | asserted low; a calibration starts when it is released |
| cal_req | in | a rising edge requests a new calibration; high and low for at least two clock periods |
| code[5:0], locked | out | DAC code and its valid flag |

## Operation

After `rst_n` is released, the logic synchronises it, wakes the replica and the comparator for eight cycles and then searches the six code bits from the MSB. Each bit takes six cycles: three for the new code to settle while the replica is precharged, then one more of precharge, one of integration and one for the comparator's decision. A final settle of eight cycles precedes `locked`. Lock takes 55 cycles at every corner run so far, against the limit of 64.

While a calibration runs, the filter follows the trial code and `locked` is low. After lock the replica's tails and the comparator are switched off. A request during a search restarts the search from the MSB. A request that is held high starts exactly one calibration.

The references must settle 16 pF per side within the precharge cycles. The calibration is specified with at most 100 ohm of source impedance on `vrefp` and `vrefn`, and the benches use exactly that.

## Results over the corners

Runs: `signoff sim signoff/krel.toml calibrate --corner C`, `... main --corner C` and `... ota --corner C`, one corner each. The limits are those of the specification.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Locked code | | 30 | 53 | 19 | 63 | 7 |
| Edge after calibration (MHz) | 19.2 to 20.8 | 19.95 | 20.28 | 17.43 | 16.87 | 20.23 |
| Edge at code 32 (MHz) | printed | 20.29 | 17.44 | 19.54 | 13.86 | 26.52 |
| Ripple (dB) | at most 1.5 | 1.16 | 1.72 | 2.45 | 1.86 | 1.95 |
| Attenuation 40 to 200 MHz (dB) | at least 40 | 47.9 | 48.0 | 47.9 | 49.1 | 47.2 |
| Lock (cycles) | at most 64 | 55 | 55 | 55 | 55 | 55 |
| Noise, from .noise (uVrms) | at most 500 at tt | 262 | 229 | 273 | 300 | 263 |
| THD at 2 MHz (dBc) | at most -35 | -49.6 | -49.2 | -51.7 | -51.1 | -46.2 |
| Alias rejection (dB) | at least 40 | 49.1 | 49.2 | 48.3 | 49.7 | 48.3 |
| Code after a request | equal within 1 | 30 | 53 | 19 | 63 | 7 |
| Power after lock (mW) | at most 2.5 at tt | 0.97 | 0.97 | 1.06 | 1.15 | 0.81 |
| Largest code step (%) | at most 2 | 1.92 | 1.99 | 1.89 | 1.90 | 1.88 |
| Common-mode phase margin (deg) | at least 45 | 74.7 | 80.9 | 67.3 | 77.2 | 69.4 |
| Headroom at code 63 (mV) | printed | 34 | 32 | -137 | -9 | -20 |

Over 10 mismatch samples at tt the edge after calibration lies between 19.43 and 20.59 MHz, with lock codes from 28 to 35.

The edge misses at ss_hot because code 63 is still too slow there, and at ff_hot because the OTA's cascode leaves saturation, so the filter no longer tracks the replica. The ripple misses at every corner but tt for the same loss tracking. The design notes give the causes.

## Plots

![Response at the locked code, tt](plots/response_tt.png)

![Power-up calibration, request and tones, tt](plots/main_tt.png)

Both plots are drawn by krel/plots.py (`make plots`) from the typical-corner runs of `calibrate` and `main` on the schematic.
