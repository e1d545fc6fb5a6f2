Control logic (dll_ctrl)
========================

``rtl/dll_ctrl.sv`` runs on ``clk_logic`` (f_ref/4, 50 to 100 MHz). It searches the
slope code after reset, arms the phase detector, changes Select when ``vctrl``
leaves the window, restarts a loop that has lost its edges, declares lock and
holds the registers. Every output comes from
a flop. ``rst`` clears every flop at once and is released through a two-flop
synchroniser, so the logic starts two edges after ``rst`` falls. The inputs from
the IP (``hit_s``, ``max_s``, ``min_s``, ``miss_s``, ``early``, ``late``) change
after the falling edge of ``ck_ref`` and are sampled directly. lockdet holds
``max_s``, ``min_s`` and ``miss_s`` high from any reference cycle in which their
inputs were high until the logic has sampled them, so a flag that lasts one
reference cycle in four is never missed. The configuration inputs come from
another clock domain and pass two-flop synchronisers.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - ``clk_logic`` from div4
   * - rst
     - in
     - asserts at once, active high; released on the second ``clk`` edge after it falls. Hold
       ``rst`` high while ``ck_ref`` runs for at least 100 reference cycles.
   * - hit_s
     - in
     - synchronised hit flag from lockdet
   * - max_s, min_s, miss_s
     - in
     - synchronised window and miss flags from lockdet, held over the logic period
   * - early, late
     - in
     - lock window flags from lockdet
   * - duty_reg[2:0], mode_reg[1:0], sel_value_reg, slope_reg[5:0]
     - in
     - configuration registers, synchronised inside
   * - code[4:0], band
     - out
     - slope code and band of both ramps and the pump (band 1 is the low band)
   * - sel
     - out
     - Select, to polmux
   * - pd_en, preset
     - out
     - detector enable, and the preset of ``vctrl`` to ``vinit``
   * - code_chg
     - out
     - high for the logic cycle after every change of ``code`` or ``band``
   * - duty[2:0]
     - out
     - duty code, to pwdac
   * - status[5:0]
     - out
     - {watchdog, band, sel, error, loss_of_lock, lock}

Start-up and slope search
-------------------------

In reset the outputs are ``code`` 20, ``band`` 0, Select high, ``preset`` high,
``pd_en`` low and ``code_chg`` high. The first two logic cycles after the release
are the band trial. The ramp runs at code 20 in the high band, and a hit read at
the end of the trial selects the low band, which halves the unit current of both
ramps and of the pump.

The search then finds the largest code whose ramp misses ``vref_amp`` by
successive approximation, in five trials of two logic cycles each. A trial
drives its code on the first edge, and ``code_chg`` is high for that cycle, so
hitdet ignores the ramp that was running when the code changed. ``hit_s`` is read
on the second edge after it. A trial without a hit keeps its bit. The search ends
one code above the largest code without a hit. When no trial hit, that code would
be 32, so the result saturates at 31 and the error bit is set.

The final code is driven with ``preset`` still high and ``pd_en`` low, followed
by the tree wait of two logic cycles, after which ``preset`` falls and ``pd_en``
rises on the same edge. The detector arms on the next falling edge of ``ck_ref``.
The search runs after every reset, in every mode. In mode 1 or 2 Select takes
``sel_value`` on the edge that drives the final code, and in mode 2 that edge
drives the slope register's code and band instead of the searched ones.

Hold ``rst`` high while ``ck_ref`` runs for at least 100 reference cycles. When
it is released sooner after ``ck_ref`` starts, the band trial reads ramps whose
bias has not settled, and at fast and 400 MHz the search then ends at code 31 in
the low band with the error bit set.

At the fast-hot crossing (ff, 125 °C, 1.26 V) and 400 MHz the search ends at
code 31 in the low band with the error bit set even with ``rst`` held, because
the band trial at code 20 hits. This comes from a schematic run of the top
level's delay path at that corner, with ``ramp1`` started at ground as a held
``rst`` leaves it and ``hit`` read on the last 6 of 12 ramps; no bench of the
project repeats that run, and the delay-line testbench has not been run at the
crossings.

