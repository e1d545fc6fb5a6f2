Design notes
============

Each design failure met while building jingle-ramp, with its cause and its fix, or the reason
there is none yet. The closed loop and its testbenches come first, then the blocks. The design,
testbench and results of each block are in ``doc/blocks/``. Figures here come from schematic
runs (no layout has been drawn) or, where a note says so, from the loop model. Most notes name the
run that gave their figures. The earlier notes on the behavioural stand-ins and some first-cut
block notes quote runs made by hand on a copy of the deck, which were not kept, and say so or
name no run; their figures are history, and every limit is judged by the sign-off runs.

Closed loop and testbenches
---------------------------

**XSPICE flops in the behavioural stand-ins.** The first behavioural og and pd were built from
XSPICE d_dff models behind adc and dac bridges. og's output toggled on the wrong edges and the
behavioural loop ran at half rate. The stand-ins were rewritten as B-source latches on small
capacitors, with no XSPICE.

**Behavioural latches settled half way.** Without positive feedback a latch whose set and reset
overlapped stayed at an intermediate level, and the pump saw partial pulses. Each latch got a weak
regenerative term that pulls it to the nearer rail.

**Reset race in the behavioural detector.** The set pulse of a stage (an edge detector about 40 ps
wide) outlasted the reset, so a stage set again as the reset ended and dn stayed high for a whole
cycle. Reset now takes priority over set, and the edge pulses were narrowed to about 15 ps with
latches fast enough to follow them.

**Behavioural og cleared from the AND of both latches.** As soon as one latch cleared, the AND fell
and the other latch regenerated, so og held its fall latch and swallowed the next rise. The clear
now comes from the fall latch alone, which can set only after a rise.

**Comparator kickback dithered the loop.** With the first transistor comparator in an otherwise
behavioural loop, the phase error never settled below about ±25 ps from cycle to cycle. The rise
comparator kicks about 8 fC into vctrl each cycle, about 4 mV on 2.1 pF, which is about 18 ps of
delay. The second comparator kicks 3.5 to 5.0 fC (comparator testbench). The transistor loop with every block locked
with under 10 ps of spread, because the kick there is the same every cycle once settled.

**A loop collapse seen once with blocks still in development.** One transistor run, with the clock
path, lock detector and hit detector files being edited while it ran, lost dll_out edges near the
end of settling and drove vctrl to ground although ``min`` should have blocked dn. The run could not
be reproduced with the finished blocks, and its cause was not established.

**The runner took a warning for a failure.** The block testbench runner failed any log line with
the word "failed", which ngspice prints in its harmless "Dynamic gmin stepping failed" warning.
The pattern now matches error lines, failed measurements and lines of the form "check failed:".

**The delay line lost its edges near the ramp's top.** The delay-line testbench stepped vctrl to
0.43 of vdd, above the ramp's peak, and stopped with no dll_out edge. The steps now end at 0.405
of vdd, a step without edges is recorded as lost, and the range is taken over the part of vl to vh
in which every step gave edges. With the first comparator the steps at 0.40 and 0.405 of vdd are
lost at typical: the comparator (about 600 ps) cannot finish before the ramp resets when the
crossing lies less than about 150 ps before it.

**The closed-loop run was too slow.** 100 reference cycles of the whole transistor loop took
1345 s of CPU, over the 20-minute budget. Every iteration evaluates about 1300 transistors (the
lock detector's kit flops alone are a quarter), so the run was shortened to what the lock
needs: 70 cycles after arming, 979 s of CPU time at typical in the sign-off run.

**Start error read before the bias settled.** Armed at 10 ns, the run read a start error of
409 ps, under the 500 ps row. The ramps start from the dc operating point at ``vdd``, and the
saw's current-source gate line (about 1.5 pF on the 10 µA bias diode) takes about 50 ns to settle
from there, so the ramp slope and the delay drift while the detector already runs. Arming at
40 ns cost CPU time. The testbenches now start both ramps from ground (an initial condition on
``ramp1`` and ``ramp2``, as after a reset), which settles the bias within 20 ns, and the detector
is armed at 20 ns.

**Low loop gain.** The planned correction per cycle is 0.12 of the phase error. The first
transistor loops corrected about 0.07; with the ramp capacitor resized (below) the typical run
(``make loop``) falls by about 10% a cycle, so about 0.10, at the lower edge of the design
review's ±15% band. The pump delivers about 38 µA on average during its short pulses against
55 µA at dc at code 22. The cause was found later in the dump buffer, and the short pulses
were not the loss (cp, "Low loop gain, cause"); the cp testbench now gives 0.113 to 0.126 at
every corner.

**Slope code typed from the first comparator.** The loop testbench holds the slope code that the
saw testbench's search returns. The second comparator has about 16 fF less input capacitance
on each ramp, so the old code (22 at typical) gave a ramp 14% steeper than the search would
choose. The loop locked at ``vctrl`` 0.19 V with a start error of 412 ps, under the 500 ps row.
The saw testbench was run again at typical, slow and fast with the new comparator, and the codes
it returned (19, 24 and 15 at 400 MHz) replaced the old ones. Once the ramp capacitor was resized
for the new comparator (below), the search returned 22, 27 and 18 again.

**The saw testbench's search reads the ramp's peak, not the amp comparator.** The slope codes
typed into the loop come from the saw testbench, whose search compares the simulated peak of the
ramp with ``vref_amp``. At the code it returned before the ramp capacitor was resized (19 at
typical), the peak lay only 5 mV above ``vref_amp`` for the last few picoseconds of the ramp,
and in the closed loop the amp comparator, which needs about 450 ps, never fired; at today's
code (22, 9 mV above) this was not checked again. The search that the logic will run on hitdet's output
ends at a higher code. The same lag costs the top of the range: the delay-line testbench gets no
``dll_out`` edge with ``vctrl`` at 0.40 and 0.405 of vdd, because the rise comparator cannot
answer a crossing that comes less than about 150 ps before the reset, so the usable top of the
range lies below ``vh``. Not fixed in this iteration: the cause is the comparator's delay (about
470 ps at typical against the 200 ps budget), and the search will be run on hitdet's output in
the loop once the logic exists. Both stand in ``signoff/pending``.

**At slow the loop ran below vl and the rise comparator stuck high.** With Select held high, the
slow corner starts with ``ck_fb`` 1237 ps late (sign-off run), a target that lies below ``vl`` in
that polarity. In a run by hand with probes, before the ramp capacitor was resized, the pump
drove ``vctrl`` down at nearly half duty, the 2 µA window comparator raised ``min`` only once
``vctrl`` had passed 0.074 V (``vl`` is 0.091 V at 1.14 V), and the pump charge still in flight
took it to 0.067 V; the sign-off run ends at 0.063 V. There the ramp spends less time below
``vctrl`` after each reset than the rise comparator needs to recover, its output stays high and
``dll_out`` stops. The logic's Select change on ``min`` (preset to ``vinit``, toggle) is the way
out of this state and is not built yet; the slow corner's lock rows stay pending until it is.
The overshoot past ``vl`` is a finding for the window comparator's delay.

**Ramp capacitor sized with the first comparator.** The saw's capacitor was set for 243 fF in
total with two first-cut comparator inputs of about 47 fF each. The second comparator's inputs
are about 31 fF, which left 218 fF at typical, put the fast corner's search at code 15, outside
the planned window of 16 to 27, and lowered the loop's correction per cycle, which is
proportional to the ramp capacitance, by a tenth. The capacitor was lengthened from 8.9 µm to
11.3 µm (about 32 fF), and the fall ramp's extra length for its missing second comparator input
from 3.2 µm to 2.3 µm.

**Single-cycle jumps of the phase error came from the integrator.** With the transient's largest
step at 20 ps, the settling loop showed isolated jumps of 10 to 30 ps in one cycle, every ten
or so cycles, with ``vctrl`` unchanged. In a jump cycle the start of ``ramp1`` came 4 ps late
and its first 0.1 V took 17 ps longer, while ``ck_int``, ``hold`` and the bias lines matched the
cycle before to within a millivolt, and the same jump repeated with the amp comparator cut off
the ramp. The same deck with the largest step at 5 ps (a run by hand at typical, before the ramp
capacitor was resized) settled as a smooth exponential with no jump, and Gear integration at
20 ps gave about ±3 ps of scatter and no jump. The 5 ps run took about 2.5 times as long as the
20 ps one (wall time, with the machine shared; its CPU time was not read), which the 20-minute
budget of the closed-loop run did not allow. At fast the locked loop of that time settled into
a two-cycle alternation of about ±7 ps; whether it was numerical was not established. The step
and tolerance were then chosen as in the next note.

**Integration step of the closed loop (design review L8).** Runs by hand at typical held
``vctrl`` at 0.24 vdd through 200 Ω, with code 22 and Select high, on the whole top level as it
stood before the delay path was merged, and read the delay from ``ck_ref`` to ``dll_out`` over
30 cycles after 20 ns. The change of that delay from one cycle to the next was:

.. list-table:: Cycle-to-cycle change of the delay with vctrl held, schematic, typical
   :header-rows: 1

   * - Integration
     - rms change (ps)
     - largest change (ps)
     - run time
   * - trap, 20 ps, default trtol
     - 6.05
     - 16.4
     - 1
   * - trap, 20 ps, trtol=2
     - 2.05
     - 5.3
     - 1.30
   * - trap, 20 ps, trtol=1
     - 0.98
     - 2.6
     - 1.72
   * - trap, 5 ps
     - 0.18
     - 0.56
     - 2.06
   * - trap, 20 ps, trtol=1, KLU, rshunt=1e12
     - 1.09
     - 2.3
     - 1.28

Run times are relative to the first row, from the wall clock of single runs on a machine shared
with other simulations; their CPU time was not read. KLU failed the operating point, singular at
``vout_rise``, until ``rshunt`` of 1e12 Ω was added.

The loop testbench then took trapezoidal integration with KLU, ``rshunt=1e12`` and ``trtol=1``.
Its run 2 was made at typical at several largest steps, each from the same state (code 27,
Select high), which run 1 reached on a parameter file that ``make loop`` had fitted at typical
before the delay path was merged, because the fit failed on the merged netlist at the time
(``python -m jingle_ramp.loop --corner typical --params FILE --max-step STEP``, the current
transistor top level, schematic). Every run armed the detector at 10 ns and stepped ``ck_ref``
28 cycles later. The 20 ps and first 10 ps runs ran 24 cycles after the step and kept every
node in memory, the others 20 cycles and the written vectors only.

.. list-table:: Run 2 of the loop testbench against the largest step, schematic, typical
   :header-rows: 1

   * - Largest step
     - 20 ps
     - 10 ps
     - 10 ps
     - 5 ps
   * - locked cycles before the step
     - 21
     - 20
     - 20
     - 20
   * - static error (ps)
     - 8.00
     - 7.84
     - 7.84
     - 7.71
   * - cycle-to-cycle scatter (ps)
     - 1.25
     - 0.80
     - 0.80
     - 0.68
   * - largest change (ps)
     - 2.76
     - 2.06
     - 2.06
     - 2.25
   * - step mismatch with the model (%)
     - 21.8
     - 21.4
     - 21.4
     - 21.2
   * - ngspice CPU (s)
     - 2055
     - 1814
     - 1650
     - 1980

The 10 ps step gives 0.8 ps of cycle-to-cycle scatter, and its runs took less CPU than the
20 ps run, so the testbench integrates at 10 ps. The run at half that step (5 ps) gives the same
lock and step figures within 0.2 ps (static error, scatter, tree delay) and 0.2 points (step
mismatch), and the error of every cycle within 3.2 ps (0.75 ps rms over the 49 cycles). ``make
loop-halfstep CORNER=typical`` repeats the 5 ps run on the parameters that ``make loop`` fitted
at the corner.

**The closed loop from reset takes too long for one transistor run.** Run 2 at a 10 ps step
took about 31 s of CPU a reference cycle at typical (1650 s for 53 cycles, table above). The
one-run form needs the logic's search (16 logic cycles, 64 reference cycles), the settling from
600 ps, 20 locked cycles and the step, about 175 cycles, which is well over an hour a corner at
that rate (an estimate, because the one-run form was not run on the current top level). The
specification allows 30 minutes, so the loop testbench uses its two-run form at every corner (README, testbench conditions), and
``make loop-full`` keeps the one-run form for runs outside CI.

**The loop testbench is over its CPU budget at fast.** The specification's 30 minutes a
corner cover the fit, the tree deck and both runs. The fit took 178 s at slow and 181 s at fast
(``python -m model.fit``), and run 2 of 118 ns took 1517 s at typical (28 cycles to the step),
1257 s at slow and 2129 s at fast (``python -m jingle_ramp.loop --params FILE``), so the whole
testbench needs about 24 minutes of CPU at slow and 39 at fast, and about 28 at typical if its
fit takes as long as the others (the typical run used the model bench's parameters). At fast
the edges are faster and run 2 costs 18 s of CPU a nanosecond against 13 s at typical. The fast corner is not yet within its budget,
and the bench's time-out of 35 minutes will end it in a sign-off run.

**A long cycle steepens the next ramp.** In run 2 at typical (both 20 ps and 10 ps runs above)
the stepped cycle lasted 2749 ps, and the rise ramp ran on into its clipping (peak 677 mV
against 666 mV). The ramp after it rose at 0.285 V/ns against 0.261 V/ns in the cycles before,
about 9% steeper, and the one after that at 0.265 V/ns. With ``vctrl`` at the same 144 mV as
in the cycles that followed, its crossing came about 38 ps earlier and the rise comparator
answered about 15 ps sooner on the steeper ramp. The fitted model has no memory of the previous
cycle's length. In the first cycle after the step the transistors' error lay 25 ps below its
level before the step and the model's 30 ps above it, a gap of 54 ps (21.8% of the step), while
the later cycles differ by 12 ps at most. This gap sets ``loop.step_mismatch_pct`` at typical.
A Select flip changes one cycle's length by half a period, so the same memory acts on every
flip. The loop model's notes describe a ramp that ran into its ceiling and pulled the saw's
``ibias`` node down through its current sources' gate capacitance (delay deck). ``ibias`` was not
probed in run 2, so whether the same kick steepens the ramp here was not established.

**The logic never ran in a clone whose path had capitals.** The sign-off run of this landing was
made in a clone under a temporary folder with capitals in its name. Every delay-line run then
failed with "pd_en rose 0 times during the search run": ngspice lower-cases the ``.model`` line,
so the absolute path of the compiled logic in ``sim_args`` named a folder that did not exist.
d_cosim only warned ("Unable to open input file", then mismatched input and output counts) and
ran with no logic. The fragment now names the image relative to the deck's folder, where ngspice
runs, the deck runner treats both warnings as failures, and the co-simulation smoke test runs in
a folder with capitals.

**The loop bench stopped at slow without its lock figures.** In the sign-off run of this landing
the slow run stopped with "the first 11 cycles do not all have single edges" after the step, and
printed nothing of run 2. Edges lost after the step now leave the lock figures before it printed,
with a note, and no step figure. The slow run then showed why: run 2, started from run 1's state
(code 31, lock held on the model at ``vctrl`` 0.1358 V), has a missing or extra edge in 40 of its
cycles and no locked cycle (``signoff sim signoff/dll.toml loop --corner slow``, schematic).

**Run 2 starts away from the transistors' lock.** Run 1 at typical, on the typical parameters
that the model bench fitted (code 26), locked at ``vctrl`` 0.128 V. The transistors locked at
0.1465 V instead, where the model gives +84.5 ps against their +9 ps, and from 0.128 V their
error was -49 ps after the first cycle (``python -m jingle_ramp.loop --corner typical --params
model/params/typical.toml``, 28 cycles to the step). Settling from there took about ten cycles,
which left 18 locked cycles before the step, so the bench now runs 32 cycles to the step. The
first cycle after arming read +48 ps, one cycle before the -49 ps, and was not looked into.

**At slow the loop's target lies between the two polarities' ranges.** The model fitted at slow
(``python -m model.fit --corner slow``, 178 s of CPU) gives an edge only for ``vctrl`` from 0.134
to 0.443 V, because the rise comparator needs 0.56 ns to recover after the reset and 0.63 ns to
fire before it. At the searched code 31 the line then spans 2414 to 3571 ps with Select high and
3662 to 4819 ps with Select low, 0.46 T each, and taken over one period the two ranges leave gaps
of 91 ps and 95 ps. The tree replica of the loop testbench (one stage, 130 ps) puts the target at
a line delay of 2370 ps, inside the second gap. In run 1 at slow (``python -m jingle_ramp.loop
--corner slow --params FILE`` on that fit) the logic never declared lock in 120 logic cycles.
With Select high the error fell from 571 ps to about 50 ps before ``dll_out`` lost its edges at
the bottom of the range, and with Select low it rose from -680 ps to about -55 ps at the top,
so the logic flipped Select seven times. Run 2 then held Select low from run 1's last state
(``vctrl`` 0.288 V, error -630 ps). On transistors no edge was lost and no window flag rose, and
the error settled to -33.5 ps at ``vctrl`` 0.405 V by the step, still shrinking by under 1 ps a
cycle, so in Select low the transistor loop was still inside its range and converging. At
0.405 V the model gives -186 ps, against -622 ps and -630 ps for model and transistors at 0.288 V, so the fitted delay
rises 3.7 ns/V over that span against 5.1 ns/V on the transistors, and the model's range ends
about 150 ps short of the transistors'. The gaps of the model's ranges, and the flips of run 1,
come from that error of the fit near the top of the window. The comparator's delay and recovery
at slow (``comp-budgets`` in the pending list) still cut the range at both ends.

**Select's retiming flops started inverted in run 2.** At run 2's operating point both of
polmux's retiming flops settled with q low while Select was held high, so the first rising
edge of ``ck_int`` clocked Select in and toggled the polarity. In the first 12 ns of run 2 at
typical (code 26, ``vctrl`` 0.128 V from run 1 on ``model/params/typical.toml``, schematic, the
bench's deck run by hand with more probes) the retimed Select rose at 2.75 ns, ``hold`` was
high from 3.06 to 3.84 ns, and the ramp of that cycle peaked at 0.655 V against 0.58 V in the
cycles after it. The first cycle after arming read +111.5 ps, against +57.0 ps in the same
deck with the flops started at Select, while the second read 53.1 ps against 50.7 ps. Run 2
now starts the slave node of both flops (``net5``, which q follows) at ``vdd`` for Select high
and at ground for Select low. On the same fit at typical (code 29, ``vctrl`` 0.1304 V, ``make
loop`` against the bench before the change run on that fit) the first cycle went from +52.6 ps
to -44.0 ps and the second from -48.2 ps to -55.0 ps, and from the third cycle to the step the
two runs agree within 2.7 ps. At fast the first cycle went from +96.3 ps to -50.6 ps, the second
from -45.0 ps to -67.6 ps, and the later cycles agree within 3.4 ps. The locked cycles did not
change, the static error moved by under 0.1 ps and the step mismatch by 0.5 points at most (the
table under Run time of the loop bench). The first cycles of +48 ps at typical
and +95 ps at fast recorded earlier, of the opposite sign to the settling that follows, came
from this toggle.

**vctrl moves with the ramp before arming.** Through the first 5 ns of the runs above,
``pd_en``, ``up``, ``dn``, the pump's switch gates, ``max`` and ``min`` all stayed low, so no
block drives charge into ``vctrl``. It rises by about 3.5 mV with ``ramp1`` in every cycle
and falls back at the ramp's reset, through the input of the rise comparator, which takes
``ramp1`` and ``vctrl`` (the kickback of the note on comparator kickback). The move from
0.128 V to 0.133 V at about 2 ns is the top of that ripple. Read at the same point of the
ramp, ``vctrl`` lay 1.8 mV above its initial condition after the first ramp and moved by
0.4 mV over the next two cycles. The start state was left as it is.

**At slow dll_out runs at half rate from the start.** In run 2 at slow (``make loop
CORNER=slow``, schematic, code 31, Select high, ``vctrl`` started at 0.1358 V) the rise path
works in every cycle before arming. ``vctrl`` stands at 0.1386 V, and ``ramp1`` crosses it
994 ps after the rising edge of ``ck_int``, 643 ps after the ramp's reset pulse ends (the
pulse runs from 212 to 351 ps after that edge). The rise comparator answers 612 ps later. The
lost edge is the rising edge of ``dll_out`` in every second cycle, because the high phase
before it is too long:

.. list-table:: One lost rise of dll_out at slow, run 2 before arming, schematic
   :header-rows: 1

   * - Event
     - Time (ns)
   * - ``vout_rise`` rises, og's rise flop takes it
     - 5.474
   * - ``dll_out`` rises
     - 5.988
   * - ``vout_fall`` rises
     - 7.332
   * - og's ``clear_n`` falls
     - 7.606
   * - ``dll_out`` falls
     - 7.849
   * - ``clear_n`` rises
     - 7.904
   * - ``vout_rise`` rises, not taken
     - 7.972
   * - ``vout_rise`` rises, og's rise flop takes it
     - 10.478

``vout_fall`` comes 1858 ps after ``vout_rise``, og's clear takes 572 ps after it, and the
next rise of ``vout_rise`` comes 68 ps after ``clear_n`` is released, too soon for og's rise
flop. Once the detector is armed, every second cycle has no ``ck_fb`` edge, ``dn`` stays high
for whole cycles, and ``vctrl`` falls from 0.1399 V at 8.9 ns to 0.093 V at 13.9 ns and then
to 0.090 V, where ``min`` rises at 15.3 ns. There ``ramp1`` crosses ``vctrl`` 725 ps after
``ck_int``, 374 ps after the reset ends, which is shorter than the rise comparator's recovery.
``vout_rise`` stays high from 12.94 ns to the end of the run, and ``dll_out`` has no further
edge, so 42 cycles have a missing edge and none is locked. The cause is the fall path's delay
at slow (the fall comparator and og, ``duty_50`` at 73.7%), not run 2's start. The run saves
``vout_fall``, og's ``clear_n``, the saw's reset gate, ``hold`` and the retimed Select with the
other probes, and prints the first cycle with a missing or extra edge and the count of each
kind for ``ck_fb`` and ``dll_out`` (at slow, neither edge in 42 cycles, the first from the
``ck_ref`` edge at 6.02 ns).

**Run time of the loop bench.** ngspice's own count over the first 6 ns of run 2 at typical
(the deck of ``make loop`` run by hand with ``rusage all``) splits the time as follows. The
operating point took 9 s by source stepping, and about 40 s in a run on a busier machine. The
transient took 11.4 s a nanosecond, at 141 time points a nanosecond with 13% rejected and 3.5
Newton iterations each, and 91% of it went into the devices' load. Most time points sit at
the largest step of 10 ps. A ``reltol`` of 2e-3 cut the transient by 11% but lengthened the
operating point to 19.5 s, 3% in all, and ``bypass`` changed nothing over 4 ns (82.2 s
against 82.3 s), so neither was taken.

Run 2 holds 2 cycles before arming, 32 to the step and 12 after it. It does not start near
the transistors' lock, because run 1's ``vctrl`` lies below it (0.1304 V against 0.1492 V at
typical, 0.1584 V against 0.1847 V at fast). The error settles from -55.0 ps in the second
cycle to within 10 ps of the locked mean in 10 cycles at typical, and from -67.6 ps in 11
cycles at fast, which leaves 22 and 21 locked cycles before the step. The model steps
``ck_ref`` between logic cycles, so the cycles to the step are a multiple of four, and 28
would leave 18 and 17. The run now stops half a period after the twelfth cycle of the step
response, one cycle sooner than before.

.. list-table:: The loop bench before and after, make loop, schematic
   :header-rows: 1

   * - Figure
     - typical before
     - typical after
     - fast before
     - fast after
     - slow after
   * - run 2 CPU (s)
     - 1518
     - 1472
     - 2257
     - 2161
     - 1175
   * - bench CPU with the fit (s)
     - 1733
     - 1683
     - 2508
     - 2412
     - 1425
   * - transistor start error (ps)
     - +52.6
     - -44.0
     - +96.3
     - -50.6
     - none
   * - locked cycles
     - 22
     - 22
     - 21
     - 21
     - 0
   * - static error (ps)
     - 7.52
     - 7.58
     - 11.44
     - 11.43
     - none
   * - cycle-to-cycle scatter (ps)
     - 0.60
     - 0.60
     - 1.67
     - 1.58
     - none
   * - step mismatch (%)
     - 20.65
     - 21.15
     - 26.82
     - 26.97
     - none

The runs before and after the change at one corner used the same fit. Each run before it took
its parameters from the run after it, so its bench CPU adds that run's fit (200 s at typical,
239 s at fast). The machine ran up to eight other simulations, and two slow runs of the same
bench took 1124 s and 1175 s for run 2 and 197 s and 236 s for the fit, so the gain of 3 to
4% in run 2 is of the order of the spread from the load. The bench stays over its 30 minutes
at fast (40.2 minutes) and near them at typical (28.1). The
lock detector holds 590 of the top level's 1651 transistors and in run 2 drives only the held
logic's input loads. Leaving it out would cut about a third of the device load (an estimate
from the count, not run), but its supply current would then be missing from
``loop.power_mw``, so it stays in.

