Design review
=============

This table answers the project's design review, whose findings R1 to R11 were worked as concrete
cases on the plan before any circuit was designed, and the cases S1 to S4 that a second reading
of the plan and the specification added, with nothing simulated when they were found. Each row
gives the failing case, its severity, the fix adopted (or why there is none) and the test or run
that covers it. A run that belongs to a later part of the work is named as such, and that part
stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The detector armed from the logic clock starts on whichever edge comes first. At
       400 MHz with ck_fb lagging 350 ps it pumps up for 2150 ps instead of down for 350 ps,
       and the loop deadlocks at vh.
     - critical
     - pd retimes ``en`` on the falling edge of the buffered ck_ref, so the first error after
       arming lies within ±T/2. The Select hold-off counts from ``pd_en`` rising.
     - pd testbench arming case (``make bench-pd``); transistor loop started with ck_fb lagging
       (``make loop-r1`` at typical, schematic: 340 ps late at the start, locked for the last
       21 cycles with a static error of 4.5 ps, first landing). The model bench's lock runs
       over 64 start phases and tree delays from 0 to 2.2 T with the first-edge detector, and
       the logic case max_after_flip_200 (bench ``logic``, passes; its 400 MHz version is a
       listed miss, because the fitted model's polarities share no target there).
   * - R2
     - Duty taps spanning 35.5·r points cannot give both ≤ 30% at code 0 and ≥ 65% at code 7
       for r between (k-1)/k and 1.
     - critical
     - pwdac taps for nominal duties of 24 to 69.5% in steps of 6.5 points, 0.06 to 0.28 of
       vdd.
     - pwdac testbench prints the taps (``make bench-pwdac``). The duty testbench runs at every
       corner with 12 mismatch samples (bench ``duty``); codes 0 and 1 lose their fall through
       the comparator's recovery (L4), so the duty rows are open.
   * - R3
     - Lock declaration and synchronisers were left out of the lock-time budget, which reached
       259 cycles at 200 MHz.
     - critical
     - hitdet ignores the first ramp after a code change, Hit is synchronised in the ck_ref
       domain, five search trials, lock after 8 samples.
     - hitdet testbench (``code_chg_ignored``); the model bench's lock-time runs: 168 to 176
       cycles at 200 MHz at every corner, and 168 at typical 400 MHz, with runs at slow and fast
       400 MHz that do not lock (sign-off run of this landing; pending as ``lock_time_400``).
   * - R4
     - The bandwidth window ignored the tree replica's latency; at g = 0.167 the bandwidth
       reached f_ref/19 with four cycles of latency.
     - major
     - g = 0.12 (C_LF = 2.1 pF, pump and ramp on the same unit current) held within ±15%.
     - Pump and ramp units are both ibias/4.5 (saw and cp testbenches), and the cp testbench
       gives 0.113 to 0.126 at every corner in both bands (L6 below). The model bench's
       bandwidth rows over tree delays from 0 to 2.2 T give divisors of 24.4 to 49.8 at
       every corner (met, sign-off run of this landing).
   * - R5
     - The amp comparator's delay, the reset pedestal and window offsets cut the range under
       0.6 T.
     - major
     - hitdet matches out the amp comparator's delay; ramp current steered to a dummy during
       reset; V_start enters the range; taps at 0.08, 0.40 and 0.42 of vdd.
     - saw testbench prints ``start_mv`` and ``peak_minus_vref_mv`` at typical, slow and fast;
       the delay-line testbench prints both ranges. It also showed that the rise comparator
       gives no edge with ``vctrl`` at 0.40 vdd and above at 400 MHz, so the top of the range
       lies below ``vh`` (pending as ``range-top``).
   * - R6
     - PMOS comparators lose headroom at slow-cold, and the slope search can run past code 31
       and wrap to 0.
     - major
     - Taps lowered, input pairs of L ≥ 0.5 µm in moderate inversion, unit current re-centred,
       the code saturates at 31 with the error bit.
     - The first landing's comparator did not converge at slow-cold. The redesigned one does,
       with 72.9 mV of tail headroom at ``vref_amp`` (``make bench-comp CORNER=slow_cold``,
       schematic, once, outside CI; L2 and C5 below). The logic saturates at code 31 with the
       error bit (logic case calibration_fails). The saw's unit was re-centred to ibias/4.5,
       and the search ends at 28, 31 (error bit) and 22 at 400 MHz and at 24, 31 and 21 at
       200 MHz at typical, slow and fast (bench ``vcsdl``), so slow still runs out of codes.
       Open as ``review-r6``.
   * - R7
     - Fixed delays in the high time spread the 50% duty beyond its budget.
     - major
     - A at 300 ps nominal and ±60 ps over corners, taps centred in the quantization band.
     - Duty testbench at every corner with 12 mismatch samples (bench ``duty``): A is 652,
       866 and 480 ps at typical, slow and fast against 300 ± 60 ps, because the comparator
       is slower than its budget (L1). Open as ``duty_50``.
   * - R8
     - The jitter budget left out the ramp current source's noise (1.4 ps at V_ov = 0.2 V).
     - major
     - Ramp sources at V_ov ≥ 0.3 V.
     - saw testbench prints the source's V_ov; the jitter estimate is pending.
   * - R9
     - At slow the pump sink is below its saturation voltage at vl and loses 10 to 20% of its
       current.
     - minor
     - No sink size reaches a V_DS,sat of 50 mV within the pump's area, so a replica amplifier
       raises the sink gates instead and holds the sink current within 0.2% down to ``vl`` at
       slow.
     - cp testbench at slow with vctrl at vl and vh (``make bench-cp CORNER=slow``, schematic,
       outside CI).
   * - R10
     - The retimed Select switch cuts a reset pulse and puts a 0.24 ns runt on dll_out.
     - minor
     - polmux raises ``hold`` from the Select toggle until the new clock's first rising edge.
     - Delay-line testbench toggles Select with ``vctrl`` at ``vinit``, as the logic does after
       its preset, and prints ``toggle_shortest_phase_tref`` (0.336 T at typical,
       400 MHz).
   * - R11
     - A slope override far from the searched code shrinks the range or stops the rise
       comparator.
     - minor
     - Slope override holds Select; the datasheet warns of the effect.
     - Logic testbench cases override_zero, override_k_minus_2, override_k_plus_4 and
       override_31 (bench ``logic``, pass). The datasheet is not written yet.
   * - S1
     - og set by a fall edge without a rise (reset released between a rise and its fall
       crossing) clears both flops on the next rise and emits runts every cycle until the next
       reset.
     - major
     - The fall flop's D input is the rise flop's output, so a fall without a rise is ignored.
     - og testbench releases ``rst`` at eight phases of the cycle and prints ``runt_count`` and
       the pulses per window; the sign-off holds them at typical, slow and fast (project rows
       ``og_runts``, ``og_pulses_per_window_min`` and ``og_pulses_per_window_max``).
   * - S2
     - After the only slope search, temperature drift can leave the ramp's top below the max
       threshold plus the window offset; vctrl then passes the ramp's top before ``max``
       asserts, the rise comparator stops firing and the detector reads the missing edge as a
       late one.
     - major
     - A ramp that ends without a rise crossing blocks the detector for that cycle and counts
       as ``max``; design review C4 later changed it to gate ``up`` only. The logic and the
       model carry the rule.
     - The model bench's S2 runs (calibrated at one temperature extreme, run at the other)
       lock at the end in 12 of 12 at typical, slow and fast (bench ``model``); logic cases
       miss_automatic and miss_select_held pass. The transistor case is not run (pending as
       ``review-s2``).
   * - S3
     - A Select change through the debug register (mode 1, ``sel_value``) with the detector
       armed leaves a 1.5 T interval; the detector keeps its pairing, drives vctrl to vl and
       the loop sticks 0.38 T off.
     - major
     - Every Select change, including those from ``mode`` and ``sel_value``, runs the same
       sequence: detector off, preset, toggle, wait for the new edges to reach ck_fb, re-arm.
       The logic runs this sequence for every Select change.
     - Logic case select_write_armed_200 (bench ``logic``, passes; the 400 MHz version is a
       listed miss, as for R1): the detector is off and
       ``preset`` high for two cycles before Select moves, re-armed two cycles after, and the
       loop relocks in the new polarity on the model.
   * - S4
     - The lock window t_w had no value; a window at the flops' pins of ±30 ps never shows lock
       once setup is counted, and 200 ps shows lock with large errors.
     - major
     - Both window edges are specified between 15 and 30 ps at every corner, measured on the
       transistor lockdet with flop setup included, and the model takes them from there.
     - lockdet testbench prints ``edge_early_ps`` and ``edge_late_ps`` at typical, slow and
       fast, and the sign-off holds both between 15 and 30 ps at every corner (project rows
       ``lock_window_early`` and ``lock_window_late``). The model takes both edges from the
       lock detector deck of the model bench at its corner.

Review of the first landing
---------------------------

The first landing's circuits and measurements were reviewed as a design review (findings L1 to
L8 on the circuits, A1 to A5 on the measurements), and the plan's change that followed was
reviewed again (C1 to C5). The rows below give what was built for each and the run that shows
it, with what is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The comparator took 440 to 505 ps at typical and 547 to 636 ps at slow, with about
       630 ps of recovery, against 200 ps at slow; at slow and 400 MHz the ranges fell to 0.41
       and 0.34 T and the overlap to -86°.
     - critical
     - Three iterations of the comparator, the last with three recorded attempts (design
       notes, comp): wells on the common source, moderate inversion, estimated wire loads, the
       ramp capacitor re-budgeted to 245 to 256 fF for its input. Out of reach: 586 to 625 ps
       at slow, 473 to 501 ps at typical, 389 to 409 ps at fast, and no recovery within 620 ps
       at slow, because the headroom rule at slow-cold bounds the pair's current density and
       the kit's gates add their own delay at slow.
     - Comparator testbench at typical, slow, fast and slow-cold (``make bench-comp
       CORNER=...``, schematic, outside CI) prints delay at ``vl``, ``vinit``, ``vh`` and
       ``vref_amp``, recovery from crossings 250 to 450 ps after the reset, and power. Open as
       ``comp-budgets``; the range rows at slow stay open with it.
   * - L2
     - At slow-cold the first tail had 6 mV at ``vref_amp`` and the operating point never
       converged.
     - critical
     - Wells on the common source and a first stage sized for the headroom at ``vref_amp``
       (C5).
     - Comparator testbench at slow-cold converges and prints 72.9 mV of tail headroom at
       ``vref_amp`` against a knee of 98.4 mV at a V_SD of 171 mV (``make bench-comp
       CORNER=slow_cold``, schematic, once, outside CI). Met.
   * - L3
     - The range and loop testbenches took their codes from the saw testbench's ideal
       comparison, not from the logic's search on ``hit``.
     - major
     - The delay-line and loop testbenches find their code with the logic's search on
       ``hit`` (RTL through ``d_cosim``, or the fitted model for the loop's first run) and
       print it.
     - ``vcsdl.slope_code`` and ``vcsdl.band`` in every delay-line run of the sign-off;
       the search ends at 28, 31 (error bit) and 22 at 400 MHz and at 24, 31 and 21 at 200 MHz
       at typical, slow and fast (``signoff sim signoff/dll.toml vcsdl``, schematic). The
       model bench and the loop bench take their codes from the same search run on the fitted
       model, and print them. The slow code is past 29, so the
       finding stays open (``review-r6``).
   * - L4
     - Duty code 0 lost every falling edge at every corner, because the fall ramp stays under
       ``vpw`` for less time than the comparator's recovery.
     - major
     - The recovery of L1, not reached.
     - Duty testbench at every corner, codes 0 to 7 (bench ``duty``): codes 0 and 1 lose their
       falling edge at every corner. Open as ``duty_lowest_code`` with ``comp-budgets``.
   * - L5
     - At slow the rise comparator dropped cycles below about 0.13 vdd while ``min`` asserted
       at 0.08 vdd, and the window comparator and the pump charge in flight overshot ``vl`` by
       41 mV.
     - major
     - ``max``, ``min`` and ``miss`` open the pump's own switches; the delay-line testbench
       steps ``vctrl`` over the window widened by ±10 mV and counts lost edges.
     - Delay-line testbench over ``vl`` less 10 mV to ``vh`` plus 10 mV, every ramp of a step
       checked (bench ``vcsdl``): at 400 MHz ``vl`` and ``vl`` less 10 mV give no edge at any
       corner, and at slow the edges below 0.30 vdd are lost after a downward step; the
       window testbench measures overshoots of up to 34 mV at fast, beyond the ±10 mV the
       sweep covers. Open as ``range-top``, ``window-overshoot`` and ``comp-budgets``.
   * - L6
     - The loop corrected about 0.10 of the error a cycle against 0.12 ±15%; the pump gave
       38 µA in short pulses against 55 µA at dc.
     - major
     - The deficit in short pulses is the switch drive trimming commands under about 100 ps,
       which lock never sends, since every command carries the reset overlap (188 ps at
       typical). The loss was the dump buffer, whose lag after a one-sided command returned
       charge into ``vctrl``: it now has a 40 µA tail, a 40 µm / 0.5 µm pair in weak inversion
       and 0.5 pF. Loop filter 1.82 pF.
     - cp testbench prints the charge of lone commands of 44 to 297 ps and the correction per
       cycle: 0.122 at typical, 0.115 at slow and 0.122 at fast (0.122, 0.114 and 0.124 in the
       low band); with the landing's buffer put back, 0.102 at typical (``make bench-cp
       CORNER=...``, schematic, outside CI). The model's bandwidth rows in the sign-off.
   * - L7
     - The comparator's inner nodes carried no wire load.
     - minor
     - Estimated wire loads of 2 to 3 fF on ``ibias``, ``tail1``, ``da``, ``db``, ``tail2``,
       ``ea``, ``eb`` and ``tail3`` in the comparator's subcircuit.
     - Every comparator figure of L1 is taken with them (comparator testbench).
   * - L8
     - With a 20 ps largest step the settling loop jumped by 10 to 30 ps in single cycles.
     - major
     - The loop bench integrates with trap, KLU (with a 1 TΩ shunt, without which the operating
       point was singular), trtol 1 and a 10 ps largest step, and runs in the specification's
       two-run form: the fitted model settles with the logic, and the transistor top level
       runs from its locked state through the phase step.
     - Runs at typical outside CI, recorded in the design notes (closed loop): with a 20 ps
       step the locked loop scattered by 1.25 ps cycle to cycle (largest jump 2.76 ps), with
       10 ps by 0.80 ps (2.06 ps), and the half-step run at 5 ps by 0.68 ps (2.25 ps), its
       static error and step mismatch within 0.2 ps and 0.2 points of the 10 ps run's
       (``make loop-halfstep``). Met.
   * - A1
     - A reference edge without a feedback edge within T/2 was dropped, and the lock count was
       taken over the rest.
     - critical
     - Edges are counted in every cycle; a cycle with a missing or extra ``ck_fb`` or
       ``dll_out`` edge ends the locked run, and the loop bench prints
       ``loop.edge_fault_cycles``.
     - tests/test_measure.py (``test_phase_errors_missing_edge_is_nan_not_dropped``,
       ``test_phase_errors_extra_edge_is_nan_in_either_order``) and tests/test_benches.py
       (``test_loop_figures_one_missing_feedback_edge_ends_the_run``,
       ``test_loop_figures_later_fault_sets_the_count_in_either_order``), in ``make test``.
   * - A2
     - Doubling every parsed figure, disabling the ngspice failure check, doubling the
       Select-toggle figure and averaging power over the whole run left every test passing.
     - major
     - Tests with a known answer for each: the runner's figure parser, its failure check on
       exit codes and fatal lines, the toggle figure on a known clock, and power over the
       locked cycles only.
     - Each of the four changes was applied to a copy of this landing, and ``pytest tests``
       failed on each (run once on this landing: the parser in tests/test_run.py, the failure
       check in tests/test_run.py, the toggle figure in
       ``test_vcsdl_toggle_shortest_phase_known_clock``, the power window in
       ``test_loop_figures_power_over_the_locked_cycles_only``).
   * - A3
     - The lock detector's sweep, retiming and synchroniser checks and og's pulses per window
       had no row, and ``og_runts`` ran at typical only.
     - major
     - Project rows ``lock_sweep_monotonic``, ``lock_outputs_retimed``, ``lock_sync_follow``,
       ``og_pulses_per_window_min``, ``og_pulses_per_window_max`` and ``og_runts`` in the
       sign-off configuration, at every corner.
     - Benches ``lockdet`` and ``og`` in the sign-off at typical, slow and fast. All six rows met at every corner (``signoff sim signoff/dll.toml lockdet og``, schematic, run on this landing): og gives 0 runts and 19 to 20 pulses per window, and the lock detector 1 for each check, with the window edges between 19.6 and 27.7 ps.
   * - A4
     - The delay-line range counted a step whose last cycle had an edge; at slow three steps
       gave two edges in three cycles and counted.
     - major
     - A step counts only with an edge in every cycle of it.
     - ``test_vcsdl_one_missing_edge_loses_its_step`` (missing edge in the first, middle and
       last cycle of a step), in ``make test``; range rows in the sign-off.
   * - A5
     - Documents claimed what was not run: the pump sink's sizing, a slow-cold operating
       point, figures without a run, the fast lock reason, and a CI that ran one
       configuration.
     - minor
     - Each text says what was run: R9 above gives the replica amplifier that holds the sink,
       R6 and the comparator's document give the converged slow-cold run, the pending reasons
       name what was seen, and ``.ci/run`` runs ``signoff run`` on every configuration in
       ``signoff/``.
     - Read against the runs when this table was written; figures in the design notes that
       still name no run are listed in the design notes' introduction.
   * - C1
     - At slow the searched threshold sits one comparator delay above ``vref_amp``, and codes
       16 to 22 at 400 MHz and code 8 at 200 MHz leave too little range.
     - critical
     - A band bit halves the unit current of both ramps and of the pump at the lower
       frequencies, chosen by the logic's first trial, so that every search ends between
       codes 20 and 31.
     - Delay-line testbench at the searched code at every corner and both frequencies (bench
       ``vcsdl``) and at the lowest code of the high band's search at slow, code 22 at
       272 MHz (``make vcsdl-lowcode CORNER=slow``): 0.455 and 0.559 T, -17.1°. Between the
       bands the rule leaves a gap, where the low band's search saturates at 31 (about 250 to
       305 MHz at typical); open as ``band-gap``.
   * - C2
     - The window comparators and the pump charge in flight overshot the window by 41 mV, past
       the last edge of the rise comparator.
     - major
     - ``max`` and ``min`` open the pump's own switches, and the overshoot is budgeted at
       10 mV.
     - Window testbench at typical, slow and fast (``make bench-window CORNER=...``,
       schematic, outside CI): 9.9 mV past ``vh`` at slow against 10 mV (11.0 mV at the
       furthest point of the run), 20.2 and 14.2 mV at typical, 25.1 and 28.9 mV at fast.
       ``max`` opens the up switch 59 to 105 ps after the flag, but the window comparators
       flag the crossing 480 to 650 ps late. The delay-line testbench covers only ±10 mV, so
       the finding stays open as ``window-overshoot`` with ``comp-budgets``.
   * - C3
     - Recovery was defined as the output back low, not as the earliest crossing that still
       fires at its normal delay.
     - major
     - Recovery is the earliest crossing after the reset that still fires within 10 ps of the
       normal delay, 350 ps at slow.
     - Comparator testbench with crossings 250 to 450 ps (up to 670 ps) after the reset: none
       fires within 10 ps of its normal delay at any corner. Open as ``comp-budgets``.
   * - C4
     - With Select held and the target beyond ``vh``, a miss blocked the detector and
       ``dll_out`` stopped.
     - major
     - A miss gates ``up`` only and requests a flip only in automatic mode, and only when it
       persists; the miss made by a Select toggle's held ramp requests none.
     - Logic testbench cases miss_automatic, miss_select_held, lone_miss and toggle_miss_200 (bench
       ``logic``); the pump's up switch opens on ``miss`` (cp testbench).
   * - C5
     - The 60 mV tail margin could not be met at 0.44 vdd at slow-cold.
     - major
     - The margin is taken at ``vref_amp`` and the first stage is sized for it.
     - Comparator testbench at slow-cold prints the tail's V_SD against its knee at
       ``vref_amp``: 72.9 mV of headroom (``make bench-comp CORNER=slow_cold``, once, outside
       CI). Met.

