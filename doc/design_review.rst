==============================
thrift-rail design review table
==============================

1. Findings
===========

The plan was reviewed before design work, and a second reading of the plan and the specification
added three cases (S1 to S3). A review of the first landing added L1 to L9, each shown by a
short run of the landed testbenches, and a review of the landed brief added M1 to M11, with N1
and N4 from a review of the plan beyond it. Reports on the landed macro added P1 and P2. The
table below gives each finding with its failing case, its severity, the fix that the design
carries and the test or run that covers it. "Pending" names the part that will cover a finding
once it is built, and every such part is listed in ``signoff/pending``.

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
     - stb bench prints the amplifier's tail Vsd; pg bench prints the comparator's; the ea bench's
       row ea_headroom and the crossings sweep hold every signal-path device 50 mV over Vdsat.
   * - R2
     - ss, -40 C, 1 mA: the Miller capacitor charged by the tail current makes a 400 kHz
       loop slew for 7.4 us.
     - serious
     - Cc of 6 pF, 10 uA tail with 9 uA sinks, so the output slews at about 9 uA both ways. The
       release now waits 24 cycles for the VIN lockout (L1), and the wake-up is at most 7.8 us.
     - wake row at every corner; the wake bench prints ``slew_us``.
   * - R3
     - Enable high while VIN ramps: the wait counter starts unknown and the loop can be
       released on a dead bias.
     - serious
     - The state machine is held in reset until ``bias_ok`` and counts from it.
     - Sequencer self-check in pytest (power-up from X with enable high and low); the seq
       bench's testbench around the model (power-up from X with enable high, row seq_bench) and
       its Icarus reset test (row seq_reset); the modes bench on transistors (VIN ramps of 5, 20
       and 100 us with enable high, rows modes_peak, modes_pg_false_high and modes_recovery).
   * - R4
     - Enable low with a free-running clock: about 12 flops take 3 uA at ff_100C_1v95.
     - serious
     - Enable opens the only clock gate (sky130_fd_sc_hd__dlclkp under synthesis).
     - pd bench, with the sequencer synthesised to 49 kit cells (17 flops) on VIN and the
       cells extracted from the kit's layout: ipd row at ff_hot, where the logic takes about
       0.36 uA of the 0.40 uA, nearly all of it the clock gate's input switching.
   * - R5
     - PG rising near 1.11 V with a wide spread falls at 1.081 V, and a 100 mV/us fall during
       a 200 ns delay reaches 1.06 V with PG high.
     - serious
     - 26 divider units with the power-good tap at unit 14, 1.5 mV of hysteresis and 5.8 ns of
       falling delay at 10 mV overdrive (pgcmp bench, tt), with a 12 uA pair tail and a clamped
       first stage (P1).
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
     - 26 units of 1.15 kohm at w = 5.73 um.
     - vout_acc_mm (reg bench prints ``divider_ratio``).
   * - R10
     - About 90 runs at 3 minutes each exceed the CI time.
     - moderate
     - One CPU-minute a run at most, mismatch samples at tt only.
     - Stage times printed by ``.ci/run`` and the CI budget table, which replaced this finding's
       target with the one of M4.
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
     - Crossing of 0.5 to 0.9 MHz at 1 mA with at least 12 dB of gain margin at 2 mA on the
       extracted core. The stretch row stays unmet, 14.6 dB at ss_cold. Three further changes
       (a gate-to-VIN capacitor, a smaller Cc, a smaller Cc with a bleeder on VOUT) were run and
       not kept: none met it with 45 degrees at no load inside the 150 uA quiescent limit.
     - psrr and stb benches at every corner; listed in ``signoff/pending``; the three attempts
       are recorded in the log of design failures.
   * - S1
     - A 0 to 2 mA load step with a 10 ns edge takes VOUT below 1.08 V within about 17 ns,
       well inside the comparator's delay, and PG stays high.
     - serious
     - A droop detector in ``pgcmp``: a 0.31 pF capacitor from the power-good tap into a
       boosted common gate pulls ``pg_raw`` low about 7 ns into any fall faster than about
       0.8 V/us at VOUT. Power-good then fell 0.9 to 1.4 ns before VOUT reached 1.08 V. With the
       threshold at 1.8 V/us for L6 it fell 0.8 to 1.4 ns after, through the testbench's
       d_cosim path to the sequencer. The droop bench now runs the sequencer as the kit's cells
       on transistors, and power-good falls in time.
     - pg_false_high_step, a row of the project's own (droop bench, 10 ns edge, every
       corner).
   * - S2
     - The pm and gm rows judge schematics, and extracted parasitics can take several degrees
       off the phase margin.
     - serious
     - The amplifier, bias and Miller network are drawn by ``layout/core.py``. The configuration
       of kind analog runs stb at every corner and load and the bias start with the extracted
       cells inside the whole loop, and the models configuration simulates them as extracted too.
     - ``signoff run signoff/thrift_rail_core.toml`` (DRC, LVS, pex, pm_extracted, gm_extracted,
       pm_ring_extracted, bias_start_extracted).
   * - S3
     - ``bias_ok`` releases the state machine's reset with no synchroniser, so a release in
       the recovery window can leave no state bit set.
     - serious
     - The reset is asserted at once by enable or ``bias_ok`` low and released through two
       flops on the gated clock. ``pg_raw`` is synchronised into the debounce count too.
     - Sequencer self-check in pytest and the seq bench (row seq_bench), which counts the two
       release cycles; they are inside the wake row's figure too.
   * - L1
     - Enable high through a VIN ramp of 5 to 100 us: the loop is released at 0.9 V of VIN,
       the amplifier cannot lift the gate below about 1.45 V, and VOUT follows VIN to 1.43 V.
     - serious
     - A VIN lockout against VREF in ``pgcmp`` (``vin_ok``) holds the sequencer's state machine in
       reset below 1.513 V and releases it at 1.556 V (pgcmp bench, every corner). The amplifier
       regulates from 1.41 V at ss, -40 C. The loop is released 24 cycles after the reset lifts,
       so it never meets the rest of a 5 us VIN edge.
     - modes bench (ramps of 5, 20 and 100 us, sequencer running), rows modes_peak,
       modes_pg_false_high and modes_recovery at 0 and 1 mA, every corner; rows lockout_rise and
       lockout_fall at every corner and their 20-seed rows at ss_cold; the sequencer
       self-check's lockout scenes.
   * - L2
     - Brown-out of VIN to 1.0 V and back with enable high: the loop stays released, the gate
       rails low and VOUT rides VIN to 1.55 V on the recovery.
     - serious
     - The lockout of L1 drops loop_en, the gate clamp and VOUT pull-down act, and an ordinary
       wake follows once VIN is back.
     - modes bench, brown-outs to 1.3, 1.0 and 0.7 V with 5 us edges, rows as for L1.
   * - L3
     - VIN at 0.7 V: loop_en is low but the amplifier keeps sinking from the gate, the clamp
       cannot hold it, and VOUT stays at VIN.
     - serious
     - loop_en enters ``ea`` through its own inverter and cuts the NMOS cascodes (xmsn3 pulls vcn
       to VSS), so the output stops sinking and the clamp holds the gate at VIN.
     - modes bench prints the gate and VOUT in the 0.7 V dip (gate at or above VIN, VOUT within
       2 mV of ground at every corner).
   * - L4
     - Operating points at 0 and 2 mA: tail 9 mV over Vdsat and mirror in triode at ss, -40 C,
       sinks 15 to 19 mV at ff, 85 C, the vcp leg off by a length mismatch.
     - serious
     - Tail W/L of 40 at l = 1 um with its mirror legs, pair W/L of 7.5 at the same area, vcp leg
       matched in length, longer cascode bias diodes.
     - ea bench (replica devices read each signal-path device's Vds over Vdsat on the extracted
       cell), row ea_headroom at every corner; the crossings sweep records the table at six
       crossings.
   * - L5
     - Power-good rising point at ss, -40 C over 20 seeds: mean 94.31 %, mean + 3 sigma 95.11 %.
     - serious
     - The tap moved to 14 of 26 units. A tap centred at 92.5 % left the falling point 15 mV
       above 1.08 V, too close for the comparator on a 100 mV/us fall, so the rising point now
       reads 93.8 to 93.9 % and at most 94.3 % over 20 seeds at each corner.
     - pg bench with 20 seeds at tt, ss_cold and ff_hot (rows pg_rise_mm and pg_false_high_mm).
   * - L6
     - A 0 to 0.2 mA step in 10 ns keeps VOUT at 93.8 % but drops power-good for 1.08 us.
     - moderate
     - Droop threshold raised from 0.8 to 1.8 V/us with a 0.3 uA margin against mismatch.
       Power-good now rides 0 to 0.2 mA and 0.1 to 0.4 mA. A 0.1 to 1 mA step takes VOUT below
       90 %, so power-good must fall there, and it does before VOUT reaches 1.08 V on the 0 to
       2 mA step.
     - ride bench through d_cosim, row pg_false_low_step; droop bench with the sequencer as kit
       cells, row pg_false_high_step.
   * - L7
     - At 1 and 2 mA the step is overdamped and the ringing check compares a bound, reading 0.
     - moderate
     - An overdamped two-pole fit reads zeta at every load. Above 90 degrees, which the
       second-order relation cannot express, the loop-gain margin is held to 90 degrees.
     - pytest (overdamped steps at zeta 1.3 and 2.5, loops of 95 to 110 degrees, a ringing loop
       claimed at 110 degrees), rows pm_ring and pm_ring_extracted at every load.
   * - L8
     - A 2 mA to 0 release in 10 ns peaks VOUT at 1.41 V.
     - moderate
     - None required by a row; the figures are recorded for the datasheet.
     - edges bench, 10 ns, 1 us and 10 us edges at every corner (figures only).
   * - L9
     - The comparator bench runs on an ideal 1 uA, and the amplifier and comparator exceed their
       budgets at ff, 85 C; plain runs lacked the kit's start-up lines.
     - minor
     - The comparator bench takes its current from the bias block, loaded by the amplifier. In
       the loop the amplifier draws 29.4 uA at tt and 41.4 uA at ff, 85 C, 1.4 uA over its budget,
       because its legs follow the bias core's constant-gm current, which rises by about 40 %
       there. Trimming the cascode bias legs would redraw the amplifier's bias row and was not
       done. The comparator draws 32.3 uA at tt and 45.5 uA at ff, 85 C, over its 10 uA, because
       it carries the lockout (4.7 uA of divider and 1.5 uA), a 12 uA tail and a 6 uA second
       stage for speed (P1). The crossings sweep sets the kit's start-up lines.
     - pgcmp bench (icc_ua, with the block alone, ``make pgcmp CORNER=...``); iq row at tt; the
       crossings sweep.
   * - M1
     - tt, 1 mA, VREF at 0 V until 15 us and then ramping to 0.6 V: the lockout compares a VIN
       tap with VREF, so it reports VIN good, the loop follows 2 VREF and power-good rises with
       VOUT at 0.58 V.
     - serious
     - A reference detector in ``pgcmp`` (``ref_ok``) compares VREF with the Vgs of a diode on
       the bias current plus the offset of a pair made 4:1, and holds the state machine's reset
       like ``vin_ok``. Its threshold lies near 0.5 V with about 13 mV of hysteresis, and it falls
       within 50 ns when VREF is lost.
     - refdet bench at every corner (rows ref_rise, ref_fall, ref_delay, ref_early) and over 20
       seeds at ss_cold and ff_hot (ref_rise_mm, ref_fall_mm); vref bench at 0 and 2 mA at every
       corner (rows vref_pg_false_high, vref_peak); refdet at the six crossings of the crossings
       sweep.
   * - M2
     - Static enables, VOUT shorted through 0.1 ohm: the gate falls to 6 to 10 mV, the pass device
       draws 52.8 mA at tt and 80.3 mA at ff_hot, and VOUT peaks at 1.72 and 1.96 V on release.
     - serious
     - A current limit in ``pass``: a sense slice of 1/112 of the pass width shares its gate and
       source, its current is mirrored 24:1 against 2 uA from the comparator's bias mirror, and the
       surplus is mirrored 20 times onto the gate as a pull-up.
     - ilim bench at every corner (rows ilim_onset, ilim_short, ilim_10ohm, ilim_100ohm,
       ilim_ripple) and over 20 seeds at ss_cold (ilim_onset_mm); short bench at every corner
       (short_current, short_recovery, short_pg_lag, short_pg_false_high); planted fault
       ``ilim_sense_ratio``.
   * - M3
     - VIN stepping 1.62 to 1.98 V and back with 1 us edges: VOUT reaches 1.074 and 1.294 V at
       ss_cold, and no row bounds the VIN slew.
     - moderate
     - None in the circuit. The datasheet states the slew at which VOUT stays inside 3 %.
     - line bench at 0 and 1 mA at every corner (rows line_error and line_pg_false_high at
       10 us edges; 4 us, 1 us and 100 ns edges recorded).
   * - M4
     - The droop bench takes about 25 CPU-minutes a corner and the pg mismatch rows about 14,
       and nothing records the run times.
     - moderate
     - Long records start from the state they need, seeded rows run on the smallest circuit, the
       kit-cell sequencer is kept to one short run a corner, and ``.ci/run`` prints each stage's
       time.
     - The CI budget table, from the ``.ci/run`` log it names.
   * - M5
     - The datasheet claimed that nothing had changed since its run, and the README mixed
       figures of different runs without naming a revision.
     - moderate
     - Every figure names its revision and command; the characteristics table carries a unit in
       every cell and is written by ``doc/characteristics.py`` from the committed values of the
       named run, with a generated marker.
     - tests of ``doc/characteristics.py``; the datasheet's generated block.
   * - M6
     - The extracted ``miller`` cell tied Rz's bodies and 8.4 fF of substrate capacitance to an
       untied node.
     - minor
     - ``miller`` has a vss port, and its resistor ring is brought out on metal 1 as vss.
     - lvs of ``miller`` (three ports); the extracted netlist has no untied node.
   * - M7
     - The d_cosim bridges drove the logic's outputs at 1.8 V through brown-outs to 0.7 V.
     - moderate
     - The bridges read the logic's inputs against VIN/2 and drive its outputs at VIN.
     - modes bench at every corner, rerun with the new bridges.
   * - M8
     - A new user met 230 lines of results before the commands, no list of the tools, and a
       misleading error with an empty kit folder.
     - moderate
     - A short README with the tools, variables and two commands at the top; one-line errors for
       a missing kit, tool or variable; layout targets with prerequisites; quiet pip.
     - ``tests/test_tools.py``; a clean clone with an empty HOME in CI.
   * - M9
     - ``enable_n`` and ``run_n`` were high while enabled and running; the review table cited
       runs that were not kept; some cell comments carried history.
     - minor
     - ``enabled``, ``ready`` and ``running`` in the sequencer; the R10 and L9 entries cite only
       what exists; history moved to the log of design failures.
     - Reading.
   * - M10
     - A 0 to 5 mA step in 1 us with power-good high left it high below 90 % for 19 ns (ff_hot)
       and 31 ns (tt).
     - moderate
     - None required by a row, since the load is outside the rating. The comparator of P1 now
       keeps power-good low below 90 % there too, and the datasheet states the loads and edges
       that were run.
     - beyond bench at every corner (figures only).
   * - M11
     - A 0.1 ohm short collapses 200 pF in well under a nanosecond, faster than any comparator.
     - minor
     - The short bench's row bounds the lag: power-good low within 10 ns of VOUT crossing 90 %,
       never high below it after that.
     - short bench at every corner (rows short_pg_lag, short_pg_false_high).
   * - N1
     - VREF ramping through the detector's threshold at 0.6 V/ms, or stepping to 0.52 V: the
       untrimmed detector takes it for a good reference, and power-good stays high with VOUT
       at 80 to 90 %.
     - serious
     - None in the detector. The window of the pin against the trimmed reference closes it
       (architecture, section 16), and the datasheet states the reference's input condition.
     - vref_slow bench at 0 and 2 mA at every corner (row vref_slow_pg_false_high), a listed
       miss in ``signoff/pending``.
   * - N4
     - 240 CPU-minutes are available in 30 minutes on 8 cores and the landed run used them; the
       plan bounded no total.
     - moderate
     - A budget of 150 CPU-minutes with no run over 10, seeded rows on the smallest circuit,
       d_cosim in every row but one short kit-cell run a corner.
     - The CI budget table and the stage times of ``.ci/run``.
   * - V1
     - Review of the lockout, read after it was built: over 20 mismatch seeds its release point
       spread by 12 mV a sigma, to a mean + 3 sigma of 1.614 V at ss_cold and 1.617 V at ss,
       -40 C with low R and C, within 3 to 6 mV of the lowest VIN of 1.62 V.
     - moderate
     - Both points lowered by about 20 mV, to 1.556 V and 1.513 V. A 20-seed run of each corner
       then released at 1.575 V and held at 1.488 V at worst, 45 mV under 1.62 V and 78 mV over the
       amplifier's 1.41 V. The CI rows, 20 seeds at ss_cold on a 40 mV/us sweep, give 1.578 V and
       1.486 V.
     - rows lockout_rise_mm and lockout_fall_mm, 20 seeds at ss_cold, where the release spreads
       highest.
   * - V2
     - Same review: the lockout divider used res_high_po at w = 0.5 um, a width that the kit's
       resistor layouts do not offer.
     - minor
     - The divider is at w = 0.69 um with its lengths scaled. Rz in ``miller`` is drawn at
       w = 1 um, which the kit's DRC accepts and LVS matches, and stays so.
     - pgcmp bench (thresholds measured again); drc and lvs of ``miller``.
   * - P1
     - 0 to 2 mA in 400 ns, tt: VOUT crosses 90 % at 1.6 V/us, under the droop trip; pg_raw
       falls 30.6 ns late.
     - serious
     - Clamped, faster comparator; 1.7 pF from VOUT to tap.
     - slew bench, row pg_false_high_slew.
   * - P2
     - ff_hot, no load: 1 nF that the load adds on VOUT leaves 23 degrees of phase margin, and no
       condition bounded it.
     - moderate
     - The datasheet's operating conditions allow no added capacitance on VOUT.
     - Reading.
