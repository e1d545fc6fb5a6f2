Lock detector (lockdet) and hit detector (hitdet)
=================================================

Lock detector
-------------

Design
~~~~~~

``spice/lockdet.spice`` samples ``fb`` around the rising edge of ``ref`` with two
kit flip-flops (sg13g2_dfrbp_1) in a mirrored pair. The early flop is clocked by
``ref`` and samples an inverted, delayed copy of ``fb``. The late flop is clocked
by ``fb`` and samples the same copy of ``ref``. ``early`` is high when ``fb``
rises before ``ref`` by more than the window edge, and ``late`` is high when it
rises after ``ref`` by more than the edge. Both low means the phase error is
inside the window. Because the two halves are copies of each other, the edges
are symmetric about zero and the setup time of the flop enters both edges
alike.

Each half has two branches from its pin. The clock branch is two inverters, the
second with a 0.4 µm PMOS, so that the clock reaches the flop with a slow rising
edge. The data branch is one inv_1-sized inverter followed by 7 kΩ of rppd into
the flop's D input. The data edge seen by the flop is therefore a falling one,
whose setup is about 40% shorter than that of a rising edge and spreads less
over corners. The window edge is the sum of three terms: the falling-data setup,
which grows by 2.3 times from fast to slow, the rppd delay, which barely moves,
and minus the extra clock delay of the weak PMOS, which grows faster than the
setup. The sizes were chosen so that these terms hold the edge between 15 and
30 ps at typical, slow and fast.

The outputs are taken from flops clocked on the falling edge of ``ref``
(inverted by three kit inverters from the pin). ``early`` and ``late`` are
retimed by one flop each, which also brings ``late`` out of the ``fb`` domain.
``hit``, ``max``, ``min`` and ``miss`` each pass two flops (sg13g2_dfrbpq_1) on
the same clock. Every output therefore changes about half a cycle after the ``ref``
rising edge, when the control logic, clocked by ``clk_logic`` from div4 a few
hundred picoseconds after that rising edge, is not sampling. The ``fb`` pin
carries a dummy of the first two inverters of that clock chain, so both pins
see the same load.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - ``ck_ref``, about 7.5 fF (three inv_1-sized inputs)
   * - fb
     - in
     - ``ck_fb``, the same load as ``ref``
   * - hit
     - in
     - from hitdet, ``ck_int`` domain
   * - max, min
     - in
     - window comparator outputs, asynchronous
   * - miss
     - in
     - from hitdet, ``ck_int`` domain
   * - early
     - out
     - ``fb`` leads ``ref`` by more than the window edge
   * - late
     - out
     - ``fb`` lags ``ref`` by more than the window edge
   * - hit_s, max_s, min_s, miss_s
     - out
     - synchronised copies
   * - vdd, vss
     - supply
     -

All six outputs change after the falling edge of ``ref`` and hold for a full
cycle. ``early`` and ``late`` describe the ``ref`` and ``fb`` rising edges of the
previous cycle. A synchronised output follows its input within two ``ref``
cycles.

Window edges
~~~~~~~~~~~~

