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
       21 cycles with a static error of 4.5 ps). The model sweep over 64 start phases and the
       logic case with ``max`` just after a flip belong to the model and the logic, which are
       pending.
   * - R2
     - Duty taps spanning 35.5·r points cannot give both ≤ 30% at code 0 and ≥ 65% at code 7
       for r between (k-1)/k and 1.
     - critical
     - pwdac taps for nominal duties of 24 to 69.5% in steps of 6.5 points, 0.06 to 0.28 of
       vdd.
     - pwdac testbench prints the taps (``make bench-pwdac``). The duty testbench over corners
       and 12 mismatch samples is pending.
   * - R3
     - Lock declaration and synchronisers were left out of the lock-time budget, which reached
       259 cycles at 200 MHz.
     - critical
     - hitdet ignores the first ramp after a code change, Hit is synchronised in the ck_ref
       domain, five search trials, lock after 8 samples.
     - hitdet testbench (``code_chg_ignored``); the model's lock-time runs are pending.
   * - R4
     - The bandwidth window ignored the tree replica's latency; at g = 0.167 the bandwidth
       reached f_ref/19 with four cycles of latency.
     - major
     - g = 0.12 (C_LF = 2.1 pF, pump and ramp on the same unit current) held within ±15%.
     - Pump and ramp units are both ibias/4 (saw and cp testbenches). The closed loop at
       typical corrects about 0.10 of the error a cycle, at the lower edge of the band
       (pending as ``loop-gain``). The model's bandwidth rows at one to four cycles of latency
       are pending.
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
     - comp testbench at slow-cold (``make bench-comp CORNER=slow_cold``, outside CI): its
       operating point did not converge, and no slow-cold figure was printed. At slow the
       first tail is 90 mV short of saturation at ``vref_amp``; R6 stays open (pending as
       ``review-r6``). The logic case with Hit stuck low is pending.
   * - R7
     - Fixed delays in the high time spread the 50% duty beyond its budget.
     - major
     - A at 300 ps nominal and ±60 ps over corners, taps centred in the quantization band.
     - Duty testbench over corners and mismatch, pending.
   * - R8
     - The jitter budget left out the ramp current source's noise (1.4 ps at V_ov = 0.2 V).
     - major
     - Ramp sources at V_ov ≥ 0.3 V.
     - saw testbench prints the source's V_ov; the jitter estimate is pending.
   * - R9
     - At slow the pump sink is below its saturation voltage at vl and loses 10 to 20% of its
       current.
     - minor
     - Sink sized for V_DS,sat ≤ 50 mV, current within 5% down to vl.
     - cp testbench at slow with vctrl at vl and vh (``make bench-cp CORNER=slow``).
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
     - Logic testbench with overrides of 0, k-2, k+4 and 31, pending.
   * - S1
     - og set by a fall edge without a rise (reset released between a rise and its fall
       crossing) clears both flops on the next rise and emits runts every cycle until the next
       reset.
     - major
     - The fall flop's D input is the rise flop's output, so a fall without a rise is ignored.
     - og testbench releases ``rst`` at eight phases of the cycle and prints ``runt_count``;
       the sign-off holds it at 0 at typical (project row ``og_runts``).
   * - S2
     - After the only slope search, temperature drift can leave the ramp's top below the max
       threshold plus the window offset; vctrl then passes the ramp's top before ``max``
       asserts, the rise comparator stops firing and the detector reads the missing edge as a
       late one.
     - major
     - A ramp that ends without a rise crossing blocks the detector for that cycle and counts
       as ``max``. This is a rule for the logic and the model, written into the control logic's
       description (its Rules section) until they are built.
     - Model case that calibrates at one temperature extreme and runs at the other, pending
       with the model.
   * - S3
     - A Select change through the debug register (mode 1, ``sel_value``) with the detector
       armed leaves a 1.5 T interval; the detector keeps its pairing, drives vctrl to vl and
       the loop sticks 0.38 T off.
     - major
     - Every Select change, including those from ``mode`` and ``sel_value``, runs the same
       sequence: detector off, preset, toggle, wait for the new edges to reach ck_fb, re-arm.
       This is a rule for the logic, written into its description (its Rules section).
     - Logic testbench case, pending with the logic.
   * - S4
     - The lock window t_w had no value; a window at the flops' pins of ±30 ps never shows lock
       once setup is counted, and 200 ps shows lock with large errors.
     - major
     - Both window edges are specified between 15 and 30 ps at every corner, measured on the
       transistor lockdet with flop setup included, and the model takes them from there.
     - lockdet testbench prints ``edge_early_ps`` and ``edge_late_ps`` at typical, slow and
       fast, and the sign-off holds both between 15 and 30 ps at every corner (project rows
       ``lock_window_early`` and ``lock_window_late``); the model's use of them is pending.
