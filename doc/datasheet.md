# KREL datasheet

KREL is a fifth-order elliptic gm-C low-pass filter with a 20 MHz passband edge, 1 dB ripple and a calibration loop that sets the edge at power-up and on request. It runs from one 1.2 V supply (1.08 to 1.32 V) over 0 to 105 C on IHP SG13G2.

The figures here come from transistors with estimated wire loads, with the middle biquad extracted from its layout where the table says so. Rows that are not met yet are listed in signoff/pending.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| inp, inn | in | signal, common mode 0.80 V |
| outp, outn | out | filter node V3 through NMOS followers, common mode 0.23 to 0.39 V (0.30 V at tt), gain -1.5 to -1.7 dB, for an ADC that samples 1 pF per side at 60 MS/s; about 0.67 Vpp differential at -45 dBc THD at the worst corner |
| vcm | in | 0.80 V common-mode reference |
| vrefp, vrefn | in | 300 mV differential calibration reference about 0.80 V, source impedance at most 100 ohm per pin |
| clk | in | 25 MHz calibration clock |
| rst_n | in | asserted low; a calibration starts when it is released |
| cal_req | in | a rising edge requests a new calibration; high and low for at least two clock periods |
| code[5:0], locked | out | DAC code and its valid flag |

## Operation

After `rst_n` is released, the logic synchronises it, wakes the replica and the comparator for eight cycles and then searches the six code bits from the MSB. Each bit takes six cycles: three for the new code to settle while the replica is precharged, then one more of precharge, one of integration and one for the comparator's decision. At the last decision the logic also sets the 5-bit loss trim of the cancellation cells from the locked code, through a table in rtl/krel_cal.sv, so the trim adds no cycles. A final settle of three cycles precedes `locked`. Lock takes 50 cycles at every corner, against the limit of 64.

The bias block starts on its own from the supply ramp and settles within 1.2 us of a 100 ns ramp. `rst_n` must be released at least 1.2 us after the supply reaches 1.08 V.

While a calibration runs, the filter follows the trial code and `locked` is low. After lock the replica's tails and the comparator are switched off, and the replica's capacitors wait on the references. A request during a search restarts the search from the MSB. A request that is held high starts exactly one calibration.

The references must settle the replica's 12 pF per side within the precharge cycles. The calibration is specified with at most 100 ohm of source impedance on `vrefp` and `vrefn`, and the benches use exactly that.

## Results over the corners

The results table, with the run that made each figure, is kept in the README. The figures at the crossings of the ranges are in doc/crossings.md.

## Plots

![Response at the locked code, tt](plots/response_tt.png)

![Power-up calibration, request and tones, tt](plots/main_tt.png)

Both plots were drawn by krel/plots.py (`make plots`) from the typical-corner runs of the first circuit, on the schematic. They have not been redrawn for this circuit.

![Middle biquad, drawn](plots/biquad_mid_layout.png)

The layout picture is drawn by layout/biquad_mid_plot.py (`make layout-plot`) from build/layout/biquad_mid.gds.
