Design review
=============

The plan of the lane was reviewed before design by reviewers who had only the specification and
the plan. Each finding below came with a case worked by hand. The table gives the fix that the
plan now carries and the test or run that covers it. Where that test belongs to a part that is not
built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -10 dBm OMA the eye 0.15 UI off centre was 84 mV, 8 uA a side. Noise of 1.0 uA rms
       (times 7.03) plus 2 uA offset needs 9 uA, so the phase margin came to about 0.22 UI. A
       4 GHz Butterworth front end behind the channel kept only 38% of the eye 0.15 UI late.
     - serious
     - Noise budget 0.8 uA rms, 120 fF integrators, 200 mV centred eye and 140 mV at +-0.15 UI,
       and a front end close to first order including the channel.
     - Row ``phase_margin`` of bench ``model`` at every corner, and the model test of eye against
       window offset on a first-order pulse (``tests/test_model.py``).
   * - R2
     - A 75 ohm reset switch needs 20 to 35 um of PMOS, 110 to 180 fF a line. With 0.5 mA a line
       the release took 280 ps and no slice was reset.
     - serious
     - A ``rst_drv`` block with 16 mA and a release time constant of at most 15 ps. The 120 fF
       integrator halves the switch. The energy budget is 13.2 pJ/bit.
     - Bench ``reset_release`` prints ``release_ps`` of ``rst_drv`` into the real ``id_array``
       gates. Row ``energy`` in the lane run.
   * - R3
     - With followers between the integrator and the latch, the track pair's emitters sat at
       0.125 V at ``ss_cold`` with no room for the clock pair, and the followers saw 1.54 to
       1.6 V VCE at overload.
     - serious
     - The track pair takes the integrator nodes directly and the clock pair sits one follower
       lower. A node falls at most 0.7 V below VCC. The safe area is held at overload too.
     - Row ``safe_operating_area`` in the lane run at every corner, and row ``overload_soa`` of
       bench ``overload``.
   * - R4
     - Slices 2 and 3 took their first bit on falling edges of D0 and D45, so the word came out
       as 4, 5, 2, 3, 8, 9, 6, 7.
     - serious
     - Slices 2 and 3 use D180 and D225, and every demux takes its first bit on a rising edge.
       One shift clock serves all eight deserialisers.
     - Unit test of the bit-index map b = k + 4h + 8p with a known pattern (``make test``), and
       the lane's PRBS rows.
   * - R5
     - The word clock from a CML buffer swung 2.2 to 2.5 V, so the 1.2 V cells saw a constant
       high and their NMOS saw 2.5 V.
     - serious
     - ``clk2cmos`` converts the shift clock and W to CMOS levels.
     - Lane PRBS rows and ``safe_operating_area``.
   * - R6
     - A CMFB loop below 20 MHz settles in 8 ns or more, and comparison began at 5 to 7.5 ns
       with a third to a half of the start-up error left, so the eye rows judged a transient.
     - serious
     - CMFB bandwidth 50 to 100 MHz. The lane compares 508 bits only after every common mode is
       within 10 mV of its final value, and prints when that was.
     - The lane run prints ``settle_ns`` beside ``bits`` and ``eye_mv``.
   * - R7
     - At 100 uA average and -10 dBm, a 10% power drop left the threshold 0.4 uA from the worst
       inner one level. The data density barely moved, so a loop on the data never stepped, and
       with PRBS7's 64 to 63 a loop without a dead band crept to the eye edge.
     - serious
     - A ``dc_sense`` comparator on the low-passed Cherry-Hooper output, trimmed dark. The loop
       holds its ones density at 50%.
     - Cases of bench ``logic`` for a power step and a slow drift around the model, and row
       ``offset_trimmed`` of bench ``offset`` at 20 and 200 uA.
   * - R8
     - At 200 uA average with a 3 dB extinction ratio the one level is 267 uA, beyond code 255,
       so a DAC centring scan failed above 110 uApp.
     - moderate
     - Removed by R7. Calibration has no scan, and a DAC at its end stop is reported, not failed.
     - Case of bench ``logic`` at 200 uA average and high OMA.
   * - R9
     - The offset row as 32 runs of a 42 ns search, the lane and a fault on a lane row cost 210
       to 255 CPU minutes, over the 120 minutes of CI on 2 cores.
     - serious
     - A CPU budget for each bench, 160 CPU minutes in all. The offset run is one transient of
       1.5 CPU minutes, and faults aim at short benches.
     - Every command bench prints ``cpu_s``, and the README table carries them. A lane corner
       still costs more than its 25-minute ceiling, and the item stands in ``signoff/pending``.
   * - R10
     - Followers on 2.375 V reach 1.425 V at most, so the gm bases sit near 1.3 V, and series
       degeneration left 0.2 V for the tail. At ``ss_hot`` the steering VCE fell to 0.32 V.
     - moderate
     - The stack is restated at ``ss_cold`` and ``ss_hot``, with the degeneration between split
       tails.
     - Row ``safe_operating_area`` and the lane PRBS rows at every corner.

