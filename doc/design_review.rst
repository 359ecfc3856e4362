Design review
=============

The channel plan was reviewed before any circuit was drawn, by reviewers who
worked concrete cases through it by hand. A second review of the plan added
two cases (R1 and R2), and a review of the first cut on transistors, run with
decks and corners that its own benches did not use, added five more (R3 to
R7). This table keeps each failing case, its severity, the fix and the run
that covers it. A run named here is a bench of
``signoff/pukari.toml``, run by ``signoff run`` at the corners that its rows
name. Figures are those of the run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A search that keeps a bit when the votes show a sign change walks a
       +20 mV offset to code 0 and a -20 mV offset to code 63.
     - A bit is kept when five or more of its eight votes still show the
       comparator on its code-zero side (stop low), so a trial that did not
       overshoot stays.
     - ``trim`` (residual_offset, 21 nA input, transistors with the logic in
       d_cosim), ``trim_search`` (residual_offset_mismatch, 40 samples at
       ss_cold and ss_hot) and ``logic`` (logic_bench, offsets of +45 and
       -90 mV and a +25 nA input current around the model).
   * - 2
     - serious
     - A half-LSB unit that is on during the search and off after leaves up
       to 1.5 LSB when its sign is wrong.
     - The half unit is tried as a seventh trial after b0, with the same
       settle, vote and keep rule, and stays as decided.
     - ``trim``, ``trim_search`` and ``logic`` (logic_bench, an offset halfway
       between codes 77 and 78 of the seven-bit search).
   * - 3
     - serious
     - Eight votes in the full channel noise (about 6 mV rms at the
       comparator) cannot resolve half an LSB.
     - cal switches Ccal in ahead of post-amplifier stage 1, which narrows the
       path to about 1 MHz while the trim DAC, injected after it, settles at
       full speed. cal also switches capacitors onto stage 1's loads and
       stage 2's outputs, which narrow the post-amplifier's own noise to
       about 15 MHz and keep each pole of the trim path under 15 ns.
     - ``noise`` prints cal_noise_mv, judged by the project's row
       vote_noise (see R2). ``make record`` calibrates 200
       model samples at each slow corner with that noise.
   * - 4
     - serious
     - With no input common-mode loop, a 20 uA echo leaves the inputs to
       recover through Rf times C_T, and the dummy's cap mismatch leaks
       4.6 to 5.5 mV into the comparator input 1 us later.
     - The TIA core senses its input common mode with a device that shares
       the input pair's source, against a replica reference, and drives the
       output common mode. One microsecond after the echo the input common
       mode is within 0.003 mV of its rest value at every corner.
     - ``overload`` (overload_recovery at every corner, and in_cm_mv,
       in_cm_shift_mv printed) and ``stability`` (cmfb_phase_margin).
   * - 5
     - serious
     - With the search starting 0.3 us after reset release, the MSB votes
       at ss_cold see tens of mV of settling drift.
     - Eight start-wait cycles after the reset synchroniser, with cal high.
       Every whole-channel bench ramps the supply over 1 us and releases
       reset at the end of the ramp.
     - ``trim`` (calibration_time). The fix was incomplete: see R3, which
       lengthened the start wait to 16 cycles and mended the TIA core's
       start-up, and L4, which cut it to 9 cycles behind an Rs bypass.
       ``trim_mismatch`` and ``startup`` now cover it.
   * - 6
     - serious
     - Post-amplifier gain from gm times a load falls to 0.60 to 0.66 MOhm of
       transimpedance where slow transistors meet low resistors.
     - Both post-amplifier stages take their gain from res_high_po ratios
       (source degeneration against the loads).
     - ``ac`` (transimpedance at every corner) and ``make crossings``.
   * - 7
     - serious
     - Poles that all move with R times C spread the bandwidth from 11.3 to
       23.6 MHz.
     - Rf = 100 kOhm with the TIA loop near 34 MHz and Q near 0.7, and the
       post-amplifier poles from res_high_po against nfet gate capacitance.
     - ``ac`` (bandwidth at every corner) and ``make crossings``.
   * - 8
     - minor
     - A 20 ns trim settling rule leaves 0.22 LSB after an MSB step.
     - The trim DAC injects at stage 1's loads, after Ccal. With cal low its
       MSB step settles to 0.5 mV within 52 ns at tt. The search runs with cal
       high, however, and there the ``idac6_step`` block bench shows a slower
       tail, present before the vote filters too. With the post-amplifier as
       re-centred for its drawing (no Cmid, a shorter Cout), 100 ns after a
       step from code 32 to 0 the comparator input is within 0.68 to 0.86 mV
       of its final value over the corners (about 0.15 LSB, against the
       0.1 LSB aimed at), and within 0.5 mV after 115 to 154 ns; before, it
       was 0.84 to 1.30 mV. Only the first votes of the MSB trial see it.
     - ``trim`` (residual_offset) and ``trim_mismatch``
       (residual_offset_samples, whose transient trials include the tail).
   * - 9
     - minor
     - A 45 degree TIA phase margin rings after saturation enough to fire a
       second stop pulse.
     - The TIA loop is designed for 60 degrees or more at ff_cold. The row
       stays at 45 degrees.
     - ``stability`` (tia_phase_margin, overshoot_pct printed) and
       ``overload`` (overload_pulses).
   * - 10
     - minor
     - Noise taken at code zero reads low, so the threshold lands near
       3.6 sigma.
     - The detect benches take the noise at mid-scale trim and round the
       threshold code up.
     - ``detect`` and ``detect_weak`` (see R1).
   * - 11
     - minor
     - With nominal devices the transient trim has almost no offset to
       cancel.
     - The trim bench adds 21 nA of DC input current, about 30 mV at the
       comparator input. That tries one sign of offset only, and on nominal
       devices, so it hid R3 (see R4).
     - ``trim`` (residual_offset) and ``trim_mismatch``
       (residual_offset_samples, both signs over 40 samples).
   * - R1
     - serious
     - No run measures the threshold, so detect passes with a threshold far
       below five times the noise (ngspice transients are noiseless).
     - Each detect and overload run measures the comparator-input shift of
       the threshold DAC in DC at its own corner, takes the smallest code
       whose shift is at least five times the output rms noise, and stops
       with no figure when no code reaches it.
     - Project rows detect_threshold and overload_threshold (thr_sigmas at
       least 5, at every corner).
   * - R2
     - serious
     - With vote noise near 1.5 mV a trial 1.4 mV short of balance is dropped
       in 3.6 % of resets and leaves 4 mV or more. The first cut measured
       1.9 to 2.8 mV with cal high, so the case held.
     - Five attempts are recorded under Vote noise in the design failures:
       the calibration band narrowed from 2 MHz to 1 MHz, the TIA core's
       bias and reference made quiet, Ccal doubled (given up, because the
       comparator input then settled too late after the supply ramp), and
       last the post-amplifier after Ccal narrowed to about 15 MHz while cal
       is high.
       The quarter-LSB centring step is built: the trim DAC has a quarter
       unit that the logic raises when the last trial ends, so the residual
       is centred on zero instead of lying between minus half an LSB and
       zero.
     - Project row vote_noise (at most 1.5 mV at every corner). ``make
       record``: with the centring step no model sample of 200 ends beyond
       4 mV at ss_cold or ss_hot, against 3 and 2 from the search alone. ``logic`` checks that the quarter unit rises one cycle before
       done.
   * - R3
     - serious
     - At ss_cold and ss_hot the TIA's common-mode reference vref came up
       about 1 us after the supply ramp. The common-mode loop pulled the TIA
       outputs to ground meanwhile, the inputs followed through Rf, and the
       dummy's capacitance mismatch turned their recovery into a differential
       transient that Ccal held through the b5 trial. With no input current,
       5 of 12 mismatch samples at each slow corner ended above 4 mV.
     - Half of the replica current was taken from the unfiltered pfet gate
       line (all of it since finding L4) and vref has one 1.8 pF MIM unit,
       so vref leads the loop. The
       start wait grew from 8 to 16 cycles, so the first vote samples the
       comparator 2.0 us after reset release and calibration ends at
       9.63 us. Finding L4 later cut the wait to 9 cycles.
     - ``trim_mismatch`` (residual_offset_samples and
       calibration_time_samples, 40 samples at ss_cold and ss_hot),
       ``detect`` over the same samples (detect_samples) and ``startup``
       (startup_tia_cm and startup_comparator at every corner)
   * - R4
     - serious
     - The trim bench's 21 nA input puts about +30 mV on every die, so a
       transient trims one sign of offset only, and the DC search has no
       dynamics. Neither can show R3.
     - A second transient trim runs with no input current over the 40
       mismatch samples, with a ramp that moves the comparator input more
       than 60 mV each way and gives no figure when stop never flips.
     - ``trim_mismatch``
   * - R5
     - minor
     - The threshold step took one code estimated from the 32-code step and
       stopped when that code fell short of five sigma, although it claimed
       the smallest code that holds.
     - The search steps the code one at a time from the estimate, down while
       the code below still holds and up until one holds, and stops with no
       figure only when code 63 falls short.
     - detect_threshold, overload_threshold
   * - R6
     - minor
     - Ccal's bottom plates, 108 by 108 um of metal 3 that float while cal is
       low, had no parasitic to substrate in the schematic.
     - 162 fF on each plate, from the kit's extraction rules for metal 3 over
       field. It lowered the channel bandwidth at ss_hot from 13.3 to
       12.6 MHz, and stage 1's load capacitors were cut from 0.23 pF to
       85 fF to recentre it.
     - ``ac`` (bandwidth), ``noise`` and the trim rows
   * - R7
     - minor
     - The logic's cycle counter was 4 bits wide whatever its parameters
       said, so a start wait of 18 cycles compared against 4'(17) = 1 and
       waited 2 cycles.
     - The counters are sized from the parameters ($clog2 of the longest
       count), and parameters that the counters or the vote cannot hold stop
       the elaboration. The start wait was then 16 cycles and is now 9.
     - Verilator and Icarus both stopped at elaboration when given
       MAJORITY = 12 with eight votes. ``logic`` (logic_bench) times the
       first trial and done to their clock edges with the design's start
       wait and with a variant built for 40.

