Design notes
============

Each note is one design failure met while building jingle-ramp, with what was seen, why, what
changed or why nothing has yet, and the run that showed it. Figures are from the schematic unless a
note says model, since no layout has been drawn. Runs on a copy of a deck, and those behind the
behavioural stand-ins and the first cuts of the blocks, were not kept. Studies of many trials are
under Open points in the block documents.

Closed loop and testbenches
---------------------------

The behavioural stand-ins ran the loop at half rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first behavioural og and pd used XSPICE d_dff models, og toggled on the wrong edges and the
loop ran at half rate. The B-source latches that replaced them settled half way when set and reset
overlapped, the detector's 40 ps set pulse outlasted its reset, and og's clear from the AND of both
latches swallowed the next rise. Each latch now has a weak regenerative term, reset takes priority
over 15 ps set pulses, and og clears from its fall latch alone. The runs were not kept.

A loop collapse seen once
~~~~~~~~~~~~~~~~~~~~~~~~~

One transistor run, made while the clock path and the lock and hit detectors were being edited,
lost ``dll_out`` edges and drove ``vctrl`` to ground although ``min`` should have blocked ``dn``.
It could not be reproduced with the finished blocks, and its cause is not known (run not kept).

The testbench harness misread runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runner failed on ngspice's harmless "Dynamic gmin stepping failed" warning and now matches
error lines, failed measurements and "check failed:" only. Under signoff a deck's ``header.spice``
was ``SIGNOFF_HEADER`` and included itself, and decks that ran their own leaves never read
``SIGNOFF_NETLIST``, so the runner now works in a ``bench`` subfolder and includes signoff's
netlist in place of those leaves (``tests/test_run.py``). Vectors made after a ``reset`` or an
``op`` were dropped with the plot, so values that must last are made in the ``const`` plot first.

Start error read before the bias settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Armed at 10 ns, the first loop run read a start error of 409 ps against the 500 ps row, because
with the ramps at ``vdd`` at the operating point the saw's gate line (about 1.5 pF on the 10 µA
diode) takes about 50 ns to settle. Both ramps now start from ground, as after a clock that has run
for a while, and the bias settles within 20 ns. The run was not kept.