.. list-table:: Start-up, in logic cycles from the falling edge of ``rst``
   :header-rows: 1

   * - Step
     - Cycles
   * - reset release
     - 2
   * - band trial
     - 2
   * - five trials
     - 10
   * - tree wait
     - 2
   * - total, to ``pd_en`` rising
     - 16 (64 reference cycles)

The architecture's lock-time account has 12 reference cycles for reset,
synchronisers and arming and 40 for the search. The band trial and the tree
wait add 12 more, which brings its worst case to 188 reference cycles at
200 MHz and 175 at 400 MHz against the 200-cycle limit.

Select changes
--------------

Every change of Select, and every change of the slope code or band after the
search, runs one sequence:

1. ``pd_en`` falls and ``preset`` rises on the edge that takes the request.
2. Two logic cycles later Select toggles (or takes ``sel_value``), and the new
   code and band are driven.
3. Two logic cycles later, when the new edges have passed a tree replica of up to
   2.2 reference periods to ``ck_fb``, ``preset`` falls and ``pd_en`` rises.

A change written through ``mode_reg`` and ``sel_value_reg`` while the detector is
armed therefore never reaches Select directly (design review S3). From the request
to ``pd_en`` rising a flip takes 16 reference cycles, 4 more than the
architecture's flip account of 12, which leaves 49 of the 60 cycles allowed for
flip recovery.

In automatic mode ``max_s`` or ``min_s`` in one sample requests a toggle, and
``miss_s`` requests one when it is high in two samples running. Requests wait
for the hold-off of 8 logic cycles from ``pd_en`` rising, and a flag still
present when it ends is acted on at once (design review R1). The sample of
``miss_s`` is kept every cycle, so a miss present in the last sample of the
hold-off and the first after it also counts. A miss gates ``up`` in the pump, as
``max`` does, and leaves ``dn`` free, so the reference-first ``dn`` pulse of the
missing edge brings ``vctrl`` back into the span (design review S2 and C4). A
lone miss, such as a ramp cut short by a ``ck_ref`` edge that comes early in a
phase step, therefore recovers through ``dn`` without a toggle. A ramp whose top
stays below ``vctrl`` misses again and again, and then Select toggles. With
Select held (modes 1 and 2) a miss never requests a toggle. The ramp that polmux
holds in reset at a toggle ends without a crossing and makes one miss. It
arrives during the tree wait, when no request is taken, and the hold-off covers
any later sample, so it never causes a second toggle.

Watchdog
--------

A loop can lose every ``dll_out`` edge, for instance when a disturbance takes
``vctrl`` below the lowest level at which the rise comparator fires (design
review D3). The reference-first ``dn`` of the missing edges then runs ``vctrl``
to ``vl``, where ``min`` stops ``dn`` and ``miss`` stops ``up``. In automatic
mode ``min`` or the repeated miss flips Select, but with Select held nothing
else would restart the loop.

The watchdog counts two runs of samples: ``miss_s`` in every mode, and
``max_s`` or ``min_s`` while Select is held (modes 1 and 2). It counts only in
the running state once the hold-off has ended, so it never acts during the
search, a preset or the hold-off, and a sample without the flag restarts its
count. On the edge that takes the fourth sample of either run the logic drops
``pd_en`` and raises ``preset``, drives the code and band again after two cycles
without toggling Select, and re-arms after the tree wait, the same sequence as a
flip. Lock is dropped, ``loss_of_lock`` is set if lock was declared, and status
bit 5 is set until reset.

In automatic mode a flip request is taken first, because a flag in one sample or
a miss in two samples running already requests one, so there the watchdog is
only a backstop and never toggles Select. Flags shorter than four samples, and a
lone miss, leave ``pd_en`` and ``preset`` alone while Select is held.

