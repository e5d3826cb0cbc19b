==============================
thrift-rail design review table
==============================

1. Findings
===========

The plan was reviewed before design work, and a second reading of the plan and the
specification added three cases (S1 to S3). The table below gives each finding with its
failing case, its severity, the fix that the design carries and the test or run that covers
it. "Pending" names the part that will cover a finding once it is built, and every such part
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, -40 C, VIN 1.62 V, inputs at 0.6 V: a long pfet_01v8 pair puts its common source
       above VIN in the amplifier and the comparator.
     - serious
     - pfet_01v8_lvt input pairs of 120 um^2 a device in ``ea`` and ``pgcmp``.
     - stb bench prints the amplifier's tail Vsd (156 mV at ss_cold); pg bench prints the
       comparator's. Crossings run pending.
   * - R2
     - ss, -40 C, 1 mA: the Miller capacitor charged by the tail current makes a 400 kHz
       loop slew for 7.4 us.
     - serious
     - Cc of 5 pF, 10 uA tail with 9 uA sinks, so the output slews at about 9 uA both ways.
     - wake row at every corner; the wake bench prints ``slew_us``.
   * - R3
     - Enable high while VIN ramps: the wait counter starts unknown and the loop can be
       released on a dead bias.
     - serious
     - The state machine is held in reset until ``bias_ok`` and counts from it.
     - Sequencer self-check in pytest (power-up from X with enable high and low); the
       Icarus reset test (seq_reset) and ``make modes`` are pending.
   * - R4
     - Enable low with a free-running clock: about 12 flops take 3 uA at ff_100C_1v95.
     - serious
     - Enable opens the only clock gate (sky130_fd_sc_hd__dlclkp under synthesis).
     - pd bench on transistors for the analog part; the sequencer's kit-cell netlist in the
       pd bench is pending.
   * - R5
     - PG rising near 1.11 V with a wide spread falls at 1.081 V, and a 100 mV/us fall during
       a 200 ns delay reaches 1.06 V with PG high.
     - serious
     - 28 divider units with the power-good tap at unit 15, comparator offset sigma of
       1.3 mV, 2.1 mV of hysteresis and 98 ns of delay at 10 mV overdrive (pgcmp bench, tt).
     - pg_false_high and pg_false_high_mm (falls of 10 and 100 mV/us in the pg bench).
   * - R6
     - VOUT forced through 10 ohm cannot beat the fully-on pass device, so PG never falls.
     - serious
     - VOUT is forced through 0.1 ohm, and the bench stops with an error unless VOUT falls
       below 1.06 V in every cycle.
     - pg bench at every corner, printing ``vout_min_v``.
   * - R7
     - VIN brown-out to 1.0 V with enable high: the comparator's pair and bias lose their
       current and the output floats high.
     - serious
     - Output pull-down held off by replica legs of the tail current, compared against an
       open copy of the bias core so that the threshold follows the bias current.
     - brown-out segment of the pg bench, judged by pg_false_high.
   * - R8
     - A minimum-length pass device leaks about 6 uA at ff, 85 C, 1.98 V.
     - serious
     - Pass device at L of 0.25 um, and every PMOS across VIN longer than the minimum.
     - ipd row at ff_hot (pd bench).
   * - R9
     - Divider units of w = 1.41 um give a 13 mV ratio error at VOUT.
     - moderate
     - 28 units of 1.07 kohm at w = 5.73 um.
     - vout_acc_mm (reg bench prints ``divider_ratio``).
   * - R10
     - About 90 runs at 3 minutes each exceed the CI time.
     - moderate
     - One CPU-minute a run at most, mismatch samples at tt only.
     - Run times in the signoff report and the CI log.
   * - R11
     - A well-damped loop rings below the default tolerance, and reading "no ringing" as
       zeta = 1 gives a false 10 degree difference.
     - moderate
     - Damped-sinusoid fit at reltol 1e-5, with a bound from the resolution floor where no
       ringing is resolved.
     - pytest cases at 66 and 72 degrees and an overdamped step, with noise; pm_ring row.
   * - R12
     - At a 400 kHz crossing the PSRR at 100 kHz is about 12 dB against the 25 dB stretch row.
     - moderate
     - Crossing near 0.5 MHz at 1 mA with 14.3 dB of gain margin kept at 2 mA. The stretch row
       stays unmet.
     - psrr and stb benches at every corner; listed in ``signoff/pending``.
   * - S1
     - A 0 to 2 mA load step with a 10 ns edge takes VOUT below 1.08 V within about 17 ns,
       well inside the comparator's delay, and PG stays high.
     - serious
     - A droop detector in ``pgcmp``: a 0.31 pF capacitor from the power-good tap into a
       boosted common gate pulls ``pg_raw`` low about 7 ns into any fall faster than about
       0.8 V/us at VOUT. Power-good now falls 0.9 to 1.4 ns before VOUT reaches 1.08 V.
     - pg_false_high_step, a row of the project's own (droop bench, 10 ns edge, every
       corner).
   * - S2
     - The pm and gm rows judge schematics, and extracted parasitics can take several degrees
       off the phase margin.
     - serious
     - The configuration of kind analog will run stb at every corner and load with the
       extracted amplifier, bias and Miller network.
     - Pending with the layout of the core.
   * - S3
     - ``bias_ok`` releases the state machine's reset with no synchroniser, so a release in
       the recovery window can leave no state bit set.
     - serious
     - The reset is asserted at once by enable or ``bias_ok`` low and released through two
       flops on the gated clock. ``pg_raw`` is synchronised into the debounce count too.
     - Sequencer self-check in pytest; the two release cycles are inside the wake row's
       figure.