Single-cycle jumps of the error came from the integrator (design review L8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 20 ps largest step the settling loop jumped by 10 to 30 ps in single cycles with ``vctrl``
unchanged. With ``vctrl`` held the delay changed by 6.05 ps rms at the default trtol, 0.98 ps at
trtol 1 and 0.18 ps at a 5 ps step (a copy of the top level at typical, not kept). Run 2 now uses
trap, KLU with ``rshunt`` of 1e12 Ω (without it the operating point was singular), trtol 1 and a
10 ps step. At 20, 10 and 5 ps its locked scatter was 1.25, 0.80 and 0.68 ps, its largest change
2.76, 2.06 and 2.25 ps, its static error 8.00, 7.84 and 7.71 ps and its step mismatch 21.8, 21.4
and 21.2%, and the 10 ps runs took less CPU than the 20 ps one (``python -m jingle_ramp.loop
--corner typical --max-step STEP``, earlier fit). ``make loop-halfstep`` repeats the 5 ps run.

The loop bench is over its CPU budget at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The one-run form (search, settling, 20 locked cycles and the step, about 175 cycles) would take
well over an hour a corner at 31 s of CPU a cycle (an estimate, not run on the current top level),
so the bench runs the specification's two-run form. The sign-off run of this landing took 1566,
1291 and 2171 s of CPU at typical, slow and fast against 30 minutes a corner. At fast run 2 costs
about 19 s a nanosecond against 12 s at typical, where 91% of the transient goes into loading the
devices. ``reltol`` of 2e-3 saved 3% and ``bypass`` nothing (the ``make loop`` deck at typical, not
kept), and the lock detector stays because ``loop.power_mw`` needs its current.

Run 2 started away from the transistors' lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run 1 at typical locked at ``vctrl`` 0.128 V where the transistors lock at 0.1465 V. Three causes
were repaired. The model's delay law missed its own deck (loop model). The tree delay came from a
chain driven by a kit buf_8 (625 ps against 629.7 ps in run 2) and now comes from og's drive. And
``vctrl`` follows the first ramp up by about 5 mV through the rise comparator's input, so a short
run up to the arming cycle comes first and run 2 starts lower by what it gained there. With
24 cycles to the step instead of 32, the first cycle went from +46.4 to +20.4 ps at typical and
from +75.8 to +44.6 ps at fast, the locked cycles from 19 to 23 and 18 to 22, and the static error
from 10.91 to 8.15 ps and 16.63 to 13.76 ps (``python -m jingle_ramp.loop`` on the parameters of
``signoff sim signoff/dll.toml model``).

polmux's retiming flops started inverted in the decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the operating point both retiming flops settled with q low while Select was held high, so the
first ``ck_int`` edge toggled Select, in run 2 and in the duty, delay-line and model decks. Every
deck now starts the flops' slave nodes at Select. In run 2 the first cycle after arming went from
+52.6 to -44.0 ps at typical and from +96.3 to -50.6 ps at fast, and the static error moved by
under 0.1 ps and the step mismatch by 0.5 points at most (``make loop CORNER=typical|fast``). In
the delay-line decks the searched codes did not move and the lags moved by at most 0.12 ps (``make
vcsdl`` at each corner and frequency). The sign-off run of these decks is pending.

At slow run 2 loses its edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run of this landing run 2 at slow (code 31, Select high, ``vctrl`` at 0.1424 V when
armed) has no locked cycle. From the ``ck_ref`` edge at 6.02 ns 34 cycles have neither a ``ck_fb``
nor a ``dll_out`` edge, and ``vctrl`` falls from about 0.142 to 0.090 V within 3 ns. A probed run
of the previous landing (``make loop CORNER=slow``) showed why. ``vout_fall`` came 1858 ps after
``vout_rise`` and og's clear was released 68 ps before the next ``vout_rise``, so og dropped every
second rise. ``dn`` then ran ``vctrl`` to 0.090 V, where ``ramp1`` crosses 374 ps after its reset,
sooner than the rise comparator recovers, and ``vout_rise`` stayed high. Both causes are the
comparator's delay and recovery (comp).

Delay line
----------

A step's delay was read on partial or unsettled ramps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay-line testbench first took a step as working when its last cycle had an edge, so at slow
three steps counted with two edges in three cycles (design review A4). A step now works only when
every ramp in it gives exactly one ``dll_out`` edge. ``vctrl`` now moves 100 ps after a rise ramp's
reset starts, at the lag that the search measures, so two cycles give two whole ramps. The first
came 15 to 34 ps before the second going up in Select high and 3 to 42 ps after it going down in
Select low (typical, 400 MHz, code 28), because the rise comparator's delay depends on when it last
fired, so the delay is read on the second. These runs were not kept.

The range at 400 MHz is cut by the rise comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 400 MHz ``vl`` and ``vl`` less 10 mV give no ``dll_out`` edge at any corner, because the ramp
passes them about 0.37 ns after its reset at typical, before the rise comparator has recovered. A
crossing too close to the next reset is not answered either, so ``vh`` and above are lost at slow
400 MHz and typical 200 MHz, and ``vh`` plus 10 mV in Select high at typical and fast 400 MHz. At
slow in Select low the first ramp after each downward step from 0.30 to 0.13 vdd gives no edge, so
no step works. Select high spans 0.460, 0.382 and 0.491 T at 400 MHz (``make vcsdl``, trimmed
decks). Nothing is repaired here, because the comparator is out of reach of its budgets (comp).

The logic drove nothing under d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Compiled into a subfolder of its run folder, the logic kept every output low without an error. With
``rst`` high from time zero it still drove nothing, because its asynchronous reset saw no edge and
div4 holds ``clk_logic`` low during ``rst``. In a clone under a folder with capitals every
delay-line run failed with "pd_en rose 0 times during the search run", because ngspice lower-cases
the ``.model`` line and the path in ``sim_args`` named no folder. The logic is now compiled into
the run folder and named relative to it, and ``rst`` rises at 0.5 ns. The runner fails on d_cosim's
warnings and on ``pd_en`` not rising exactly once.

The delay-line run is over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of the whole top level took 14 to 26 minutes of CPU. The testbench now runs the delay path
alone in two trimmed decks, and a run took 550 to 769 s of ngspice CPU in the sign-off run of this
landing against the plan's 8 minutes. The search's 64 reference cycles are set by the logic's
schedule, and each cycle costs 5 to 8 s at about four Newton iterations a time point. A larger step
moved ``dll_out`` edges by up to 34 ps, and three cycles before the first step instead of eight
left the first steps unsettled, so neither is used. The trials are under Open points in
"Pulse-to-sawtooth converter (saw)".

The delay is not monotonic at fast and 200 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast and 200 MHz two ramps at the same ``vctrl`` differed by up to 192 ps, and the run fails,
now in Select high, where the four ramps at ``vl`` less 10 mV and ``vl`` gave 1539, 1538, 1531 and
1472 ps (``make vcsdl CORNER=fast FREF=200e6``). The rise comparator's tail falls from ``vctrl``
plus a gate-source voltage during the first 300 to 600 ps of each ramp and pulls ``ramp1`` down,
which stood at 0.107 to 0.123 V at 1 ns with ``vctrl`` at 0.091 V and at 0.044 to 0.053 V at
0.504 V. ``vctrl`` lies within 2 mV of its level at every crossing, so the repair belongs to the
comparator. The same memory moves the figures under neutral changes, as Open points in
"Pulse-to-sawtooth converter (saw)" records.

saw
---

The reset left the ramp off its start level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pulse generator, kit a21o_2 and buf_4 cells with five nand2 steering gates, rose by only
0.2 V within its 80 ps pulse, and a hand-sized AOI into a three-stage taper with one steering pair
replaced it. A chain of 97 ps at slow left 43 mV on the ramp, and inv_1, inv_1, inv_4 gives 138 ps
at slow and 69 ps at fast, 15% above the planned 120 ps at slow. A 12 µm reset switch left 0.18 V
at typical, and 20 µm leaves under 3 mV at every corner. A half-size dummy lifted V_start to
+26 mV, because most of the channel charge leaves to ``vss``, and a quarter-size dummy gives -6 to
+2 mV over the corners. The runs were not kept.

The ramp capacitor was sized for the wrong comparator load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each comparator change moved the load on the ramps, and with it the slope, the searched codes and
the correction per cycle. The first comparators' inputs of about 43 fF each took the total from 244
to 310 fF, and the capacitor shrank from 11.1 to 8.9 µm square. The second comparator's 31 fF left
218 fF and put the fast search at code 15, so it went to 11.3 µm. The third iteration's 38 to 48 fF
took it to 9.1 µm, which gives 245 to 256 fF on ramp1 and 246 to 266 fF on the fall ramp (``make
bench-comp CORNER=...``). The loop filter followed, from 2.1 to 1.88 and then 1.82 pF.

The slope code was chosen from the ramp's peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The saw testbench first chose the smallest code whose peak reaches ``vref_amp``, a peak that first
included a 13 mV kick from the steering switch. At typical that left the peak 5 mV above
``vref_amp``, and the amp comparator, which needs about 450 ps, never fired in the loop. A code
typed in from the first comparator's search made the second's ramp 14% too steep, and the loop
locked at 0.19 V with a start error of 412 ps. The saw testbench now searches on hitdet's ``hit``
as the logic does (typical 400 MHz code from 22 to 24), the comparator testbench asks for the ramp
at ``vref_amp`` one amp delay before the reset, and the delay-line and loop benches take their code
from the logic's search (design review L3).

The band bit does not halve the unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low band doubles the bias diode, but the diode's V_SD falls with its current while the sources'
stays, so the low-band unit is 0.512 of the high band's at typical (``unit_low_band_ratio``, ``make
bench-saw``) and the pump's ratio is 1.96 rather than 2. The pump's band bit is built the same way,
and its correction per cycle in the low band is within 0.1% of the high band's (cp testbench,
typical). The model took the low band as half the high band and now measures it (slope 0.496 at
code 24, pump rates 0.483 and 0.517, model bench at typical).