Lock detection
--------------

While the detector is armed each logic cycle takes one sample of the lock
detector. A sample is in the window when ``early``, ``late`` and ``miss_s`` are
all low. Lock is declared after 8 consecutive samples in the window and lost
after 4 consecutive samples out of it, or at the start of any Select or slope
change. Losing a declared lock sets ``loss_of_lock``, which holds until reset,
and lock may be declared again.

``miss_s`` takes part because a ramp without a crossing leaves a cycle without a
``dll_out`` edge, which the window flops alone may not show. With ``ck_fb``
stopped altogether the late flop gets no clock and reads its reset state, so the
sample is out of the window on ``late`` as well.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Function
   * - duty
     - 3
     - duty code, passed to ``duty[2:0]``
   * - mode
     - 2
     - 0 automatic; 1 Select held at ``sel_value``; 2 slope from ``slope``, Select held at ``sel_value``; 3 behaves as 0
   * - sel_value
     - 1
     - Select in modes 1 and 2
   * - slope
     - 6
     - bit 5 the band, bits 4 to 0 the code, in mode 2
   * - status
     - 6
     - read only, below

.. list-table:: Status bits
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 0
     - lock
     - 8 consecutive samples in the window, not lost since
   * - 1
     - loss_of_lock
     - a declared lock was lost (sticky until reset)
   * - 2
     - error
     - the search saw no hit and stopped at code 31
   * - 3
     - sel
     - Select as driven
   * - 4
     - band
     - band as driven
   * - 5
     - watchdog
     - the watchdog has preset and re-armed the loop (sticky until reset)

Each configuration word passes two flops and is taken only when two successive
synchronised samples agree, so bits that cross on different edges never show a
mode or slope code that was not written. A write reaches the logic on the fourth
edge after it appears on the inputs. A slope code far from the searched one
can shrink the delay range or stop the rise comparator (design review R11), and
Select is held in mode 2 for that reason.

Timing constants
----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Unit
   * - TRIAL_CYCLES
     - 2
     - logic cycles a search trial
   * - BAND_TRIAL_CODE
     - 20
     - code of the band trial (high band)
   * - PRESET_CYCLES
     - 2
     - ``preset`` before Select moves
   * - TREE_WAIT_CYCLES
     - 2
     - Select or code change to ``pd_en`` rising
   * - HOLDOFF_CYCLES
     - 8
     - ``pd_en`` rising to the first request taken
   * - LOCK_SAMPLES
     - 8
     - consecutive samples in the window for lock
   * - UNLOCK_SAMPLES
     - 4
     - consecutive samples out of the window to lose it
   * - WATCHDOG_CYCLES
     - 4
     - samples running of a flag before the watchdog acts

Counters are five bits wide, so each constant must lie between 1 and 31
(``HOLDOFF_CYCLES`` may be 0).

Co-simulation
-------------

``sim/cosim.py`` puts the logic into an ngspice deck. ``fragment(folder)``
compiles the RTL with a wrapper of scalar ports (``dll_ctrl_cosim``) into
``folder/dll_ctrl.vvp`` and returns the deck lines. Each IP output that the logic
reads is loaded by a kit ``sg13g2_buf_1`` whose output goes through an
``adc_bridge`` at ``vdd``/2 with 5 ps delays. ``rst`` and the configuration nets
(``duty_reg0`` and so on) come from the bench through the same bridge. The
``d_cosim`` instance runs Icarus (``ivlng``) with a 100 ps delay, about a kit
flop's clock to output. Each register output leaves through a ``dac_bridge`` with
40 ps edges into a kit ``sg13g2_buf_1`` on the bench supply, which drives the IP,
and the status bits leave on nets ``status0`` to ``status5`` through the bridge
alone.

Verification
------------

Lint and synthesis, run on the current RTL:

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``verilator --lint-only -Wall rtl/dll_ctrl.sv``
     - no warning
   * - ``yosys -p "read_slang rtl/dll_ctrl.sv; synth -top dll_ctrl; stat"``
     - no warning, 461 cells of which 115 flops