**Run 1 took the tree replica's delay from the wrong drive and loads.** The chain deck drives
``dll_out`` from a kit buf_8 and loads each stage's output with the next stage, while in run 2
og drives ``dll_out`` with 10 fF of the top level's wire and ``ck_fb`` carries ckbuf and the lock
detector. The chain gave 625 ps for seven stages at typical and 863 ps for fourteen at fast,
against 629.7 ps and 866.7 ps in run 2 (loop bench, runs on the earlier fit). The bench now
times the chosen replica again in a deck of its own, driven by og from a kit buffer on its rise
input, with the top level's wire on ``dll_out`` and ckbuf and the lock detector on ``ck_fb`` (the
detector's other inputs held low), and run 1 takes that delay. At typical it gives 629.5 ps. With
ckbuf alone on ``ck_fb`` it gave 626.4 ps, so the lock detector stays. The deck takes 17 to 28 s
of CPU, most of it in the lock detector's flops.

**Run 2 started away from lock for a second reason.** With the refitted model (loop model,
"The fitted delay line missed its own deck") run 1 locked at 0.1481 V at typical and 0.1720 V at
fast, where the transistors, once locked, stood at 150.5 and 173.5 mV at the ``ck_int`` edge. Yet
the first cycle after arming read +46.4 ps against a locked mean of 8.8 ps at typical, and +75.8
ps against 14.5 ps at fast, and with 24 cycles to the step only 19 and 18 were locked (``python
-m jingle_ramp.loop --corner typical --params FILE``, and ``fast``, on the parameters of ``signoff
sim signoff/dll.toml model``, schematic). Two causes showed in the probes. From the operating
point, where the ramps sit at ground, ``vctrl`` follows the first ramp up through the rise
comparator's input and keeps the charge: it stood 4.8 mV (typical) and 5.8 mV (fast) above its
initial condition at the first ``ck_int`` edge and 5.2 and 6.6 mV above it at the arming cycle's.
And the first cycles run long by themselves: at typical the arming cycle took 1906 ps from
``ck_ref`` to ``dll_out`` at 153.3 mV, 27 ps more than the locked loop at 150.5 mV, where the
locked delay grows 4.1 ps a millivolt, and the excess fell over about five cycles as the ramp's
crossing moved from 555 to 535 ps after its release. The bench now runs the same deck from run
1's state up to the arming cycle's ``ck_int`` edge first, and starts run 2 lower by what
``vctrl`` gained there, so that it stands at run 1's level when the detector is armed. The short
run costs 82 s of CPU at typical.

.. list-table:: Run 2 with 24 cycles to the step, schematic
   :header-rows: 1

   * - Figure
     - typical, run 1's level
     - typical, started lower
     - fast, run 1's level
     - fast, started lower
   * - ``vctrl`` at the arming cycle's ``ck_int`` edge (mV)
     - 153.3
     - 148.0
     - 178.7
     - 171.9
   * - first and second cycle after arming (ps)
     - +46.4, +36.0
     - +20.4, +9.8
     - +75.8, +58.1
     - +44.6, +26.8
   * - locked cycles before the step
     - 19
     - 23
     - 18
     - 22
   * - static error (ps)
     - 10.91
     - 8.15
     - 16.63
     - 13.76
   * - step mismatch (%)
     - 3.59
     - 3.80
     - 4.60
     - 4.66
   * - ngspice CPU of run 2, and of the start run (s)
     - 1206
     - 1163, 82
     - 1745
     - 1800, 107

The settling that took 10 cycles at typical and 11 at fast from the earlier fit's ``vctrl`` now
takes one cycle at typical and two at fast, where the first cycles' own excess (12 ps over the
locked mean at typical and 31 ps at fast in the first cycle) is left. The cycles to the step went
from 32 to 24, the lowest multiple of four that leaves 20 locked cycles with margin at both
corners. The bench's CPU without the fit was 1277 s at typical and 1953 s at fast. The fit, run
here by the model bench on the same decks, took 238 s and 190 s (``signoff sim signoff/dll.toml
model``), so fast comes to about 36 minutes against the 30 allowed. Under signoff at typical
(``signoff sim signoff/dll.toml loop --corner typical``) the whole bench took 1669 s (28 minutes)
with its own fit of 279 s, a start run of 127 s and run 2 of 1228 s, and gave the same figures as
the table. At fast run 2 costs about 19 s of CPU a nanosecond, against 12 s at typical.

**Two cycles a step left a stale edge in the delay line's figures.** To save CPU time the
delay-line testbench was tried with two cycles on each ``vctrl`` step instead of three. The first
``dll_out`` edge after a step still belongs to the old ``vctrl``, and with two cycles the
last-cycle window sometimes held only that edge; at slow and fast the delay then came out
non-monotonic in ``vctrl`` and the testbench stopped with an error (runs by hand,
``make vcsdl CORNER=slow`` and ``fast``). The steps are back at three cycles.

**Block testbenches under signoff.** The design-review rows S1 and S4 run the og and lock
detector testbenches through signoff. The first try wrote the deck's ``header.spice`` into
signoff's run folder, where ``SIGNOFF_HEADER`` is that same file, so the header included itself
and ngspice crashed; the runner now works in a ``bench`` subfolder. The second try ran the
deck's own copies of the leaves, and signoff refused figures from a command that never read
``SIGNOFF_NETLIST``; the runner now copies the deck with one include of signoff's netlist in
place of the leaves that the netlist defines (tests in ``tests/test_run.py``).

**The delay-line testbench ran the whole top level.** Its runs took 14 to 26 minutes of CPU.
It now builds a subcircuit of the top level's delay path alone (``bench.top_subset``, which
copies the instance lines and wire loads of the listed instances), leaving out pd, cp, lf and
the window comparators. The operating point of that path failed dynamic and true gmin stepping
before source stepping found it, which took 43 s of a 146 s run of 30 ns; going straight to
source stepping took 13 s, and KLU cut the transient by about a tenth with the same edges to
0.1 ps (runs by hand at typical, 400 MHz, code 24).

**The logic drove nothing in the delay-line search.** The first search deck compiled the logic
into a subfolder of its run folder. ngspice reported no error, but every output of the logic
stayed low for the whole run, so pd_en never rose; the logic's own smoke deck shows the same
when compiled into a subfolder. The search compiles it into the run folder itself, and a run
in which pd_en does not rise exactly once fails. It still drove nothing: ``rst`` was high from
time zero, so the logic's asynchronous reset saw no edge, and div4 holds ``clk_logic`` low
while ``rst`` is high, so no clock edge reset it either (a run by hand of the search deck with
a clock source in place of the delay path showed the outputs follow once ``clk_logic`` runs
during reset). The search deck now raises ``rst`` at 0.5 ns. The logic's reset acts on an
edge of ``rst`` in simulation, so every deck that runs it must assert ``rst`` after time zero.

**The delay-line run is over its CPU budget.** The delay path alone runs at about 7 s of CPU a
reference cycle at 400 MHz with the largest step at 20 ps. The search deck, from reset to the
logic arming the detector, needs 73 reference cycles plus lockdet and div4, and took 1632 s;
the sweep of 71 cycles took 544 s (typical, 400 MHz, ``make vcsdl``, on a machine shared with
seven other simulations). The run takes about 36 minutes against the 8 planned. A largest
step of 50 ps cut the CPU of the delay path by only a fifth and moved one ``dll_out`` edge by
34 ps, so the step stays at a 125th of the period.

**A step counted with one edge in three cycles.** The delay-line testbench took a step as
working when its last cycle had an edge. A step now works only when every ramp that starts
and ends inside it gives exactly one ``dll_out`` edge. An edge is given to the latest ramp
that started at least a boundary before it, where the boundary is the middle of the widest
gap in the phases of all edges of the polarity after their ramp starts, so a ramp whose edge
comes after the next ramp has started is still counted. With three cycles a step, two ramps
lie wholly inside each step.

**XSPICE devices lowered trtol in the search.** Once a deck holds an XSPICE device, ngspice
sets trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"),
and the logic's d_cosim instance and its bridges are such devices. The first 45 ns of the
search deck took 4616 time points, 1025 of them rejected, and 223 s of CPU. With ``set
xtrtol=7`` before ``run`` the same 45 ns took 2729 time points, 112 rejected, and 119 s. The
amp comparator's output edges moved by up to 8.5 ps, and the whole search returned the same
code with both settings (24 in the high band, typical, 400 MHz, bias diode of four units, runs
by hand). The search deck now sets ``xtrtol`` to 7, the value of the sweep deck, which has no
XSPICE device. The loop testbench runs the logic through d_cosim as well and still runs at
trtol 1.

**The search ran blocks it does not read.** The search deck carried the fall ramp, og, pwdac,
the whole of lockdet and hitdet's miss path, although the logic reads only ``hit_s`` until it
arms the detector. It now keeps ckbuf, polmux, the rise saw, the rise and amp comparators,
refgen and div4 from the top level, the hit path of hitdet and the ``hit`` synchroniser of
lockdet, copied from the leaves' own netlists (``bench.leaf_subset``), and kit tie cells hold
``max_s``, ``min_s``, ``miss_s``, ``early`` and ``late`` low. The rise comparator stays because
its input is about 40 fF of the 250 fF on ``ramp1``. Without the miss path the amp
comparator's edges in the first 45 ns were the same as with the whole of hitdet and the CPU
fell from 132 s to 107 s, but the hit sample came 26 ps early, because one of the miss path's
delay gates loads ``ck_buf`` (typical, 400 MHz, runs by hand). That gate was put back, and the
deck with it was not compared again. A largest step of 50 ps in the search cut its CPU by
another fifth and returned the same code at typical and 400 MHz (28), but it moved the amp
comparator's first edges by up to 29 ps, more than the margin of a trial near the searched
code, so the search keeps a 125th of the period. The run stops 15.75 logic cycles after
``rst`` falls, 0.3 to 0.4 of a cycle after ``pd_en`` rises.

**The sweep's steps straddled ramps, and the comparator remembers a cycle.** ``vctrl`` moved
at a fixed point of the reference period, in the middle of a ramp, so one ramp a step ran at
two levels and three cycles a step were needed to give two whole ramps. ``vctrl`` now moves
100 ps after the rise ramp's reset starts, at the lag of ``ck_int`` after ``ck_ref`` that the
search run measures (247 to 249 ps at typical), so every ramp runs at one level and two cycles
a step give two whole ramps. The testbench fails when a step holds fewer, which a lag 100 ps
off did in a run with the lag guessed. The sweep then showed that the first ramp after a
change is not settled. With the rise comparator's recovery longer than the time from one
ramp's reset to the next crossing, its delay depends on when it last fired. Going up in Select
high the first ramp came 15 to 34 ps before the second, and going down in Select low 3 to 42 ps
after it (typical, 400 MHz, code 28). A step's delay is now read on its last ramp,
whose cycle before ran at the same level, while every ramp of the step must still give exactly
one edge. The sweep has 51 reference cycles in place of 71.

**The delay-line run after these changes.** A whole run at typical and 400 MHz takes 309 s of
CPU for the search and 395 s for the sweep, 704 s in all, against 2176 s before and the 480 s
planned (``signoff sim signoff/dll.toml vcsdl --corner typical``, with seven to twelve other
simulations on the machine's eight cores). The other complete runs took 768 to 862 s, with
searches of 309 to 402 s and sweeps of 392 to 510 s over all of them. Most time points now sit at the largest step (the
first 45 ns of the search took 2729 of them, against the 2250 that the largest step alone
asks for), and a larger step in the sweep moved a ``dll_out`` edge by 34 ps (above), so the
run stays over its budget.

**The range at 400 MHz is set by the rise comparator.** With the centred saw the delay-line
runs at 400 MHz lose ``vl`` and ``vl`` less 10 mV at every corner. The ramp passes them about
0.37 ns after its reset at typical, sooner than the rise comparator recovers from its previous
crossing (no recovery within 620 ps at slow, comparator testbench). At slow the runs lose
``vh`` and above as well. At slow in Select low the first ramp after each downward step of
``vctrl`` gives no edge from 0.30 to 0.13 vdd, so no step works there. The ranges are 0.46 to
0.61 T at typical and fast and 0.38 T at slow (saw block document, Delay line). Not repaired
here: the comparator is out of reach of its budgets after its recorded attempts.

**Scatter of the delay at fast and 200 MHz.** At fast and 200 MHz every step gave its edges,
but two ramps at the same ``vctrl`` differed by up to 192 ps, and the delay of Select low was
not monotonic, so the testbench failed the run (``signoff sim signoff/dll.toml vcsdl --corner
fast``). The run writes neither ``ramp1`` nor the rise comparator's output, and the cause was
not found in this iteration.

**Where the delay-line run spends its time.** Short runs of both decks with ngspice's ``rusage``
(typical, 400 MHz, five and ten reference cycles, runs by hand) showed an operating point of about
6 s, about four Newton iterations a time point and nine tenths of the time in loading the devices,
so the CPU time follows the transistor count times the time points. The sweep deck held 828
transistors, 150 of them in hitdet's hit path and code-change flops, whose outputs the sweep never
reads. The search deck held 675, of which 116 were tie cells and buffers on the logic's
configuration, on its inputs that no block of the deck drives and on its outputs that no block
reads. The sweep now keeps only hitdet's miss path (``vcsdl.MISS_PATH``) and leaves out the
registers that drive no kept block (666 transistors), and the search deck sets the configuration
and the unused inputs with sources at the logic's bridge (559 transistors). A ten-cycle sweep went
from 12.7 to 10.5 ms a Newton iteration. Two other attempts gave nothing and are not used: saving
only the vectors that the testbench reads (60.6 against 60.1 s for ten cycles), and looser Newton
tolerances (``vntol`` 10 µV, ``abstol`` 100 pA), which cut the iterations by under 2%.

**Three cycles before the first step.** The sweep was tried with three cycles before its first step
instead of eight. At typical and 200 MHz, together with the trimmed decks and the start of polmux's
flops (below), every Select high delay came 25 to 73 ps later and the Select low delays moved by
-148 to +19 ps (``make vcsdl CORNER=typical FREF=200e6``). The trimmed decks alone moved them by
-57 to +136 ps, so the start's share is not known, but the first 40 ns are still settling: at fast
and 200 MHz with ``vctrl`` held at ``vl`` less 10 mV the rise comparator fired 1158, 1094, 1076,
1071 and 1069 ps after successive ramp starts. The sweep starts after eight cycles again.

**polmux's flops started inverted in the delay-line decks.** Both decks took polmux's retiming
flops from the operating point, where they settled inverted in every sign-off run of the old decks:
the first ``ck_int`` edge came from the falling edge of ``ck_ref`` (2.52 ns at typical and 400 MHz,
3.77 ns at 200 MHz) and Select toggled in the first cycle. Both decks now set the flops' slave
nodes to ``vdd`` with ``.ic`` as the duty testbench does (``vcsdl.polmux_start``), and the first
``ck_int`` edge follows the first rising edge of ``ck_ref`` (1.27 ns at typical). The searched
codes, bands and error bits did not move at any corner or frequency, and the lags moved by at most
0.12 ps (``make vcsdl`` at each corner and frequency). The old deck with only this change moved the
200 MHz typical delays by -138 to +139 ps (sweep at code 24 with a lag of 249.464 ps, run by hand),
which is of the order of the scatter that the next notes describe.

**The delay-line figures move under neutral changes.** The deck itself repeats exactly: run again,
the old deck gave every figure of the sign-off run at typical and 200 MHz to the last digit. But
the old deck with only its start moved from eight to three cycles changed four of its eleven delays
at typical and 400 MHz by 8.7 to 12.1 ps and left the others within 3 ps (sweep at code 28 with a
lag of 248.59 ps, run by hand). At typical and 200 MHz the old deck with two of its instance lines
in another order, the same circuit, moved the delays by -57 to +103 ps, and the ranges to 0.598 and
0.611 T against 0.611 and 0.605 T and the overlap to 35.5 against 38.4 degrees (sweep at code 24
with a lag of 249.464 ps, run by hand). A step's delay carries the history of the cycles before it
(next note), and a change to the deck can be held to about ±12 ps of the old figures at 400 MHz and
about ±100 ps at 200 MHz, not to 3 ps.

**Scatter of the delay at fast and 200 MHz, cause.** The run was repeated at fast and 200 MHz with
code 21 in the low band, saving ``ramp1``, the rise and amp comparators' outputs, their tail nodes,
``ib_rise``, ``ib_saw1``, ``hold`` and Select (``python -m jingle_ramp.vcsdl --corner fast --fref
200e6 --slope 21,1,182.83`` with the probes added, on the old deck and on the trimmed one). The
ramp's reset and release do not move (lowest point 188 to 208 ps after the ``ck_int`` edge, 10 mV
above it 8 to 20 ps later) and ``ib_saw1`` at the ramp starts stays within 0.6 mV, but the ramp's
first nanosecond depends on ``vctrl`` and on the cycles before. On the trimmed deck, one nanosecond
after the ``ck_int`` edge ``ramp1`` stood at 0.107 to 0.123 V with ``vctrl`` at 0.091 V and at
0.044 to 0.053 V with ``vctrl`` at 0.504 V. The rise comparator's input pair is the cause: its tail
node sits at ``vctrl`` plus a gate-source voltage when the ramp resets, 0.93 V at ``vctrl`` 0.514 V
against 0.56 V at 0.091 V, and falls to follow the ramp during the first 300 to 600 ps of the new
ramp, after the reset switch has opened, pulling ``ramp1`` down through the input device's
gate-source capacitance. The comparator's output stays high until 430 to 830 ps after the
``ck_int`` edge. The pull depends on where the tail stood at the reset, so the first ramp after a
step carries the step before, and ``ib_rise``, kicked by 15 to 20 mV each cycle, adds a memory of
three to four cycles. After the step from 0.30 vdd to ``vh`` plus 10 mV in Select low, ``ramp1`` at
1 ns read 0.082, 0.059, 0.048 and 0.044 V on the four ramps of the steps at ``vh`` plus 10 mV and
``vh``, and the rise comparator fired 51 ps later on the second ramp at ``vh`` than on the second
at ``vh`` plus 10 mV, which is the non-monotonic delay. At the searched code the amp comparator
also fires within about 300 ps of the ``ck_int`` edge that resets the ramp, before or after it, and
with ``vctrl`` held constant the ramp at 1 ns alternated between 0.107 and 0.123 V over the first
cycles. The testbench is not the cause. ``vctrl`` at each crossing lies within 2 mV of its level
(under 20 ps of delay, against the 100 to 190 ps seen), and the saw's bias line does not move. The
fault lies in the comparator's coupling into the ramp (comp, rise instance on ``ramp1``) and is
left to the comparator's next iteration. With two cycles a step, the sweep at 200 MHz reads a delay
that has not settled. The sweep now writes ``ramp1``, the rise comparator's output, Select,
``hold`` and ``ib_saw1`` into ``vcsdl.dat`` with its other vectors.

**The delay-line run after the trims.** The table gives one run at each corner and frequency
(``make vcsdl CORNER=... FREF=...``, on a machine with a load average of 6 to 8). The sign-off run
of the old decks took 603 to 839 s a run. Run side by side at typical and 200 MHz, the old decks
took 405 s for the search and 486 s for the sweep and the trimmed ones, with three cycles before
the first step, 348 and 337 s. At typical and 400 MHz, side by side, the old decks took 343 and 407
s and the trimmed ones 300 and 314 s, 18% less, and the trimmed run repeated the table's figures
exactly. The run stays over the plan's 480 s at every corner and frequency. The search's 64
reference cycles are set by the logic, the sweep needs 52, and every cycle costs 5 to 8 s of CPU at
about four Newton iterations a time point, so the budget cannot be met with the trims alone.