Changes of the plan studied for the comparator
----------------------------------------------

The comparator misses its delay and recovery budgets after three recorded attempts of its third
iteration (``comp-budgets`` in ``signoff/pending``), and the plan names two ways past the headroom
rule that bounds its input pair: ``vh`` and ``vref_amp`` moved down together, or the pair's wells
forward-biased below the common source. Both need review before they are adopted, so both were
sized on a small deck of one comparator on a real saw, with its loads as in the loop (runs by hand,
schematic, not kept; design notes, comp, fourth iteration).

.. list-table:: Comparator options at slow, 400 MHz, schematic
   :header-rows: 1

   * - Option
     - Delay at vl to vref_amp (ps)
     - Earliest recovery after reset (ps)
     - Range by the plan's formula (T)
   * - Taps as now, committed comparator
     - 588 to 621
     - none up to 894
     - 0.49
   * - ``vh``/``vref_amp`` at 0.36/0.38 vdd
     - 542 to 575
     - 682 to 918
     - 0.48
   * - ``vh``/``vref_amp`` at 0.32/0.34 vdd
     - 541 to 575
     - 731 to 980
     - 0.46
   * - Wells about 0.25 V below the common source
     - 560 to 593
     - none up to 955
     - 0.50

Lower taps lose more range than the faster comparator returns, and forward well bias gains
60 to 70 ps and about 0.01 T at the cost of a well bias per comparator, forward-biased junctions
(65 nA a pair at ff, 1.26 V and 125 °C) and guard rings. Neither reaches the 200 ps and 350 ps
budgets, and at 400 MHz the recovery, not the delay, sets the range. Neither change is proposed.
The next iteration stays within the plan: stages brought back to balance during the ramp's reset,
so that recovery no longer depends on how far past the threshold the last ramp ran.