The reset test (``python -m tb.reset_test``, ``tb/reset_tb.sv`` in Icarus) holds
every input at x, asserts ``rst`` with the clock still x, runs four clock cycles
in reset with the inputs x, then drives the inputs, releases ``rst`` and runs 60
cycles. It prints ``reset_unknown_outputs``, the number of output bits that were
x or z at any of the 67 checks from the assertion of ``rst`` on. It prints 0. A
copy of the RTL with the reset of ``code`` removed, made in a temporary folder by
``tests/test_logic_reset.py``, gives 6 (the five code bits and ``code_chg``), and
a copy without the reset of the watchdog bit gives 1.

The co-simulation smoke test (``tests/test_cosim.py``) runs the fragment at the
typical corner with a 200 MHz ``clk_logic`` from a 50 Ω pulse source through a kit
buffer, ``rst`` released at 10 ns and ``hit_s`` stepped so that the search must
drive the trials 20, 16, 24, 20, 22 and 21 and end at 22. It checks every trial
code on the kit buffers' outputs, the sequence of ``preset``, ``pd_en``, ``sel``,
``code_chg``, ``duty`` and ``status``, and that ``pd_en`` rises 180 to 350 ps after
its ``clk_logic`` edge. It takes about 17 s of CPU.

Logic testbench
---------------

``python -m jingle_ramp.logic_bench`` (bench ``logic``) runs the reset test and the cases
of ``tb/cases.py`` in cocotb on Icarus, each closed around the loop model
(``model.loop.Plant``) as its plant (``tb/harness.py``). ``--params`` names
another parameter file for the plant and ``--rtl`` another copy of the design.
At each rising edge of ``clk`` the harness reads the logic's outputs, runs the
plant for four reference cycles, and drives the plant's sense outputs into the
logic at the falling edge. A case may put a stimulus on those inputs in place of
the plant's value, and the case says so. The expectations use the
architecture's constants (hold-off 8, preset 2, tree wait 2, lock 8, unlock 4
and watchdog 4 samples, configuration latency 4 edges), never the design's own
parameters, so a design built with another hold-off fails.