.. list-table:: Delay line after the trims, schematic, saw unit ibias/4.5
   :header-rows: 1

   * - Run
     - code, band, error
     - CPU search + sweep (s)
     - range high / low (T)
     - overlap (°)
     - lost steps high / low
   * - typical, 400 MHz
     - 28, high band, 0
     - 303 + 297
     - 0.460 / 0.570
     - -13.4
     - 4 / 2
   * - slow, 400 MHz
     - 31, high band, 1
     - 285 + 273
     - 0.382 / none
     - none
     - 5 / 9
   * - fast, 400 MHz
     - 22, high band, 0
     - 314 + 346
     - 0.491 / 0.608
     - -1.8
     - 4 / 2
   * - typical, 200 MHz
     - 24, low band, 0
     - 349 + 394
     - 0.598 / 0.606
     - 36.3
     - 2 / 2
   * - slow, 200 MHz
     - 31, low band, 0
     - 354 + 373
     - 0.694 / 0.686
     - 67.2
     - 1 / 0
   * - fast, 200 MHz
     - 21, low band, 0
     - not printed
     - none / 0.727
     - none
     - not printed / 0

The codes and the lost steps are those of the old decks, except that Select low now keeps ``vh``
plus 10 mV at typical and 400 MHz and Select high loses ``vl`` less 10 mV at slow and 200 MHz,
where the second ramp of the first step gave no edge. The fast 200 MHz run still fails, now in
Select high: its two steps at ``vl`` less 10 mV and ``vl`` gave ``dll_out`` 1539, 1538, 1531 and
1472 ps after the starts of their four ramps, so the delay at ``vl`` came out shorter than the one
10 mV below it. That run's CPU and search figures were not printed, because the testbench then
stopped at the first polarity that failed. It now fails the run but prints the search's figures and
those of the other polarity (range of Select low 0.727 T from the same data).

saw
---

**Kit gates did not form the pulse.** The first pulse generator used a kit
a21o_2 driving a buf_4, five nand2 steering gates and an inverter. Its output
rose by only 0.2 V within the 80 ps pulse, because the kit cells need 100 ps
into 20 fF at typical. The AND gate became a hand-sized AOI driving one small
inverter, and the load was moved behind a three-stage taper.

**Per-bit steering loaded the pulse.** Steering each bit with its own nand2
gates put five gate inputs on the pulse node and made the ramp's start kick
depend on the code. One steering pair after static code switches replaced them.

**Pulse width against corners.** The chain delay moves by a factor of two from
fast to slow. A chain giving 97 ps at slow left 43 mV on the ramp, and a chain
giving 111 ps at slow gave 53 ps at fast and left 10 mV there. The chain inv_1,
inv_1, inv_4 gives 138 ps at slow and 69 ps at fast and grounds the ramp at
both, so T_rst is 15 % above the 120 ps planned at slow.

**Reset switch size.** A 12 µm switch driven by the early pulse generator left
0.18 V on the ramp at typical. 16 µm left 9 mV at slow with a 115 ps pulse. 20 µm leaves under 3 mV
at every corner.

**Half-size dummy overcompensated.** With the steering switch closing before
the reset switch opens, the half-size dummy (8 µm for 16 µm) lifted V_start to
+26 mV. The reset gate falls in about 50 ps, so most of the channel charge
leaves through the source to ``vss`` rather than into the ramp. A quarter-size
dummy gives V_start between -6 and +2 mV over the corners.

**The bench's peak included the reset kick.** Taking the peak as the maximum
of the ramp caught a 13 mV kick from the steering switch at the start of reset,
which made code 16 appear to reach ``vref_amp`` at fast. The bench now takes the
ramp at the instant the steering gate starts to rise.

**Comparator inputs are 43 fF, not 10 fF.** With the real comparators the
total rose from 244 fF to 310 fF, and the capacitor shrank from 11.1 µm to
8.9 µm square.

**Band bit.** The low band doubles the bias diode, so a unit carries ibias/8 in place of
ibias/4. The second diode keeps its drain on ``ibias`` and only its gate is switched, between
``ibias`` and ``vdd``, so the switch carries no current and its resistance sets no error. With
the ramp held at 0.25 vdd the low-band unit is 0.512 of the high-band one at typical
(``unit_low_band_ratio``, ``make bench-saw``), not 0.5, because the diode's V_SD falls with its
current while the source's stays. The pump's band bit must halve its copy by the same ratio,
or its correction per cycle moves by 2.3% between the bands.

**Search on the ramp's peak.** The saw testbench chose its code by comparing the simulated
ramp with ``vref_amp`` at the instant the steering gate turns, while the logic searches on
hitdet's ``hit``, which needs the amp comparator to fire before the sample. The testbench now
searches on ``hit`` from a hitdet instance on the amp comparator, with the band trial first, as
the logic does. With the first comparator (about 470 ps at typical) this moved the typical code
at 400 MHz from 22 to 24. The bench takes about 7 minutes of CPU a corner in place of 75 s,
because every trial now runs 1.5 ns further, to the sample after the second ramp.

**Unit current re-centred on the redesigned comparator.** With the bias diode at four units
and the redesigned comparator, the logic's search ended at code 31 with the error bit at slow
and 400 MHz, and at fast and 400 MHz code 20 of the high band already gave Hit, so the search
took the low band and saturated there. Bisections by hand of the diode's width on a copy of
the saw testbench showed that at 400 MHz the slow corner needs 1.64 to 1.69 times the fast
corner's code, against the factor 1.55 between codes 20 and 31, so no width serves both
corners there (saw block document, Slope code). The spread comes from the passive corners,
which move R·C, and from the amp comparator's delay, 389 ps at fast and 586 ps at slow. The
diode was set to 4.5 units (5.4 µm), which keeps 200 MHz inside the window at every corner and
fast 400 MHz in the high band, and leaves slow 400 MHz at 31 with the error bit. The delay-line
runs put slow 200 MHz at 31, where the saw testbench's code at four units (26), scaled to 4.5
units, had suggested 29 or 30, so the window is met there with no margin.

**The band trial leaves a gap.** The trial at high-band code 20 takes the low band wherever
the high band would end at 20 or below, but the low band's unit is 0.513 of the high band's,
so it saturates at 31 with the error bit wherever the high band would need more than 15.9.
Runs inside that gap gave ranges of 0.55 and 0.40 T at typical and 275 MHz and 0.59 and
0.43 T at slow and 257 MHz, with the top of the window lost (saw block document, Band
change). No unit ratio of one band bit closes the gap while every search ends between 20 and
31. A trial at code 15 closes it at the cost of high-band codes 16 to 20: a search by hand with
the logic so compiled ended at 19 in the high band at typical and 275 MHz.

**A long cycle moves the next crossing through the comparators.** In the loop runs at typical
the ramp after the 2749 ps stepped cycle crossed ``vctrl`` about 38 ps early, and a kick of the
sources' gate line (``ibias``) as the ramp ran toward its ceiling was suspected. The saw
testbench now repeats that cycle, and a cycle held as after a Select flip, at the searched
400 MHz code (saw block document, Long and held cycles). At typical the first ramp after the
long cycle reaches 0.12 vdd 35.9 ps sooner after its reset than a steady ramp, close to the
loop's figure, while its slope from 0.1 to 0.4 vdd is only 0.36% above the steady one. Probes
of ``ibias``, ``sum``, the enabled sources' drains and the steering pair in a copy of the
testbench (typical, code 28, by hand) found no lasting kick in the saw. The long ramp peaks at
0.66 V and its sources stay in saturation. At the end of the next reset ``ibias`` was within
0.05 mV of the steady cycles, and ``sum`` and the drains were within 4 mV, and within 1 mV
0.1 ns later. With the rise and amp comparators replaced by 40 fF capacitors the same long cycle
moved the crossing by 4 ps and the slope by 0.05%, so the memory lies at the comparators'
inputs. Each comparator's ``tail1`` node has not settled from the previous ramp when the reset
ends, and the gate charge of the input device on the ramp follows it through the next ramp.
After the long cycle the two comparators drew 1.2 fC less from the ramp in its first 0.9 ns
(about 5 mV). After the held cycle the amp comparator drew 7.5 fC less over 2 ns and the rise
comparator 2.7 fC more, which makes that ramp 3.7% steeper. With the rise comparator alone on
the ramp and the amp comparator as a capacitor, the long cycle moved the crossing of 0.1465 V by
20 ps and the ramp after the held cycle kept its slope (0.00%), so the two comparators share
the long cycle's shift and the amp comparator alone steepens the ramp after a hold. The repair
belongs to the comparator. Two repairs in the saw were tried and neither was kept.

**Ramp clamp.** A clamp that holds the ramp below about 0.70 V (a diode to a 0.63 V source, in
the probe copy only) cut the held ramp's peak from 0.74 to 0.71 V, and the ramp after it was
still 3.8% steeper. The long ramp (0.66 V) does not reach the clamp, and its shift stayed at
36 ps. The ramp's ceiling is not the cause.

**Wider dump switch.** With the comparators as capacitors the saw keeps a memory of its own
after a held cycle. During the hold ``sum`` and the drains settle to the dump level, while after
a normal ramp they are still 40 to 90 mV above it when the reset ends, and that charge goes into
the ramp at its start. At slow the first ramp after the held cycle reached 0.1465 V 36.6 ps later
after its reset than a steady ramp (about 8 mV lower). Doubling ``xmtodump`` to 12 µm settles
``sum`` faster and cut this to 28.7 ps (slow, capacitors, by hand). It was not kept, because
it removes a fifth of a shift that the comparators outweigh and it moves the start level that
the searched codes rest on. Holding ``sum`` still with the steering switch as a cascode was not
tried. ``sum`` would have to stay about 0.1 V above the ramp's top (0.60 V at typical), while the
sources leave saturation with their drains above about 0.80 V at typical and 0.69 V at slow
(``sat_margin_mv``), and the code switches drop up to 0.1 V between them.

comp
----

First cut
~~~~~~~~~

**Symmetric OTA with NMOS diode loads.** The first netlist folded the pair
currents through NMOS diodes and mirrors to one output. The diode on the idle
side cut off while the ramp was far below the threshold, and the delay was
840 ps at typical. Keep-alive currents into the diodes removed the cut-off but
not the lag, which was set by the mirror gate capacitance. The loads were
replaced by resistors.

**Pair wells on the tail node.** With the wells tied to the common source, the
well capacitance loaded the node that must follow the ramp, and the pair
stayed unbalanced for about 450 ps after the crossing. The wells now go to ``vdd``.

**NMOS loads and inputs near ground.** NMOS diode loads sit at 0.45 to 0.55 V at
slow_cold, above the pair's source minus its saturation voltage for inputs at
0.06 vdd. The rppd loads hold the drains near 0.23 V instead.

**Delay against bias current.** Raising the bias tenfold on the two-stage
netlist did not shorten the delay. The limit is the gain-bandwidth of a
0.5 µm pair against its own drain capacitance, together with the small
input-referred window that a 0.21 V/ns ramp needs.

**Bench ramps started at the rail.** The reset pulse was inactive at the
operating point, so every ramp started near 1.1 V and a 2 µm switch could not
clear it within 120 ps. The reset was made active at the operating point.

**Ramp capacitor sized without the comparators.** The first ramp capacitor was
234 fF alone and the slope came out at 0.15 V/ns, because each comparator adds
about 45 fF.

**Half-recovered edge read as a delay.** At slow, the 0.06 vdd comparator gave
430 ps because its output was still falling from the previous cycle when the
ramp crossed. The bench checks that every output is low before it measures.

Second iteration
~~~~~~~~~~~~~~~~

**Mirror load in the first stage.** A PMOS pair into an NMOS mirror (gain about
25) was tried first. Before each crossing the mirror output sits near ground, and
it must charge 15 to 20 fF by 0.4 V with a current that grows as gm·S·t, which
takes sqrt(2·C·V/(gm·S)), about 390 ps at gm = 0.4 mS, before the next stage
moves. Four sizings gave 530 to 840 ps at typical on a 0.25 V/ns ramp, so the
first stage went back to resistor loads.

**Second-stage gates on the first stage.** The first stage alone has a group
delay of 95 ps. A 2 µm / 0.13 µm second pair with its Miller capacitance raises
it to 130 ps, and every femtofarad on ``da`` or ``db`` costs about 4 ps.
Neutralising capacitors from ``inp`` to ``db`` and from ``inn`` to ``da`` (8 fF)
cut the kick from 6.0 to 4.4 fC but added 35 ps, and were left out.

**Latch as the decision stage.** A second stage with cross-coupled NMOS loads at
1.2 to 2 times the diodes held its state until the first-stage output was far past
the crossing, and the delay was 550 to 800 ps. Below a ratio of 1 it was no faster
than resistor loads.

**Symmetric OTA as the last stage.** NMOS diodes, NMOS mirrors and a PMOS mirror
give a rail-to-rail last node at both bias currents, but the extra mirror poles
made it 60 to 100 ps slower than the mirror stage now used.

**Source followers into an NMOS pair.** PMOS followers with their wells on their
sources, lifting both inputs into an NMOS pair, would have removed the tail
headroom limit. At 20 µA the followers alone lagged 215 ps into the NMOS gates.

**Skewed inverter against the 2 µA levels.** The fastest variant let ``stage3``
fall on a crossing into an inverter tripping near 0.7 V, just below the node's
high level of 0.95 V. At 2 µA that high level is only 0.5 V, so the window
comparator's low output sat at 0.40 V and drew 77 µW. The polarity was reversed
and the first inverter now trips near 0.4 V. The testbench holds one window
instance in each output state, because the first cut's bench checked only the
low state.

**Systematic offset read as speed.** A size search on the printed delay moved the
first inverter's trip far from the balance point, and the comparator switched
before the ramp reached the threshold, which looked like a delay of a few
picoseconds. The testbench now prints the systematic offset.

**Slope depends on the comparators.** Smaller comparator inputs made the same
ramp steeper (0.27 V/ns instead of 0.21 V/ns on the old ramp driver), and delays
compared at different slopes misled by 30 ps or more. At slow, code 19 gave
0.18 V/ns, and the ramp never reached the 0.45 V end of the input-capacitance
window. The testbench now sets the code for 0.21 V/ns at each corner and ends the
window at 0.38 V.

**Operating point of the full testbench.** With saws, og, hitdet, lockdet, pd and
four refgen instances, the dc operating point failed dynamic gmin, true gmin and
source stepping, and only the transient fallback converged, which the runner
reports as a failure. ``.option itl1=1000`` lets it converge directly. A dc sweep
of the offset instance did not converge at its first point, so the offset is
taken from a slow triangle in the transient.

**Recovery at 0.06 vdd and 400 MHz.** No candidate returned low between a reset
and the next crossing with the threshold at 0.06 vdd, because the ramp stays below
it for only about 460 ps (the reset plus 72 mV at 0.21 V/ns), less than the
comparator's own delay. An ideal 30 µA, 200 ps current pulse into the first stage
at each reset did not change this.

**Tail density and headroom.** With the bias diode at 4 µm / 0.5 µm (2.5 µA/µm)
and a 6 µm pair, the headroom at 0.44 vdd was -105 mV at typical and the first
tail current fell to 69 %. Running every mirror at a third of that density, with
an 8 µm pair, moved it to about -59 mV with the same delay.

Third iteration
~~~~~~~~~~~~~~~

The third iteration was to reach 200 ps at slow with 60 mV of tail headroom at slow_cold.
The headroom was met and the delay was not. Unless a note names the committed testbench, its
figures come from runs by hand on a small deck: one comparator driven by a 0.21 V/ns ramp from
an ideal source and loaded by a kit inv_2 and 10 fF.

**Pair sized for headroom.** At slow_cold a 0.2 µm pair with its wells on its source keeps
V_SG at or below 0.50 V with both inputs at ``vref_amp`` only up to about 0.75 µA/µm, and the
tail's ``vdss`` does not fall below about 0.1 V at any width. A 40 µm pair at 60 µA was chosen;
the committed testbench gives 73 mV of headroom at slow_cold. The price is speed. The pair's
drain carries about 0.55 fF/µm (gate overlap 0.39 fF/µm plus junction), and the overlap feeds
the ramp forward into the drain. AC runs of the pair alone at slow, with an ideal tail source and
ideal load resistors, gave about 45 ps of lag as the load resistance goes to zero and 95 ps at a
stage gain of 1, against 20 ps and 40 ps for a 10 µm pair at the same current, which needs
65 mV more V_SG at slow_cold.

**Attempt 1, two stages as planned.** The pair with rppd loads, then a 3 µm to 6 µm / 0.13 µm
pair into an NMOS mirror, one inverter and the output inverter: 580 to 610 ps at slow. The
mirror node has a gain under 2 at 0.13 µm and sits at ground before a crossing, so it reaches
its balance level 150 to 190 ps after the first stage does. A resistor from the mirror node to
the mirror's diode, meant as a clamp, fed the mirror and cut the stage gain to 0.6. A
self-biased inverter as clamp, with a scaled copy of it as the next inverter, did not hold the
mirror node at the inverter's trip point, so the copy did not switch at balance.

**Attempt 2, push-pull output node.** Two resistor-loaded stages, then a pair into NMOS diodes
mirrored to a push-pull node clamped by a self-biased inverter, with a scaled copy of that
inverter as the output. A coordinate search over sizes at slow reached 480 ps at slow and
413 ps at typical, but drew 720 µW at typical, because the clamp and the output inverter
conduct near their trip point at rest. Held to 300 µW at slow (about 400 µW at typical), it
gave 660 ps at slow.

**Attempt 3, folded cascode.** The pair's currents folded through NMOS common-gate devices
into a PMOS mirror and a weakly clamped output node, so that the pair's drain capacitance sits
on a low-impedance node. A coordinate search gave 600 to 620 ps at slow. The fold node carries
the pair's 22 fF and the sinks' drains, and its output node fell against the common-gate device
before each crossing. The sinks' mismatch alone is estimated at 1.5 to 2 mV of offset a side.

**Adopted: the second iteration's chain around the new pair.** Three resistor- and mirror-loaded
stages with the currents raised (13.5 times ``ibias``, 270 µA at 20 µA of bias) gave 577 ps at
slow and 500 ps at typical on the small deck, with a systematic offset of -4.7 mV at slow and
314 µW at typical, against 529 ps at slow for the second iteration's own chain with its 8 µm
pair (which misses the headroom). The committed testbench gives the figures in the block
document.

**Why 200 ps at slow is out of reach.** Two kit-sized inverters into the rise comparator's load
took 110 to 180 ps at slow even with their input moving at 5 to 20 mV/ps. That leaves well under
100 ps for the gain in front of them, while the pair alone, sized for the headroom, lags about
95 ps at a gain of 1. An estimate with a chain of ideal integrators after the pair, each at
60 Grad/s (optimistic for these stages at slow; AC runs of the candidates' second stages gave
15 to 25 Grad/s at typical), still needs about 160 ps before the output inverter on a 0.21 V/ns
ramp. Real stages need resistive loads or clamps to stay near balance before a crossing, and
add to that.

**Follower clamp on stage3.** An NMOS follower from ``tail3`` holding ``stage3`` off the ground,
as in the second iteration, saved 40 ps at slow but moved the offset from -4.7 to -10.8 mV,
because it conducts near the balance point. Smaller followers traded delay for offset at the
same rate. It was left out.

**Offset against speed.** A 4 µm / 0.2 µm second pair and a 2 µm / 0.26 µm mirror bring the
Pelgrom estimate to about 2.1 mV but add 95 ps at slow. The faster sizes were kept, with an
estimate of 2.9 mV.

**Forward well bias.** With the wells 0.3 V below the common source a 10 µm pair needs 0.51 V of
V_SG at slow_cold (single-device runs), about what the 40 µm pair needs at zero bias, and the
first stage's lag would halve. It is not used: it moves the wells off the common source, which is
a change to the plan.

**Slope code without the amp comparator's delay.** The testbench first chose the smallest code
whose ramp reaches ``vref_amp`` at the reset (23 at typical), and hitdet saw no hit at that code,
because the amp comparator needs about 480 ps of overdrive. The testbench now requires the ramp to
reach ``vref_amp`` one amp delay before the reset. That gives 27 at typical and 31, the top
code, at slow and slow_cold, where hitdet still sees a hit but no code is left above it.

**Testbench run time.** The first full testbench (four refgen instances, six recovery instances,
4 ps steps) took 565 s of CPU at typical, most of it in operating points, which went through
1000 direct Newton steps before gmin and source stepping, once for each of three analyses. With ``noopiter``, one refgen whose unit current is copied for the other
instances, the headroom read from the first transient's initial point and 20 ps steps, a
corner takes 170 to 200 s.

**Floating bias in the load saws.** At slow_cold the testbench's operating point failed gmin
stepping, source stepping and the transient fallback, as in the second iteration. The cause was
the saws inside the rise loads, whose bias and ramp nodes floated. Tied to ``vdd`` and ``vss``
(their trigger inputs, the actual load, are unchanged), the operating point converges in about
30 s at slow_cold.

**Fall ramp started at the top.** The fall saw, with ``hold`` tied low as in the loop, sat with
its ramp at the top at the operating point. Its first reset swung the current sources' common
drain by about 0.6 V, which kicked the 1.5 pF gate line of the sources, and the fall ramp ran
1.7 times steeper than ramp1 for the rest of the run (a saw alone showed twice its dc current
through its first ramps). The testbench now holds the fall saw in reset at the start as well.

**Ramp capacitor.** The new inputs are 38 to 48 fF against 31 fF for the second iteration, so
``xcramp`` was shortened from 11.3 µm to 9.1 µm and the fall ramp's extension for its missing
second input lengthened from 2.3 µm to 3.0 µm. The committed testbench gives 245 to 256 fF on
ramp1 and 246 to 266 fF on the fall ramp over the four corners run.

Fourth iteration: study for a change of the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan leaves two changes open to the comparator, and neither may be adopted before it is
reviewed. In change A, ``vh`` and ``vref_amp`` move down together and ``vl`` stays at 0.08 vdd,
with ``vinit`` at the middle of the window. In change B, the taps stay where they are and the
pair's wells sit 0.2 to 0.3 V below its common source. This study sized the fastest comparator
that each change allows under the plan's other rules, measured it, and recomputed the range from
the architecture's formula. ``spice/comp.spice`` and every other committed circuit are unchanged.