No unit current centres slow and fast at 400 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the diode at four units the search ended at 31 with the error bit at slow 400 MHz and
saturated in the low band at fast 400 MHz. Bisections of the diode width on a copy of the saw
testbench (not kept) show that slow needs 1.64 to 1.69 times fast's code at 400 MHz, against the
factor 1.55 between codes 20 and 31, because the passive corners move R·C and the amp comparator
takes 389 ps at fast and 586 ps at slow. The diode is now 4.5 units (5.4 µm), and so are the pump's
(0.123, 0.115 and 0.124 a cycle, ``make bench-cp CORNER=...``). The search ends at 28, 31 with the
error bit and 22 at 400 MHz and at 24, 31 and 21 at 200 MHz (``signoff sim signoff/dll.toml
vcsdl``), so slow 400 MHz still runs out of codes.

The band trial leaves a gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trial at high-band code 20 takes the low band wherever the high band would end at 20 or below,
but the low band saturates at 31 with the error bit wherever the high band would need more than
15.9, about 250 to 305 MHz at typical and from just above 200 MHz to beyond 265 MHz at slow. The
ranges there are 0.546/0.396 T at typical 275 MHz (``make vcsdl CORNER=typical FREF=275e6``) and
0.588/0.433 T at slow 257 MHz (``make vcsdl-lowcode CORNER=slow LOWCODE_FREF=257e6``). No unit
ratio of one band bit closes the gap. A trial at code 15 ended at 19 in the high band at typical
275 MHz (a copy of the logic, not kept) at the cost of codes 16 to 20, and the logic is unchanged.

A long or held cycle moves the next ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a cycle 250 ps longer, as the loop's step makes, the first ramp crosses 0.12 vdd 35.9, 21.7
and 48.4 ps early and the second 6.4, 2.5 and 11.2 ps early at typical, slow and fast, with slopes
within 0.6%, and after a held Select flip the first ramp is 3.74, 3.21 and 3.88% steeper (``make
bench-saw CORNER=...``, codes 28, 31 and 22). With the rise and amp comparators replaced by 40 fF
the shift falls to 3.5 to 6.6 ps, so the memory lies in the comparators' input charge, whose
``tail1`` node has not settled when the reset ends. A ramp clamp and a 12 µm dump switch did not
remove it. The model carries the memory, and the circuits are unchanged. The probes are under Open
points in "Pulse-to-sawtooth converter (saw)".

comp
----

The comparator's delay is out of reach of its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator takes 586 to 625 ps at slow against 200 ps, 473 to 501 ps at typical and 389 to
409 ps at fast, a spread of ±107 ps against ±50 ps, and the amp instance 389 to 586 ps against the
100 ps aimed at (``make bench-comp CORNER=...``). The headroom rule at slow-cold limits the pair to
about 0.75 µA/µm, so the 40 µm pair alone lags about 95 ps at a gain of 1, and two kit inverters
into the rise load take 110 to 180 ps at slow. The first cut took 840 ps at typical, the second
iteration 530 to 840 ps, and the third's chains 580 to 660 ps at slow within the power budget. Its
three resistor- and mirror-loaded stages were kept with an offset estimate of 2.9 mV against 2 mV,
since about 2.1 mV costs 95 ps at slow. The attempts are under Open points in "Comparator (comp)".

The comparator does not recover before the next crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No recovery instance fires within 10 ps of its first-ramp delay at any corner, up to 450 to 670 ps
after the reset against 350 ps at slow, because the output is still high from the previous crossing
(``make bench-comp CORNER=...``). An ideal 30 µA, 200 ps current pulse into the first stage at each
reset did not help in the second iteration. Duty codes 0 and 1 lose their fall and the bottom of
the 400 MHz range is lost for this reason. The testbench takes the normal delay from the first
ramp, which starts from rest, and the fourth-iteration study found later crossings that fire more
than 10 ps before it, so whether that reference or the comparator sets the recovery figure is open.

