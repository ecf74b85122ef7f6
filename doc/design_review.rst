KREL design review
==================

The plan was reviewed twice before and during the first circuit. Findings R1 to R6 came from the first review, S1 to S6 from a second reading of the plan and the specification. The first circuit was then reviewed from its netlists and CI run (C1 to C9), and the revised plan once more (V1 to V5). L1 and L2 came with the loss trim and the extracted middle biquad, M1 and M2 with the model and the logic bench. B1 to B14 come from the review of the built specification and A1 to A5 from the review of the revised plan (Design review, "Review of the built specification" and "Review of the revised plan"). T1 came from a calibration of tt hot at the lowest supply. B6, B8, B9, B10, B13 and A1 to A3 stay open for the second range and the model's repair. Each finding keeps its failing case, severity, fix and the test or run that covers it. Status is that of the CI run named in the README and of signoff/pending, on transistors with the middle biquad extracted unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - With Ilsb/I0 = 3 % and a tuning exponent near 0.7 the first code step exceeds 2 %, while a smaller ratio cannot cover the spread.
     - high
     - Ilsb/I0 = 1/34, set from the simulated exponent. The DAC master became four tails, which also lowered the step.
     - ``ota`` rows ``code_step`` with alpha and coverage printed, ``edge`` at ss_hot and ff_cold
     - step met at five corners, range open
   * - R2
     - At 120 mV the replica's large-signal Gm was 9 to 30 % below its small-signal Gm, and the edge moved with it.
     - high
     - Four unit OTAs into 4C per side with 59.7 mV of input. The lightly degenerated pair still compresses 1.9 to 7.9 %. The divider trim at tt absorbs the typical value.
     - ``ota`` prints ``compression_pct``, ``edge`` and ``edge_mismatch``
     - open
   * - R3
     - A two-pair comparator's threshold moves with common mode, and replica loads at 0.95 V enter the knee.
     - medium
     - The replica is precharged to the negative reference and a single-pair StrongARM decides at zero. The replica's loads run at a sixth of the filter's density on a bias line of their own.
     - ``edge`` at ss_cold and ss_hot, project row ``replica_load_margin`` (bench ``replica``)
     - met, 23 mV of margin at ss_hot
   * - R4
     - The pair's V_DS equals its V_GS, so the OTA's gain is 23 to 27 dB and the raw node loss spreads beyond what cancellation can follow.
     - high
     - NMOS cascode with a bias that follows the pair's source, cross-coupled cancellation cells biased from the same lines. DC gain is 37.6 to 39.6 dB at tt.
     - ``ripple`` at every corner, ``dc_gain_db_code*`` and ``loss_v2_code*`` from ``ota``
     - met at the five corners with the loss trim (C3, S5)
   * - R5
     - With the sequencer's clock gated after lock, a later request meets a synchroniser with no clock.
     - medium
     - Synchroniser and request flag on the free-running clock, the rest behind ``sg13g2_lgcp_1``.
     - ``main`` requests a second calibration after lock. The logic bench (``logic_bench``) runs a request after lock, in mid-search, during the wake and settle cycles, held past a calibration and held through reset release, and ``rst_n`` pulsed mid-search. The reset test (``logic_reset``) starts both clock domains from unknown state.
     - met, no failures in 22 cases, no unknown output
   * - R6
     - After a code step the gate line needs 2.4 cycles to settle, not 2.
     - medium
     - Three settle cycles per bit. Lock takes 50 cycles with the final settle of 3 cycles.
     - ``lock`` at every corner, ``edge`` at ff_cold
     - met at every corner
   * - S1
     - The ADC's sampler switches its 1 pF on V3 at the sampling rate, which loads V3 like 100 uS per side and spoils the termination.
     - high
     - A buffer between V3 and the pins, and a switched sampler load in ``main`` (see C8).
     - ``main`` with a 1 pF sampler switched at the ADC's rate, bench ``buffer``
     - built
   * - S2
     - A request wakes the replica from off, and the three settle cycles do not cover its recovery.
     - high
     - Eight wake-up cycles with the replica enabled and precharging before the MSB. ``main`` requests a second calibration after the first lock and prints ``recal_code_delta``, held to at most 1 by the project row ``recalibration``.
     - ``main``, project row ``recalibration``
     - fixed, 30 and 30 at tt
   * - S3
     - A level-sensitive request held until ``locked`` restarts the search forever, and a 20 ns pulse can be missed.
     - medium
     - A request is a rising edge of the synchronised ``cal_req``, high and low for at least two clock periods.
     - ``logic`` row ``logic_bench``, cases with a request held past a whole calibration and with a request during the final settle
     - met, one calibration per request in Icarus and Verilator
   * - S4
     - A 1 kohm reference leaves 8 % of the 300 mV precharge missing, and the loop accepts a low Gm.
     - medium
     - The datasheet limits the source impedance of ``vrefp`` and ``vrefn`` to 100 ohm. Precharge stays on through the three settle cycles. ``calibrate`` and ``main`` drive the references through 100 ohm.
     - ``calibrate``, ``main``
     - fixed
   * - S5
     - The planned trim of the cancellation cannot be read by a comparator that decides only the sign at zero, and would not fit in 64 cycles.
     - medium
     - A 5-bit trim of every cancellation cell's tail, set by the logic from the locked code through a table, so it takes no lock cycles and needs no second reading of the comparator. A droop search was simulated and not built, since its null sits 0.012 to 0.041 above the ripple's optimum, depending on the corner (design notes).
     - ``ripple``, ``edge`` and ``lock`` at every corner, ``locked_trim`` of ``calibrate``, tests/test_trim_table.py (the benches' trims against the logic's table)
     - met at the five corners, the supply is not seen (L1)
   * - S6
     - The search ends on the highest code that is still too slow, so the error runs from zero to one step low.
     - medium
     - The divider ratio is trimmed at tt so that the edge after rounding lands at 19.95 MHz. The error from the step at each lock code is not yet budgeted per corner.
     - ``edge``, ``edge_mismatch``
     - open, listed
   * - C1
     - The DAC's range (Gm(63)/Gm(0) of 1.81 to 1.89) is shorter than the Gm/C spread at a fixed code (1.91), and ss_hot locks at code 63 with the edge at 16.87 MHz.
     - high
     - A constant-gm reference on rppd (circuit/bias.spice) feeds the DAC. The DAC's own ratio errors (unit drain voltage, PMOS mirror at the supply) were first larger than the bias block's gain and are now cascoded away to about 3 percent, most of it between the master diode and the tails. The spread at code 32 fell from 1.91 to 1.72 against an R times C spread of 1.51. Ilsb/I0 is 1/28 and the mirror ratio places ss_hot at code 55 and ff_cold at code 0.
     - ``edge`` with ``locked_code`` at every corner, ``bias_startup``, ``coverage_top`` and ``coverage_bottom`` of ``ota``
     - edge met at the five corners (19.4 to 20.0 MHz), ff_cold at code 0 with no margin left
   * - C2
     - The cascode bias did not split the pair's V_GS, so the cascode sat 137 mV below saturation at ff_hot.
     - high
     - The pair moved to moderate inversion (8 um / 1 um), so its V_GS holds the stack at ff_hot. The cascode gate comes from a pair copy at the side current and a shift diode. A divider that split V_GS in half tracked better but left vcasc with a 240 ns time constant, and was dropped.
     - ``margin_pair_code*``, ``margin_cascode_code*`` and ``dc_gain_db_code*`` of ``ota`` at every corner
     - both within about 20 mV of saturation at ff_hot at the lock codes, 32 to 42 dB of gain
   * - C3
     - The residual loss at V2 follows neither corner nor code, and ripple is 1.72 to 2.45 dB at four corners.
     - high
     - Split loads (128 um / 4 um on a fixed bias, 16 um / 1 um trim on the CMFB) and the stack bias raised the gain at tt and the cold corners, but the raw loss still spreads three to four times over the corners (the PMOS loads near saturation at 1.08 V and 105 C). After three attempts with one cancellation gain, the loss trim of S5 sets the gain per lock code.
     - ``ripple`` at every corner, ``loss_v2_code*``, ``loss_x4_code*`` and ``dc_gain_db_code*`` of ``ota`` with the table's trim
     - met at the five corners
   * - C4
     - With the couplings under 0.01 dropped, the zeros leave the j axis and the stopband falls to 47.9 dB.
     - medium
     - Every coupling of the table is built (19 OTAs). The notch depths are printed beside the stopband.
     - ``stopband``, ``stopband_stretch``, ``notch1_db`` and ``notch2_db`` of ``calibrate``, the synthesis tests
     - notches 51 to 64 dB deep, stopband 48.2 to 51.0 dB, stretch met at ss_cold
   * - C5
     - Replica compression at 59.7 mV spreads 1.9 to 7.9 percent over corners and codes.
     - medium
     - Degeneration raised to g_m R/2 near 0.14. Compression is now 0.24 to 2.57 percent, 0.37 to 1.23 percent at code 32.
     - ``compression_pct_code0``, ``_code32`` and ``_code63`` of ``ota`` at every corner
     - spread at code 32 within 1 percent, at code 0 1.8 percent, pending
   * - C6
     - The comparator's offset sigma is 4.1 mV against 1.5 mV.
     - medium
     - A 48 um / 1.2 um pair over a weak 1 um tail, with 8 um / 1 um latch devices. Sigma 0.97 mV over 30 samples at tt.
     - project rows ``comparator_offset``, ``comparator_delay``, ``comparator_decisions``, ``comparator_idle_current``, and ``edge_mismatch``
     - met
   * - C7
     - ``headroom_mv`` printed the smallest device margin, not the specification's window.
     - medium
     - The ``ota`` bench prints the window from load saturation to the pair's need at code 63, less 35 mV of node swing on each side, with every stack device's margin beside it.
     - ``headroom`` at every corner
     - printed, negative at ss_hot (stack overfull at the top code)
   * - C8
     - The ADC's sampler on V3 acts like 60 uS per side.
     - high
     - Output buffer of NMOS followers (circuit/buffer.spice, 0.29 mW at tt). ``main`` loads the pins with bench/adc_sampler.spice at 60 MS/s, ``calibrate`` reads at the pins with 1 pF per side.
     - project row ``buffer_thd`` (bench ``buffer``) at every corner, ``main`` and ``calibrate``
     - met, buffer THD -91 dBc or better at every corner
   * - C9
     - The divider was trimmed so that tt's rounded-down edge lands at 19.95 MHz.
     - medium
     - ``calibrate`` prints each corner's step at the locked code (``lock_step_pct``) and its edge error. The divider ratio (0.1845) now centres the replica's systematic lead over the five corners together with the rounding.
     - ``edge`` with ``lock_step_pct`` at every corner
     - half-step placement not separated from the centring, pending
   * - V1
     - 45 dB of OTA gain is out of reach at ff_hot and at the ss_hot top code.
     - high
     - Accepted. The gain is 36 to 42 dB at the lock codes of tt, the cold corners and ff_hot, and 30 to 33 dB at ss_hot's lock code. The loss trim cancels the rest (C3, S5).
     - ``dc_gain_db_code*`` of ``ota``, ``ripple``
     - met with the trim
   * - V2
     - Longer loads would cost the common-mode loop its margin.
     - high
     - Split loads. The CMFB loop was also remeasured with its drive and load sweeps in separate runs (see the design notes), and keeps 78 to 85 degrees.
     - ``cmfb_stability`` at codes 0 and 63 at every corner, a common-mode step on node V1 at tt and ff_cold
     - met
   * - V3
     - A loss trim does not fit in 64 cycles, and the final settle of 8 cycles wastes 5.
     - medium
     - The final settle is 3 cycles. The trim is read from a table at the last decision, so lock stays at 50 cycles.
     - ``lock``, ``recalibration``, the logic bench's lock count in every case
     - met
   * - V4
     - Small couplings put unsubtracted capacitance on their output nodes.
     - medium
     - Synthesis measures every node's capacitance at its operating point (krel/synthesis.py) and subtracts it from the cmim. Sense devices keep 0.5 um of length. The bench ``nodes`` prints each node against the replica's unit capacitance at every corner.
     - project row ``node_capacitance``, ``biquad_resonance``
     - within 0.14 percent at tt, 1.48 at ff_hot and 1.78 at ss_hot, pending
   * - V5
     - Power was budgeted from a bias density that is not built.
     - medium
     - The pair's density rose for C2, so the tails carry about 50 uA per unit at tt. Power is printed per branch in ``main``.
     - ``power`` at tt
     - see README
   * - L1
     - The loss trim follows the locked code, and the code does not move with the supply while the raw loss does. At ss, 105 C and 1.32 V the table's trim cancels too much.
     - high
     - The table gained a supply axis read in the wake cycles (B1).
     - ``calibrate`` at the crossings (doc/crossings.md), the crossing rows of B1
     - fixed at slow_hot_high (1.25 dB), see B1
   * - L2
     - V3 crosses the drawn middle biquad with about 150 fF of wiring per side that synthesis did not subtract, so the extracted filter rippled 0.2 to 0.3 dB more than its schematic.
     - medium
     - The middle biquad's schematic carries V3's extracted wiring as a wire load, and synthesis takes it off V3's cmim.
     - ``ripple`` at every corner with the cell extracted
     - fixed
   * - M1
     - The model locks through its own replica relation, one code away from the transistor loop at tt (19 against 18) and at ss_hot (54 against 55). At ss_hot the model's edge at its code is 19.17 MHz, below the edge band.
     - low
     - None. The model bench compares both filters at the model's code, where they agree within 0.77 percent. The step of one code lies within the loop's rounding, and the transistor filter meets its edge row at its own code.
     - ``model`` row ``model_edge`` at every corner, ``model_code`` printed
     - met, difference recorded
   * - M2
     - The first logic bench checked the code, the trim, the count of calibrations and searches, and lock within 64 cycles. A wake of 21 cycles, a longer final settle, a synchroniser of one stage and a request in a search that wakes the replica again instead of restarting the search all passed it.
     - low
     - The bench now checks each lock against its designed time, 50 cycles from the release of ``rst_n``, 51 from a request and 43 from a request in a search (56, 57 and 49 since the replica's chop cycle). Of eight trial mutations of krel_cal run in Icarus, it catches six. The two it passes, a request synchroniser reset to zero and one with no reset, pass on an edge that arrives while the logic is held in reset or during the wake, where a request is absorbed by design, so their outputs do not differ.
     - ``logic`` row ``logic_bench``, the planted fault restart_keeps_code
     - fixed
   * - B1
     - The loss trim keyed to the code misses the ripple at nominal supply. At ss and 105 C the table gave 26 at 1.08, 1.20 and 1.32 V, so the ripple was 2.48 dB at 1.20 V and 2.69 dB at 1.32 V, and at ff, 1.08 V, 105 C the trim of 1 left 1.56 dB and an edge of 18.83 MHz.
     - high
     - The comparator reads two taps of a resistor divider of vdd in the wake cycles, and the table has one entry per eighth of the code range in each of three supply bands, set from trim sweeps over the ranges (doc/crossings.md). It costs no search cycles.
     - project rows ``edge_slow_hot_supply`` and ``ripple_slow_hot_supply`` (ss_hot at 1.20 and 1.32 V), ``edge_fast_hot_low`` and ``ripple_fast_hot_low`` (ff_hot at 1.08 V), ``calibrate`` at the crossings
     - ripple met at the five crossings and at ss_hot at 1.20 and 1.32 V; edge at ff_hot and 1.08 V 18.94 MHz in the CI run of 47403ad, listed in signoff/pending
   * - B2
     - The edge spread 2.33 % (sigma over mean) over the 10 mismatch samples at tt, against a budget of 1.5 %. At the replica's 59.7 mV input, 1 mV of its OTAs' offset moves the edge 1.7 %.
     - high
     - The replica integrates once with each sign: a chop cycle after each integration shorts its inputs and crosses its outputs, so its OTAs' offset cancels. The shares run then showed the replica's input divider dominant (1.11 %), and the divider became 3 um wide rhigh, whose ratio matches three times better.
     - project row ``edge_spread`` (sigma/mean over the 10 samples of ``edge_mismatch``), ``make mismatch`` over 30 samples outside CI
     - met, 0.93 % over the 10 samples; shares in doc/mismatch_record.md
   * - B3
     - ff_cold locked at code 0 with no flag, and ss_hot at 55. The bias block's unit ran at 0.83 uA per square against the pair's 5.4 to 7, so gm R spread 1.14 over the corners.
     - medium
     - The bias unit at the pair's length and near its density, the DAC's copy at 7/8 of the unit, and an ``out_of_range`` output decided by one more integration at code 0. ff_cold still locks 3 codes from the end after three attempts.
     - project row ``code_margin`` at every corner and the crossing rows, logic bench cases at each end
     - open, ss_hot and ff_cold 2 codes from the ends in the CI run of 47403ad, listed in signoff/pending
   * - B4
     - At ff_hot the cascode sat 17 to 84 mV below saturation while ``headroom_mv`` printed +222 mV.
     - medium
     - ``ota`` prints the least V_DS less V_DS,sat of the five stack devices at the code where Gm/C meets its target, at the common-mode loop's level with the swing of ``main``. The cascode's shift became 0.45 um by 0.25 um, which splits ff_hot's stack evenly between pair and cascode. No shift reaches 0 mV at ff_hot (three attempts).
     - project row ``stack_margin`` at every corner
     - open, -13.8 mV at ff_hot, listed in signoff/pending
   * - B5
     - ff_hot and ss_hot locked at -2.0 and -3.0 %, with the nodes 1.48 and 1.78 % above the replica's unit.
     - medium
     - Synthesis subtracts each node's capacitance centred over the five corners instead of at tt.
     - ``node_capacitance`` at every corner, the stretch row on the edge
     - node capacitance 1.012 % at ss_hot against 1 %, listed in signoff/pending; ss_hot locks at -2.1 %
   * - B6
     - The transmission zeros move and the stopband is 48.2 to 51.0 dB against 55 for the prototype.
     - medium
     - Open for the second range's work.
     - the stretch row on the stopband
     - open
   * - B7
     - The drawn cell's wiring resistance moved the edge -3.1 % at tt and -5.8 % at ss_hot, and the ripple at tt to 1.64 dB.
     - high
     - Rails and spines sized for each strip's current with via arrays, each lead resistor at its array's bus. Lead wiring 2.8 to 3.1 ohm extracted. The resistance-extracted record moves the edge -0.62 % at tt and -0.79 % at ss_hot (doc/wiring_record.md).
     - ``make wiring-record`` outside CI, the rows at every corner with the repaired cell
     - fixed; the extraction uses typical wire resistance at ss_hot too (signoff/pending)
   * - B8
     - The drawn cell's pairs and routes are not matched.
     - medium
     - Open for a later layout.
     - none yet
     - open
   * - B9
     - The model's row sees only its node capacitance.
     - high
     - Open for the model's repair.
     - none yet
     - open
   * - B10
     - The model-moving fault moves no figure of the model.
     - medium
     - Open for the model's repair.
     - none yet
     - open
   * - B11
     - ``main`` read THD from 30 samples of one period 0.3 us after the tone starts, harmonics 2 to 5.
     - medium
     - THD from four whole periods after 1 us of settling, harmonics 2 to 9, in ``main`` and ``buffer``.
     - ``thd`` at every corner, ``buffer_thd``, tests of the THD reader
     - fixed
   * - B12
     - The buffer and biquad benches fed an ideal 10 uA, the buffer bench modelled V3 as 4.3 kohm and 4 pF, and ota.sp assumed a 35 mV swing.
     - medium
     - Both benches take their bias from the bias block, the buffer bench takes V3's termination and capacitance from synthesis, and ``ota`` takes the swing and node values from circuit/sizes.spice.
     - ``buffer_thd``, ``biquad_resonance``, ``ota``
     - fixed
   * - B13
     - Smaller points: the reset case with ``cal_req`` held, a stale latch size in the notes, a duplicate test.
     - low
     - Open for a later review pass.
     - none yet
     - open
   * - B14
     - CI ran 33 min 45 s, with ``main`` at 20 minutes per corner.
     - medium
     - ``main`` keeps trtol at 7 against d_cosim's default of 1 and caps the step at 2 ns. Its CPU time at tt fell from 977 s to 646 s. The sampler's edges still take 64 % of its steps.
     - CI's wall time on a clean clone
     - open, CI ran 46 minutes on a clean clone of 47403ad and ``main`` 15 to 16.5 minutes per corner under its load (signoff/pending, ``ci_time``)
   * - A1
     - Switching the replica's capacitors keeps the edge at 20 MHz.
     - high
     - Open for the second range.
     - none yet
     - open
   * - A2
     - The lead's phase does not double in the 40 MHz range.
     - high
     - Open for the second range.
     - none yet
     - open
   * - A3
     - The edge budget does not close at 40 MHz.
     - high
     - Open for the second range.
     - none yet
     - open
   * - A4
     - A measured loss does not fit in 64 cycles.
     - medium
     - The loss table gained a supply axis read in the two wake cycles, at no search cycles. The chop of B2 adds one cycle a bit, so lock takes 56 cycles, and 63 when the search ends at code 0.
     - ``lock`` at every corner, the logic bench's designed times, the crossing rows
     - met, lock 56 cycles at every corner
   * - A5
     - CI stays near 34 minutes with ``main`` at 8 minutes.
     - medium
     - As B14. The time per bench is in the README.
     - CI's wall time on a clean clone
     - open, CI ran 46 minutes on a clean clone of 47403ad and ``main`` 15 to 16.5 minutes per corner under its load (signoff/pending, ``ci_time``)
   * - T1
     - tt at 1.08 V and 105 C drooped 1 dB by 18.76 MHz with the interpolated trim of 7.
     - low
     - Edge read 1 dB below the peak. Entry set to 11 by trim sweeps.
     - ``edge_typical_hot_low``, ``ripple_typical_hot_low``
     - met, 1.13 V and 75 C pending