The edge is the ``fb`` offset at which ``early`` or ``late`` changes, measured
between the pins at vdd/2 with both pins driven by kit inv_2 from 40 ps pulse
sources behind 50 Ω. Figures come from the schematic, printed by
``make bench-lockdet CORNER=typical`` (and ``slow``, ``fast``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - edge_early_ps
     - -26.7
     - -22.9
     - -22.0
   * - edge_late_ps
     - 26.1
     - 19.8
     - 22.0
   * - window_centre_ps
     - -0.3
     - -1.5
     - 0.0
   * - sync_latency_cycles
     - 1.72
     - 1.76
     - 1.68
   * - power_uw
     - 174
     - 146
     - 206

Both edges lie between 15 and 30 ps at the three corners. The lock time model
must take an error as inside the window when it lies between the early and the
late edge of the corner in this table. The widest edge is 26.7 ps (early,
typical), so lock always means an error under 30 ps. At typical a loop with
22 ps of static error and a few picoseconds of jitter shows lock, but at slow
(late edge 19.8 ps) and at fast (22.0 ps) it may not. The edges move by 7 ps
over the corners, with typical above both slow and fast, so no placement of the
window serves both aims at every corner, and the 30 ps limit was given
precedence. The slow corner keeps a 1.5 ps offset of its centre that the pin
dummy did not remove.

Both outputs also read low in a narrow band where the falling edge of ``fb``
meets the rising edge of ``ref``, about half a period from lock. The phase
detector does not rest there, and the logic requires 8 consecutive in-window
samples.

Most of the power goes to the eight flops clocked every cycle by the output
clock. A scratch run at typical that removed them, on the revision before the
falling-edge clock, left about 40 µW of 163 µW for the window pair and its
branches. Together with hitdet, lockdet exceeds the 0.3 mW budgeted for div4,
lockdet and the logic.

Testbench
~~~~~~~~~

``benches/lockdet.sp`` holds two copies of the block, each with its own pair of
clock drivers (kit inverters behind 50 Ω from 40 ps edges), and a div4 on its own
copy of the reference driver that makes ``clk_logic``. The held flags drive kit
flops of the logic on that clock, and every other output drives a kit inv_1,
about a flop's D input. All runs use a 10 ps largest step, because a larger step
moves the window flops' decisions. With the sweep alone at 40 ps the typical run kept
its states and both edges, but at slow the late edge moved from 27.5 to 29.9 ps and at
fast both edges moved by about 0.5 ps, because the sweep handed the bisection other
10 ps steps (``signoff sim signoff/dll.toml lockdet``, schematic). It saved 16% of the
CPU time and was not kept.

The sweep run (46.5 ns) moves the ``fb`` edge 10 ps a cycle with the clock
running, from -80 to +80 ps on copy a and from +80 to -80 ps on copy b, and reads
the retimed flags 0.1 ns before each ``ck_ref`` edge into a table in ``run.log``.
Each flag must start in its state and leave it exactly once, in its own half of
the sweep. The same run switches ``hit`` once at cycle 7, and drives ``max``,
``min`` and ``miss`` high for one reference cycle, starting in cycles 3 to 6, and
again six cycles later, so that each flag meets every phase of ``clk_logic`` on
one copy. It also reads the retimed outputs at 60 ps early,
60 ps late and on time.

The window's edges are bisected six times each between 0 and 40 ps on their own
side, to 0.6 ps, in runs of 7.8 ns. Cycle 0 sets the copy's first flag, cycle 1
tries that flag's edge from set and cycle 2 the other flag's edge from clear. An
edge outside its 40 ps would end at one end of it, outside the 15 to 30 ps band.
The pins lag the sources by the driver delay, which is measured and taken out.

The deck runs in two parts, chosen by the ngspice variable ``window``: the sweep
(bench ``lockdet``, ``window=0``) and the bisection (bench ``lockwin``,
``window=1``). ``make bench-lockdet`` runs both. The bisection first took its
10 ps step from the sweep and bisected it four times, so the two could not run
side by side, and the detector's sign-off runs, which start after every other
bench's, ran alone for the last 10 to 11 minutes of CI.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Definition
   * - edge_early_from_set_ps, edge_early_from_clear_ps, edge_late_from_set_ps, edge_late_from_clear_ps
     - ``fb`` offset at the pins at which each flag changes, from each state
   * - edge_early_ps, edge_late_ps
     - of the two states, the edge farther from the middle of the 15 to 30 ps band, with its sign
   * - window_centre_ps, window_hysteresis_ps
     - mean of the two edges, and the larger spread between a flag's edges from set and from clear
   * - sweep_monotonic
     - 1 when each flag starts in its state and changes exactly once, in its own half of the sweep
   * - outputs_retimed_ok
     - 1 when the retimed outputs read (1, 0) at -60 ps, (0, 1) at +60 ps and (0, 0) on time
   * - sync_follow_ok, sync_latency_cycles
     - 1 when ``hit_s`` changes once, on the second falling ``ref`` edge after its input, and that latency in ``ref`` periods
   * - flag_hold_cases
     - pulses of ``max``, ``min`` and ``miss`` on both copies that the logic's flop on ``clk_logic`` reads in exactly one of its first five samples (12 of 12)
   * - clk_logic_margin_ps
     - smallest time between an edge of ``clk_logic`` and a rising edge of the clock in lockdet that samples it
   * - power_uw
     - supply power of copy a over two reference cycles before its first flag pulse, ``fb`` 80 and 70 ps early

A corner takes 620 to 660 s of CPU (``signoff sim signoff/dll.toml lockdet``,
three corners, shared machine), most of it in the sweep run.

Hit detector
------------

Design
~~~~~~

``spice/hitdet.spice`` records whether the amp comparator fired during the ramp
that ends at a rising edge of ``ck_int``. A flop with D tied high and clocked by
``cmp`` (the capture latch) is set by the comparator's rising edge. A second
flop samples it on a delayed copy of ``ck_int`` and drives ``hit``, which holds
until the next sample. A pulse after each sample clears the capture latch.

The comparator's rising edge reaches ``cmp`` a comparator delay after the ramp
crosses ``vref_amp``, and the ramp runs on for the saw's pulse-generator delay
after ``ck_int`` rises. The sample must therefore come later than these two
delays together, or the search would leave the ramp peak higher by the slope
times the shortfall (design review R5). A later sample gives the same answer,
because the ramp is in reset and the next ramp cannot cross ``vref_amp`` until
about 1.8 ns after ``ck_int`` at 400 MHz (the highest trial of the search lies
eight codes above a result of 16). The sample delay is a kit delay gate and an
rppd-cmim stage (33 kΩ, 15 fF) between inverters, not a replica of the
comparator, since the block has no bias input. The RC stage spreads from fast to
slow by about 1.6 times, close to the comparator's 1.4, where kit delay gates
alone spread by 2.0. The delay covers the comparator as drawn today (518 to
743 ps from ``make bench-comp``, see ``comp.rst``) and the budgeted 200 ps alike.

``code_chg`` is a level, high for one logic cycle (4 reference cycles) from the
``clk_logic`` edge at which the code changes, and low for at least two
``ck_int`` cycles before it rises again. Its rising edge holds the capture latch
clear at once, and it is released only after the first sample that followed a
``ck_int`` edge seen with ``code_chg`` high. The ramp running when the code
changes therefore reads as no hit. When ``code_chg`` rises within the sample
delay after a ``ck_int`` edge (at 400 MHz with Select low it rises about 150 ps
after one), the sample of the ramp before, which ran on the old code, also reads
no hit. Every later ramp is counted.

``miss`` is high for the cycle after a ramp that ended without a rise
comparator crossing. A rising edge of ``rise`` (``vout_rise``) pulls one input of
a latch of two kit nand2 gates low for about 190 ps (a dlygate4sd2 and an
inverter), which sets it. A kit flop samples the latch on ``ck_miss``, about
370 ps after ``ck_int`` at typical (two kit inverters, a dlygate4sd2 and a
dlygate4sd1), and a pulse of the same length then clears it. The result is
retimed by a flop on ``ck_sample``, so ``miss`` changes with ``hit``. The
latch has no code-change blanking, because the slope code does not decide
whether a ramp crosses ``vctrl``.

The sample has to separate the crossings of the ramp that ended from those of
the next one. The latest edge of the old ramp comes with ``vctrl`` at ``vh``
plus the window's 10 mV overshoot. The search leaves the peak at least
0.02 vdd above ``vh`` and a slope times the amp comparator's delay more, so
that crossing lies about 150 to 260 ps before the reset starts, and the edge
leaves the comparator one delay later: about 50, 105 and 150 ps after
``ck_int`` at fast, typical and slow with the comparator budget of 200 ps at
slow. The earliest edge of the next ramp comes with ``vctrl`` at ``vl`` less
the overshoot, which the new ramp reaches 280 to 330 ps after its reset, so
the edge follows ``ck_int`` by about 525, 650 and 820 ps. An edge that falls
between the split (the latest edge still counted for the old ramp) and the
end of the clear is counted for neither ramp. That blind interval must lie
between the two bounds above. A kit flop as the capture element was blind for
about 540 ps (its clock to output, the sample flop's setup, the clear pulse
and its reset recovery), which reached the earliest edge of the next ramp, so
the latch of nand gates replaced it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - cmp
     - in
     - amp comparator output, rises when ``ramp1`` passes ``vref_amp``
   * - rise
     - in
     - rise comparator output (``vout_rise``), one kit nand2 and one delay gate input
   * - ck_int
     - in
     - internal clock, one inv_1 input
   * - code_chg
     - in
     - level from the logic, high for one logic cycle from the code change
   * - hit
     - out
     - 1 when the ramp that ended at the last ``ck_int`` edge crossed ``vref_amp``, valid from the sample to the next one
   * - miss
     - out
     - 1 when the ramp that ended at the last ``ck_int`` edge had no ``rise`` edge, valid with ``hit``
   * - vdd, vss
     - supply
     -

Results
~~~~~~~

Figures come from the schematic, printed by ``make bench-hitdet CORNER=typical``
(and ``slow``, ``fast``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - threshold_ps
     - 870
     - 1093
     - 700
   * - sample_delay_ps
     - 1099
     - 1426
     - 863
   * - clear_width_ps
     - 114
     - 158
     - 86
   * - code_chg_ignored
     - 1
     - 1
     - 1
   * - miss_split_ps
     - 186
     - 254
     - 133
   * - miss_blind_end_ps
     - 432
     - 607
     - 312
   * - miss_sample_delay_ps
     - 368
     - 519
     - 265
   * - miss_case_ok
     - 1
     - 1
     - 1
   * - power_uw
     - 207
     - 170
     - 243

The threshold must exceed the pulse-generator delay plus the amp comparator
delay at every corner, and the clear pulse must end before the next ramp can
cross, about 1.8 ns after ``ck_int`` at 400 MHz. At slow the pulse ends about
1.6 ns after ``ck_int``. At fast the threshold is about 100 ps above the
comparator as drawn plus the saw's pulse generator. The power is not in any line
of the budget; the miss path added about 70 µW at typical.

The blind interval of ``miss`` (from ``miss_split_ps`` to ``miss_blind_end_ps``)
lies between the bounds worked out above at every corner: the latest edge of the
old ramp (about 50, 105 and 150 ps at fast, typical and slow) comes 80 to 100 ps
before it starts, and the earliest edge of the next ramp (about 525, 650 and
820 ps) 210 to 220 ps after it ends. The bounds assume the comparator budget of
200 ps at slow. The first comparator, at about 470 ps at typical, puts the
latest edge of a crossing near ``vh`` after the split, so with it a ramp that
crossed close to ``vh`` is counted for the next ramp and the ramp that ended
reads as a miss.

Testbench
~~~~~~~~~

``benches/hitdet.sp`` drives ``ck_int`` at 400 MHz from a kit inv_2 behind
50 Ω, loaded by an inv_2 input standing in for the rise saw's trigger and by
15 fF of wire. ``cmp`` comes from a kit inv_2 (the comparator's last stage) with
6 fF of wire, and ``hit`` drives a kit flop D input (the lockdet synchroniser)
and 8 fF. One copy receives a single ``cmp`` edge at a swept offset after the
second ``ck_int`` edge, and the offset up to which ``hit`` reads 1 is found by
bisection and referred to the pins. The other copy sees ``cmp`` rise 0.4 ns
before every ``ck_int`` edge and a four-cycle ``code_chg`` level, once rising
1.2 ns before an edge and once 150 ps after one. ``rise`` comes from the same
kind of driver as ``cmp``, and ``miss`` drives the same load as ``hit``. In the
same ten runs, a single ``rise`` edge on the first copy finds the split (the
latest edge after the second ``ck_int`` edge still counted for the ramp that
ended there) and one on the second copy finds the end of the blind interval (the
earliest edge counted for the ramp that starts there), each to 2 ps. A last run
gives the first ramp an edge 50 ps before the split, the second none and the
third an edge 50 ps after the blind interval. Real ramps are not used here,
because a copy of the saw, both comparators and refgen made each run of the
testbench four times longer; the delay-line testbench checks ``miss`` against
``dll_out`` on the real blocks instead (``vcsdl.miss_disagreements``). The
testbench takes about 13 minutes of CPU a corner.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Definition
   * - threshold_ps
     - ``cmp`` rise after the ``ck_int`` rise, at the pins, up to which ``hit`` still reads 1 for that ramp
   * - sample_delay_ps
     - ``ck_int`` pin to the internal sample clock
   * - clear_width_ps
     - width of the clear pulse
   * - capture_cleared_ok
     - 1 when a hit 50 ps inside the threshold reads 1 and the following sample reads 0
   * - code_chg_mid_ramp_ok
     - 1 when a change 1.2 ns before edge 4 gives samples 3 to 6 of 1, 0, 1, 1
   * - code_chg_after_edge_ok
     - 1 when a change 150 ps after edge 4 gives samples 3 to 6 of 1, 0, 0, 1
   * - code_chg_ignored
     - both of the above
   * - miss_split_ps
     - ``rise`` edge after the ``ck_int`` rise, at the pins, up to which it counts for the ramp that ended at that edge
   * - miss_blind_end_ps
     - ``rise`` edge after the ``ck_int`` rise from which it counts for the ramp that started at that edge
   * - miss_sample_delay_ps
     - ``ck_int`` pin to ``ck_miss``
   * - miss_case_ok
     - 1 when ramps with an edge, none and an edge give ``miss`` of 0, 1 and 0
   * - power_uw
     - supply power of the code-change copy at 400 MHz

Open points
-----------

The lock detector testbench is over its goal of 5 minutes of CPU a corner. A copy of the deck with
ngspice's resource report at typical showed a sweep of 319 s for 5284 time points and 16610
iterations, bisection runs of 72 to 88 s for about 1170 points, and operating points of 3 to 4 s.
The 10 ps largest step alone gives 4650 points in the sweep, and an iteration costs about 19 ms in
the 1450 PSP devices of the deck. The changes below were tried on that copy at typical and were not
kept. The CPU times of the bisection change and the 40 ps sweep come from ``signoff sim
signoff/dll.toml lockdet`` at each corner, and the split into two benches from a run that was not
kept.

==============================  ================================  =========================  ====
Change                          Figures                           CPU                        Kept
==============================  ================================  =========================  ====
KLU                             unchanged                         643 s against 668 s        no
25 ps step in every run         edges moved by +0.9 and -1.6 ps   sweep 200 s against 319 s  no
25 ps step at trtol 1           edges moved by up to 0.6 ps,      sweep 296 s                no
                                states 0.58 ps apart
bisection runs of three cycles  unchanged                         653, 749, 683 s to 655,    yes
                                                                  619, 643 s
sweep cut after its last read   the fifth logic clock edge at     2.6% of the sweep          no
                                slow came later
sweep alone at a 40 ps step     late edge at slow from 27.5 to    432 s against 516 s at     no
                                29.9 ps                           typical
bisection as ``lockwin``        slow edges -27.7 and +27.5 ps as  6.1 and 6.7 minutes of     yes
                                before                            wall time side by side
==============================  ================================  =========================  ====

A larger step changes the window flops' decisions, so every run keeps 10 ps, and the sweep of
17 cycles on two copies takes about 320 s at typical by itself. Not run for the lock detector:
mismatch (the weak clock PMOS is 0.4 µm by 0.13 µm and will add a few picoseconds of spread per
edge), the crossing corners, pin drivers other than kit inv_2, and 200 MHz. Not run for the hit
detector: the real saw and amp comparator, the crossing corners, 200 MHz, and a Select flip, during
which ``ck_int`` may carry a short pulse that the delay gate can swallow, so that one sample is
skipped.