A second reading of the plan against the specification found four more cases. Each is entered
below with the state of the design that answers it.

.. list-table:: Second reading
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The drawn array could add equal parasitic capacitance to every integrator node. The
       gain spread stays near zero while the integrated signal falls by a quarter, yet the lane
       rows are judged on the schematic array with estimated wire loads.
     - serious
     - Once the array is drawn, every lane-configuration bench that holds ``id_array`` extracts
       the layout in its own run and simulates that netlist, and a failed extraction fails the
       bench.
     - ``signoff/lane.toml`` gives ``id_array`` its layout, so the ``lane``, ``model``,
       ``offset``, ``overload`` and ``reset_release`` benches simulate the Magic extraction of
       ``build/gds/id_array.gds``. The extraction puts 7.8 to 7.9 fF of wiring on each integrator
       node, against the 8 fF that the schematic estimated, and bench ``array`` of
       ``signoff/id_array.toml`` holds the spread of integration gain over the four slices.
   * - S2
     - The corners pair 2.625 V with 0 C only. With VBE 0.18 V lower at 105 C, a follower set to
       1.45 V VCE at ``ff_cold`` reaches about 1.63 V at 2.625 V and 105 C, above BVCEO.
     - serious
     - The overload bench repeats its fast-corner run at 105 C with the same supplies and prints
       the smaller margin.
     - Bench ``overload`` repeats its ``ff_cold`` run at 105 C with the same supplies and prints
       the smaller margin.
   * - S3
     - At 200 uA average the DAC code decides where the slices are read. Picking the code that
       centres the slices, or the nominal code, hides a ``dc_sense`` error of several uA that the
       real loop would leave.
     - serious
     - After the dark trims, the offset bench searches the DAC code with the transistor
       ``dc_sense`` as the loop does, holds it, and reports each slice's threshold against the
       average. The ``dc_sense`` trim step is specified.
     - Bench ``offset``. It steps the DAC against the ``dc_sense`` preamplifier output, not its
       clocked comparator. The comparator's decisions at every locked and crossed corner are
       checked in the crossed-corner runs ("Crossed corners", backend deck).
   * - S4
     - A follower output at one VBE, with no DC current in the feedback resistor, leaves the
       Cherry-Hooper pair's emitters near 0 V and no room for a tail.
     - serious
     - The TIA output is its cascode collector, two VBE up. The follower sits inside the
       feedback path as a one-VBE shift.
     - Bench ``frontend`` at every corner. The pair's emitters sit at 0.84 V at tt and 0.79 V
       at ss_hot in hand runs of the front end.

Review of the first lane
------------------------

The first transistor lane was reviewed from its sign-off run at all four corners, by reading its
netlists, benches and waveforms at ``tt`` and ``ss_cold``. The repairs are part of the plan.