Review of the drawn blocks
--------------------------

The post-amplifier, both DACs, the comparator and the bias tree were drawn
after the TIA core, each by its own Magic script from the kit's generators,
and every channel row now simulates all five blocks extracted (capacitance
only). The review of the drawings and of the model, logic and datasheet
added these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - With the blocks drawn, the channel bandwidth fell to 10.4 MHz at
       ss_hot. The Ccal bottom plates load the Rs pole with 206 fF a side
       to substrate and more between the array's p and n columns, and
       channel tracks 0.6 um apart coupled mid_n to outp, a Miller
       capacitance across stage 2.
     - Tracks 1 um apart, each stage's outputs away from its own gate
       track, stage 2's resistors over stage 2; Cmid removed and Cout cut to
       a 1 um gate; Ccal 20 units a side with Rs at 5.0 kOhm, the same cal
       band (design failures, Bandwidth after drawing).
     - ``ac`` (bandwidth at every corner, all blocks extracted) and
       ``noise`` (vote_noise).
   * - L2
     - minor
     - The generators draw res_high_po only at the kit's widths and a MIM
       of at most 30 um a side, so the 2 um and 1 um resistors and the
       108 um Ccal plates of the schematics could not be drawn.
     - Resistors moved to 1.41 um (0.69 um for RLhigh) with lengths that
       keep their values by the kit's model; Ccal is 27 um MIM units; the
       DAC's half and quarter units are two and four units in series.
     - LVS of each block; postamp_gain, idac6_dnl and comparator_delay on
       the extracted blocks.
   * - L3
     - minor
     - A cell edit renumbers the devices after it, so each of the 40
       fixed-seed mismatch samples draws new values for most devices. A
       sample before and after a netlist change is not the same die, and a
       sample that moves can pass unseen.
     - ``make dies`` records the residual of each die at ss_cold and ss_hot
       with a label, and compares two labels die by die.
     - ``results/die_residuals.txt`` (before and after drawing).
   * - L4
     - minor
     - startup_comparator reads 1.97 us against 2.0 us at ss_cold with the
       blocks drawn, and calibration 9.63 us against 10 us, leaving under
       10 % of either limit.
     - The TIA core's replica current now comes wholly from the unfiltered
       pbias line, so vref rises with the bias instead of 300 ns after it.
       The rest of the settling was Ccal holding the TIA's power-up
       transient through Rs Ccal (150 to 190 ns): a new logic output,
       bypass, is high through the start wait and shorts each Rs with a
       native nfet of about 1.2 kOhm, so that Ccal follows the TIA within
       about 40 ns; that resistance also keeps the TIA damped with Ccal as
       its load, where 0.25 kOhm let it ring. The start wait is cut from 16
       to 9 cycles. The bypass opens two cycles before the first
       vote. Calibration ends at 8.93 us and the comparator input settles
       within 1.50 us (ss_hot); on the 40 dies at each slow corner the
       comparator input moves by at most 0.08 mV from the fifth MSB vote to
       the last (msb_drift_mv in the die record; design failures, Start-up
       margin).
     - startup_comparator with the goal startup_comparator_margin_pct,
       calibration_time_samples with the goal calibration_time_margin_pct,
       residual_offset_samples, msb_drift_samples (at most 0.25 mV on the
       40 dies at each slow corner; 0.94 mV without the bypass, and 0.77 mV
       on a copy with the bypass pin on vss, run once outside CI); ``logic``
       (bypass_window in every case); ``make dies`` (msb_drift_mv of each
       die).
   * - M3
     - serious
     - After done, thr follows thr_set at every clock edge, which the
       datasheet did not say and no case tested.
     - It is meant: the threshold can be changed while the channel runs.
       thr_set is sampled at each rising clock edge and reaches thr one
       cycle later, so it must come from the clk domain. The datasheet says
       so.
     - ``logic`` (logic_bench, case threshold_live: thr_set steps after
       done and thr must follow at the next edge).