The first tail had no headroom at slow-cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 2.5 µA/µm diode and a 6 µm pair the headroom at 0.44 vdd was -105 mV at typical, and the
first landing's comparator did not converge at slow-cold (design review L2). The margin is now
taken at ``vref_amp`` (design review C5), where a 0.2 µm pair with its wells on its source keeps
V_SG at or below 0.50 V only up to about 0.75 µA/µm. A 40 µm pair at 60 µA gives 72.9 mV of
headroom at slow-cold (``make bench-comp CORNER=slow_cold``). Forward well bias or lower taps would
free the density, and both are changes to the plan (fourth iteration below).

The window comparator's low output sat at 0.40 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fastest variant of the second iteration let ``stage3`` fall on a crossing into an inverter
tripping near 0.7 V, just below the node's high level of 0.95 V. At the window pair's 2 µA that
level is 0.5 V, so the low output sat at 0.40 V and drew 77 µW. The polarity was reversed, the
first inverter now trips near 0.4 V, and the testbench holds a window instance in each output state
(runs not kept).

The comparator testbench read false delays and would not start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ramps started near 1.1 V with the reset inactive at the operating point, an output still falling
from the cycle before read 430 ps at slow, a size search on the printed delay moved the trip point
so far that the comparator switched early, and smaller inputs made the ramp steeper, which misled
by 30 ps or more. The reset is now active at the operating point, every output must be low before a
delay is read, the systematic offset is printed, and delays are compared at one slope. The
operating point needed ``.option itl1=1000`` and, at slow-cold, the load saws' floating nodes tied
off. A free fall saw started at the top and ran 1.7 times steep, so it is held in reset at the
start. A corner went from 565 to 170 to 200 s of CPU.

The rise comparator kicks charge into vctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first transistor comparator in a behavioural loop the error never settled below about
±25 ps, because it kicked about 8 fC into ``vctrl`` each cycle, about 4 mV on 2.1 pF or 18 ps. The
transistor loop locked within 10 ps, because the kick is the same every cycle once settled.
Neutralising capacitors cut a 6.0 fC kick to 4.4 fC but added 35 ps. The present one kicks 7.8 to
11.4 fC against about 2 fC for the static phase error's 4 ps share (``make bench-comp``).

Fourth iteration: the plan's two ways past the headroom rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan leaves two changes open, ``vh`` and ``vref_amp`` moved down together (A) or the pair's
wells 0.2 to 0.3 V below its common source (B). A study sized the fastest comparator each allows
under the offset, headroom and power rules on a small deck (schematic, not kept, committed circuits
unchanged). At slow A at 0.32/0.34 vdd takes 541 to 575 ps and B 560 to 593 ps, against 588 to
621 ps for the committed comparator, and none recovers before 500 ps. Each polarity at slow and
400 MHz spans 0.46 T with A and 0.50 T with B by the architecture's formula, against 0.48 T for a
comparator that meets the offset estimate at the present taps. Neither is adopted, and the next
iteration rebalances the stages during the reset ("Comparator (comp)", Open points).

polmux
------

The clock paths differed and hold missed the cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 µm gates the pass-gate path was 30 ps slower than the inverter path, so the pass gate and
mux are now 3 µm and the inverter 1.5 µm. The first ``hold`` rose 40 ps after ``ck_int`` had been
cut, because the mux switched as soon as the retimed select changed, and a dlygate4sd1 now delays
the mux select. ``hold`` then ended up to 13 ps before the new ``ck_int`` edge, which two inverters
now delay. With the saw's 6 µm PMOS on ``hold`` its lead over the cut fell to 6 ps at typical with
a nor2b_1, and a nor2b_2 restored 50 ps. The runs were not kept.

og
--

og's clear path delayed the fall and lost rises
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first og took ``dll_out`` from the rise flop alone, so the fall waited for the fall flop, the
clear gate and the reset path, and the asymmetry was 329 ps at typical. The output is now ``qr``
and not ``qf``. With kit dfrbp_1 flops the clear loop took about 0.85 ns at slow against 0.76 ns to
the next rise, so the rise was lost and ``dll_out`` ran at half rate. The kit flops became
``og_flop`` with small gates on ``clear_n`` and a 4 µm / 5 µm clear gate, which gave 216 ps of
margin. With the present comparator the fall comes so late at slow that og drops every second rise
again (closed loop).

The og testbench is over its three-minute goal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench took about 5 minutes of CPU a corner. The three clock-to-out spacings now share one
transient and are read two cycles after each change (their figures moved by 0.012 ps at most), and
the runt windows end 1.5 ns after their 20 cycles. A corner went from 277, 285 and 268 s to 213,
210 and 213 s at typical, slow and fast (``signoff sim signoff/dll.toml og --corner CORNER``). The
eight runt windows at a 20 ps step take about 150 s of that, so the goal is not met.

div4
----

div4 released its clock at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reset held only ``q`` low. The second stage's clock stays high during ``rst``, so its
precharged node kept its last value and ``clk_logic`` rose at the release, 0.05 cycles before the
next ``ck`` edge. The reset now also holds the input node low and the precharged node high.

pd, cp and lf
-------------

The detector was blind after arming
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Armed by the kit flop alone, the detector was blind to ``fb`` edges for about 300 ps after the
falling edge of ``ref``, and an offset of -1.2 ns read as a lag of 1.3 ns (``dnw_m1200_ps`` of
1431 ps at typical, pd testbench). The precharge through two 0.6 µm PMOS in series took about
70 ps, so those devices are now 1.2 µm and each clock has two buf_1, which centres the window at
all three corners. The reset overlap grew from about 160 to 190 ps at typical (266 ps at slow).