**Deck.** Every figure in this section comes from runs by hand on a small deck, not kept, on the
schematic. One refgen gives the bias units, and each threshold is a tap of 50 equal rppd units
with cmim decoupling. Kit saws at 400 MHz and 200 MHz are triggered through 50 Ω and kit buffers
with 40 ps edges, and each ramp carries two comparator inputs, as ramp1 does. Each comparator is
loaded as in the loop, by og's rise input, a saw trigger and 10 fF, or by hitdet at ``vref_amp``.
The delays are the first crossing of 200 MHz ramps at the 400 MHz code, as in the committed
testbench. Six instances on 400 MHz ramps, at 0.04 to 0.24 vdd in steps of 0.04 vdd, give the
recovery by the committed testbench's test (low at the crossing after the second and third resets,
low 10 ps before the first ramp's delay and high 10 ps after it). A headroom instance has both
inputs at ``vref_amp``. A narrower pair lightens the ramp, so a wire load of 2 × 45 fF × (1 - W/40
µm) was added to each ramp in place of a shorter ramp capacitor.

The code is the one that brings the ramp to ``vref_amp`` one amp delay before the reset, taken
from the candidate's own slope per code and amp delay at that corner with a ramp window of 2.02 ns
(ramp start to reset, read from the deck). Hitdet saw a hit at that code at every corner. A code
above 31 runs on a doubled saw unit at half the code, as a re-centred unit would, because every
option needs more than 31 at slow. The 200 MHz amp delay comes from the same deck with the ramp at
the low band's slope. On this deck the committed comparator gave 620 and 594 ps at ``vinit`` and
``vref_amp`` at slow (code 31) and 72.9 mV of headroom at slow_cold, against 611 ps, 586 ps and
72.9 mV in the committed testbench.

**Rules held.** Every candidate keeps 60 mV between the first tail's V_SD and its ``vdss`` with
both inputs at the new ``vref_amp`` at slow_cold. It draws at most 400 µW at typical (supply
current at the operating point with both inputs at ``vref_amp``, bias and well bias included). Its
offset estimate is 2 mV or less from the comparator document's sources (the kit's Pelgrom
coefficients, each source over the gain in front of it at typical), with each stage's gain taken
as gm·R at the operating point. That gain is higher than the document's (3.3 and 3.2 against 3.0
and 2.5 for the committed comparator, which comes to 2.4 mV this way against the document's 2.9
mV), so by the document's gains the candidates lie near 2.4 mV and the offset rule is not shown
met. The first two stages keep rppd loads, the third its NMOS mirror, and the inverters and their
load are the committed ones. The sizes for A at 0.32/0.34 and for B came from a coordinate search
on the delay at slow over the pair's width, the three tail currents, the first stage's drain
level, the second pair's width and the mirror's width, with the offset, headroom and power checked
at every step. A at 0.36/0.38 takes the sizes found for 0.32/0.34. A at 0.40/0.42 keeps the
committed pair and first tail, which its headroom allows, with the later stages found by the
search and the remaining power spent on the second and third tails.

**The offset rule binds before the headroom rule.** The committed comparator's estimate is 2.9 mV,
most of it from the 3 µm second pair and the 1 µm mirror behind a first-stage gain of 3.0. Meeting
2 mV took a 4 µm to 5 µm second pair, a 1.5 µm to 2 µm mirror and a first-stage gain of 3.4 to
4.3, and it holds the pair at about 32 µm by 0.2 µm whatever the taps (a 16 µm pair alone gives
1.7 mV). With the taps as now, the fastest comparator found that meets 2 mV takes 618 to 665 ps at
slow, against 588 to 621 ps for the committed one on the same deck and codes. The headroom that
either change frees therefore buys current density in a pair of about the same size, and the
search spent it on a 1.5 times larger first tail. At 0.32/0.34 vdd the headroom is 135 mV, far
above the rule, and power and offset set the sizes. A 25.6 µm pair was 18 ps faster at 0.32/0.34
vdd but gave 2.2 mV.

.. list-table:: Sizes of the study's comparators (third pair 2/0.13 µm, loads 1/30 µm and inverters as committed)
   :header-rows: 1

   * - Device
     - A, 0.40/0.42
     - A, 0.36/0.38
     - A, 0.32/0.34
     - B, 0.40/0.42
   * - first pair (W/L, fingers)
     - 40/0.2 µm, 20
     - 32/0.2 µm, 16
     - 32/0.2 µm, 16
     - 32/0.2 µm, 16
   * - first tail (× ``ibias``)
     - 3
     - 4.5
     - 4.5
     - 4.5
   * - first-stage loads (rppd 1 µm wide)
     - 25.6 µm
     - 17.1 µm
     - 17.1 µm
     - 17.1 µm
   * - second pair (W/L)
     - 4/0.13 µm
     - 4/0.13 µm
     - 4/0.13 µm
     - 5/0.13 µm
   * - second tail (× ``ibias``)
     - 6
     - 5
     - 5
     - 5
   * - third tail (× ``ibias``)
     - 6.75
     - 6
     - 6
     - 5.25
   * - NMOS mirror (W/L)
     - 2/0.13 µm
     - 2/0.13 µm
     - 2/0.13 µm
     - 1.5/0.13 µm
   * - pair wells
     - common source
     - common source
     - common source
     - rppd 1/187 µm from the common source, 4 µA sink

.. list-table:: Rules held: headroom at slow_cold, power and offset estimate at typical
   :header-rows: 1

   * - Comparator
     - headroom (mV)
     - power (µW)
     - offset estimate (mV)
     - first-stage gain
   * - committed, 0.40/0.42
     - 73
     - 330
     - 2.42
     - 3.3
   * - A, 0.40/0.42
     - 72
     - 360
     - 1.68
     - 4.3
   * - A, 0.36/0.38
     - 91
     - 396
     - 2.00
     - 3.6
   * - A, 0.32/0.34
     - 135
     - 398
     - 1.99
     - 3.6
   * - B, 0.40/0.42
     - 92
     - 390
     - 1.98
     - 3.4

**Well bias for change B.** The well node is fed from the common source through 48.6 kΩ of rppd (1
µm by 187 µm) and sunk by 4 µA, a fifth of ``ibias`` copied by a PMOS of a fifth of the bias
diode's width into an NMOS mirror (4 µm / 1 µm). The bias draws 8 µA in all, counted in the power
above. The drop is set by the supply and the ratio of two rppd resistors, refgen's and this one. A
100 fF cmim from the common source to the well holds the bias while the common source follows the
ramp, and 10 fF of ``cparasitic`` stands for the well's own capacitance to the substrate. The
forward current is the current into the pair's bulk terminals at the operating point, with both
inputs at ``vref_amp``. The drop while the ramps run was read on the ``vinit`` instance over the
whole transient. The fast corner at 125 °C (ff, 1.26 V, passives bcs) is not one of the project's
corners and was run for this figure alone.

.. list-table:: Well bias of change B, schematic
   :header-rows: 1

   * - Corner
     - drop at rest (mV)
     - drop while the ramps run (mV)
     - forward current (nA)
   * - typical
     - 274
     - 213 to 273
     - 0.01
   * - slow (125 °C)
     - 245
     - 200 to 248
     - 17
   * - fast (-40 °C)
     - 312
     - 236 to 302
     - under 0.01
   * - slow_cold
     - 247
     - 185 to 250
     - 0.01
   * - fast at 125 °C, 1.26 V
     - 314
     - 248 to 302
     - 65

The drop is 12 mV above 0.3 V at fast, and a resistor 4 % shorter would centre it. The junction
current at fast and 125 °C is 65 nA for the two devices of the pair, under 0.1 % of the first
tail. The forward-biased p+ sources inject holes into the n-well as the emitter of the vertical
PNP to the substrate, so the pair needs a continuous n-well guard ring and substrate taps beside
it, and no latch-up check has been made.

**Delay.** Change A at 0.32/0.34 vdd takes 541 to 575 ps at slow, 80 to 90 ps less than the 2 mV
comparator at the present taps and about 45 ps less than the committed one, on a ramp about a
fifth shallower. At 0.36/0.38 vdd the same sizes take 542 to 575 ps on a ramp between the two.
Change B takes 560 to 593 ps at slow with the taps as now, 60 to 70 ps less than the 2 mV
comparator at the same taps. Neither comes near the 200 ps budget, and the spread over typical,
slow and fast at ``vinit`` is ±97 ps (A at 0.32/0.34) and ±103 ps (B) against ±50 ps. The amp
comparator on the low band's slope at 200 MHz is 40 to 70 ps slower again.

.. list-table:: Delay and recovery
   :header-rows: 1

   * - Comparator and figure
     - typical
     - slow
     - fast
   * - committed, 0.40/0.42: code, slope (V/ns), hit
     - 32, 0.320, yes
     - 42, 0.314, yes
     - 25, 0.333, yes
   * - committed, 0.40/0.42: delay at vl, vinit, vh, vref_amp (ps)
     - 493, 491, 497, 474
     - 613, 613, 621, 588
     - 403, 398, 405, 389
   * - committed, 0.40/0.42: delay at vref_amp, 200 MHz slope (ps)
     - 522 at 0.130 V/ns
     - 634 at 0.128 V/ns
     - 432 at 0.126 V/ns
   * - committed, 0.40/0.42: recovery (ps after the reset)
     - over 906
     - over 894
     - over 810
   * - A, 0.40/0.42: code, slope (V/ns), hit
     - 34, 0.317, yes
     - 45, 0.323, yes
     - 29, 0.337, yes
   * - A, 0.40/0.42: delay at vl, vinit, vh, vref_amp (ps)
     - 534, 526, 515, 491
     - 663, 665, 653, 618
     - 433, 432, 416, 400
   * - A, 0.40/0.42: delay at vref_amp, 200 MHz slope (ps)
     - 555 at 0.137 V/ns
     - 684 at 0.132 V/ns
     - 455 at 0.145 V/ns
   * - A, 0.40/0.42: recovery (ps after the reset)
     - over 801
     - over 765
     - over 615
   * - A, 0.36/0.38: code, slope (V/ns), hit
     - 31, 0.294, yes
     - 40, 0.275, yes
     - 25, 0.300, yes
   * - A, 0.36/0.38: delay at vl, vinit, vh, vref_amp (ps)
     - 451, 454, 463, 440
     - 562, 568, 575, 542
     - 371, 370, 376, 360
   * - A, 0.36/0.38: delay at vref_amp, 200 MHz slope (ps)
     - 488 at 0.122 V/ns
     - 594 at 0.118 V/ns
     - 404 at 0.120 V/ns
   * - A, 0.36/0.38: recovery (ps after the reset)
     - 634 to 866
     - 682 to 918
     - 548 to 775
   * - A, 0.32/0.34: code, slope (V/ns), hit
     - 28, 0.263, yes
     - 37, 0.259, yes
     - 22, 0.261, yes
   * - A, 0.32/0.34: delay at vl, vinit, vh, vref_amp (ps)
     - 455, 459, 465, 443
     - 565, 570, 575, 541
     - 376, 376, 381, 364
   * - A, 0.32/0.34: delay at vref_amp, 200 MHz slope (ps)
     - 494 at 0.102 V/ns
     - 600 at 0.102 V/ns
     - 407 at 0.106 V/ns
   * - A, 0.32/0.34: recovery (ps after the reset)
     - 728 to 987
     - 731 to 980
     - 451 to 673
   * - B, 0.40/0.42: code, slope (V/ns), hit
     - 35, 0.324, yes
     - 46, 0.309, yes
     - 28, 0.329, yes
   * - B, 0.40/0.42: delay at vl, vinit, vh, vref_amp (ps)
     - 461, 463, 474, 452
     - 574, 581, 593, 560
     - 378, 375, 381, 366
   * - B, 0.40/0.42: delay at vref_amp, 200 MHz slope (ps)
     - 499 at 0.131 V/ns
     - 609 at 0.125 V/ns
     - 407 at 0.143 V/ns
   * - B, 0.40/0.42: recovery (ps after the reset)
     - over 952
     - over 955
     - 502 to 704

**Recovery.** No comparator recovered within 350 ps at any corner. By the committed testbench's
test, the first crossing that fired normally came 730 to 980 ps after the reset at typical and
slow for A at 0.32/0.34 vdd and 634 to 918 ps for A at 0.36/0.38 vdd. For A at 0.40/0.42 vdd, for
B at typical and slow and for the committed comparator none did up to the last instance, 615 to
955 ps after the reset, because their steeper ramps reach 0.24 vdd sooner. B passed 502 to 704 ps
after the reset at fast. A second run of each at slow printed the output at the third crossing and
showed two kinds of failure. Up to 500 to 620 ps after the reset the output is still high from the
ramp before, and the edge is lost. Later crossings find the output low but fire more than 10 ps
before the first ramp's delay, because the first ramp starts from rest and the later ones do not.
The test then fails a crossing whose edge is present, one whose delay differs from the first
ramp's.

.. list-table:: Recovery at slow, 400 MHz, by the output at the third crossing after a reset
   :header-rows: 1

   * - Comparator
     - output still high (ps after the reset)
     - output low (ps after the reset)
     - first crossing within 10 ps of the first ramp's delay
   * - committed, 0.40/0.42
     - 520
     - 735
     - none up to 894
   * - A, 0.40/0.42
     - 623
     - 765
     - none up to 765
   * - A, 0.36/0.38
     - 504
     - 682
     - 918
   * - A, 0.32/0.34
     - 542
     - 731
     - 980
   * - B, 0.40/0.42
     - 590
     - 796
     - none up to 955

**Range.** The first figure in each cell is the architecture's formula with k = 20, the lowest
code the band's search leaves, T_rst = 120 ps, ``V_start`` = 0, 10 mV of window offset at each
end, and the searched peak raised by the slope times the measured amp delay at the corner. The
second removes the crossings lost to recovery at the bottom of the window, from the recovery
instances' crossing times and the slope, as a span between the last instance that failed and the
first that passed ("under" where none passed). At 200 MHz the same recovery time after the reset
was assumed. The top of the window lost nothing, because at the searched code the ramp passes
``vh`` less 10 mV more than one delay before the reset. At slow every option needs a code above 31
for that, so with the saw's present unit the search would run out of codes there and the top would
be lost as it is now. Counting only the edges that are lost outright (the output still high at the
crossing), the range at slow and 400 MHz would be 0.34 to 0.43 T for the committed comparator,
0.32 to 0.38 T for A at 0.40/0.42 vdd, 0.38 to 0.45 T at 0.36/0.38 vdd, 0.35 to 0.43 T at
0.32/0.34 vdd and 0.33 to 0.41 T for B.

.. list-table:: Range of each polarity at 400 MHz (T), k = 20: formula, then with the edges lost to recovery
   :header-rows: 1

   * - Comparator
     - typical
     - slow
     - fast
   * - committed, 0.40/0.42
     - 0.52, under 0.30
     - 0.49, under 0.28
     - 0.55, under 0.36
   * - A, 0.40/0.42
     - 0.52, under 0.34
     - 0.48, under 0.32
     - 0.54, under 0.43
   * - A, 0.36/0.38
     - 0.51, 0.33 to 0.42
     - 0.48, 0.28 to 0.38
     - 0.53, 0.37 to 0.46
   * - A, 0.32/0.34
     - 0.48, 0.27 to 0.37
     - 0.46, 0.25 to 0.35
     - 0.51, 0.40 to 0.49
   * - B, 0.40/0.42
     - 0.53, under 0.29
     - 0.50, under 0.27
     - 0.55, 0.41 to 0.49

.. list-table:: Range of each polarity at 200 MHz (T), k = 20: formula, then with the edges lost to recovery
   :header-rows: 1

   * - Comparator
     - typical
     - slow
     - fast
   * - committed, 0.40/0.42
     - 0.60, under 0.59
     - 0.58, under 0.57
     - 0.61, under 0.61
   * - A, 0.40/0.42
     - 0.59, under 0.59
     - 0.57, under 0.57
     - 0.61, under 0.61
   * - A, 0.36/0.38
     - 0.58, 0.58
     - 0.56, 0.56
     - 0.59, 0.59
   * - A, 0.32/0.34
     - 0.55, 0.55
     - 0.53, 0.53
     - 0.56, 0.56
   * - B, 0.40/0.42
     - 0.60, under 0.58
     - 0.58, under 0.57
     - 0.62, 0.62

**Cost of the lower taps.** At equal amp delay, moving ``vh`` and ``vref_amp`` from 0.40/0.42 to
0.32/0.34 vdd takes 0.048, 0.046 and 0.050 T from each polarity's range at 400 MHz at typical,
slow and fast, because the window shrinks by a quarter while the peak falls by a fifth. The faster
comparator of change A returns 0.012, 0.019 and 0.009 T, so the formula's range falls from 0.52,
0.48 and 0.54 T to 0.48, 0.46 and 0.51 T. The shallower ramp moves the edges lost to recovery down
to 0.16 to 0.20 vdd, but the range left at 400 MHz is still 0.25 to 0.37 T at typical and slow. At
200 MHz the formula falls from 0.59, 0.57 and 0.61 T to 0.55, 0.53 and 0.56 T. Halfway, at
0.36/0.38 vdd, the formula gives 0.51, 0.48 and 0.53 T at 400 MHz, level with the present taps at
slow and below them elsewhere, and 0.58, 0.56 and 0.59 T at 200 MHz. Change B keeps the window and
gains 0.010, 0.016 and 0.009 T by the formula at 400 MHz over the 2 mV comparator at the same
taps, for 8 µA, a well node per comparator and forward-biased junctions.

**Conclusion.** Neither change brings the comparator near its budgets of 200 ps delay and 350 ps
recovery at slow. Change A at 0.32/0.34 vdd loses more range through its narrower window than its
faster comparator returns, at both frequencies, and at 0.36/0.38 vdd it breaks even at slow and
400 MHz and loses elsewhere. With the recovery losses counted, 0.36/0.38 vdd keeps the most of the
400 MHz range found here (0.28 to 0.38 T at slow), but every option stays far below 0.6 T. Change
B returns a little range with no change to the taps. At 400 MHz the range is set by recovery,
which took 1.2 to 2.1 times the delay wherever a crossing passed, and neither change addresses it.
The offset rule costs 30 to 45 ps at slow on its own, whatever the taps.

Fourth iteration: study for a change of the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan leaves two changes open to the comparator, and neither may be adopted before it is
reviewed. In change A, ``vh`` and ``vref_amp`` move down together and ``vl`` stays at 0.08 vdd,
with ``vinit`` at the middle of the window. In change B, the taps stay where they are and the
pair's wells sit 0.2 to 0.3 V below its common source. This study sized the fastest comparator
that each change allows under the plan's other rules, measured it, and recomputed the range from
the architecture's formula. ``spice/comp.spice`` and every other committed circuit are unchanged.

**Deck.** Every figure in this section comes from runs by hand on a small deck, not kept, on the
schematic. One refgen gives the bias units, and each threshold is a tap of 50 equal rppd units
with cmim decoupling. Kit saws at 400 MHz and 200 MHz are triggered through 50 Ω and kit buffers
with 40 ps edges, and each ramp carries two comparator inputs, as ramp1 does. Each comparator is
loaded as in the loop, by og's rise input, a saw trigger and 10 fF, or by hitdet at ``vref_amp``.
The delays are the first crossing of 200 MHz ramps at the 400 MHz code, as in the committed
testbench. Six instances on 400 MHz ramps, at 0.04 to 0.24 vdd in steps of 0.04 vdd, give the
recovery by the committed testbench's test (low at the crossing after the second and third resets,
low 10 ps before the first ramp's delay and high 10 ps after it). A headroom instance has both
inputs at ``vref_amp``. A narrower pair lightens the ramp, so a wire load of 2 × 45 fF × (1 - W/40
µm) was added to each ramp in place of a shorter ramp capacitor.

The code is the one that brings the ramp to ``vref_amp`` one amp delay before the reset, taken
from the candidate's own slope per code and amp delay at that corner with a ramp window of 2.02 ns
(ramp start to reset, read from the deck). Hitdet saw a hit at that code at every corner. A code
above 31 runs on a doubled saw unit at half the code, as a re-centred unit would, because every
option needs more than 31 at slow. The 200 MHz amp delay comes from the same deck with the ramp at
the low band's slope. On this deck the committed comparator gave 620 and 594 ps at ``vinit`` and
``vref_amp`` at slow (code 31) and 72.9 mV of headroom at slow_cold, against 611 ps, 586 ps and
72.9 mV in the committed testbench.

**Rules held.** Every candidate keeps 60 mV between the first tail's V_SD and its ``vdss`` with
both inputs at the new ``vref_amp`` at slow_cold. It draws at most 400 µW at typical (supply
current at the operating point with both inputs at ``vref_amp``, bias and well bias included). Its
offset estimate is 2 mV or less from the comparator document's sources (the kit's Pelgrom
coefficients, each source over the gain in front of it at typical), with each stage's gain taken
as gm·R at the operating point. That gain is higher than the document's (3.3 and 3.2 against 3.0
and 2.5 for the committed comparator, which comes to 2.4 mV this way against the document's 2.9
mV), so by the document's gains the candidates lie near 2.4 mV and the offset rule is not shown
met. The first two stages keep rppd loads, the third its NMOS mirror, and the inverters and their
load are the committed ones. The sizes for A at 0.32/0.34 and for B came from a coordinate search
on the delay at slow over the pair's width, the three tail currents, the first stage's drain
level, the second pair's width and the mirror's width, with the offset, headroom and power checked
at every step. A at 0.36/0.38 takes the sizes found for 0.32/0.34. A at 0.40/0.42 keeps the
committed pair and first tail, which its headroom allows, with the later stages found by the
search and the remaining power spent on the second and third tails.

**The offset rule binds before the headroom rule.** The committed comparator's estimate is 2.9 mV,
most of it from the 3 µm second pair and the 1 µm mirror behind a first-stage gain of 3.0. Meeting
2 mV took a 4 µm to 5 µm second pair, a 1.5 µm to 2 µm mirror and a first-stage gain of 3.4 to
4.3, and it holds the pair at about 32 µm by 0.2 µm whatever the taps (a 16 µm pair alone gives
1.7 mV). With the taps as now, the fastest comparator found that meets 2 mV takes 618 to 665 ps at
slow, against 588 to 621 ps for the committed one on the same deck and codes. The headroom that
either change frees therefore buys current density in a pair of about the same size, and the
search spent it on a 1.5 times larger first tail. At 0.32/0.34 vdd the headroom is 135 mV, far
above the rule, and power and offset set the sizes. A 25.6 µm pair was 18 ps faster at 0.32/0.34
vdd but gave 2.2 mV.