Review of the drawn blocks for silicon
--------------------------------------

A later review read every schematic beside its layout and ran the channel
with decks that its benches did not use. These are the cases that the
circuit and the drawings had to mend. D3, D4 and D7 (rings tied only through
the substrate, pins inside their blocks, and Ccal's edge columns), the drawn
feedback network, the datasheet's items for an integrator (M4, M5) and P1's
leakage are not yet covered and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The TIA core's 1.6 mA tail left through its ring's top bar, 0.23 um of
       metal 1, one via1 and one via2 cut, and each load landed on one via1
       cut: with wire resistance extracted the core drew 1.86 against 2.45 mA
       at tt and its bandwidth fell from 34.7 to 26.6 MHz.
     - The tail's sources on a metal 2 strap with four metal 3 drops on via2
       arrays to a rail with metal 3 over it; Mtail2 on its own strap into a
       1.5 um metal 3 spine; via1 rows and paired via2 cuts on the loads;
       Mtref's source taken from the middle of the tail's strap on metal 4
       (design failures, Drawn rails that starved the TIA's tail). Each
       strap's current and cuts are written beside it in the layout script,
       counted against the technology LEF's limits at 90 C; the core's
       signal wiring between its rows was not counted cut by cut.
     - ``signoff/tia_core_rails.toml`` with resistance extracted:
       tia_core_rail_supply (2 %) and tia_core_rail_bandwidth (3 %) at every
       corner, 1.55 % and 1.18 % at worst in the run of 2026-12-23. The
       locked phase-margin row stays on capacitance (pending: on the
       resistance extraction its operating point at ff_cold did not converge
       in 14 minutes; 65.2 to 66.1 degrees at the other corners).
   * - D2
     - serious
     - The post-amplifier's tails hung on one 0.23 um metal 1 line fed from
       one end, its ground ran through a 0.3 by 165 um strip and vdd reached
       the pfet row through one via1: +29.3 mV of output offset with nominal
       devices at tt, with wire resistance extracted.
     - A 12 um metal 3 vss trunk beside the Ccal array, via rows from the
       tail row's vss line into a metal 3 strap, metal 3 over the top vss
       rail, five metal 3 vdd feeds into the pfet row, a second source tap
       for each side of stage 1 and a metal 4 line for Rt1b's current (design
       failures, An offset from the post-amplifier's rails).
     - ``signoff/postamp.toml`` with resistance extracted: rails
       (postamp_rail_offset, 2 mV; postamp_rail_common_mode, 1.0 to
       1.35 V) and the locked gain row, at every corner. In the make signoff
       run of 2026-12-23 the offset was 0.63 to 2.12 mV, missed at ss_cold
       and pending; the common mode 1.08 to 1.17 V and the gain 13.03 to
       14.40 V/V were met.
   * - P5
     - serious
     - The layout rules left li1, licon and mcon unbounded and checked rails
       block by block with ideal supplies, while the channel's bandwidth at
       ss_hot had 1.26 MHz to spare; with the TIA core and the
       post-amplifier extracted with resistance it read 12.18 MHz.
     - D1's and D2's straps, with device currents leaving on every contact
       column; the comparator's vss rail with metal 2 and 3 over it and via
       rows on its vdd feeds.
     - ``signoff/pukari_rails.toml``: bandwidth_with_rails at ss_hot, at
       least 12.6 MHz, with both blocks extracted with resistance (13.25 MHz
       in the run of 2026-12-23); ``signoff/comparator.toml``,
       ``signoff/bias.toml`` and ``signoff/idac6_rails.toml`` with their
       rail rows. The comparator's supply current fell by up to 2.40 % (at
       ss_cold) against 2 % and is pending; the bias tree's and the DAC's
       rows were met.
   * - D5
     - serious
     - The post-amplifier's Rs bypass was a native nfet_03v3_nvt, outside
       the specification's four devices, and it conducted again where an
       input fell below 0.4 V.
     - Each bypass is a 20 um pfet_01v8 in a well tied to its TIA input,
       gated through an inverter from bypass: 6.4 kOhm at ss_cold and
       0.8 kOhm at ss_hot, off at every input level once bypass falls.
     - ``tests/test_devices.py`` (every device in ``cells/`` is one of the
       four); ``trim_mismatch`` (msb_drift_samples, at most 0.074 mV on
       the 40 dies at each slow corner); ``startup`` with both start-up
       goals.
   * - D6
     - serious
     - From 100 uA to 1 mA at tt every echo fired a second stop pulse, and
       a 1 mA echo took the input to 3.23 V. The common-mode loop set
       Mtail2 to its whole feed while the input pair's source was high,
       both outputs fell and stage 2 lost its differential gain.
     - A floor follower on each TIA output, 0.19 V under vref by a replica,
       supplies the excess tail current, so the differential loop keeps its
       gain while the common-mode loop is at its limit. A pfet clamp on
       each input, biased from a replica finger at the supply and repeated
       on the dummy, holds the input near vdd + 0.1 V. Limiting the loop's
       feed instead cost it its speed (design failures, Second stop pulse
       from large echoes).
     - ``echoes`` at every corner (echo_pulses_fewest, echo_pulses_most,
       echo_input_peak, echo_input_low, echo_recovery: 200 nA, 20 uA,
       100 uA, 300 uA and 1 mA); ``tia_leak`` (input_leakage, and
       input_leakage_hot at ff, 85 C with both supplies).
   * - D8
     - minor
     - A supply step of 0.18 V in 10 ns, idle after calibration, moved the
       comparator input by 9.5 mV up and 7.2 mV down at tt, four times as
       much as before drawing. No stop fired.
     - Found in two drawn asymmetries, each closed at its cause. In the TIA
       core, inn coupled 0.84 fF more than inp to the supply and the clamp
       gate; the clamp straps and inn's riser were moved (0.04 fF left). In
       the DACs, the bit drivers' gates followed the supply and the sink
       drains' wiring then took charge out of the threshold current; the
       drivers now run from an RC-filtered rail (design failures, Supply step
       through the drawn blocks). At the cap corners the step still fires
       false stops through the dummy's MIM tolerance, which is pending.
     - ``supply_step`` at every corner (supply_step_pulses, none;
       supply_step_excursion, 5 mV; both pending at ss_cold, ss_hot and
       ff_cold).
   * - P1
     - serious
     - A clamp across Rf would sink 1 mA into an output stage of 0.57 mA,
       and at 300 uA the channel fired twice with the input within the
       rails. An input clamp must stay off at 0.92 V idle at ff, 85 C with
       leakage far below 1 nA.
     - D6's fix in the TIA core. Each clamp is off at idle, and the core's
       input capacitance at 1 MHz grew from 331 to 428 fF (schematic,
       ``tia_leak`` at tt).
     - D6's rows; ``noise`` at every corner. The ``tia_leak`` rows
       (input_leakage and input_leakage_hot) print gmin's current, not the
       clamps' leakage, which no row measures (pending list).
   * - S1
     - minor
     - The start wait was shown only after a 1 us supply ramp, and the
       input-leakage figures were set by gmin.
     - README and datasheet now state that ramp and withdraw those figures.
     - No run; wording only.