The switch drive set a static offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 8 µm switches ``vctrl`` rose by 0.93 mV a period at zero offset, about 36 ps of static error,
because a ``upb`` low pulse narrower than ``up`` coupled its edge through the closed up switch.
With the window inside the pump, kit nor2_1 and nand2_1 gates left both switches off at the start
of each command (+1.8 fC a lock cycle, about 33 ps). A NAND or NOR into an inverter with a strong
PMOS and a weak NMOS now closes each switch fast and opens it slowly, and 3 µm NMOS on ``max``,
``miss`` and ``min`` open the switches 78, 105 and 59 ps after ``max`` at typical, slow and fast
(``make bench-cp CORNER=...``). The offset moves about 14 ps per µm of the detector's pass-gate
NMOS, and at 1.69 µm it is -0.07, -3.04 and 2.67 ps (``static_offset_ps``, ``make bench-pd``).

The sink's replica amplifier slewed after a preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Compensated with 0.3 pF, the matching amplifier's 5 µA tail slewed after a preset from ``vh``, and
the replica lagged ``vctrl`` by about 100 mV for 10 ns. 0.1 pF with 3 kΩ settles faster and
overshoots 10 to 20% on a 10 mV step near ``vl``. No bare NMOS sink from 2 to 16 µm wide and 0.5 to
4 µm long kept 95% of 2.5 µA at 80 mV and 125 °C, so the replica amplifier carries the margin of
design review R9. The runs were not kept.

The loop gain was low
~~~~~~~~~~~~~~~~~~~~~

The first transistor loops corrected about 0.07 of the error a cycle, and about 0.10 once the ramp
capacitor was resized, against 0.12 ±15%. The pump's deficit in short pulses (38 against 55 µA)
cancels in lock. The loss was the dump node, which a one-sided command pulled off ``vctrl`` for
about 5 ns, so that the source and sink nodes (57 fF) carried the difference into ``vctrl`` and
only 0.80 to 0.82 of a command's added charge reached the filter (a copy of the pump deck, not
kept). The buffer now has a 40 µA tail, a 40 µm / 0.5 µm pair in weak inversion and 0.5 pF, and
with the filter at 1.82 pF the cp testbench gave 0.122, 0.115 and 0.122 at typical, slow and fast,
and 0.102 at typical with the old buffer (``make bench-cp CORNER=...``). The attempts are under
Open points in "Phase detector, charge pump and loop filter".

The loop gain at fast is above its band after the refit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the delay law taken from the delay deck's own path the model gives a correction per cycle of
0.162 at fast and 0.143 at typical (0.140 and 0.121 before), above the band's top of 0.138, and
f_ref/f_bw at fast and 400 MHz fell from 26.3 to 19.96 against 20 (``signoff sim signoff/dll.toml
model``, model). The delay path grows 4.1 ns/V against the ramp's 3.5 ns/V, and run 2's error after
its step shrinks by 0.825 and 0.822 a cycle against the model's 0.855 and 0.823, so the gain is the
transistors' own. A pump unit of 0.83 times the ramp's, on a copy, brought fast to 0.139 and the
bandwidth to 26.5, but then no model lock run at fast locked within 300 cycles, because the static
error at fast (19.1 ps) passes the window edge at 19.6 ps. It was not kept, and the trial is under
Open points in "Phase detector, charge pump and loop filter".

The window flags stop the pump too late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first landing's window comparators and the pump charge in flight took ``vctrl`` 41 mV past the
window. ``max``, ``min`` and ``miss`` now open the pump's own switches, and the window testbench
gives 9.9 mV past ``vh`` at slow against 10 mV (11.0 mV at the furthest point of the run), 20.2 and
14.2 mV past ``vh`` and ``vl`` at typical and 25.1 and 28.9 mV at fast (``make bench-window
CORNER=...``, code 31). The window comparators flag the crossing 480 to 650 ps late, against the
250 ps budgeted, so no change to the pump's stop lowers it much (Open points in "Phase detector,
charge pump and loop filter"). The delay-line testbench steps only ±10 mV past the window.

The pd and cp testbenches misled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pd testbench tied ``ibias`` to ``vdd`` through a resistor, so the pump carried no current
and ``vctrl`` drifted by -6.5 mV a period, and ``ibias`` and ``vinit`` now come from refgen. The cp
testbench drove its commands through a copy of the detector's output stage, which passes no lone
command under about 65 ps, and its operating points left the complement of a command high, so the
"source current" was the 7 µA of 56 µA that reached ``vctrl``. Each command and its complement now
have their own sources, and DC sweeps cut a corner from 13.5 to about 10 minutes.

refgen
------

The vinit buffer was too slow for a preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first buffer, a Miller two-stage amplifier, rang and slewed on the 2.1 pF filter, and ``vctrl``
took 38 to 110 ns to come within 2% of ``vinit``. A level-shifted follower with a capacitively
coupled sink replaced it. Its first pseudo-resistor took several microseconds to bias the sink, and
a 70 kΩ device settles in about 150 ns. At 40 µA a preset from ``vh`` took 18.7 ns at slow, and
60 µA gives 13.9 ns. A preset kicked ``vgn`` by up to 40 mV and every bias current by up to 10%,
and 0.5 pF on ``vgn`` holds it within 1.5 mV. With a cascode from ``vdd`` ``vinit`` sits 3.7 mV
above the tap at typical, against 12 mV without. The runs were not kept.

The refgen testbench misled
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first preset source had a 50 ns edge where 50 ps was meant, the first kick measurement ran
while the ladder settled from power-up (26 mV against 4.8 mV), and the first slow run read its
reference during the supply step. In the cp runs ``vinit`` rose by 60 mV when a preset dumped the
filter into it, and the present refgen settles in 8.5 ns at typical. Each preset now takes its
reference just before its switch closes, the supply step comes last, and the bias currents are
summed from the port probes, because the supply current included the comparator loads.