.. list-table:: Findings on the first lane
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ``ss_cold`` and ``ss_hot`` the words held 32 and 33 errors, every one a slice-0 zero
       read as a one, behind open slice eyes and correct latch, demux and converter outputs. The
       bits were lost in the TSPC flops of the two deserialisers fed by ``c00`` and ``c01``.
     - serious
     - Static flops with shared clock inverters in ``deser4``, and a ``deser4`` bench with the
       lane's own shift clock and data edges.
     - Bench ``deser4`` (rows ``deser4_errors`` and ``deser4_bits`` of the project) and row
       ``prbs_errors`` at every corner.
   * - L2
     - At ``ss_hot`` a TSPC dynamic node was pushed past its rail by clock coupling, a margin of
       -94 mV.
     - serious
     - No dynamic node in ``deser4``.
     - Row ``safe_operating_area`` at every corner.
   * - L3
     - The ``cmfb`` mirror PMOS saw 1.56 to 1.62 V drain to source with the line low, -237 mV at
       ``tt`` and -298 mV at ``ss_cold``.
     - serious
     - The drop is split so that no ``sg13_lv`` pair exceeds 1.32 V at either end of the line.
     - Rows ``safe_operating_area`` and ``overload_soa``.
   * - L4
     - At ``ff_cold`` the lane stopped at its first time point on the slice-0 latch, after the
       transient operating point.
     - serious
     - A start that converges at every corner and crossed corner, from the operating point of
       every slow node and clocks released from a consistent state.
     - Rows ``prbs_errors`` and ``prbs_bits`` at ``ff_cold``, and the crossed-corner runs in
       the document "Crossed corners".
   * - L5
     - The 3.7 pF ``dc_dac`` reference gate started 130 mV off and settled over 20 ns, so the
       Cherry-Hooper offset settled at 29 ns and only 386 bits were compared at ``tt``.
     - serious
     - Every slow node starts at its working value, and the settling print proves it.
     - Rows ``prbs_bits`` and the ``settle_ns`` print of the lane bench.
   * - L6
     - A lane corner cost 2139 to 2518 CPU s against a 15-minute budget.
     - serious
     - The time was found group by group and cut (see the design notes).
     - ``cpu_s`` of the lane bench at every corner, in the README table.
   * - L7
     - Self-heating was off in every HBT, with no figure for it.
     - moderate
     - ``selft=0`` stays only in the long transients. The overload bench runs with self-heating
       on and prints the largest temperature rise.
     - Bench ``overload``: ``soa_margin_mv`` and ``heating_k``.
   * - L8
     - During its reset UI a slice took the gm current of the previous bit through its reset
       switches, so its integration began 80 mV off at ``ss_cold`` against a 120 mV eye.
     - serious
     - The gm current is kept out of a slice in its reset UI, and the model takes the residue
       left from the transistor pulse response.
     - Rows ``phase_margin`` at ``ss_cold`` and ``ss_hot``, and ``model_agreement``.
   * - L9
     - The CMFB holds the cycle average, so the window ended at VCC - 0.276 to 0.333 V against
       VCC - 0.35 +- 0.05 V.
     - moderate
     - Accepted while the lane meets its rows at ``ff_cold``, where the window ends lowest.
     - Lane rows at ``ff_cold``.
   * - L10
     - The four demultiplexers drew 15.8 mA against 7 mA.
     - minor
     - A lower-current bias line for the demux latches where energy or cost needs it.
     - Row ``energy``.