.. list-table:: Sizes of the study's comparators (third pair 2/0.13 µm, loads 1/30 µm and inverters as committed)
   :header-rows: 1

   * - Device
     - A, 0.40/0.42
     - A, 0.36/0.38
     - A, 0.32/0.34
     - B, 0.40/0.42
   * - first pair (W/L, fingers)
     - 40/0.2 µm, 20
     - 32/0.2 µm, 16
     - 32/0.2 µm, 16
     - 32/0.2 µm, 16
   * - first tail (× ``ibias``)
     - 3
     - 4.5
     - 4.5
     - 4.5
   * - first-stage loads (rppd 1 µm wide)
     - 25.6 µm
     - 17.1 µm
     - 17.1 µm
     - 17.1 µm
   * - second pair (W/L)
     - 4/0.13 µm
     - 4/0.13 µm
     - 4/0.13 µm
     - 5/0.13 µm
   * - second tail (× ``ibias``)
     - 6
     - 5
     - 5
     - 5
   * - third tail (× ``ibias``)
     - 6.75
     - 6
     - 6
     - 5.25
   * - NMOS mirror (W/L)
     - 2/0.13 µm
     - 2/0.13 µm
     - 2/0.13 µm
     - 1.5/0.13 µm
   * - pair wells
     - common source
     - common source
     - common source
     - rppd 1/187 µm from the common source, 4 µA sink

.. list-table:: Rules held: headroom at slow_cold, power and offset estimate at typical
   :header-rows: 1

   * - Comparator
     - headroom (mV)
     - power (µW)
     - offset estimate (mV)
     - first-stage gain
   * - committed, 0.40/0.42
     - 73
     - 330
     - 2.42
     - 3.3
   * - A, 0.40/0.42
     - 72
     - 360
     - 1.68
     - 4.3
   * - A, 0.36/0.38
     - 91
     - 396
     - 2.00
     - 3.6
   * - A, 0.32/0.34
     - 135
     - 398
     - 1.99
     - 3.6
   * - B, 0.40/0.42
     - 92
     - 390
     - 1.98
     - 3.4

**Well bias for change B.** The well node is fed from the common source through 48.6 kΩ of rppd (1
µm by 187 µm) and sunk by 4 µA, a fifth of ``ibias`` copied by a PMOS of a fifth of the bias
diode's width into an NMOS mirror (4 µm / 1 µm). The bias draws 8 µA in all, counted in the power
above. The drop is set by the supply and the ratio of two rppd resistors, refgen's and this one. A
100 fF cmim from the common source to the well holds the bias while the common source follows the
ramp, and 10 fF of ``cparasitic`` stands for the well's own capacitance to the substrate. The
forward current is the current into the pair's bulk terminals at the operating point, with both
inputs at ``vref_amp``. The drop while the ramps run was read on the ``vinit`` instance over the
whole transient. The fast corner at 125 °C (ff, 1.26 V, passives bcs) is not one of the project's
corners and was run for this figure alone.

.. list-table:: Well bias of change B, schematic
   :header-rows: 1

   * - Corner
     - drop at rest (mV)
     - drop while the ramps run (mV)
     - forward current (nA)
   * - typical
     - 274
     - 213 to 273
     - 0.01
   * - slow (125 °C)
     - 245
     - 200 to 248
     - 17
   * - fast (-40 °C)
     - 312
     - 236 to 302
     - under 0.01
   * - slow_cold
     - 247
     - 185 to 250
     - 0.01
   * - fast at 125 °C, 1.26 V
     - 314
     - 248 to 302
     - 65

The drop is 12 mV above 0.3 V at fast, and a resistor 4 % shorter would centre it. The junction
current at fast and 125 °C is 65 nA for the two devices of the pair, under 0.1 % of the first
tail. The forward-biased p+ sources inject holes into the n-well as the emitter of the vertical
PNP to the substrate, so the pair needs a continuous n-well guard ring and substrate taps beside
it, and no latch-up check has been made.

**Delay.** Change A at 0.32/0.34 vdd takes 541 to 575 ps at slow, 80 to 90 ps less than the 2 mV
comparator at the present taps and about 45 ps less than the committed one, on a ramp about a
fifth shallower. At 0.36/0.38 vdd the same sizes take 542 to 575 ps on a ramp between the two.
Change B takes 560 to 593 ps at slow with the taps as now, 60 to 70 ps less than the 2 mV
comparator at the same taps. Neither comes near the 200 ps budget, and the spread over typical,
slow and fast at ``vinit`` is ±97 ps (A at 0.32/0.34) and ±103 ps (B) against ±50 ps. The amp
comparator on the low band's slope at 200 MHz is 40 to 70 ps slower again.

.. list-table:: Delay and recovery
   :header-rows: 1

   * - Comparator and figure
     - typical
     - slow
     - fast
   * - committed, 0.40/0.42: code, slope (V/ns), hit
     - 32, 0.320, yes
     - 42, 0.314, yes
     - 25, 0.333, yes
   * - committed, 0.40/0.42: delay at vl, vinit, vh, vref_amp (ps)
     - 493, 491, 497, 474
     - 613, 613, 621, 588
     - 403, 398, 405, 389
   * - committed, 0.40/0.42: delay at vref_amp, 200 MHz slope (ps)
     - 522 at 0.130 V/ns
     - 634 at 0.128 V/ns
     - 432 at 0.126 V/ns
   * - committed, 0.40/0.42: recovery, last crossing that failed to first that passed (ps after the reset)
     - over 906
     - over 894
     - over 810
   * - A, 0.40/0.42: code, slope (V/ns), hit
     - 34, 0.317, yes
     - 45, 0.323, yes
     - 29, 0.337, yes
   * - A, 0.40/0.42: delay at vl, vinit, vh, vref_amp (ps)
     - 534, 526, 515, 491
     - 663, 665, 653, 618
     - 433, 432, 416, 400
   * - A, 0.40/0.42: delay at vref_amp, 200 MHz slope (ps)
     - 555 at 0.137 V/ns
     - 684 at 0.132 V/ns
     - 455 at 0.145 V/ns
   * - A, 0.40/0.42: recovery, last crossing that failed to first that passed (ps after the reset)
     - over 801
     - over 765
     - over 615
   * - A, 0.36/0.38: code, slope (V/ns), hit
     - 31, 0.294, yes
     - 40, 0.275, yes
     - 25, 0.300, yes
   * - A, 0.36/0.38: delay at vl, vinit, vh, vref_amp (ps)
     - 451, 454, 463, 440
     - 562, 568, 575, 542
     - 371, 370, 376, 360
   * - A, 0.36/0.38: delay at vref_amp, 200 MHz slope (ps)
     - 488 at 0.122 V/ns
     - 594 at 0.118 V/ns
     - 404 at 0.120 V/ns
   * - A, 0.36/0.38: recovery, last crossing that failed to first that passed (ps after the reset)
     - 634 to 866
     - 682 to 918
     - 548 to 775
   * - A, 0.32/0.34: code, slope (V/ns), hit
     - 28, 0.263, yes
     - 37, 0.259, yes
     - 22, 0.261, yes
   * - A, 0.32/0.34: delay at vl, vinit, vh, vref_amp (ps)
     - 455, 459, 465, 443
     - 565, 570, 575, 541
     - 376, 376, 381, 364
   * - A, 0.32/0.34: delay at vref_amp, 200 MHz slope (ps)
     - 494 at 0.102 V/ns
     - 600 at 0.102 V/ns
     - 407 at 0.106 V/ns
   * - A, 0.32/0.34: recovery, last crossing that failed to first that passed (ps after the reset)
     - 728 to 987
     - 731 to 980
     - 451 to 673
   * - B, 0.40/0.42: code, slope (V/ns), hit
     - 35, 0.324, yes
     - 46, 0.309, yes
     - 28, 0.329, yes
   * - B, 0.40/0.42: delay at vl, vinit, vh, vref_amp (ps)
     - 461, 463, 474, 452
     - 574, 581, 593, 560
     - 378, 375, 381, 366
   * - B, 0.40/0.42: delay at vref_amp, 200 MHz slope (ps)
     - 499 at 0.131 V/ns
     - 609 at 0.125 V/ns
     - 407 at 0.143 V/ns
   * - B, 0.40/0.42: recovery, last crossing that failed to first that passed (ps after the reset)
     - over 952
     - over 955
     - 502 to 704

**Recovery.** No comparator recovered within 350 ps at any corner. By the committed testbench's
test, the first crossing that fired normally came 730 to 980 ps after the reset at typical and
slow for A at 0.32/0.34 vdd and 634 to 918 ps for A at 0.36/0.38 vdd. For A at 0.40/0.42 vdd, for
B at typical and slow and for the committed comparator none did up to the last instance, 615 to
955 ps after the reset, because their steeper ramps reach 0.24 vdd sooner. B passed 502 to 704 ps
after the reset at fast. A second run of each at slow printed the output at the third crossing and
showed two kinds of failure. Up to 500 to 620 ps after the reset the output is still high from the
ramp before, and the edge is lost. Later crossings find the output low but fire more than 10 ps
before the first ramp's delay, because the first ramp starts from rest and the later ones do not.
The test then fails a crossing whose edge is present, one whose delay differs from the first
ramp's.

.. list-table:: Recovery at slow, 400 MHz, by the output at the third crossing after a reset
   :header-rows: 1

   * - Comparator
     - output still high (ps after the reset)
     - output low (ps after the reset)
     - first crossing within 10 ps of the first ramp's delay
   * - committed, 0.40/0.42
     - 520
     - 735
     - none up to 894
   * - A, 0.40/0.42
     - 623
     - 765
     - none up to 765
   * - A, 0.36/0.38
     - 504
     - 682
     - 918
   * - A, 0.32/0.34
     - 542
     - 731
     - 980
   * - B, 0.40/0.42
     - 590
     - 796
     - none up to 955

**Range.** The first figure in each cell is the architecture's formula with k = 20, the lowest
code the band's search leaves, T_rst = 120 ps, ``V_start`` = 0, 10 mV of window offset at each
end, and the searched peak raised by the slope times the measured amp delay at the corner. The
second removes the crossings lost to recovery at the bottom of the window, from the recovery
instances' crossing times and the slope, as a span between the last instance that failed and the
first that passed ("under" where none passed). At 200 MHz the same recovery time after the reset
was assumed. The top of the window lost nothing, because at the searched code the ramp passes
``vh`` less 10 mV more than one delay before the reset. At slow every option needs a code above 31
for that, so with the saw's present unit the search would run out of codes there and the top would
be lost as it is now. Counting only the edges that are lost outright (the output still high at the
crossing), the range at slow and 400 MHz would be 0.34 to 0.43 T for the committed comparator,
0.32 to 0.38 T for A at 0.40/0.42 vdd, 0.38 to 0.45 T at 0.36/0.38 vdd, 0.35 to 0.43 T at
0.32/0.34 vdd and 0.33 to 0.41 T for B.

.. list-table:: Range of each polarity at 400 MHz (T), k = 20: formula, then with the edges lost to recovery
   :header-rows: 1

   * - Comparator
     - typical
     - slow
     - fast
   * - committed, 0.40/0.42
     - 0.52, under 0.30
     - 0.49, under 0.28
     - 0.55, under 0.36
   * - A, 0.40/0.42
     - 0.52, under 0.34
     - 0.48, under 0.32
     - 0.54, under 0.43
   * - A, 0.36/0.38
     - 0.51, 0.33 to 0.42
     - 0.48, 0.28 to 0.38
     - 0.53, 0.37 to 0.46
   * - A, 0.32/0.34
     - 0.48, 0.27 to 0.37
     - 0.46, 0.25 to 0.35
     - 0.51, 0.40 to 0.49
   * - B, 0.40/0.42
     - 0.53, under 0.29
     - 0.50, under 0.27
     - 0.55, 0.41 to 0.49

.. list-table:: Range of each polarity at 200 MHz (T), k = 20: formula, then with the edges lost to recovery
   :header-rows: 1

   * - Comparator
     - typical
     - slow
     - fast
   * - committed, 0.40/0.42
     - 0.60, under 0.59
     - 0.58, under 0.57
     - 0.61, under 0.61
   * - A, 0.40/0.42
     - 0.59, under 0.59
     - 0.57, under 0.57
     - 0.61, under 0.61
   * - A, 0.36/0.38
     - 0.58, 0.58
     - 0.56, 0.56
     - 0.59, 0.59
   * - A, 0.32/0.34
     - 0.55, 0.55
     - 0.53, 0.53
     - 0.56, 0.56
   * - B, 0.40/0.42
     - 0.60, under 0.58
     - 0.58, under 0.57
     - 0.62, 0.62

**Cost of the lower taps.** At equal amp delay, moving ``vh`` and ``vref_amp`` from 0.40/0.42 to
0.32/0.34 vdd takes 0.048, 0.046 and 0.050 T from each polarity's range at 400 MHz at typical,
slow and fast, because the window shrinks by a quarter while the peak falls by a fifth. The faster
comparator of change A returns 0.012, 0.019 and 0.009 T, so the formula's range falls from 0.52,
0.48 and 0.54 T to 0.48, 0.46 and 0.51 T. The shallower ramp moves the edges lost to recovery down
to 0.16 to 0.20 vdd, but the range left at 400 MHz is still 0.25 to 0.37 T at typical and slow. At
200 MHz the formula falls from 0.59, 0.57 and 0.61 T to 0.55, 0.53 and 0.56 T. Halfway, at
0.36/0.38 vdd, the formula gives 0.51, 0.48 and 0.53 T at 400 MHz, level with the present taps at
slow and below them elsewhere, and 0.58, 0.56 and 0.59 T at 200 MHz. Change B keeps the window and
gains 0.010, 0.016 and 0.009 T by the formula at 400 MHz over the 2 mV comparator at the same
taps, for 8 µA, a well node per comparator and forward-biased junctions.

**Conclusion.** Neither change brings the comparator near its budgets of 200 ps delay and 350 ps
recovery at slow. Change A at 0.32/0.34 vdd loses more range through its narrower window than its
faster comparator returns, at both frequencies, and at 0.36/0.38 vdd it breaks even at slow and
400 MHz and loses elsewhere. With the recovery losses counted, 0.36/0.38 vdd keeps the most of the
400 MHz range found here (0.28 to 0.38 T at slow), but every option stays far below 0.6 T. Change
B returns a little range with no change to the taps. At 400 MHz the range is set by recovery,
which took 1.2 to 2.1 times the delay wherever a crossing passed, and neither change addresses it.
The offset rule costs 30 to 45 ps at slow on its own, whatever the taps.

polmux
------

With 1 µm gates in both paths the pass-gate path was 30 ps slower than the
inverter path. The series resistance of two transmission gates into the mux node
set it. The pass gate and the mux were widened to 3 µm, and the inverter to
1.5 µm to match.

The first ``hold`` rose 40 ps after ``ck_int`` had already been cut short, because
the main mux switched as soon as the retimed select changed. A dlygate4sd1 now
delays the mux select. The same version ended ``hold`` up to 13 ps before the new
``ck_int`` edge, because the new clock was taken straight from the kit mux2. Two
inverters now delay it.

With the saw instance as the load on ``hold`` (a 6 µm PMOS), the lead of ``hold``
over the cut fell to 6 ps at typical with a nor2b_1. A nor2b_2 restored 50 ps.

og
--

The first og took ``dll_out`` from the rise flop alone, as a buffered ``qr``. The
falling edge then waited for the fall flop, the clear gate and the flop's reset
path, and the asymmetry was 329 ps at typical. The output became ``qr`` and not
``qf``.

That version used kit dfrbp_1 flops with an a21oi_1 clear. At the long spacing
the clear ended about 100 ps before the next rise edge at typical, and the flop's
recovery added 15 ps to its clock-to-q. An a21oi_2 fixed typical. At slow the
clear loop (fall flop clock-to-q, clear, reset path through the master latch,
release) took about 0.85 ns, longer than the 0.76 ns to the next rise edge. The rise
edge was lost and ``dll_out`` ran at half the frequency. The kit flops were
replaced by ``og_flop``. Larger input and precharge gates inside the flop loaded
``clear_n`` and made the loop slower. Smaller gates on ``clear_n`` and a 4 µm /
5 µm clear gate gave the 216 ps margin above.

A 20 ps maximum step moved the og asymmetry by 1.6 ps. The clock-to-out runs
now use a 5 ps maximum step, and only the runt windows use 20 ps.

