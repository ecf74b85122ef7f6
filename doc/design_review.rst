KREL design review
==================

The plan was reviewed twice before and during the first circuit. Findings R1 to R6 came from the first review, S1 to S6 from a second reading of the plan and the specification. Each finding keeps its failing case, severity, fix and the test or run that covers it. Status is that of the schematic runs named in the README and in signoff/pending.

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
     - The replica is precharged to the negative reference and a single-pair StrongARM decides at zero. The replica uses the filter's unit OTA, not wider loads.
     - ``edge`` at ss_cold and ss_hot
     - comparator done, replica load bench not built
   * - R4
     - The pair's V_DS equals its V_GS, so the OTA's gain is 23 to 27 dB and the raw node loss spreads beyond what cancellation can follow.
     - high
     - NMOS cascode with a bias that follows the pair's source, cross-coupled cancellation cells biased from the same lines. DC gain is 37.6 to 39.6 dB at tt.
     - ``ripple`` at every corner, ``dc_gain_db`` and ``loss_v2`` from ``ota``
     - open at ff_hot, where the cascode leaves saturation
   * - R5
     - With the sequencer's clock gated after lock, a later request meets a synchroniser with no clock.
     - medium
     - Synchroniser and request flag on the free-running clock, the rest behind ``sg13g2_lgcp_1``.
     - ``main`` requests a second calibration after lock, logic bench and reset test
     - RTL done and run in ``main``, logic bench not built
   * - R6
     - After a code step the gate line needs 2.4 cycles to settle, not 2.
     - medium
     - Three settle cycles per bit. Lock takes 55 cycles.
     - ``lock`` at every corner, ``edge`` at ff_cold
     - met at tt
   * - S1
     - The ADC's sampler switches its 1 pF on V3 at the sampling rate, which loads V3 like 100 uS per side and spoils the termination.
     - high
     - A buffer between V3 and the pins, and a switched sampler load in ``main``. Not built yet.
     - ``main`` with a 1 pF sampler switched at the ADC's rate, once built
     - listed in signoff/pending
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
     - logic bench with a request held past a whole calibration
     - RTL fixed, logic bench not built
   * - S4
     - A 1 kohm reference leaves 8 % of the 300 mV precharge missing, and the loop accepts a low Gm.
     - medium
     - The datasheet limits the source impedance of ``vrefp`` and ``vrefn`` to 100 ohm. Precharge stays on through the three settle cycles. ``calibrate`` and ``main`` drive the references through 100 ohm.
     - ``calibrate``, ``main``
     - fixed
   * - S5
     - The planned trim of the cancellation cannot be read by a comparator that decides only the sign at zero, and would not fit in 64 cycles.
     - medium
     - The trim is not built. Its design must subtract the starting voltage before the comparator and fit within the lock budget.
     - ``ripple`` and ``lock`` at every corner with the trim searched, once built
     - listed in signoff/pending
   * - S6
     - The search ends on the highest code that is still too slow, so the error runs from zero to one step low.
     - medium
     - The divider ratio is trimmed at tt so that the edge after rounding lands at 19.95 MHz. The error from the step at each lock code is not yet budgeted per corner.
     - ``edge``, ``edge_mismatch``
     - open, listed