lockdet
-------

Equal paths could not hold the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``ref`` and ``fb`` through two inv_1 each into clock and D the edges lay at ±64 ps at typical,
±98 ps at slow and ±33 ps at fast, the setup of a rising data edge alone. The slow falling data
edge, a slow clock edge and the rppd delay that now set the window came from variants swept in a
scratch deck (not kept), whose shared ``ref`` driver first shifted every edge by 37 ps. A bare
inv_1 as the ``fb`` dummy left the window 2.6 ps off centre, and the dummy now has the same second
stage. Retimed on the rising edge of ``ref`` the outputs changed 100 to 250 ps after it, near the
``clk_logic`` edge, and they now change on the falling edge.

The window flops remembered their state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scanned with a running clock, a set ``early`` flag cleared once ``fb`` was less than about 24 ps
early, but a clear one set only beyond 59.5 ps at typical (±85.5 ps at slow, ±46.5 ps at fast,
model bench), so loss of lock needed two to three times the lock error. The kit flop's input
inverter slews the master over about 60 ps, and with the data edge that close the slave's stored
charge tips the master toward its old state. The window flops are now reset after every retiming
edge, and both states give the same edges (-23.4 and +22.7 ps at typical, scratch scan, not kept).
The first testbench and the model's first scan had missed the memory, and both now measure each
edge from set and from clear with the clock running.

A flag high once in four cycles was never sampled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the target beyond ``vh``, ``max`` gates ``up``, the detector's reset-overlap ``dn`` takes
``vctrl`` back under ``vh``, and ``max`` is high in one cycle of two or four. The logic samples
``max_s`` every fourth cycle in a fixed phase, so at three of four phases it never flipped (logic
case flip_at_vh), and in the model bench seven lock runs rested at ``vh`` or ``vl`` with 145 to
450 ps of error. ``max_s``, ``min_s`` and ``miss_s`` now pass a third flop that ORs each over the
cycles between two logic samples, as the model does, and case max_one_in_four fails on a model
without the hold.

The lock detector testbench is over its five-minute goal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A corner took about 10 minutes of CPU, most of it in the 17-cycle sweep at a 10 ps largest step.
KLU saved nothing, and a larger step moved the window flops' decisions (the late edge at slow from
27.5 to 29.9 ps with a 40 ps sweep step), so every run keeps 10 ps. Shorter bisection runs brought
a corner to 619 to 655 s, and the bisection now runs as a bench of its own (``lockwin``) beside the
sweep (``lockdet``). The sign-off run of this landing took 294 to 322 and 363 to 381 s a corner.
The trials are under Open points in "Lock detector (lockdet) and hit detector (hitdet)".

hitdet
------

hitdet's clear pulse and sample came at the wrong times
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clear pulse from a dlygate4sd1 was 50 ps wide at typical and did not reset the capture flop, and
a dlygate4sd2 makes it 113 ps. The first sample delay, three dlygate4sd3, gave a threshold of
950 ps at typical but 1.36 ns at slow, where the clear pulse then swallowed every hit placed 0.7 ns
before an edge. An RC stage replaced two of the gates. The runs were not kept.

miss was blind to late crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``miss``, a capture flop clocked by the rise comparator, was blind from 277 to 756 ps
after ``ck_int`` at typical, where a crossing at ``vl`` less the overshoot leaves the comparator
about 650 ps after ``ck_int``. A latch of two nor2 gates set by a 30 to 50 ps pulse never flipped.
The latch is now two nand2 gates set and cleared by pulses of about 190 ps and sampled 370 ps after
``ck_int``, and the blind interval is 186 to 432 ps at typical (``miss_blind_end_ps``, hitdet
testbench). Real ramps made the hitdet testbench too slow, so the delay-line testbench checks
``miss`` against every ramp (``vcsdl.miss_disagreements``).

logic
-----

A dead output looked locked
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``ck_fb`` stopped both lock flags read low, so the first logic counted the sample as in the
window, and a slope override to code 0 would have kept lock with no ``dll_out`` edge. A sample with
``miss_s`` high now counts as out of the window.

A single miss flipped Select
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An early ``ck_ref`` edge, as in a phase step, ends one ramp before its crossing, and the logic took
that miss as a flip request. The loop then found its target beyond the window and flipped back, and
recovery took 65 to 89 cycles at typical, against 27 to 36 for single flips (``python -m
jingle_ramp.model_bench --corner typical``, model). A miss now requests a flip only when ``miss_s`` is high in
two samples running. The S2 drift cases, whose short misses ``dn`` recovers, now expect no flip,
and two cases move the target beyond the lowered ramp's top, where mode 0 must flip.

The logic testbench tested the wrong things
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A step of ``ck_ref`` reaches ``ck_fb`` within the loop's latency, so the loss-of-lock case now
steps the tree delay. The reachability check called every override target unreachable. The flip
cases waited for the model's own ``max``, which never came while the model's pump balanced 121 ps
off, and now start with one cycle of ``max_s``. max_one_in_four forced the comparator output that
the pump also reads, and calibration_fails read the detector as armed at its last sample only.
Under pytest the cocotb runner ended the process on a failing case, and it now counts failures from
the results file. The smoke deck went from about two minutes of CPU to about 17 s.