Review of the changed plan
--------------------------

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 2 ns lane stretch cost 138 CPU s with kit flops and 73 s with TSPC flops, so static
       flops could bring back the lane's largest cost.
     - serious
     - Candidate static flops timed in the ``deser4`` bench and in a 2 ns lane stretch, and the
       leanest taken.
     - ``cpu_s`` of the lane at every corner, and the timing note in the design notes.
   * - P2
     - A stepped transient search for the offset row needed 6 to 42 CPU minutes a sample.
     - serious
     - Offsets and code steps from ``.op`` and ``.dc`` in the sample's own session, the logic's
       search replayed on them, and one ramp of at most 10 ns to confirm.
     - ``cpu_s`` of bench ``offset`` and row ``offset_trimmed``.
   * - P3
     - The whole sign-off came to 460 CPU minutes, 230 minutes on 2 cores.
     - serious
     - Budgets recomputed from measured ``cpu_s``: lane 20 CPU minutes a corner, offset 1.5 a
       sample, model 6.
     - ``cpu_s`` of every bench in the README table.
   * - P4
     - At ``ss_cold`` the margin budget closed near 0 UI, with the reset residue taking 80 mV of
       a 120 mV eye.
     - serious
     - The residue is removed first (L8), and the model's h(tau) is checked at the slow corners.
     - Rows ``phase_margin`` and ``model_ber`` at every corner.
   * - P5
     - An all-zero word satisfies the PRBS7 recurrence, so a dead stream locked the checker.
     - moderate
     - A run of more than 6 zeros is an error and blocks lock.
     - Case of the ``logic`` bench with a stuck-at-zero stream.
   * - P6
     - About 21 pulses fit in 3 CPU minutes, 20 ps apart, too coarse for a 30 ps margin.
     - moderate
     - The ``model`` bench takes 6 CPU minutes a corner for a scan 10 ps apart or closer.
     - ``margin_ui`` and ``cpu_s`` of bench ``model``.

Review of the lane at every corner
----------------------------------

The lane of 1e854ce, met at every corner on the extracted array, was reviewed from a clean-clone
sign-off run, its netlists and its operating points. The finding below belongs to the sign-off's
cost. The clock-buffer, energy and crossed-corner findings come with the four-lane work, and the
logic findings with the logic's flow, each in ``signoff/pending`` until then.

.. list-table:: Findings on the lane at every corner
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - At ``ss_hot`` the CMFB integrators started about 190 mV from their working level and
       settled at 8.4 ns, against the 5 ns of the plan, which lengthened every lane run.
     - minor
     - Start them at their working level at every corner. Above 60 C the lane bench now finds
       that level on the calibrated codes (a run of the model's core with both integrators held at
       three levels), and the hot start pins the bias line instead of ``iref``, which removed a
       4 ns dip of the reset drivers. Not met yet: the core's level is 22 mV below the lane's, and
       the integrators settled at 6.1 ns in the sign-off runs of ae4e821 and 05424ad, and at
       6.7 ns in that of d1b8fe7 on the codes of the measured steps. It stands in
       ``signoff/pending`` as ``lane_settle_ss_hot``.
     - ``settle_ns`` and the settling print of bench ``lane`` at every corner.

Review of the cost changes
--------------------------

The lane of f3f266a, with every single-lane row met, was reviewed from a clean-clone sign-off run on
a second machine, which gave every figure of the results table again to the digit, from its
waveforms, and from the lane bench's helper decks run at lights and codes other than the bench's own.

.. list-table:: Findings on the cost changes
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ``ss_hot`` the lane bench's front deck (bias, front end, ``dc_sense``, word clock) solved
       its operating point at DAC codes 4, 8, 75 and 77 and failed by every method at 0, 1, 2, 16,
       32, 64, 74, 76 and 128, and at every matched light other than 75 uA.
     - serious
     - Every deck gives each holding latch, flop and converter the state that its own clock levels
       at time zero and its last input give (``model.decks``, the lane bench's decks, ``deser4.sp``,
       the overload deck). The offset deck was tried with the same states and keeps none, because
       no figure and no solve depended on them (design notes).
     - Rows ``start_failures`` (0) and ``start_points`` of bench ``start`` at every corner.
   * - R2
     - The word-level model took 1 uA a DAC code and counted the lit Cherry-Hooper offset (3 to
       5 uA at ``ss_hot``, ``ss_cold`` and ``ff_cold``) as slice offset, which the calibration on
       the model trimmed away although the dark calibration on silicon cannot see it.
     - moderate
     - The ``model`` and ``lane`` benches measure the DAC transfer and each slice's trim step at
       their corner (``model.steps``), and both models carry them, with the slice offsets of the
       dark input.
     - Tests of ``model.steps`` and ``model.stream``, the printed steps of ``model`` and ``lane``,
       and the lane's Cherry-Hooper offset against its dark offset (S6).
   * - R3
     - The same benches cost 100 CPU minutes on one machine and 287 on another, with the same
       figures.
     - minor
     - Cost is stated as CPU seconds over those of a fixed reference deck of kit devices timed in
       the same run, with ngspice's Newton iterations and time points summed over every session.
     - ``reference_cpu_s`` of every ``start`` run, the counts that every command bench prints, and
       the README's cost table.