Logic, model and corners landings
---------------------------------

The landings that built the logic, the model, their testbenches, the duty testbench and the
two-run loop at every corner were reviewed in turn. The rows below are those repaired with the
watchdog and the testbench work. K1, D1, D2, D4, D5 and the findings on the plan's second change
(E1 to E5) belong to the comparator, ramp-start, og and pump work and stand open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D3
     - Once an edge is lost at the bottom of the span, ``dn`` runs ``vctrl`` to ``vl``, ``min``
       stops ``dn``, ``miss`` stops ``up``, and with Select held nothing restarts the loop.
     - critical
     - A watchdog in the logic: four samples running of ``miss_s``, or of ``max_s`` or
       ``min_s`` with Select held, after the hold-off, run the flip's preset and re-arm without
       a toggle and set status bit 5. In automatic mode the flip request keeps its priority.
     - Logic cases edges_stopped_automatic, edges_stopped_select_held and
       edges_stopped_override (restart and relock, plant unable to fire below 0.155 V), and the
       watchdog bit checked quiet in the cold starts, flip_at_vh, max_one_in_four, lone_miss
       and loss_and_relock (bench ``logic``, model, 0 failures of 31). The design before the
       watchdog fails edges_stopped_select_held and edges_stopped_override (run by hand, not
       kept). The model's span against the delay-line testbench's is not compared yet
       (``review-d3-span``).
   * - V1
     - Five one-line slips of the logic each left 0 failures of 25 cases: lock on the first
       in-window sample, lock lost on the first out-of-window sample, flags acted on with
       Select held, a miss flipping while held, the configuration synchroniser bypassed.
     - critical
     - Cases that check the exact counts (lock on the eighth in-window sample and not the
       seventh, lost on the fourth out-of-window sample and not the third), that ``pd_en`` and
       ``preset`` stay steady while Select is held, and that a register word held for one cycle
       or written bit by bit is never taken.
     - Logic cases lock_count, held_flags and config_write. Each slip is a patch in
       ``tests/faults`` that ``tests/test_logic_faults.py`` applies to a copy of the RTL: every
       one gives counted failures (``make test``), and none is a listed miss.
   * - V2
     - A flip that never came back within 30 ps counted its span to the next flip, so
       chattering flips 30 cycles apart read as 30 cycles against the 60-cycle limit.
     - critical
     - A flip never back within 30 ps for 60 cycles counts as 240 cycles, four times the limit,
       and the model bench prints how many there were (``flip_never_recovered_200`` and
       ``_400``).
     - ``tests/test_model_bench.py``: a flip whose error stays at 100 ps, and chattering flips
       28 and 32 cycles apart, each give 240 with their count. Model bench at every corner: 0
       never recovered, 33/34/29 and 28/28/25 cycles (``signoff sim signoff/dll.toml model``).
   * - V3
     - Listed misses were excused by name whatever check failed, and the logic testbench's
       plant was a fit from before the delay law was refitted.
     - major
     - A listed case is excused only when its verdict shows its stated precondition missed
       and nothing else. ``model/params/typical.toml`` is written by ``make model-params`` from
       the model bench's typical run and says so in its first lines.
     - ``tests/test_logic_bench.py`` (a listed case failing on another check counts; a garbled
       or missing verdict fails). On the regenerated plant the logic testbench gives 0 failures
       of 31, the three drift cases pass (two through the watchdog) and the three 400 MHz cases
       that were listed now pass their precondition (40 mV to the window's edges).
   * - V4
     - The pending row for S2 said a miss in automatic mode requests a flip, and cited
       miss_automatic, which asserted that Select does not change.
     - major
     - miss_automatic applies the slope change at each of the four reference cycles of a logic
       cycle and checks that misses in two samples running, from the plant's own ``miss_s``
       with no ``max_s`` or ``min_s``, drop ``pd_en`` and toggle Select, and that every
       alignment relocks.
     - Logic case miss_automatic (bench ``logic``, model): the miss-requested flip happens at
       one alignment on the regenerated plant, where the others flip on ``min_s``. The
       ``review-s2`` row says what was run.
   * - W1
     - The design notes held 177 notes in 34,000 words with one comparator study twice, and 24
       of the 47 pending rows ran over 400 characters.
     - major
     - One note per design failure in about eight lines, studies moved to each block
       document's open points, one pending line per row with its figure, limit and cause.
     - ``doc/design_notes.rst``: 66 notes in 745 lines. No pending row is longer than 300
       characters (``awk 'length > 300' signoff/pending`` prints nothing).
   * - W2
     - The Python packages imported each other both ways, and the slope search was written six
       times, with copies that disagreed.
     - major
     - Four layers: ``sim`` (corners, ngspice runs, measurements, deck helpers, d_cosim, the
       search), ``model`` on it, the cocotb testbenches ``tb`` on the model, and the bench
       commands ``jingle_ramp`` on top. The loop bench calls the model's fit and the settling
       run of ``tb`` instead of holding either. The search is ``sim/search.py``, beside the
       RTL's, and the saw and duty decks walk tables generated from it.
     - ``tests/test_layers.py`` parses every file of the four packages and fails on an upward
       import (none today). ``tests/test_search.py``: threshold plants in both bands, the
       saturated search, and ngspice walking the generated tables over all 64 answer
       sequences as Python does. Model, og, delay-line, duty, saw and loop benches at typical
       gave the figures of the code before the change (schematic and model, runs by hand).
   * - T1
     - The documents omitted how long ``rst`` must be held, and overstated lock_time_400,
       flip_recovery_400, bandwidth_widest_200 and the static error.
     - major
     - Logic document, README and pending rows state the limits found.
     - Documents only, nothing run.
   * - T2
     - The documents tied the error bit at fast and 400 MHz to an early ``rst`` release
       alone; the fast-hot crossing ends there with ``rst`` held.
     - major
     - Logic document, README and ``band-gap`` row state it.
     - Documents only, nothing run.