Three cases failed on their precondition at 400 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the typical parameters of the fit before the delay law was refitted, max_after_flip,
toggle_miss and select_write_armed found no target that both polarities reach at 400 MHz with 5%
of the window (19.6 mV) to spare, the best lying 14 mV from the window's edges (``python -m
jingle_ramp.logic_bench``, model), and the bench excused them by name whatever check failed. A listed case
is now excused only when its verdict shows its stated precondition missed and nothing else. On the
regenerated parameters (``make model-params``) the best common target lies 40 mV from the edges
and the three pass, so none is listed.

The drift cases failed on the refitted typical parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Regenerated from the refitted delay law, the typical parameters gave 3 failures of 25 cases
(``python -m jingle_ramp.logic_bench``, model): miss_automatic flipped Select once, miss_select_held did not
recover (worst 1093 ps) and beyond_top_select_held had no ``dll_out`` edge in its last 40 cycles.
Three ramps without a crossing take ``vctrl`` down about 85 mV each through the reference-first
``dn``, the steeper law (0.67 against 0.03 ns/V) reads that as -196, -588 and -947 ps, the detector
slips a cycle and ``vctrl`` runs to ``vl`` with ``min`` set. In mode 0 ``min_s`` flips Select. With
the watchdog the two held cases restart after four samples of ``min_s`` and pass, and miss_automatic
now checks the miss-requested flip, so the file is regenerated and all 31 cases pass on it. The
charge that a missing edge puts on ``vctrl`` is unchanged (Control logic (dll_ctrl), Open points).

A loop with Select held stayed at vl after a lost edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rise comparator unable to fire below 0.155 V (recovery 607 ps, as at slow), a ``ck_ref``
edge 0.45 T early cut one ramp short, its reference-first ``dn`` took ``vctrl`` about 85 mV down,
and ``dn`` then ran it to ``vl``, where ``min`` stopped ``dn`` and ``miss`` stopped ``up``. With
Select held nothing requested a restart and ``pd_en`` never fell. The watchdog now runs the flip's
preset and re-arm without a toggle after four samples running of ``miss_s``, or of ``max_s`` or
``min_s`` with Select held, and sets status bit 5. In modes 1 and 2 it acts after 17 reference
cycles without an edge and the loop relocks (logic cases edges_stopped_*, ``python -m
jingle_ramp.logic_bench``, model, on both the old and the regenerated parameters).

Loop model
----------

The model's lock detector deck ran long and saw a band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock detector testbench's 21 short transients took about 375 s at typical, more than the whole
fit may take, so the model's deck moves ``ck_fb`` by a new offset each cycle in one transient. A
100 ps step put the late edge above 31 ps against 23.9 ps at 10 ps. With the flag hold the deck
took 310 s, and one copy in interleaved 4 ps scans at a 20 ps step gives the same edges within
0.3 ps (a copy of the deck, not kept). Taken as two edges the scans made a 2 ps band in which the
flag toggled every cycle, and at fast no lock run locked, so where the scans together change the
flag once both edges are now that one change.

The model bench took about 6 minutes a corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Its first full run at typical took 237 s of ngspice CPU and about 130 s in cocotb. The decks go
straight to source stepping, the delay deck settles ``vctrl`` within the reset and runs six cycles
(161 s to 72 s), the decks use 20 ps steps where 10 ps moved no delay by more than 3 ps, the plant
reads plain attributes, and tree sweeps replace the phase-step runs. A corner then took 220 to
265 s, and 174 to 196 s of wall time in the sign-off run of this landing.

Characterisation decks read the wrong events
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a ±20 mV triangle at 30 mV/ns the 2 µA window comparators never switched, and on ±50 mV at
20 mV/ns they switch about 1.7 ns after the crossing, the model's ``window_delay``. The first ramp
of a deck starts from the hold and gave a release of 31 ps and a pedestal of -46 mV, so only ramps
that follow a ramp are read. The preset fit followed a ``vinit`` dragged to 0.44 V (3.8 ns), and
now gives 2.3 ns at typical. The decks' comparators now take the refgen sinks of the top level, and
the pump reader classes errors at ±10 ps, because ``ck_fb`` is about 25 ps slower at slow.

The single-pulse pump fit gave a 121 ps static error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fitted from single 100 and 300 ps pulses, the pump had dead widths of +33 ps (up) and -52 ps
(down), and the model balanced only at -121 ps, so no lock run locked (``python -m jingle_ramp.model_bench
--corner typical``, first full run, model). Single pulses leave both switches briefly off and
inject charge that overlapping detector pulses do not. The pump is now fitted from the detector at
errors of 0, ±50 and ±100 ps, with rates 3% apart at typical and 24% at fast. Lines through that
scan missed the balance at fast by 3.4 ps, so the constant comes from the two cycles around it.

The characterisation decks lost their edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks took code 22 at typical from an ideal comparison where the logic found 27, and now leave
the amp comparator's delay before the reset. Ramps that cross ``vinit`` too late to fire compare
against 0.16 vdd, and a step down of ``vctrl`` put a rise inside og's previous fall, so the levels
only rise. After the comparator's redesign polmux's flops started inverted and the unreset ramp
pulled ``ibias`` from 0.485 to 0.38 V, leaving it about 45% steep, which the committed typical
parameters still carry (``comp_reference_slope``). og is now held in reset through the first cycle,
the fall comparator takes ``vpw`` at duty code 4, and with the unit at ``ibias/4.5`` the sample
delay is read from ``miss`` (``signoff sim signoff/dll.toml model --corner slow,fast``).