Review of the repairs and the cost plan
---------------------------------------

The repairs R1 to R3 as first planned were read by two reviewers side by side, one at the limits and
mode changes and one in ordinary operation and against the budgets.

.. list-table:: Findings on the repairs
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DAC transfer was to come from the ``frontend`` run, which has no result when ``lane``
       and ``model`` start, and the ``logic`` bench has no corner.
     - serious
     - Every bench that runs a model measures ``dc_dac`` itself (code 0 and each bit, nine
       operating points at the TIA input's level) and ``trim_dac`` the same way.
     - The measured steps that ``model`` and ``lane`` print.
   * - S2
     - A 32-code grid never held the lane's code, while R1 flipped from one code to the next, and
       it would have cost 75 to 110 CPU minutes.
     - serious
     - The ``start`` bench solves each deck at the bench's light over every code within 8 of the
       code that cancels it, at a neighbour's and the overload lights, and the whole lane's start
       at ``ss_hot``.
     - ``start_failures`` 0 at every corner in CI, and its ``cpu_s`` against 3 CPU minutes.
   * - S3
     - At the lane's time zero latches 0 and 3 track and 1 and 2 hold, so fixed states would
       contradict the clock, and ``optran`` takes node sets as its starting solution.
     - moderate
     - States follow each deck's own clock levels at time zero, on holding cells only, and a deck
       started by ``optran`` without Newton sets only the nodes that it can hold.
     - Bench ``start``, and the tests of the states in both clock orders.
   * - S4
     - With a 0.93 uA step the DC cases' targets failed a met row, and without one no case met a
       non-uniform step.
     - moderate
     - The DC, drift and end-stop cases run on two typed transfers in ``tests/cases/logic``
       (0.93 and 1.05 uA a step, the second with a carry error between codes 127 and 128) and find
       their expected codes by inverting them.
     - Rows ``logic_failures`` and ``logic_cases``.
   * - S5
     - The word-level model's trim step was exact, 0.5 uA against about 0.8 uA at ``ss_hot``.
     - moderate
     - Each slice's trim step is measured at the corner and carried by the model.
     - The printed trim steps of ``model`` and ``lane``.
   * - S6
     - The DC loop ends on either code around its null, and the ``dc_sense`` trim leaves up to
       0.28 uA, so an exact offset check would fail a working lane.
     - moderate
     - The lane's Cherry-Hooper offset is compared with its own dark offset, within one DAC step,
       one ``dc_sense`` step and the loop's dead band.
     - The lane bench's ``front_offset_ua`` and ``front_offset_limit_ua`` at every corner.
   * - S7
     - The same iteration count cost twice the time on two decks, and failed starts printed
       nothing.
     - moderate
     - CPU seconds over a fixed reference deck's in the same run, and counts summed over every
       session, failed ones included (``uncounted_runs`` names sessions that printed none).
     - The README's cost table.
   * - S8
     - 254 bits are two PRBS7 periods, so a second four-lane half started 254 bits on repeated the
       first.
     - moderate
     - The halves start 252 bits apart, as the locked rows now say. Their limits are unchanged.
     - ``four_lane_bits`` in each half, with the four-lane bench, which is not built yet and stands
       in ``signoff/pending``.
   * - S9
     - The run time left out the fault phase, and the flow's rows came last, behind 32 offset
       samples.
     - serious
     - The flow's and the logic's rows follow the four-lane rows in the lock, the ``start`` bench
       keeps within 3 CPU minutes a corner, and the circuit faults aim at the ``model`` and
       ``frontend`` benches.
     - CI's step times in the README.
   * - S10
     - A model fault aimed at ``sensitivity`` is never caught, because that row is a stretch row.
     - moderate
     - The model fault aims at ``phase_margin``.
     - The ``faults`` check of ``signoff run signoff/lane.toml``.

Review of the logic
-------------------

The RTL of 1e854ce was linted, synthesised onto the kit's cells and timed unplaced at 3.2 ns with a
5% derate, and exercised by Icarus tests written apart from the project's own benches. Each finding
below has a test that was run on the RTL before its repair (the tree of bd35528) and on the repaired
one, on 2026-12-22. The logic fault ``timeout_compare_strict`` undoes half of the G3 repair.

.. list-table:: Findings on the logic
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the slow corner the worst setup path took 5.56 ns against 2.86 ns, from the word
       register through the PRBS7 checker's error popcount into its accumulator. The lock
       decision, the calibration's ones count and code update, the sequencer's timer compare and
       the DC loop's step missed too.
     - serious
     - Every wide sum and compare spans two or more W cycles: the checker registers its
       mismatches, counts them by bytes and sums its block in pairs, the calibration picks, counts
       and accumulates its samples in turn, the DC loop judges its window a cycle after it closes,
       and the sequencer's timer and bias counter run in two halves with a registered carry. The
       unplaced worst path went from 5.95 ns to 2.25 ns at ``slow_1p08V_125C`` with the derate.
     - ``flow_setup_slack`` and ``flow_hold_slack`` of bench ``flow`` after routing.
   * - G2
     - ``bias_ready`` steered about 30 sequencer flops directly, and the ``dc_sense`` decision
       passed one flop before several loads.
     - moderate
     - ``sync2``, a two-flop synchroniser, on each input from the analog side.
     - ``test_analog_input_passes_a_two_flop_synchroniser`` in ``tests/test_rtl.py`` (before:
       ``bias_ready`` reached logic after 0 flops and ``dc_sense`` after 1), and the case
       ``bias_ready_random_phase``.
   * - G3
     - ``TIMEOUT_BIAS`` written to 100 after 300 cycles in ``BIAS_WAIT`` gave no time-out.
     - moderate
     - The time-out fires once the timer reaches or passes its limit.
     - Case ``timeout_written_below_elapsed`` (before: no time-out within 5000 edges; after:
       exactly 3 edges after the write).
   * - G4
     - One write of ``CONTROL`` with ``force_codes`` and ``start`` cleared every code for a cycle.
     - minor
     - A write that sets ``force_codes`` drops its ``start``.
     - Case ``start_with_force``, which watches every code pin for 16 edges (before: every code
       at 0 on the first edge).
   * - G5
     - The loss-of-lock rule counted the last four whole words, so 8 errors over 104 bits in five
       words kept lock, while the logic document spoke of 128 bits.
     - minor
     - The RTL was kept. The logic document now states the rule as 8 errors within one block of
       four words, moving a word at a time.
     - Case ``prbs_block_boundary``. It passed on the RTL before the repair with that RTL's
       latency, because the repair is in the document.
   * - G6
     - A DAC write during acquisition kept the loop's last direction, so its next step looked like
       a reversal and acquisition ended 19 codes from the target.
     - minor
     - A load or a clear empties the loop's history and its judging pipeline.
     - Case ``dac_load_during_acquisition`` (before: ended at code 100 against 81; after: at 81).
   * - G7
     - The time-out case accepted a time-out anywhere up to 64 cycles past the limit, and the
       register, relock and dead-stream cases left figures unasserted.
     - moderate
     - ``timeout`` asserts the exact edge, ``registers`` six patterns in every register, ``STATUS``
       unchanged after the refused write and all 240 unmapped addresses, ``prbs_lock_errors_relock``
       the count before and after relock, and ``prbs_dead_stream`` all-zero, all-one, 0101 and
       0011 streams.
     - The logic bench. Run with that RTL's latencies, the tightened cases passed on the RTL before
       the repair, which already gave their exact figures.