Every case prints one line, PASS or FAIL with its name and the checks it made,
each failed check marked ``missed:``. Some checks are preconditions, conditions
of the scenario rather than of the logic (a target that both polarities reach,
a plant that loses its edges). A failed precondition ends the case, and its line
then starts ``FAIL NAME: precondition LABEL missed:``. The bench prints
``failures``, ``cases`` and ``reset_unknown_outputs``, and stops with an error
when a case prints no verdict, a line cannot be read, or the lines disagree with
the simulator's count of failed cases.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Checks
   * - cold_start_400, cold_start_200
     - lock within 200 reference cycles of reset release and held, phase error within 30 ps from lock on, band 0 at 400 MHz and 1 at 200 MHz, code 20 to 31, at most one Select change, watchdog bit 0 throughout; tree delay 3.1 ns (400 MHz) and 7.3 ns (200 MHz)
   * - band_choice_400, band_choice_200
     - band trial at code 20 in the high band, band follows its hit, every trial code follows the hits read, the result is one above the largest code without a hit, ``code_chg`` high exactly after each code change
   * - calibration_fails
     - every ramp slope of the model halved (design review R6): no hit, code 31 in the high band, error bit set, detector armed at code 31 (the ramps then miss ``vinit``, so Select may toggle after arming)
   * - max_after_flip, max_after_flip_200
     - design review R1: from reset at a target that both polarities reach with 5% of the window to spare (precondition ``overlap``), one cycle of ``max_s`` (a stimulus) starts a flip; ``max_s`` held high from the re-arming for 10 cycles gives the decision 8 cycles after ``pd_en`` rose and the toggle 2 cycles later; held for 6 cycles, no request is taken before the hold-off's end and none from the stimulus
   * - toggle_miss, toggle_miss_200
     - design review C4: as above, with ``miss_s`` held high from the toggle until two cycles after the re-arming; the plant's held ramp makes a miss, no request is taken before the hold-off's end and none from the miss; relock
   * - flip_at_vh
     - the target 0.1 T beyond the delay at ``vh`` in Select high, at four phases of ``ck_ref`` against the logic clock: at least one flip, relock, watchdog bit 0 throughout
   * - max_one_in_four
     - locked at a target that both polarities reach, then ``max`` at the plant's synchroniser input high in one reference cycle of four, twice, at each of the four phases against the logic clock (the pump still takes the comparator's ``max``): exactly one flip, taken at the first sample that has ``max_s``, relock, watchdog bit 0 throughout
   * - select_write_armed, select_write_armed_200
     - design review S3: locked in Select high at a point that Select low also reaches (precondition ``overlap``), then mode 1 with ``sel_value`` 0 written; ``pd_en`` low and ``preset`` high for the two cycles before Select moves, ``pd_en`` rises at least two cycles after it, loss of lock set, relock in Select low
   * - miss_automatic
     - design review S2 and V4: locked 30 mV under ``vh``, then the model's slopes lowered until the last crossing that still fires lies 10 mV under ``vctrl``, the change taking effect at each of the four reference cycles of a logic cycle in turn; where the plant's own ``miss_s`` is high in two samples running with neither ``max_s`` nor ``min_s``, ``pd_en`` falls on the edge that takes the second and Select toggles two cycles later, and at least one alignment must give that (precondition ``alignment``); relock and watchdog bit 0 at every alignment
   * - miss_select_held
     - design review S2 and C4: the same slope change in mode 1; no Select change (the line says whether the watchdog acted), relock
   * - beyond_top_automatic, beyond_top_select_held
     - design review S2: as above, and the target then moved 0.1 T beyond the delay at the lowered ramp's top, which lies under ``vh``; mode 0 flips on the plant's own flags (``miss_s`` in two samples running, or ``min_s`` where the missing edges let the detector slip and run ``vctrl`` to ``vl``), relocks, and leaves the watchdog bit at 0; mode 1 sees ``miss_s``, makes no Select change and keeps ``dll_out`` edges in at least 30 of the last 40 reference cycles
   * - edges_stopped_automatic, edges_stopped_select_held, edges_stopped_override
     - design review D3: the model's rise comparator given a recovery long enough that no crossing below 15% of the window above ``vl`` fires, locked 40 mV above that level in mode 0, 1 or 2, then ``ck_ref`` 0.45 T early; the lost edge's ``dn`` takes ``vctrl`` below the level, and for at least 4 reference cycles there is no ``dll_out`` edge while ``min`` and ``miss`` are set (precondition ``edges``). Mode 0: a flip requested by the plant's own flags acts, watchdog bit 0. Modes 1 and 2: the plant's own ``min_s`` or ``miss_s`` in the 4 samples before ``pd_en`` falls, the watchdog bit set on that edge and held, ``pd_en`` low and ``preset`` high for 4 cycles and then re-armed, no Select change, code kept. Relock in every mode
   * - held_flags
     - design review V1: locked at ``vinit`` in mode 1 and again in mode 2; a stimulus of ``max_s`` and ``min_s`` in one to three samples running, two runs of three one sample apart, a lone ``miss_s`` and three running: ``pd_en`` high, ``preset`` low, watchdog bit 0 and Select unchanged throughout; then ``max_s``, ``miss_s`` and ``min_s`` each in 4 samples running: ``pd_en`` falls on the edge that takes the fourth, the watchdog bit is set, ``preset`` is high for 4 cycles and Select does not change; relock
   * - lone_miss
     - locked in mode 0, then ``ck_ref`` 0.45 T early, which ends one ramp before its crossing: one miss, ``miss_s`` in one sample, no Select change, relock, watchdog bit 0; then ``miss_s`` in two samples running (a stimulus) gives a toggle 4 cycles after the first
   * - override_zero, override_k_minus_2, override_k_plus_4, override_31
     - design review R11: locked at ``vinit`` in mode 1, then mode 2 with the code written; ``pd_en`` low before the code moves, the code and band held, ``code_chg`` for one cycle, no Select change; relock where the model's line delay reaches the target within the window, no lock where it does not
   * - mode_three
     - mode 3 written with ``sel_value`` 0 and a slope while locked changes nothing; one cycle of ``max_s`` then gives a toggle as in mode 0
   * - loss_and_relock
     - tree delay stepped by 0.2 T after lock: lock falls within 6 logic cycles, loss of lock set and held, no Select change, relock, watchdog bit 0
   * - lock_count
     - design review V1: locked at ``vinit``, then ``early`` high (a stimulus) in 3 samples, one of the plant's samples in the window, 3 more and one in: lock kept; then 4 running: lock held after the third and lost after the fourth, ``loss_of_lock`` set on that edge; then 7 of the plant's samples in the window, one out and 8 in: no lock after the seventh of either run, lock after the eighth of the second
   * - reset_in_search
     - ``rst`` raised after three trial codes: outputs at their reset values at once; the search run again gives the undisturbed code; lock
   * - config_write
     - design review V1: locked, then duty 3 written, which shows on the fourth edge after the write; duty 6 on the inputs for one cycle never shows; duty 3 to 4 with bit 2 a cycle ahead of the others (7 for one cycle) never shows 7 and gives 4 on the fourth edge after the last bit; mode 1 with ``sel_value`` 0 for one cycle moves neither Select, ``pd_en`` nor lock