The fitted recovery came from the wrong edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit took the recovery from the fall of the comparator's output after the reset, which gave 0 at
typical, while a crossing before that fall gives no edge at all. The delay deck now runs a
staircase of three levels, and the recovery lies midway between the last level without a normal
edge and the first with one, 0.44 ns after the release at typical (code 26), 0.56 ns at slow
(code 31) and 0.31 ns at fast (code 21) in sign-off runs of bench ``model``. The model therefore
loses its edges in the lowest 10 to 40 mV of the window at 400 MHz.

At slow the two polarities' spans do not meet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow and 400 MHz the search ends at code 31 with the error bit, the rise comparator fires
normally only from 0.56 ns after the release to 0.63 ns before the reset, and each polarity spans
0.463 T, so 7% of the tree delays lie out of reach of both. Lock runs there flip Select back and
forth, and ``lock_time_400`` at slow reads 300 cycles (``signoff sim signoff/dll.toml model
--corner slow``, model). An earlier fit left gaps of 91 and 95 ps between the ranges (3.7 ns/V
against the transistors' 5.1 ns/V). The cause is the comparator's delay and recovery with the saw's
current.

The model had no memory of a changed cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest gap between the loop bench's transistors and model came in the first cycle after the
250 ps step, -21.9 ps against +31.0 ps at typical and -33.7 against +33.7 ps at fast (run 2 and its
``step.txt``). The model now moves the next two ramps by fitted coefficients times the change of
the two cycles before. On the saved run 2 with the model's step repeated on those coefficients the
step mismatch fell from 21.2 to 5.6% at typical and from 27.0 to 11.3% at fast. The coefficients
are known to about 0.05, because the deck's crossing scatters ("Loop model", Open points).

The fitted delay law missed its own deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run 1 locked ``vctrl`` 19 mV (typical) and 26 mV (fast) below the transistors, and the fitted delay
missed the delay deck by up to 125 ps (``python -m model.fit``). The fit took the crossing from the
ramp deck's straight line, but the rise comparator on ``vctrl`` pulls ``ramp1``, so the deck's
delay grew 4.1 ns/V against the model's 3.5 ns/V, and holding ``vctrl`` through 20 Ω hid its pull
on the floating filter. The law is now fitted from ``ck_int`` to the comparator's output over every
level that fires normally, with ``vctrl`` floating. The model lies within 15 ps of the deck and
run 1 locks within 0.7 mV of the transistors at typical and fast, but the law is straight in
``vctrl`` while the deck's delays bend ("Loop model", Open points).

duty
----

The duty deck's operating points failed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``vpw`` settles in about 160 ns, so each duty code runs its own transient from its operating point.
With ngspice's defaults an operating point took 25 to 45 s of CPU, and KLU with ``gminsteps=0``
converges in 2 to 5 s. Fast sample 2 then stopped with "Transient op failed, timestep too small",
because ngspice starts each operating point from where the last transient stopped, so each code now
sets the register levels with ``alterparam`` and runs ``reset`` first (the mismatch draw survives
it, a copy with seed 2, not kept). With the unit at ``ibias/4.5`` fast sample 1 failed source
stepping, so such a run is repeated with gmin stepping first (``signoff sim signoff/dll.toml duty
--corner fast --samples 2``).

The high time scattered from cycle to cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the default trtol of 7 and a 20 ps step the high time at code 4 moved by 5 to 10 ps from cycle
to cycle, trtol 3 holds it within about 2 ps at the same cost, and it reads about 6 ps longer than
a 5 ps step at trtol 1 (typical, not kept). The first high phase, which the testbench reads, gave
66.21% at typical without mismatch, where cycles 2 to 5 read 67.0 to 67.5% and cycles 10 to 25 66.8
to 67.3% (a transient of 26 periods, not kept). The testbench is unchanged.

hit was read too early at slow and 200 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow and 200 MHz hitdet's sample moved ``hit`` 2.17 ns after a ``ck_ref`` edge, inside the
0.2 ns before the read at 2.3 ns in which the testbench requires it steady, and the run stopped.
The read is now at 2.5 ns, which at fast 400 MHz leaves the next code 0.1 ns to reach the saw.

A duty sample takes about twice its minute
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The duty bench took 106 minutes of wall time over its 42 runs in the sign-off run of this landing
(309 to 362 s of ngspice CPU a 400 MHz sweep), against the architecture's minute a mismatch sample.
The search's ten periods take about 8400 Newton iterations at 400 MHz and 12500 at 200 MHz, four
fifths of a sample. Looser integration moved each ramp by 2 to 3 mV at its release against about
20 mV a slope code, tolerances cannot change inside the search's transient, operating-point options
saved nothing, and operating points taken from the last transient moved the fast figures by up to
0.24 points. The eight attempts are under Open points in "Duty-cycle testbench".

The fall comparator spreads the high time and cuts codes 0 and 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Code 4 gives 66.2, 73.7 and 57.9% at typical, slow and fast, and every mismatch sample misses 46 to
54%, because the fixed part of the high time is 654, 863 and 475 ps against 300 ± 60 ps (``signoff
run signoff/dll.toml``, sign-off run of this landing). The fall comparator fires about 470 ps after
its ramp passes ``vpw`` at typical. Codes 0 and 1 lose their fall at typical and slow and code 0 at
fast (design review L4), because after the fall ramp's reset the comparator's output stays high for
380 to 400 ps at typical while code 1's ramp passes ``vpw`` 315 ps after it (a probed run, not
kept). The repair belongs to the comparator.