The testbench took about 5 minutes of CPU a corner in sign-off, against a goal of 3. At
typical the three clock-to-out runs of 30 ns took 27 to 30 s each and the eight runt windows
16 to 22 s each (a copy of the deck with ngspice's resource report, by hand). Both largest
steps stay, for the reason above.

The clock-to-out figures were read eight cycles after ``rst`` was released, but og starts every
cycle from its clear state. Read two cycles after the release they came out the same to the
printed digits, and with the release a cycle earlier as well, at 3 ns, within 0.012 ps and
0.1 µW (``signoff sim``, typical). The three spacings now share one transient of 28.3 ns, in
which ``fall`` comes from a PWL source with one spacing for each group of cycles, and each is
read two cycles after ``rst`` is released or the spacing changes. The runt windows end 1.5 ns
after the 20 cycles instead of a whole cycle after them. With ``rst`` released after the first
rise input edge instead of the second, ``width_min_ps`` moved by 0.17 ps at typical and 0.52 ps
at slow, so the release stays after the second.

.. list-table:: CPU time of the og testbench, schematic, ``signoff sim signoff/dll.toml og --corner CORNER``
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - typical
     - 277 s
     - 213 s
   * - slow
     - 285 s
     - 210 s
   * - fast
     - 268 s
     - 213 s

The CPU time is that of the whole command, nearly all of it ngspice's, on a machine shared with
other runs, and it moves by about a tenth with the load. At all three corners every figure came
out the same except the clock-to-out figures, within 0.012 ps, and ``power_uw``, within 0.12 µW.
The goal of 3 minutes is not met. The eight runt windows at a 20 ps step take about 150 s of
what remains.

div4
----

The first reset held only ``q`` low. The second stage's clock stays high during
``rst``, so its precharged node kept whatever it had evaluated last, and when
``rst`` fell ``q`` rose at once. ``clk_logic`` then rose right at the release,
0.05 cycles before the next ``ck`` edge. The reset now also holds the input node
low and the precharged node high.

pd, cp and lf
-------------

pd
~~

The first arming used the kit flop alone. Its clock-to-output delay, the reset gate
and the precharge of node ``a`` made the detector blind to ``fb`` edges for about
300 ps after the falling edge of ``ref``, so an offset of -1.2 ns was read as a lag
of 1.3 ns (``dnw_m1200_ps`` of 1431 ps at typical). Two ``dlygate4sd1`` on both stage
clocks were not enough, because the precharge through two 0.6 µm PMOS in series
took about 70 ps and was cut short by the delayed clock. The precharge devices went
to 1.2 µm, and one ``buf_1`` per clock then served at typical, but -1.2 ns was still
read as a lag at slow. A second ``buf_1`` centred the window at all three corners.
The wider precharge devices load ``rst`` and lengthened the reset overlap from
about 160 ps to 190 ps at typical (266 ps at slow).

With 8 µm steering switches and the first driver pair (NOR, ``inv_1``, ``inv_2`` for
``up``, a 0.5 µm/0.8 µm gate and ``inv_2`` for ``upb``), ``vctrl`` rose by 0.93 mV a
period at zero offset, a static offset of about 36 ps. ``upb`` did not reach a full
low level within the reset pulse. Stronger drivers (``inv_4``) made it 1.49 mV a
period. The cause was the width of the complementary pulse: when the low pulse of
``upb`` is narrower than the ``up`` pulse, the coupling of the ``upb`` edge into the
source node lands while the ``up`` switch is still on and reaches ``vctrl``, and
the same holds for ``dnb``. The drift grew with switch width (0.64 mV a period at
3 µm) and changed sign with the width of the pass gate (+0.22 mV at 0.7 µm NMOS,
-0.01 mV at 0.4 µm). The switches were made 3 µm and the gate 0.4 µm/2.4 µm, which
kept the static offset within ±3 ps at the three corners.

**Window gating left the detector.** ``max`` and ``min`` now act inside the pump, so the
NOR gates that took them became inverters. The kit ``nor2_2`` had a slow rising edge that
trimmed the start of every command, and with inverters the commands at the detector's
outputs grew from 193 ps to 258 ps at zero offset (``reset_ps``, ``make bench-pd``,
typical). The overlap itself did not change. Because the pump now regenerates its switch
edges, the pass gate that places ``upb`` was tuned again for no net charge in a lock cycle,
from 0.4 µm/2.4 µm to 1.8 µm/2 µm (a deck by hand with a copy of the detector's output
stage: -0.81 fC a cycle at 1.35 µm/1.7 µm, -0.07 fC at 1.75 µm/2 µm).

**Steering gate with the flags on the switch gates.** With the flags driving the pump's
switch gates directly and the gate at 1.87 µm / 2.1 µm, the static offset was 2.41 ps at
typical, -0.26 ps at slow and 5.43 ps at fast (``static_offset_ps``, ``make bench-pd``). At
1.79 µm it was -1.43 ps at slow and 4.34 ps at fast. The offset moves by about 14 ps per µm of
the NMOS at both corners, so the 5.7 ps between slow and fast stays and only its centre can be
set. The NMOS is now 1.69 µm, which gives -0.07 ps at typical, -3.04 ps at slow and 2.67 ps
at fast.

cp
~~

The matching amplifier was first compensated with 0.3 pF. After a preset from
``vh`` the replica output lagged ``vctrl`` by about 100 mV for 10 ns, because the
amplifier's 5 µA tail slewed the compensation capacitor. 0.1 pF with 3 kΩ settles
faster and still gives 10 to 20% overshoot on a 10 mV step near ``vl``. A lag of the
replica costs little, because the replica node has a high resistance (a 24 mV
error there is estimated at under 2% of its current).

The sink was sized from a sweep of bare NMOS units (2 to 16 µm wide, 0.5 to 4 µm
long) at 2.5 µA. None kept 95% of its current at 80 mV and 125 °C, so the margin of
design review R9 is carried by the replica amplifier, as described in the pump's
document, and no unit meets the 50 mV saturation voltage that the review names.

**Low loop gain, cause.** The first closed loops corrected about 0.10 of the phase
error a cycle against 0.12. The cause is the dump node. During a one-sided command
the idle current (the sink's during ``up``, the source's during ``dn``) keeps flowing
through the dump node, which leaves it off ``vctrl`` by the command's charge over its
1 pF; the 20 µA buffer took about 5 ns to bring it back. At every later switching the
source and sink nodes move between dump and ``vctrl`` and carry the difference into
``vctrl``, against the correction. Their capacitance was measured at 57 fF: with the
dump node held 5 mV above ``vctrl`` the net charge of a lock cycle moved by 0.29 fC.
In a deck by hand at typical (code 22, the pump with a copy of the detector's output
stage, the filter and the three comparator loads), every cycle carried equal 196 ps
commands and one cycle 106 ps more of ``up`` or of ``dn``. The switches passed 0.99 of
the dc current times the added width within that cycle, but over that cycle and the
next four only 0.84 to 0.86, and 0.80 to 0.82 reached the filter. With the dump node
held at ``vctrl`` by an ideal source in the same deck (a diagnosis only), the switches
passed 1.01 to 1.03 and the filter took 0.96 to 0.98, the rest going to the comparator
inputs and the wire. With the ramp's 250 fF and 2.1 pF this gives 0.81·250/2100 = 0.098,
in line with the loop. The 38 µA "in short pulses" was the charge of short lone pulses
(1.9 fC in 46 ps, 41 µA), which carries the switches' edge charge; that part is the
same in ``up`` and ``dn`` and cancels in lock, so it is not gain.

The cp testbench shows the same on the present pump. With only the dump buffer put back to
the landing's (20 µA tail, 20 µm / 1 µm pair, 1 pF), the correction per cycle at typical fell
from 0.122 to 0.102 (0.103 for ``up``, 0.100 for ``dn``), while the charge of lone commands of
100 to 300 ps moved by only 0.01 to 0.04 of the dc current times the width. The loss therefore
lies in the cycles after a command, not in the command itself. That run used a copy of the
netlist in a build folder and is not part of the testbench.

**Loop gain, attempts.** Each figure is the share of the dc current times the added
width that the switches passed over five cycles, in the deck above.

1. The buffer's tail and its NMOS mirror were doubled, with the 1 pF kept: 0.86,
   no better, because the doubled mirror's gate capacitance slowed the buffer as much
   as the current sped it up.
2. The dump capacitor went to 0.5 pF with the tail at 40 µA and the mirror at its
   first size: 0.88 for ``up`` and 0.91 for ``dn``. Less capacitance swings further but
   comes back sooner, and near T·gm the charge given back is least.
3. The buffer's pair went from 20 µm / 1 µm to 40 µm / 0.5 µm, in weak inversion, for
   more gm at the same current: 0.93 and 0.96. This is the buffer now.

A pulse test on the buffer alone then showed a slow tail, about 5% of the dip still
there three periods later, which came from the sink gates: a dip of the sink node
couples into them and the matching amplifier restores them slowly. 1 pF on the sink
gates shortened that tail, but in the cp testbench the correction fell from 0.103 to
0.099 at slow and from 0.109 to 0.108 at typical, because the amplifier then lagged a
moving ``vctrl``. It was left out. The loop filter was then made 1.88 pF, so that with
its loads ``vctrl`` carries about 2.1 pF in all; before that the cp testbench gave
0.109 at typical, 0.103 at slow and 0.110 at fast.

**Switch drive with the window inside the pump.** Kit ``nor2_1`` and ``nand2_1`` gates
on the switches rose slowly through their series PMOS, so both switches of a pair were
off at the start of each command. The source node rose by 0.12 V and the net charge of a
lock cycle with equal commands was +1.8 fC, about 33 ps of static error. Kit ``and2``
and ``or2`` gates crossed low at the end of each command instead and gave -2.3 fC. A
NAND or NOR followed by an inverter with a strong PMOS and a weak NMOS closes each switch
fast and opens it slowly, so a pair overlaps near the top of its swing at both edges and
the source node moves by under 20 mV. With 2 µm / 0.5 µm inverters a 44 ps command did
not pass (the up switch's gate peaked at 0.74 V), and 3 µm / 0.8 µm inverters with wider
gates fixed it. A PMOS on ``blk`` in series with the inverter's PMOS stopped the up
switch sooner but turned the 44 ps command into a runt again and moved the lock-cycle
charge by +0.9 fC; a parallel NMOS on ``blk`` does the same job, 133 ps from ``max`` to
the open switch at typical (``stop_delay_ps``). The NMOS now sits on ``max`` and on ``miss``
themselves (and on ``min`` for the dn switch), 3 µm each, which skips the NOR and its
inverter. The up switch's gate then passes half supply 78 ps after ``max`` at typical, 105 ps
at slow and 59 ps at fast (``make bench-cp CORNER=...``).

**Band bit.** A second four-unit diode behind its own switch gives a current ratio of
1.96 rather than 2 at typical, because the diode's drain voltage falls with its current
and the sources' does not. The ramps' band bit is built the same way, and the cp
testbench's correction per cycle in the low band is within 0.1% of the high band's at
typical.

**Unit after the saw's re-centring.** The saw's unit moved from ``ibias/4`` to ``ibias/4.5``
to bring the searched codes into the code window. With the pump still on ``ibias/4`` the
correction per cycle would have risen by 12.5%, to about 0.137 at typical and 0.140 at fast in
the low band, past the 0.138 top of its band. The pump's diodes are now 4.5 units as well, and
the cp testbench gives 0.123, 0.115 and 0.124 (0.122, 0.113 and 0.126 in the low band) at
typical, slow and fast (``make bench-cp CORNER=...``).

**Correction per cycle after the delay law was refitted.** With the delay law taken from the
delay deck's own path the model gives 0.143 at typical and 0.162 at fast at the searched code
and ``vinit``, because the rise comparator pulls its own ramp and the delay grows about 4.1 ns/V
against the ramp's 3.5 ns/V; run 2 of the loop bench agrees (its error after the step shrinks
by 0.825 and 0.822 a cycle). Both pump diodes were widened from 4.5 to 5.4 units on a copy, a
pump unit of 0.83 times the ramp's, and the model bench was run at the three corners
(``signoff sim signoff/dll.toml model``). The gain came down to 0.139 at fast and the widest
bandwidth at 400 MHz rose from 19.96 to 26.5 there, but at fast none of the 64 lock runs at
either frequency held lock within 300 cycles (``lock_time_200`` and ``_400`` at 300, both met
before), and the tree sweeps ended 20.5 to 28.7 ps from zero. The lock detector's window at
fast ends at -19.8 and +19.6 ps, and the model's static error there is 19.1 ps with the pump
as it is (run 1 of the loop bench, sign-off run of this landing), so a smaller pump current
moves the loop's settled error out of the window. The change was not kept. The static error
at fast, not the pump's ratio alone, has to come down first.

lf
~~

The filter was one 2.1 pF capacitor, and the pump, the three comparator inputs and the
wire added about 0.2 pF on ``vctrl``. It went to 1.88 pF, so that the total stayed near the
loop's design point (see the loop gain notes above). The redesigned comparator has larger
inputs (about 40 fF against 31 fF each, as the saw's ramp capacitor records), and the filter
is now 1.82 pF. The cp testbench then gives a correction per cycle of 0.122 at typical, 0.115
at slow and 0.122 at fast.

Window overshoot
~~~~~~~~~~~~~~~~

The first landing's 2 µA window comparators and the pump charge in flight took ``vctrl`` 41 mV
past the window. ``max``, ``min`` and ``miss`` now act on the pump's switches. A first version
drove them through ``blk`` one gate after the flag (133 ps from ``max`` to the open switch at
typical). The flags now drive a 3 µm NMOS on each switch gate directly (78 ps at typical, 105 ps
at slow). The window testbench first ran two offsets of ``ck_fb``, which gave 11.2 mV past ``vh``
at slow. Four offsets put the crossing at more points of a command and give 13.4 mV past ``vh``
and 1.9 mV past ``vl`` at slow, 16.1 and 20.8 mV at typical and 28.0 and 34.1 mV at fast
(``make bench-window CORNER=...``, detector gate at 1.69 µm), against 10 mV at slow.

The pump is not what sets these figures. In every worst case the window comparator flagged the
crossing 530 to 750 ps after it, with ``vctrl`` already 10.2 mV (slow) to 30.1 mV (fast) past the
threshold, and at slow the furthest point came 230 ps before ``max`` reached half supply. A run
with the waveforms saved (slow, 0.85 ns offset) showed the crossing of ``vh`` at 26.65 ns, the
furthest point (about 10 mV) at 27.07 ns as the command ended, and ``max`` at half supply at
27.17 ns. The 10 mV budget was set for window comparators of 250 ps, and the comparator of the
third iteration takes 590 to 910 ps on inputs moving at 11 to 34 mV/ns (comparator document).
No change to the pump's stop was made for it.

After the flag ``vctrl`` still rose by up to 4 mV over about 2 ns at typical. A run with the
waveforms saved (typical, 1.0 ns offset) showed the dump node 132 mV below ``vctrl`` at the end
of the command, because the buffer's 40 µA tail cannot supply the sink's 79 µA at code 31 (31
units of 2.54 µA). While the dump node recovered, 3 to 8 µA flowed into ``vctrl`` in proportion
to the slope of the buffer's tail, as through about 0.1 pF. With the wells of the buffer's pair
moved from the tail to ``vdd`` the return was still two thirds as large (2.6 mV against 3.9 mV),
so most of it passes through the pair's gate-to-source capacitance. It delays part of the
command's charge rather than adding to it, and removing it would not lower the slow figure,
whose furthest point lies before the flag. The wells were left on the tail.

Testbenches
~~~~~~~~~~~

The first pd testbench tied ``ibias`` to vdd through a resistor, so the pump carried
no current and ``vctrl`` drifted by -6.5 mV a period at every offset, which looked
like a charge-injection fault. The testbench now takes ``ibias`` and ``vinit`` from
refgen.

In the first cp runs refgen's ``vinit`` rose by 60 mV when the preset gate dumped
the loop filter charge into it, and took about 21 ns to return to 2%. A later
version of refgen settles it in 8.5 ns at typical.

ngspice's control language drops vectors made in one plot when an ``op`` makes the
next, so the testbenches keep their running values in the ``const`` plot. A
``let const.name`` makes nothing when ``name`` is not there yet, so every such vector
is made at the start of the control block.

The cp testbench first drove its commands through a copy of the detector's output
stage. That stage does not pass a lone command under about 65 ps, so the 50 ps figures
were empty. Each command and its complement now come from their own sources through a
kit ``inv_4``. In the same testbench the operating points first set only the command
and left its complement high, so both switches of a pair were closed and the "source
current" was the part that went to ``vctrl`` (7 µA of 56 µA); both are set together now.

With an operating point for every code, level and command, the cp testbench took 13.5
minutes at typical. DC sweeps of the drive level cut the operating points from 27 to 9,
and the whole testbench now takes about 10 minutes a corner.

refgen
------

**Two-stage vinit buffer.** The first ``vinit`` buffer was a Miller two-stage
amplifier with a class-A PMOS pull-up. With the 2.1 pF filter switched on, its
loop rang and slewed, and ``vctrl`` took 38 to 110 ns to come within 2% of
``vinit``. Its 6 µm / 1 µm output NMOS also sat at V_DS = 0.29 V against a
V_DSsat of 0.23 V, with 0.45 mS of gm at 60 µA. It was replaced by the
level-shifted follower with a capacitively coupled sink, which has no slow
loop inside the preset.

**Follower gate kicked by vinit.** With a 16 µm / 2 µm follower and no cap on
``vgn``, a preset moved ``vgn`` by up to 40 mV through the gate capacitance.
The follower then did not respond, and the same step reached the reference
resistor, so every bias current jumped by up to 10%. The follower was shortened
to L = 0.5 µm and ``vgn`` was given 0.5 pF, which holds it within 1.5 mV.

**Follower offset.** With its drain at ``vdd`` the follower carried more
current than the level shift at the same V_GS, even at L = 2 µm, and ``vinit``
sat 12 mV high. With the cascode from ``vdd``, ``vinit`` sits 3.7 mV above the
tap at typical, 1.8 mV of which is the amplifier's offset.

**Slow sink bias.** The first pseudo-resistor (0.15 µm / 20 µm, about 1 MΩ
with 2 pF) needed several microseconds to bias the sink after power-up, and
``vinit`` sat at 0.41 V for that time. A 0.15 µm / 1 µm device (about 70 kΩ)
settles in about 150 ns and still holds the coupling for a preset.

**Sink strength at slow.** At 40 µA the slow corner needed 18.7 ns for a
preset from ``vh``, too close to 20 ns. The follower and sink were raised to
60 µA, which gives 13.9 ns.

**Longer amplifier devices.** A 8 µm / 4 µm pair with 0.5 µm / 8 µm loads was
tried for more gain. At slow the tail left saturation and the reference node
settled 39 mV below the tap, so the 4 µm / 2 µm pair and 0.5 µm / 4 µm loads
were kept.

**Misleading benches.** The first preset source had a 50 ns edge where 50 ps
was meant, which hid the buffer's behaviour behind the switch. The first kick
measurement ran while the ladder was still settling from power-up and reported
26 mV of ripple, where the settled figure is 4.8 mV. The first slow run took
its ``vinit`` reference while the ladder still recovered from the supply step
and reported 25 ns for the preset from ``vl``. Each preset now takes its
reference just before its own switch closes, the supply step comes last, and
the kick is measured from the operating point. With ``comp`` instances as
loads, the supply current also included the comparators' own current, so the
bias currents are now summed from the port probes.

lockdet
-------

Equal paths cannot hold the window. With ``ref`` and ``fb`` through two inv_1
each into clock and D, the edges were at ±64 ps at typical, ±98 ps at slow and
±33 ps at fast, which is the setup of a rising data edge alone. The falling data
edge, a slow clock edge and the rppd delay were found by sweeping variants in a
scratch deck (ngspice on folders prepared by ``sim.ngspice.prepare``). A
weaker data NMOS in place of the resistor moved the edges more at slow than at
fast and was dropped.

An early version of that scratch deck drove all variants from one ``ref``
inverter and each ``fb`` from its own, so ``ref`` arrived 37 ps late and every
edge came out shifted. Each copy now has its own pair of drivers, and the edges
are referred to the pins.

With a bare inv_1 as the ``fb`` dummy, the ``fb`` side ran 1.2 ps slower than
the ``ref`` side, whose first clock inverter drives a second stage, and the
window sat 2.6 ps off centre. The dummy now has the same second stage.

The outputs were first retimed on the rising edge of ``ref``. They then changed
100 to 250 ps after that edge, in the same range as the ``clk_logic`` edge from
div4, and the logic's registers could have sampled them while they moved. They
now change on the falling edge.

The first bench read every figure from vectors made after a ``reset``, which
ngspice drops with the plot, and a ``>`` inside ``let`` was taken as a file
redirection. Vectors that must live across runs are now made before the first
analysis, and comparisons use ``gt`` and ``lt``. The first bench also ran 15
minutes a corner, with three copies and a 2 ps step. Two copies, a 5 ps step
(the edges moved by less than 0.1 ps against 2 ps) and reading the window flops
directly brought it to 5 minutes.

The window flops had a memory of 35 ps. Scanned with a running clock, a set
``early`` flag cleared once ``fb`` was less than about 24 ps early, but a clear
one set only beyond 59.5 ps at typical (±85.5 ps at slow, ±46.5 ps at fast, model
bench), so the loss-of-lock edge was two to three times the lock edge. In a
scratch run at typical two copies driven from the same sources, one after a set
cycle and one after a clear one, held their states for seven cycles at −45 ps
although their D inputs and clocks agreed to the millivolt. The 7 kΩ data path
settles within about 40 ps and is not the cause. The kit flop's input stage, a
0.42 µm inverter behind the master's transmission gate, slews the master node
over about 60 ps, and with the data edge that close to the clock the node is
still near mid-rail when the slave's gate opens. The slave's stored charge then
tips the master towards the state it already holds. A sharp clock into the flop
(a 1.12 µm PMOS in the second clock inverter) left the memory in place and moved
the clearing edge to ±50 ps. The window flops are now reset after every
retiming edge, so every sample starts from the set state, and in the same
scratch scan the edges from both states agreed within its 2 ps steps (−23.4 and
+22.7 ps at typical).

The first testbench took every point from the first edge after its operating
point, so it measured one state only and missed the memory. It now measures each
edge from a running clock, from a set and from a clear flag, and holds the worse
of the two to the rows. A first cut of it with 5 ps sweep steps, a 5 ps largest
step and a 50 ns flag run needed over 12 minutes of CPU for its first analysis
on a loaded machine. Steps of 10 ps in the sweep, a largest step of 10 ps (the
model's notes found no change of an edge from 10 ps down) and a 41 ns flag run
replaced it.

The logic samples once in four reference cycles, and ``max_s``, ``min_s`` and
``miss_s`` followed their inputs cycle by cycle. With the target beyond ``vh``
``max`` can be high in one cycle of two or four, and at a fixed phase the logic
read ``max_s`` low at every sample and never flipped Select (model bench: one
lock run at typical 200 MHz, five at slow and one at fast 400 MHz rested at
``vh`` or ``vl`` with 145 to 450 ps of error). Each of these flags now passes a
third flop that ORs it over the cycles between two logic samples, restarted by
``clk_logic``.

The testbench took about 10 minutes of CPU a corner in sign-off, against a goal of 5. A copy
of the deck with ngspice's resource report after each analysis (typical, by hand) showed where
the time goes. The sweep run took 319 s for 5284 time points and 16610 iterations, and each of
the four bisection runs took 72 to 88 s for about 1170 points. The five operating points took
3 to 4 s each. The 10 ps largest step alone gives 4650 points in the sweep, so it sets
nearly every step, and an iteration costs about 19 ms. The changes below were tried on that
copy at typical.

.. list-table:: Run time of the lock detector testbench, schematic, typical unless named
   :header-rows: 1

   * - Change
     - Figures
     - CPU
     - Kept
   * - KLU in place of the sparse solver
     - unchanged
     - 643 s against 668 s, with the same 16610 iterations in the sweep
     - no
   * - 25 ps largest step in every run
     - edges moved by +0.9 and −1.6 ps, ``sync_latency_cycles`` by 5.6 ps and
       ``clk_logic_margin_ps`` by −3.9 ps
     - sweep 200 s against 319 s, bisection runs 46 to 49 s against 72 to 88 s
     - no
   * - 25 ps largest step at trtol 1
     - edges moved by up to 0.6 ps, and the edges from a set and from a clear flag came
       0.58 ps apart
     - sweep 296 s, bisection runs 70 to 79 s
     - no
   * - bisection runs of three cycles
     - unchanged
     - table below
     - yes
   * - sweep run ended at 45.3 ns, after its last flag read
     - unchanged at typical, but at slow the fifth logic clock edge comes at 45.83 ns, and
       the run stopped on the failed measure of the flag hold samples
     - not measured on its own, 2.6% of the sweep's length
     - no

KLU left the time where it was, which points to the evaluation of the 1450 PSP devices of the
deck (counted from its netlist and the kit cells') rather than the matrix. A larger step
changes the window flops' decisions, as the loop model's notes found ("The window flops'
decisions depend on the time step"), so every run keeps the 10 ps step.

Each bisection run had a cycle at zero offset that cleared both flags before the trial from
clear. The flag tried from clear is already clear after cycle 0, and cycle 1 leaves it clear,
because that cycle's offset lies on its clear side. The trial from clear now follows in
cycle 2, and the runs end at 7.8 ns instead of 10.3 ns.

.. list-table:: CPU time of the lock detector testbench, schematic, ``signoff sim signoff/dll.toml lockdet --corner CORNER``
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - typical
     - 653 s
     - 655 s
   * - slow
     - 749 s
     - 619 s
   * - fast
     - 683 s
     - 643 s

The CPU time is taken as for og. The typical run after the change shared the machine with a
second run of this testbench and with other simulations, and the same deck with a sweep run 1.2
ns shorter took 586 s at typical earlier. At all three corners every figure came out the same,
and the sweep table and the logic samples printed the same lines. The goal of 5 minutes is not
met. The sweep run of 17 cycles on two copies at a 10 ps largest step takes about 320 s at
typical by itself.

**A larger step in the sweep handed the bisection other steps.** With the sweep run alone at
a 40 ps largest step and the bisection kept at 10 ps, the typical run kept every state and both
edges and took 432 s of CPU against 516 s, but at slow the late edge moved from 27.5 to 29.9 ps
and at fast both edges moved by about 0.5 ps (``signoff sim signoff/dll.toml lockdet`` at each
corner, schematic), because the sweep changed state one 10 ps step away and the bisection stayed
inside that step. The sweep stays at 10 ps.

**The detector's runs ended CI alone.** The sign-off starts the lock detector's runs after every
other bench's, and the bench ran alone for the last 10 to 11 minutes of CI. Its bisection no
longer takes its step from the sweep: it bisects six times within 0 to 40 ps on each edge's side,
to the same 0.6 ps, and runs as a bench of its own (``lockwin``) beside the sweep (``lockdet``),
from the same deck. At slow the edges came out at -27.7 and +27.5 ps as before, and the two parts
took about 6.1 and 6.7 minutes of wall time side by side on a shared machine.

Not run: mismatch (the weak clock PMOS is 0.4 µm by 0.13 µm and will add a few
picoseconds of spread per edge), the crossing corners, other pin drivers than
kit inv_2, and 200 MHz.

hitdet
------

The clear pulse was first made with a dlygate4sd1 and was 50 ps wide at
typical, which did not reset the capture flop, so a hit read 1 again on the next
sample. A dlygate4sd2 makes it 113 ps.

The first sample delay was three dlygate4sd3 gates. It gave a threshold of
950 ps at typical, but 1.36 ns at slow, where the clear pulse then ended about
2 ns after ``ck_int``, too close to the earliest crossing of the next ramp. In
the bench, ``cmp`` placed 0.7 ns before each edge fell inside the clear pulse at
slow and every hit was lost. The RC stage replaced two of the gates.

Not run: a version with the real saw and amp comparator, the crossing corners,
200 MHz, and a Select flip, during which ``ck_int`` may carry a short pulse that
the delay gate can swallow, so one sample is skipped.

**Miss captured by a kit flop.** The first ``miss`` used a second capture flop, clocked by the
rise comparator and sampled 0.5 ns after ``ck_int``, with the same clear pulse as ``hit``. The
hitdet testbench found it blind from 277 ps to 756 ps after ``ck_int`` at typical, because the
flop's clock to output and the sample flop's setup come before the sample and the clear pulse
and the flop's reset recovery after it. A crossing of the next ramp at ``vl`` less the window's
overshoot leaves the comparator about 650 ps after ``ck_int`` at typical, so it would have
been lost and read as a miss. A latch of two kit nor2 gates set by a 30 to 50 ps pulse was tried
next, but the pulse reached only 0.9 to 1.0 V and never flipped the latch. The latch is now two
nand2 gates set and cleared by pulses of about 190 ps, and the sample comes 370 ps after
``ck_int``. The blind interval is 186 ps to 432 ps at typical (``miss_split_ps``,
``miss_blind_end_ps``).

**Real ramps in the hitdet testbench.** A copy of the rise saw, both comparators and refgen was
added to the hitdet testbench to drive ``rise`` from a real ramp, with ``vctrl`` stepped from
ramp to ramp. Every 5 ns run of the testbench then took about two minutes of CPU, with sixteen
runs a corner. The testbench drives ``rise`` from a kit inverter instead, and the delay-line
testbench checks ``miss`` against the ``dll_out`` edges of every ramp of its sweep, on the real
blocks at each corner and frequency (``vcsdl.miss_disagreements``).

logic
-----

A dead output looked locked. With ``ck_fb`` stopped, the lock detector's late
flop, clocked by ``ck_fb``, keeps its last value and the early flop reads no
edge, so both flags read low and the first logic counted such samples as in the
window. The slope override to code 0 in the logic testbench would have kept its
lock with no ``dll_out`` edge. A sample with ``miss_s`` high now counts as out of
the window.

A step of ``ck_ref`` did not take the loop out of lock. The first loss-of-lock
case stepped the model's ``ck_ref`` by 0.2 T, but the step reaches ``ck_fb``
through the delay line within the loop's latency, so the phase error was 500 ps
for one reference cycle only and lock never fell. The case steps the tree delay
instead, which the loop must correct.

The testbench's reachability check compared the line delay with the whole loop
delay, a multiple of the period, so it called every override target
unreachable. It now asks for a line delay plus tree delay of whole periods. The
Select-write case first asked for 15% of the window as margin in both
polarities, which the model's test parameters could not give; it now takes the
locked point with the largest margin and asks for 5%.

Under pytest the cocotb runner ends the process when a case fails, so a test
that expected failing cases stopped pytest itself. The runner now hides the
pytest marker while the cases run and counts failures from the results file.

The first co-simulation smoke deck ran a 100 MHz ``clk_logic`` with a 10 ps
step and took about two minutes of CPU, most of it in the kit buffers. A 200 MHz
clock and a 100 ps largest step, with the edges still breakpoints of the
sources, brought it to about 17 s with the same checks.

A loop stuck at ``vh`` never flipped. On the model's hand-worked test parameters
with the target 0.1 T beyond the delay at ``vh`` (case flip_at_vh), ``max`` gated
``up``, the detector's reset-overlap ``dn`` pulse took ``vctrl`` back under
``vh`` in the next cycle, and ``max`` was high in alternate reference cycles. The
logic samples ``max_s`` every fourth reference cycle in a fixed phase, and at
three of four phases of ``ck_ref`` against the logic clock it read ``max_s`` low
at every edge, so the loop stayed at ``vh``. No rule of the logic can see a flag
that is low at every one of its samples, and a watchdog on a lasting ``early``
or ``late`` would have to outwait the slowest creep to ``vh`` (47 reference
cycles at 200 MHz in the lock-time account), four times the 12 cycles that the
account leaves under the limit. lockdet now holds ``max_s``, ``min_s`` and
``miss_s`` until the logic has sampled them (lockdet above), and the model does
the same. Case max_one_in_four puts ``max`` in one reference cycle of four at
each phase and fails at three of them on a model without the hold.

The logic bench could not show lock on the model's first typical parameters.
That model settled with ``ck_fb`` 121 ps early, where its pump's up and down
charges balanced (dead width 33 ps up, 52 ps of excess down, rates 12% apart),
and never entered the lock window, while the transistor loop settles at 0.3 ps.
The pump is now fitted from the detector into the pump (loop model below). The
flip cases first waited for a flip on the model's own ``max`` and could not test
the hold-off when the loop never got there. They now start the flip with one
cycle of ``max_s`` and keep their stimulus from the re-arming on, so the
hold-off is tested whatever the plant does, and a later request on the plant's
own flags is told apart from one on the stimulus.

A single miss flipped Select. A ``ck_ref`` edge that comes early, as in a phase
step, ends one ramp before its crossing, and the logic took that one miss as a
request in automatic mode; the loop then found its target beyond the window in
the new polarity and flipped back (model bench, phase-step runs). The
reference-first ``dn`` pulse of the missing edge already brings ``vctrl`` back
into the span. A miss now requests a flip only when ``miss_s`` is high in two
samples running. The S2 drift cases then stopped flipping in mode 0, because
their misses last a few cycles and ``dn`` recovers them; they now expect no flip,
and two cases move the target beyond the lowered ramp's top, where mode 0 must
flip. In the model that flip comes from ``min``: the missing edges let the
detector pair each ``ck_ref`` edge with the next ``ck_fb`` edge, and ``dn`` runs
``vctrl`` down to ``vl``.

The first max_one_in_four case forced the model's window comparator output,
which the pump also reads, so ``up`` ran free in three cycles of four, ``vctrl``
passed the ramp's top and the flip came from ``min``. The case now forces only
the input of lockdet's synchroniser.

calibration_fails read the detector as armed only at its last sample. With every
slope halved the ramps at code 31 miss ``vinit``, so in automatic mode Select
toggles after arming and ``pd_en`` is low at some samples. The case now checks
that the detector was armed at code 31 after the search.

Cases crashed on the fitted typical parameters. Once the model carried the rise
comparator's recovery, the lowest levels of the window gave no ``dll_out`` edge,
and the search for a point that both polarities reach asked the model for the
tree delay at such a level, which raised an error in four cases, so they printed
no verdict (``python -m jingle_ramp.logic_bench`` on an early parameter file of this
round). The search now skips levels without an edge.

When the typical parameters were fitted again from the current netlists (with the model's
memory of a changed cycle), max_after_flip, toggle_miss and select_write_armed failed on their
precondition alone: the best target that both polarities reach at 400 MHz lay 14 mV from the
window's edges, against the 19.6 mV (5% of the window) that they ask for. The same three failed
on the parameters of the sign-off run before, so the committed file had passed them only because
it was older (slope 1.17e7 against 1.06e7 V/s a code). This is the delay line's missing overlap
at 400 MHz, not a fault of the logic. The three cases now also run at 200 MHz, where the target
lies 39 mV from the edges and every check passes, and the 400 MHz versions stay in as listed
misses that the bench prints and leaves out of ``failures``.

On the typical parameters fitted with the refitted delay law, the three drift cases
(miss_automatic, miss_select_held, beyond_top_select_held) fail. A copy of miss_select_held that
writes the plant's history (runs by hand on the committed and the regenerated parameters, not
kept) shows how. With both files the loop locks at 0.46 V, the slope falls to 0.87 of its value,
and three ramps end without a rise crossing, during which ``vctrl`` falls by about 85 mV a cycle,
to 0.21 V. On the committed file the first edges after that read -97 ps, the error grows to
-747 ps and comes back through ``early`` to lock. On the regenerated file, whose delay law grows
0.67 ns/V with the crossing level against 0.03 ns/V, the same fall reads -196 ps and then -588
and -947 ps while ``vctrl`` keeps falling to ``vl``, where the error jumps between about -1090
and +1090 ps in a six-cycle limit cycle with ``min`` set and never relocks. The fault is the
charge that the miss cycles put on ``vctrl``, about 250 mV in three cycles, which the steeper
delay law turns into more than the detector can capture. The file has not been replaced, and
the repair belongs to the miss rule or the pump's behaviour in a cycle without a ``dll_out``
edge.

Loop model
----------

**The lock detector testbench was too slow for the model.** The lock detector testbench finds
its window edges with 21 separate short transients and takes about 375 s of CPU time at
typical (``make bench-lockdet``, run by hand), more than the whole characterisation may take. The
model's lockdet deck instead moves ``ck_fb`` against ``ck_ref`` by a new offset each cycle in one
transient, with one detector for each edge.

**A lock window scan that never changed.** A scan of the window flops over 42 to 12 ps in 5 ps
steps never changed, while a scan over 70 to 10 ps in 10 ps steps changed between 30 and 20 ps on
each side. The window flops keep their state over a band of offsets. A kit flop with the slow,
RC-filtered data edge of the lock detector leaves its master node near mid-rail when the data edge
comes within some tens of picoseconds of the clock, and the slave's old state, which the master
sees through the opening slave gate, then decides the outcome. At typical a set ``early`` flag
clears once ``ck_fb`` is less than 24 ps early, but a clear one sets only beyond 59.5 ps (lockdet
deck of the model bench, ``signoff sim signoff/dll.toml model --corner typical``). The 10 ps scan
entered at 70 ps and so measured the clearing edge; the 5 ps scan entered at 42 ps from a clear
flag and never reached the setting edge. The deck now scans each edge from the state that it leaves
(clearing edges in 2 ps steps, setting edges in 13 ps steps), and the model carries both. The memory was a fault of the lock detector and is repaired there
(lockdet above): its window flops are now reset in every cycle. The deck scans both edges in
2 ps steps and reads the retimed flags, since the window flops are reset before the next
``ck_ref`` edge, and the clearing and setting edges now agree.

The lock detector testbench took each point from the first edge after the operating point, so it
saw neither the band nor the state that a running clock leaves. Copies of the detector run by hand
with a cycle at 80 ps before the probe gave the clearing edge between -23 and -25 ps with largest
steps of 2, 5, 10, 20, 50 and 100 ps, and between -27 and -29 ps when the probe was the first edge
after the operating point (typical, 5 ps). The lock detector testbench prints -26.7 and 26.1 ps at
typical, -22.9 and 19.8 ps at slow, -22.0 and 22.0 ps at fast; the running-clock edges are -24.4
and 23.9, -28.4 and 27.5, -20.1 and 19.9 ps, and the setting edges lie at ±59.5, ±85.5 and ±46.5 ps
(sign-off runs of bench ``model``). A flag, once set, stayed set until the error was well
inside the window, and loss of lock needed an error beyond the setting edge. The testbench now
measures both states with the clock running.

**The window flops' decisions depend on the time step.** The full scan with a largest step of
100 ps put the late clearing edge above 31 ps, against 23.9 ps with 10 ps; 20 ps moved it by 2 ps.
Decisions this close to the flop's setup follow the integration of the master node, so the deck
keeps a largest step of 10 ps. A clock of 1 GHz gave the same edges as 400 MHz within 0.1 ps at
typical but 2 ps smaller at slow, and breakpoints every 10 ps around each edge with a largest step
of 50 ps moved the typical edges by 2 ps and saved nothing, so the deck runs at 400 MHz: about
120 s of CPU time for two copies of 17 cycles, half of the bench.

**Operating point of the characterisation decks.** Dynamic and true gmin stepping fail on the
delay deck and take about 20 s of its CPU time before source stepping converges in 3 s. The decks
go straight to source stepping (``.option gminsteps=0``).

**The delay deck took 161 s.** With the duty ladder on the fall comparator, ``vctrl`` stepped
through 200 Ω (two cycles a level to settle) and nine cycles, the delay deck took 161 s of CPU
time at typical. The fall comparator now takes ``vinit`` as its threshold (it only resets og
here), ``vctrl`` is stepped through 20 Ω so that it settles within the reset, and the deck runs
six cycles: 72 s with another deck beside it.

**Window comparators on a short triangle.** On a ±20 mV triangle at 30 mV/ns the 2 µA window
comparators never reached half supply before the input turned back. The triangle is now ±50 mV at
20 mV/ns. On it the comparators switch about 1.7 ns after their input crosses the threshold at
typical, which is the ``window_delay`` of the model.

**The first ramp after hold has no reset.** The pedestal and release are taken at the ramp's
lowest point after its trig edge. The first ramp of a deck starts from the hold, not from a
reset, and gave a release of 31 ps and a pedestal of -46 mV. Release, onset and pedestal are
taken only from ramps that follow another ramp; the slopes of all ramps agree within 0.1%.

**The ramp is not straight.** Between ``vl`` and ``vh`` the ramp departs from its least-squares
line by up to 18 ps at typical, because the comparators' input capacitance changes as their pairs
switch. The model uses the straight line through that span, and the slope law's fit over codes
16, 24 and 31 holds within 1%.

**The single pump pulses gave the loop a 121 ps static error.** The pump deck first drove a
pump alone with single up and dn pulses of 100 and 300 ps from kit inverters, which gave 1.01 and
1.14 mV/ns per code and dead widths of +33 ps (up) and -52 ps (down) at typical. With those
figures the modelled loop balanced the charges of its two overlapping pulses only at a phase
error of -121 ps, and no lock run of the model bench locked (``python -m jingle_ramp.model_bench --corner
typical``, first full run). The detector-driven pump of the same deck, once started at ``vinit``
instead of the 0.79 V that its operating point gave it, balanced within 9 ps: the single pulses
switch ``up`` and ``upb`` through an inverter each, so both steering switches are briefly off, and
they inject charge that overlapping detector pulses do not. The pump is now fitted from the
detector into the pump, at errors of 0, ±50 and ±100 ps at the detector's inputs: vctrl's change
over each cycle gives both rates and the charge that no width accounts for, which is split evenly
between up and dn. At typical the rates differ by 3% (1.136 and 1.169 mV/ns per code), at fast by
24% (1.438 and 1.787). The charge per cycle bends beyond about 100 ps: between ±50 and ±100 ps it
grows about 20% slower than between 0 and ±50 ps, so the model's acquisition from large errors is
somewhat fast.

**The preset time constant came from a dragged vinit.** The deck held the preset pump at ``vh``
with ``.ic`` through its operating point, with the preset already on, which pulled refgen's
``vinit`` tap up to 0.44 V. The fit then followed ``vctrl`` towards that moving tap and gave 3.8 ns,
while ``vctrl`` was still 100 mV from the settled ``vinit`` after 7 ns. The preset now starts after
the operating point and the fit follows ``vctrl`` towards the ramp deck's ``vinit``: 2.3 ns at
typical.

**The decks ran at the wrong code.** The delay and pump decks took their code from the ramp
deck's line with an ideal comparison against ``vref_amp``, code 22 at typical, while the logic's
search on Hit found 27 (model bench at typical). The amp comparator needs about its own delay
before the reset, so the decks now leave that delay, taken from the rise comparators on the ramp
deck's ramps, at the end of the ramp: code 27 at typical, 31 at slow, 20 at fast.

**At slow the code 16 ramp fires no comparator.** It crosses ``vinit`` too late for its rise
comparator (about 560 ps) to fire before the reset, and the ramp reader stopped the bench. The
slope law now uses the ramps that fire before their reset, at least two codes, and the S2 decks
scale the comparator delay by the ramps that fire in both runs.

**The pump deck's errors shifted at the corners.** The kit buf_8 that drives ``ck_fb`` is about
25 ps slower at slow than at typical, which moved the nominal -50 ps cycle to -25 ps, and the
reader, which wanted errors beyond ±25 ps, found one early cycle. It now classes errors at ±10 ps.

**Flips from phase steps flipped twice.** The first flip runs stepped ``ck_ref`` by ±0.3 or
±0.6 T from lock. A step that brings the next edge earlier ends a ramp before its crossing, the
logic takes the miss as a reason to flip, and the loop then finds its target beyond the window in
the new polarity and flips back. Recovery from the first flip then took 65 to 89 cycles at
typical, against 27 to 36 cycles for single flips (``python -m jingle_ramp.model_bench --corner typical``,
second full run). The plant also clamped a backward step at the current time, so those steps
were smaller than asked. The flip figure now comes from the tree sweeps in both directions that
the architecture names, whose flips come from ``max`` and ``min``. That a single miss could flip
Select during a reference phase step was a fault of the logic, which now asks for a miss in two
samples running (logic above).

**Lock runs pinned at the window edge.** In one of 64 lock runs at typical 200 MHz, five at slow
400 MHz and one at fast 400 MHz, the target lies beyond ``vh`` or ``vl``. ``vctrl`` then rests at
the threshold, where ``max`` (or ``min``) gates the pump and follows every other reference cycle,
or three cycles in four. That pattern repeats with the reference, and the logic, which samples
``max_s`` and ``min_s`` once every four reference cycles, always samples the same phase of it and
never requests the flip. The error stays at 145 to 450 ps and the bench counts the run as its
length (300 cycles), so ``lock_time_200`` misses at typical and ``lock_time_400`` at slow and fast
(sign-off runs of bench ``model``). The cause is in the logic and the synchronisers, not in the
model or its fit: ``max_s`` and ``min_s`` must be held for the logic, for example set by any
reference cycle and cleared when the logic has read them. lockdet and the model now hold the flags
(logic above), and no lock run rests at the window's edge any more. The
model's window comparator is a fixed delay after a threshold, whereas at the millivolt overdrive of
this chatter the transistor comparator would be slower and smoother, so the exact pattern is a
model figure only; the hazard of a sampled pulse train is not.

**The bench took about 6 minutes of CPU time.** Its first full run at typical took 237 s of
ngspice CPU time and about 130 s in cocotb. The decks now use largest steps of 20 ps (ramp,
delay, pump) where 10 ps moved no delay by more than 3 ps and no rate by more than 1.3%, the
S2 ramp decks leave out the two-period ramp (the clipping stays the corner's), the plant reads its
parameters as plain attributes (four times faster), the lock runs last 300 reference cycles, and
the tree sweeps at 1 ps a cycle replace the phase-step runs. A corner now takes 220 to 265 s in
all on a machine loaded by other runs (sign-off runs of bench ``model``).

**A step down of vctrl lost a dll_out edge.** The delay deck first stepped ``vctrl`` from
``vinit`` down to ``vl`` plus 20 mV. The rise edge of the lower cycle then came about 1 ns after
``ck_int``, when og was still taking the fall of the cycle before (its fall comparator runs at
``vinit`` in this deck), and og dropped it (typical, model bench run). The levels now only rise
from cycle to cycle, as they do for most of a real settling.

**The delay deck lost its dll_out edge after the comparator was redesigned.** The bench stopped
with "delay deck: no dll_out edge in cycle 2" at typical (``signoff sim signoff/dll.toml model
--corner typical``). Three faults of the deck lay behind it, each shown by a run by hand with
more probes. First, polmux's retiming flops settled in the inverted state at the operating point,
so the first ``ck_int`` edge came only after a Select toggle, 2 ns into the run. The rise ramp
ran unreset into its ceiling in the meantime, and the kick through the gate capacitance of its
current sources pulled the saw's ``ibias`` node from 0.485 V to 0.38 V. That node settles in
about 50 ns, so the ramp ran about 45% steep for the rest of the deck (0.41 V/ns at code 27,
against 0.28 V/ns in the ramp deck). The committed typical parameters carry the same fault:
their ``comp_reference_slope`` is 1.45 times the slope line at the same code. The deck now
starts both ramps at ground and the flops in the non-inverted state, as the duty testbench
does. Second, the fall ramp, triggered only by the first rise edge, started from its saturated
start-up level, the fall comparator did not recover before its next crossing, og never took that
cycle's fall and dropped the next rise. og is now held in reset through the first cycle. Third,
with the real slope the rise comparator gives no edge at ``vl`` plus 20 mV at 400 MHz typical:
the ramp crosses 0.37 ns after its release, while the comparator's output is still coming down
from the previous edge, and the output dips for about 110 ps, which og does not take as a clock.
The deck's lowest level lay outside the span in which the comparator works.

**The recovery came from the wrong edge.** The fit took the comparator's recovery as the time
its output falls after the reset, less its rising delay, which gave 0 at typical. A crossing
that comes before the output has fallen gives no edge at all, as the previous note shows. The
delay deck now runs a staircase of three ``vctrl`` levels before the middle and top levels. They
cross a quarter, a half and three quarters of a comparator delay after the time at which the ramp
deck's comparator output comes down, and the recovery is taken midway between the last level
that gives no ``dll_out`` edge within 10 ps of the delay law of the upper levels and the first
from which every one does. At typical 400 MHz (code 26) the level at 106 mV gave no edge and
140 mV gave its normal delay (recovery 0.44 ns after the release), at slow (code 31) 124 mV and
163 mV (0.56 ns), at fast (code 21) 90 mV and 118 mV (0.31 ns), in sign-off runs of bench
``model``. The model therefore loses its edges in the lowest 10 to 40 mV of the window, which
cuts each polarity's range at 400 MHz. The upper end still comes from the comparator's delay at
the top level, where it fires.

**The fall comparator sat on vinit.** At slow the fall ramp crosses ``vinit`` so late that the
fall edge came 2.3 ns after the rise, and og had not cleared when the next rise came 0.3 ns
later, so the rise of the middle level was lost ("no dll_out edge in cycle 5", sign-off run at
slow). The fall comparator now takes ``vpw`` from pwdac at duty code 4, the logic's default, as
in the top level.

**Bias sinks of the decks.** When the comparators moved to two refgen units, the decks kept
their wiring: the pump deck's fitted pump ran on ``ib_rise`` (two units, twice its current), the
ramp deck's third rise comparator and two of its amp comparators on one unit, and the delay
deck's offset instance on ``ib_cp``. Every instance now takes the sink that it has in the top
level; the offset instance takes the two window sinks together.

**The low band is measured.** The fit took the low band as half the high band. The ramp deck's
third saw and a second detector and pump in the pump deck now run with their own band inputs
high. At typical the low band's slope is 0.496 of the high band's line at code 24, and the
pump's up and dn rates 0.483 and 0.517 of the high band's (sign-off run at typical).

**The slow ramps no longer fired at vinit.** With the comparator at about 480 ps the code 16
ramp and the low band's code 24 ramp cross ``vinit`` too late to fire before their reset at
400 MHz typical, which leaves the slope law one code. Their rise comparators now take a
threshold at 0.16 vdd from a source through 20 Ω in place of ``vctrl``, and the slope exponent
is fitted with the delay's level dependence taken out.

**The lock detector deck took five minutes.** With the flag hold and synchronisers the lock
detector has 14 kit flops, and the deck of two copies over 29 cycles at a largest step of 10 ps
took 310 s of CPU time at typical, more than the bench may take. The deck now runs one copy, the
early scans and then the late ones, in 4 ps steps from 32 to 16 ps inwards and from 14 to 30 ps
outwards, which interleave on a 2 ps grid, at a largest step of 20 ps. A run by hand with seven
points a scan gave the same four edges at 10 and 20 ps within 0.3 ps (182 and 110 s of CPU
time). The edges from a set and from a clear flag came 2 ps apart, one grid step, because the
window flops are reset in every cycle and each scan sees only its own half of the grid. Taken as
two edges they made a band of 2 ps in which the model's flag toggled every cycle, and at fast,
where the loop settles 18.6 ps late and the edges lay at 18 and 20 ps, no lock run locked
(sign-off run at fast). Where the two scans together change the flag exactly once, both edges
are now that one change on the 2 ps grid; a detector with more memory than the grid keeps two.

**The static error came from lines through the whole scan.** At fast the model settled with
``ck_fb`` 21.9 ps late, where its fitted charge per cycle vanishes, while the pump deck's own
cycles change sign between -12 ps (+1.42 mV) and +39 ps (-0.95 mV), which puts the balance near
18.5 ps (sign-off run at fast). Near zero error both detector pulses change width, and the charge
per cycle there is about 1.3 times steeper than the lines through ±50 and ±100 ps, so the
least-squares constant missed the balance by 3.4 ps. The rates still come from the lines, and
the constant now puts the balance where the two cycles that bracket it do.

**Rows that the model still misses.** With these fixes every lock run ends at typical and at
200 MHz at every corner (sign-off runs of bench ``model``). At slow and 400 MHz five of 64 lock
runs do not lock and 12 of the 22 flips of the tree sweeps never settle: the search ends at code
31 with the error bit, the rise comparator fires normally only from 0.56 ns after the release to
0.63 ns before the reset, and each polarity spans 0.463 T, so 7% of the tree delays lie out of
reach of both. At fast the loop settles 18.7 ps late against lock window edges of ±19.0 ps, and
one lock run of 64 at 400 MHz stays outside the window. Neither lies in the logic or the model:
the first is the comparator's delay and recovery with the saw's current, the second the static
offset of the detector and pump against the lock detector's window at fast.

**The saw's re-centring broke the fit at slow and fast.** With the saw's unit at ``ibias/4.5``
the sign-off run of this landing (the loop bench's fit, which is the model bench's) stopped at
slow with "delay deck: hit never rose" and at fast with "no dll_out edge in cycle 4". At slow no
code reaches ``vref_amp`` in time any more, so hit never rises, which is the case the logic ends
at 31 with the error bit. hitdet samples ``miss`` with ``hit``, and the reader now takes the
sample delay from the first ``miss`` edge, after a staircase ramp without a crossing, where no
``hit`` edge comes. At fast the two lowest staircase levels gave no rise edge, and the fall ramp,
triggered by the last rise edge before them, stayed in its ceiling for about 7.6 ns. After that
its comparator recovered too late, og's high phase lasted 4.3 ns, and the rise of the first
level above the staircase fell inside it. One cycle at the middle level now follows the staircase
and is not read. With both changes the fit runs at fast (``signoff sim signoff/dll.toml model
--corner slow,fast``); at slow the same run then stopped in the S2 ramp deck at -40 °C, whose
operating point did not converge.

**The model had no memory of a longer cycle.** The loop bench compares its transistor run with
the model's run of the same 250 ps step of ``ck_ref``, and the largest gap came in the first cycle
after the step: -21.9 ps on the transistors against +31.0 ps in the model at typical, and -33.7
against +33.7 ps at fast (the loop bench's last runs at typical and fast, run 2 and its
``step.txt``). On the transistors the ramp after a longer cycle crosses early because the rise
and amp comparators' tail node has not settled when the reset ends. The model now moves the
release of the next two ramps by fitted coefficients times the change of the two cycles before
(loop model, "Memory of a changed cycle"), and the delay deck fits them at the middle level.
The loop bench was not run again. Its saved run 2 at typical and fast, with the model's run of the
step repeated through the loop bench's own ``model_step`` on that run's fitted parameters and the
model bench's two coefficients of the corner added, gives a step mismatch of 5.6% at typical and
11.3% at fast, against 21.2% and 27.0% without them. The first cycle after the step then reads
-7.8 ps in the model against -21.9 ps on the transistors at typical, and -5.4 against -33.7 ps
at fast.

**The memory cycles took the bench over its CPU time.** The first deck ran one cycle 250 ps
longer and, three cycles later, one as much shorter, with four reference ramps, seven cycles
more than before. The delay deck took 157 s of CPU time at typical and 168 s at fast, and the
bench 344 and 347 s (``signoff sim signoff/dll.toml model --corner typical``, and ``fast``). The
second placed the shorter cycle two cycles after the longer one, against the two ramps before
the longer one, five cycles more: 140 s for the delay deck and 325 s in all at typical, and
124 s and 307 s at slow, against 89 s and 264 s for the bench without the memory cycles at
typical on the same machine a few minutes later. Both gave separate coefficients for the two
signs, -0.197 (longer) and -0.117 (shorter) for the first ramp at typical, -0.059 and -0.058 at
slow, -0.257 and -0.244 at fast. No scenario of the model bench or the loop bench shortens a
``ck_int`` cycle, so the deck now runs the longer cycle alone, three cycles more, and the model
takes one pair of coefficients for both signs. The delay deck then took 130 s and the bench
317 s at typical. Its transient is 35% longer than without the memory cycles, which on the
89 s measured without them comes to about 31 s more.

**The memory coefficients scatter with the deck.** The first ramp after the longer cycle fired
47.6, 49.2 and 38.8 ps early in the three decks at typical, and 64.2 and 39.1 ps early in the
last two at fast, although the stimulus before that ramp differs between them only in the
breakpoints of the ``vctrl`` source. The two reference ramps of each run lie 11.2 ps (typical)
and 13.0 ps (fast) apart. In the first deck at typical the rise comparator's delay stayed within
1.7 ps over all eight middle-level ramps, so the scatter lies in the ramp's crossing, which the
deck integrates with ngspice's default trtol at a largest step of 20 ps. The coefficients are
therefore known to about 0.05 (12 ps at 250 ps), and ``memory_second`` (8.4 ps at typical) lies
within that. A tighter trtol on the delay deck would cost CPU time that the bench does not have.

**The fitted delay line missed its own deck by up to 125 ps.** Run 1 locked ``vctrl`` 19 mV
(typical) and 26 mV (fast) below the transistors. The delay deck of the fit (``python -m
model.fit --corner typical`` and ``fast``, before the change) gave these delays from ``ck_ref``
to ``dll_out``, against the fitted model's at the same ``vctrl``:

.. list-table:: Delay deck against the fit before the change, schematic
   :header-rows: 1

   * - Corner, code
     - vctrl (mV)
     - deck (ps)
     - model (ps)
   * - typical, 29
     - 139, 175, 292, 467
     - 1849, 2010, 2506, 3192
     - 1922, 2045, 2456, 3068
   * - fast, 23
     - 143, 313, 494
     - 1475, 2210, 2914
     - 1600, 2208, 2854

The fit took the crossing from the ramp deck's straight line (0.288 V/ns from -24 mV at code 29,
typical) and the comparator's delay from the true crossing in the delay deck. ``ramp1`` in the
delay path does not follow that line, because the rise comparator on ``vctrl`` pulls it through
its input: at typical it crossed 139 mV 497 ps after its release against the line's 553 ps, and
467 mV 1829 ps after it against 1690 ps. So the delay grew 4.1 ns/V in the deck against 3.5 ns/V
in the model, and the loop's lock near 150 mV lay where the model ran 70 ps long. The deck itself
described the top level: at 147 mV on the rise comparator's input, run 2 of the loop bench at
typical took 1877.5 ps and the deck, between its levels, 1885.5 ps. The comparator's law is now
fitted from ``ck_int`` to its output, less the release and the crossing of the model's own ramp
line, over every level of the deck that fires normally, the staircase's included
(``fit.path_law``). The ramp line still serves the amp comparator and the search. The law is
straight in the level, and the deck's delays bend, so it departs from them by up to 15 ps (table
below).

**vctrl held through 20 Ω hid the comparator's pull on it.** In the loop ``vctrl`` floats on the
filter between pump pulses, and the rise comparator pulls it down at each reset. In run 2 at
typical (locked cycles) it stood at 150.4 mV at the ``ck_int`` edge, 146.3 mV at the ramp's
release and 147.7 mV at the crossing, and was back at 150.5 mV half a cycle later (186.3, 181.3
and 183.3 mV at fast). The deck's source held it within 0.2 mV. A copy of the deck at one level
of 150 mV took 1892 ps through 20 Ω, with a slope of 4.5 ns/V. Through 20 kΩ ``vctrl`` read
about 3 mV less at the crossing than at the ``ck_int`` edge, and at 154.5 mV at that edge the
delay was 1903 ps, about 10 ps less than the held copy gives at the same level (runs by hand,
typical, code 29). The model's ``vctrl`` is the filter's level before the reset, so the deck now
reads each level at the ``ck_int`` edge and lets ``vctrl`` float: the source sits behind 10 kΩ and reaches each new level with a 100 ps pulse at a ``ck_ref`` edge,
sized for the filter and the comparator's input. The first version sized the pulse for 1.9 pF at
every corner. At fast, whose MIM capacitance is 10% lower, the middle level then landed at 342 mV for 313
mV planned, fell by 3 mV a cycle, and the memory's reference ramps lay 29 ps apart
(``memory_first`` -0.32). Sized for 1.85 pF times the corner's MIM factor (0.9 to 1.1), the levels land within
7 mV of plan and hold within 0.5 mV, and the reference ramps lie 15.4 ps (typical) and 10.8 ps
(fast) apart.

.. list-table:: The delay law and run 1 after the change, schematic decks
   :header-rows: 1

   * - Figure
     - typical
     - fast
   * - model less deck at the deck's levels (ps)
     - +8.6, -5.1, -15.2 at 143, 178, 295 mV
     - +6.3, -14.6, +7.7 at 146, 315, 493 mV
   * - run 1's ``vctrl`` before, with the law, with the floating deck (V)
     - 0.1304, 0.1452, 0.1481
     - 0.1584, 0.1830, 0.1867
   * - transistors' ``vctrl`` at the ``ck_int`` edge when locked (V)
     - 0.1504
     - 0.1863
   * - loop gain at ``vinit`` before and after
     - 0.121, 0.143
     - 0.140, 0.162
   * - memory_first, memory_second
     - -0.193, -0.035
     - -0.230, -0.037

The decks are those of ``signoff sim signoff/dll.toml model --corner typical`` and ``fast``, and
run 1 is the bench's settling run on their parameters with the tree delays of the earlier runs
(629.5 and 866.5 ps, run by hand). The transistors' level is that of the loop bench's run 2 on
the earlier fit, with the same trees. The higher gain is the transistors': over the
fourth to eleventh cycles after the step, run 2's error shrank by a factor of 0.832 a cycle at
typical and 0.817 at fast, against 0.870 and 0.843 in the earlier model's run of the same step
(``step.txt`` of the same runs). On the new fit run 2 gave 0.825 and 0.822, and the model 0.855
and 0.823 (closed loop, "Run 2 started away from lock for a second reason").

**The bandwidth row at fast now misses.** With the gain of the transistors' delay path the
model bench gives f_ref/f_bw of 19.96 at fast and 400 MHz, against at least 20 (``signoff sim
signoff/dll.toml model --corner fast``). Before the change it gave 26.3. Every other row of the
bench holds at typical and fast, and lock_time_400 at fast, which missed with one lock run of 64
that stayed out of the window, is now met (172 cycles). The cause lies in the pump's rate and
the delay line's gain at fast, not in the fit.

duty
----

**Duty codes stepped inside one transient.** The first plan stepped the duty code from 0 to 7 a
few cycles each in one transient after the slope search. pwdac's ``vpw`` carries 2 pF and
settles to 2% of a step in about 160 ns at typical (pwdac testbench), so each code would have
been read close to the tap of the one before it. Each code now runs its own transient from its
operating point, where ``vpw`` has settled, in the same ngspice run as the search.

**Operating point.** With ngspice's defaults the operating point of the deck took 25 to 45 s
of CPU, because dynamic and true gmin stepping both failed before source stepping converged.
KLU with gmin stepping switched off (``gminsteps=0``) goes straight to source stepping, which
converges in 2 to 5 s.

**Operating point after an earlier transient.** In a sign-off run with 12 samples, fast sample 2
stopped with "Transient op failed, timestep too small", so it gave no code-4 figure, and a run by
hand with the kit's mismatch sections and seed 2 stopped in the same way. The failing operating
point was the third of the run, for code 4 at the slope code above the searched one
(21), after the search and the code-4 transient. Source stepping failed, and so did ngspice's
transient operating point. The same operating point converged from a fresh start of the deck and
after one earlier transient at code 20. ngspice starts each operating point from the node
voltages and device states where the last transient stopped, so whether it converged depended on
what ran before it. The register levels are now deck parameters. Each duty code sets them with
``alterparam`` and runs ``reset`` before its transient, so that every operating point starts from
the deck as the first one does. The mismatch draw survives the reset (the node voltages of the
operating point were the same before and after a reset in fast sample 2, and differed in sample
3). Fast sample 2 then ran whole, and its code-4 high phase agreed with that of the failed run to
within 0.1 ps (53.86%, runs by hand with the kit's mismatch sections and seed 2, schematic).

**First operating point of a sample after the saw's re-centring.** With the saw's unit at
``ibias/4.5`` the sign-off run of this landing stopped at fast sample 1 in its first operating
point: source stepping failed (singular matrix at a pwdac resistor) and the transient operating
point with it. The deck keeps ``gminsteps=0``, which saves 20 to 40 s a run where source stepping
converges, and a run whose log shows source stepping failed is run again with ngspice's own order,
gmin stepping first. Fast sample 1 then ran whole at 57.5% (``signoff sim signoff/dll.toml duty
--corner fast --samples 2``, schematic).

**Select toggled in the first cycle.** At the operating point the retiming flops in polmux
settled in the inverted state at typical, so the first ``ck_int`` edge toggled Select and
``hold`` took a cycle. The slave node of each flop now starts at ``vdd`` (an initial condition),
as after the logic's reset with Select high.

**Integration scatter.** With trap at the default trtol of 7 and a 20 ps largest step the high
time at code 4 moved by 5 to 10 ps from one cycle to the next (typical, by hand). trtol 3 holds
it within about 2 ps at the same cost, and reads about 6 ps longer than a 5 ps step with
trtol 1, which took 2.7 times as long. Gear at 20 ps scattered by about 5 ps.

**Hit read too early at slow and 200 MHz.** The search first read ``hit`` 2.3 ns after a
``ck_ref`` edge. At slow and 200 MHz hitdet's sample moved ``hit`` 2.17 ns after the edge, inside
the 0.2 ns before the read in which the testbench requires it steady, and the run stopped. The
read is now at 2.5 ns, which at 400 MHz and fast still leaves the next code about 0.1 ns to
reach the saw before the reset that follows the next edge ends.

**Run time.** The budget is a minute of CPU a sample. Each reference cycle of this deck costs
about 7 s (about 720 PSP devices at about 10 ms an iteration, 4 to 5 iterations a time point),
and the search alone takes ten cycles, so a mismatch sample takes about 2 minutes and a sweep
of eight codes 4 to 5 minutes. The mismatch samples and 200 MHz runs measure code 4 alone for
this reason. A continuous search with a code change every period does not help, because hitdet
answers only about 1.5 ns into the next ramp, and a search of five fresh transients costs an
operating point more per trial.

**Run time of a mismatch sample.** With the sign-off run at 12 samples a sample took 94 to
167 s of ngspice CPU and a corner 1829 to 2383 s (``signoff sim signoff/dll.toml duty``, all
three corners, machine shared). At typical the search took 2094 time points and 8630 iterations
against 359 time points for code 4, so the search sets the run time. Each change below was run
by hand on typical sample 1, two decks side by side so that both saw the same load.

.. list-table::
   :header-rows: 1

   * - Change
     - Figures
     - CPU
     - Kept
   * - ``reset`` before each duty code (the repair above)
     - code 4 moved by 0.001 points
     - 149 s against 144 s for the deck before it
     - yes
   * - code 4 at the slope code above the searched one left out of mismatch samples
     - no row reads it, the others are unchanged
     - 138 s against 165 s
     - yes
   * - trtol 7 and a 50 ps largest step in the search only
     - the amp comparator's edge in a hit trial moved by 33 ps and ``ck_int``'s edges by up to
       6.5 ps, enough to change the code of a sample near a code boundary
     - 6195 iterations in the search against 8630
     - no
   * - a 50 ps largest step in the search at trtol 3
     - not compared
     - 8410 iterations against 8630, because the truncation error sets the step almost
       everywhere
     - no

A sample therefore stays at about twice the minute budgeted. The ten periods of the search are
fixed by the logic's algorithm, and the looser integration that took fewer time points in them
moved the edges that decide ``hit``.

**Where the time of a run goes.** The deck of ``python -m jingle_ramp.duty --corner typical``
(schematic, 400 MHz, slope code 24), run by hand with ngspice ``rusage`` after each stop, gave
the counts below. The search took 2056 time points, about 16% of them rejected, and 8184
iterations, and its operating point 254 iterations.
Loading the matrix, which is the evaluation of the 887 PSP transistors, took 90% of the
analysis time, and factoring and solving 6%. Each duty code took about 890 iterations to its
rising edge and 520 more to its fall. Its operating point after a reset took 200 to 660
iterations of source stepping, and each reset read the deck and the kit's model libraries again
in about 5.5 s. The search is therefore about four fifths of a mismatch sample and about a third
of the 400 MHz sweep. Each ramp of the search is set at its reset release. The traces of
different settings below differ by a nearly constant offset from about 0.2 ns after the
``ck_int`` edge to the next reset, and the slope does not change. Adjacent slope codes differ by
about 20 mV at the end of a ramp (codes 16 and 24 reach 0.31 and 0.51 V 2.3 ns after their
reset at typical).

**Run time, second round.** The search's settings were tried on its first two trials (3298
iterations), and the other changes on the whole deck, at typical without mismatch.

.. list-table::
   :header-rows: 1

   * - Change
     - Figures
     - Iterations
     - Kept
   * - trtol 7 in the search, 20 ps largest step
     - each ramp moved by up to 3.0 mV
     - 2625
     - no
   * - ``chgtol`` of 0.1 pC in the search
     - each ramp moved by up to 3.3 mV
     - 2425
     - no
   * - gear at trtol 3 in the search
     - each ramp moved by up to 2.7 mV
     - 4444
     - no
   * - ``vntol`` of 10 µV and ``abstol`` of 0.1 nA in the search
     - ramps within 0.05 mV
     - 3192
     - no
   * - trtol or ``chgtol`` changed at a stop, to loosen the search only between its samples
     - ngspice keeps the tolerances that a transient started with
     - unchanged
     - no
   * - code 4 read in the search's transient after the searched code is applied, without its own
       operating point
     - 63.4, 64.0 and 64.7% in the three cycles after the change, against 66.2% from the
       operating point
     - would save the operating point and about a period
     - no
   * - ``noopiter`` alone, gmin stepping, or ``rshunt`` of 1e12 Ω, for the operating point
     - not compared
     - 281, 459 and 442 iterations against 284 for the search's operating point
     - no
   * - each duty code's registers set with ``alter``, no reset, and ``noopiter``, so that
       source stepping starts from where the last transient stopped
     - within 0.006 points in 10 of 12 runs, up to 0.22 points in the fast sweep and
       0.24 points (``fixed_high_ps`` 11 ps shorter) at fast and 200 MHz, slope codes the same
     - operating points of 160 to 423 iterations against 201 to 663, and no reset: the sweep
       took 24968 iterations and 318 s against 26638 and 374 s (runs by hand one after the
       other)
     - no

The last change was compared with the deck as it stands in ``signoff sim signoff/dll.toml duty
--corner CORNER --samples 2 -j 1`` at typical, slow and fast, twelve runs of each deck (the
400 MHz sweep, the 200 MHz run and samples 1 and 2 at each corner). In 10 of the 12 runs its
operating points after a transient settled hitdet's capture and miss flops, the miss latch and
the inner nodes of pwdac's NAND stacks in other states than a freshly read deck does. Fast
sample 1 ran in the reset form with gmin stepping, because source stepping failed in its first
operating point. The figures moved by
0.006 points or less, except at fast, where the sweep's codes moved by up to 0.22 points and
code 4 at 200 MHz by 0.24 points, and other samples could move further. The initial state of those nodes is therefore part of what the deck
measures, and the reset stays.

A shift of 2 to 3 mV in the ramps would change the searched code of a sample whose threshold
lies that close to a code, about one sample in eight, so the search keeps the deck's
integration. Its ten periods at about 8400 iterations (about 12500 at 200 MHz) take about 100 s
of CPU at the sign-off's load, so the 42 searches of the bench alone need about 70 CPU minutes.
The bench cannot reach the plan's minute a sample while its figures stay those of the present
deck. Reaching it needs a search that is integrated more loosely, accepting a changed code in
some samples, or a sign-off with fewer runs.

**First high phase against later cycles.** The figure is the first high phase after the
operating point. In one transient of 26 periods from the operating point (typical, no mismatch,
code 4 at slope code 24, by hand) it read 66.21%, as the testbench gives, cycles 2 to 5 read
67.0 to 67.5%, and cycles 10 to 25 66.8 to 67.3%, with ``vpw`` still falling by about 0.06 mV a
cycle under the fall comparator's kick. The testbench's figure therefore lies 0.6 to 1.3 points
under the later cycles at typical. The testbench is unchanged, and the other corners are not
run.

**Codes 0 and 1 lose their falling edge (design review L4).** With the first comparator code 0
gave no falling edge at typical, slow and fast, because the fall ramp stays under ``vpw`` for
less time after its reset than the fall comparator needs to recover. At slow code 1's fall also
came more than a period after its rise, and code 7's high phase lasted more than a period. A was
684 ps at typical (894 ps at slow, 503 ps at fast) against 300 ± 60 ps, and code 4 gave 68.4% at
typical. With the redesigned comparator codes 0 and 1 both lose their falling edge at every
corner. In a run by hand at typical the fall comparator's output fell 380 to 400 ps after the
fall ramp's reset from a peak of about 0.65 V, while code 1's ramp passed ``vpw`` 315 ps after
it, and at code 4 the comparator fired 473 ps after its crossing. A is 650 ps at typical,
871 ps at slow and 485 ps at fast, and code 4 gives 61.8%, 75.7% and 54.1%
(``signoff sim signoff/dll.toml duty``). The cause lies in the comparator, whose delay and
recovery have not reached the architecture's 200 ps and 350 ps at slow. The testbench is
unchanged.