The cases that need a target in both polarities run at 400 and at 200 MHz. The bench lists
the 400 MHz cases max_after_flip, toggle_miss and select_write_armed as cases that can fail
for a reason outside the logic, each with its precondition ``overlap``: on some fitted
parameters the model's two polarities at 400 MHz share no target with 5% of the window to
spare (the delay line's range_overlap miss). A listed case still runs and prints its verdict.
It is left out of ``failures`` only when its line shows that precondition failed and no other
check, and any other failure of it counts.

Other testbenches can close the logic around the model in the same way.
``tb.harness.Loop(dut, plant, fref)`` holds one run: ``configure`` writes the
registers, ``reset`` holds ``rst`` for two logic cycles while the plant runs on the
reset outputs, and ``run`` steps logic cycles. ``records`` holds one entry per
logic cycle (outputs, the status bits including ``watchdog``, what the plant
returned and what the logic was given, and the plant's reference-cycle count),
and ``release_ref`` is the plant's reference-cycle count at the release of
``rst``. ``tb.runner.run`` builds the design for Icarus, with parameter
overrides if given, runs a cocotb test module and returns the number of tests,
the number failed and the verdict lines.

A step of ``ck_ref`` alone is no disturbance for this loop, because the step
passes through the delay line to ``ck_fb`` within the loop's latency, so the
loss-of-lock case steps the tree delay.

Planted faults
--------------

Each patch in ``tests/faults`` changes one line of a copy of the RTL and says in
its first lines that it is a deliberate test bug. ``tests/test_logic_faults.py``
applies each to a copy in a temporary folder, runs the logic testbench on the
copy with ``--rtl`` and requires at least one counted failure. A slip that the
testbench misses would stay in that test as a listed miss (an expected failure
with its reason); there is none. The sign-off plants ``select_holdoff`` itself.
The cases that failed on each, from ``python -m jingle_ramp.logic_bench --rtl COPY`` on the
committed parameters and on the regenerated ones (below), both model:

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Failing cases, counted
   * - logic_lock_first_sample
     - lock on the first in-window sample
     - lock_count
   * - logic_unlock_first_sample
     - lock lost on the first out-of-window sample
     - lock_count
   * - logic_flags_while_held
     - ``max`` and ``min`` request a flip in modes 1 and 2
     - held_flags, edges_stopped_select_held, edges_stopped_override; beyond_top_select_held on the regenerated parameters
   * - logic_miss_while_held
     - a miss in two samples running requests a flip with Select held
     - as above
   * - logic_config_unsynchronised
     - configuration registers taken straight from their inputs
     - config_write
   * - select_holdoff
     - ``HOLDOFF_CYCLES`` of 0
     - max_after_flip_200, toggle_miss_200, mode_three; max_after_flip, toggle_miss and beyond_top_select_held on the regenerated parameters

Results
-------

All figures below are from ``python -m jingle_ramp.logic_bench`` on the model, the RTL in Icarus.

.. list-table::
   :header-rows: 1

   * - Plant parameters
     - failures
     - cases
     - reset_unknown_outputs
     - Listed 400 MHz cases
   * - ``model/params/typical.toml`` (committed)
     - 0
     - 31
     - 0
     - fail on ``overlap`` alone: best common target 14 mV from the window's edges against 19.6 mV
   * - ``--params`` on the model bench's current typical fit (``python -m jingle_ramp.model_bench --corner typical`` on the committed netlists)
     - 0
     - 31
     - 0
     - pass: common target 40 mV from the window's edges

On both files the searches end at code 29 in the high band at 400 MHz and at code 25 in the low
band at 200 MHz, and the 200 MHz common target lies 39 and 50 mV from the window's edges. The
cold starts lock 120 and 116 (400 MHz) and 124 and 124 (200 MHz) reference cycles after reset
release. The edges-stopped cases take the lowest level that fires to 0.155 V with a recovery of
607 ps. In modes 1 and 2 the watchdog acts after 17 reference cycles without an edge and with
``min`` and ``miss`` set, and the loop relocks in Select high. The model bench's runs of the
logic (``model.scenarios`` at 200 and 400 MHz on the regenerated parameters and their -40 and
125 °C variants, run by hand through ``jingle_ramp.model_bench.run_logic``) give the same results with the
watchdog as without it.

The drift cases differ between the two files. On the committed file miss_select_held recovers
through ``dn`` without the watchdog. On the regenerated file the three misses after the slope
change put about 85 mV each on ``vctrl`` through the reference-first ``dn``, which the steeper
delay law (0.67 against 0.03 ns/V with the crossing level) turns into an error beyond half a
period. The detector then slips a cycle and runs ``vctrl`` to ``vl``, where ``min`` stays set.
In mode 0 that ``min_s`` flips Select. In mode 1 the watchdog presets and re-arms after four
samples of ``min_s``, and the loop relocks; without the watchdog the same case never relocked
(worst error 1093 ps). beyond_top_select_held repeats that restart while its target is out of
reach, and keeps ``dll_out`` edges in 36 (committed) and 31 (regenerated) of its last 40
reference cycles. In miss_automatic the plant's misses reach two samples running without
another flag when the change takes effect at reference cycles 1 and 2 of the logic cycle on the
committed file, and at reference cycle 2 on the regenerated one, where at cycle 1 ``min_s``
arrives in the second sample too. At the other alignments the flip comes from ``min_s`` or, on
the committed file, the misses recover through ``dn``.

The design before the watchdog, run by hand against these cases on both files, never drops
``pd_en`` in edges_stopped_select_held and edges_stopped_override and does not relock there.

The parameters carry the rise comparator's recovery, and where a case looks for a point that
both polarities reach, it skips the levels without an edge.

Open points
-----------

The charge that a missing ``dll_out`` edge puts on ``vctrl`` is unchanged. On the current typical
fit three misses take ``vctrl`` down by about 85 mV each through the reference-first ``dn``, and
the loop recovers only through the flip (mode 0) or the watchdog (modes 1 and 2), not through
``dn`` alone. A repair belongs to the miss rule or to the pump in a cycle without an edge.
