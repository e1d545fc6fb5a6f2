Pulse-to-sawtooth converter (saw)
=================================

Design
------

``spice/saw.spice`` turns each rising edge of ``trig`` into a reset pulse and
then charges the ramp node with a binary-weighted PMOS current. The same netlist
serves the rise ramp (triggered by ``ck_int``) and the fall ramp (triggered by
the rise comparator).

The pulse generator is a chain of three kit inverters (inv_1, inv_1, inv_4) and
a hand-sized AND gate in AOI form, ``resetb = not (trig and lateb or hold)``.
The pulse width is the chain delay. ``hold`` high keeps ``resetb`` low, so the
ramp stays in reset for as long as polmux holds it. Three inverters taper the
pulse up to the reset switch with a fan-out of about 2.5 a stage.

The current source is a diode of 4.5 units on ``ibias`` (four fingers of
1.35 µm / 3 µm) and binary sources of 1, 2, 4, 8 and 16 units, each unit
1.2 µm / 3 µm. A unit therefore carries ``ibias/4.5`` in the high band. ``band``
high joins a second diode of the same size, so a unit carries ``ibias/9``. The
ratio is set so that the logic's search ends between codes 20 and 31 at 200 MHz
at every corner (Slope code below). The second diode's drain stays on
``ibias`` and only its gate is switched, by a transmission gate to ``ibias`` or
a pull-up to ``vdd``, so the switch carries no current. The pump halves its
unit current with the same bit, which keeps the correction per cycle
``α·C_L/C_LF`` the same in both bands. Static PMOS switches driven by the code bits connect the
enabled sources to a common node (``sum``), and one steering pair sends that
current to the ramp or, during reset, to ``vss``. The sources never leave
saturation and the steering pair's charge kick does not depend on the code. The
ramp-side switch closes two stages before the reset switch opens, so the current
is already flowing when the ramp is released.

The reset switch is a 20 µm NMOS (49 Ω at slow). Its dummy is a quarter of its
size and is driven from the inverted gate, so it closes only after the reset
switch has opened. The ramp capacitor is a cap_cmim of 8.9 µm by 11.3 µm. With
the internal devices, two comparator inputs (about 31 fF each) and the 4 fF wire estimate of
the top level, the rise ramp totals 250.6 fF at typical (``ctotal_ff``). The parameter
``inputs`` (default 2) lengthens the capacitor by 2.3 µm for ``inputs=1``, which adds the
31 fF of the missing comparator input on the fall ramp.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - trig
     - in
     - rising edge starts a reset pulse (``ck_int`` or the rise comparator output)
   * - hold
     - in
     - high keeps the ramp in reset
   * - band
     - in
     - high selects the low band, half the unit current
   * - code0 to code4
     - in
     - slope code, binary, 1.2 V CMOS
   * - ibias
     - in
     - current sunk by refgen (10 µA at typical), diode-connected to ``vdd``
   * - ramp
     - out
     - sawtooth, to the comparator inputs
   * - vdd, vss
     - supply
     -

Results
-------

The figures below come from the schematic, from ``make bench-saw CORNER=typical``
(and ``slow``, ``fast``), with the redesigned comparator and the bias diode of 4.5
units. The testbench ``benches/saw.sp`` drives ``trig`` from a pulse source with
40 ps edges through 50 Ω and a kit buf_2, takes the bias and ``vref_amp`` from
refgen, and loads the ramp with the real rise and amp comparators and the 4 fF
wire estimate. The amp comparator drives a hitdet instance, and the slope search
runs as the logic runs it on ``hit``: a trial at code 20 of the high band picks
the band (a hit selects the low band), five trials find the largest code whose
second ramp gives no hit, and the search ends one code above it, at 31 with the
error flag if no trial hit. The unit current is measured on a second instance at
code 1 with its ramp held at 0.25 vdd, in both bands. The remaining figures are
taken at the code searched for 400 MHz.

.. list-table:: Bench figures, schematic
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - code_400, band_400, error_400
     - 28, 0, 0
     - 31, 0, 1
     - 22, 0, 0
   * - code_200, band_200, error_200
     - 25, 1, 0
     - 28, 1, 0
     - 20, 1, 0
   * - start_mv (V_start)
     - 6.9
     - 8.4
     - 16.1
   * - settle_mv (ramp as the reset gate falls through 0.9 vdd)
     - 1.9
     - 2.2
     - 3.4
   * - peak_minus_vref_mv at 400 MHz
     - 80.7
     - 16.1
     - 72.0
   * - peak_minus_vref_200_mv
     - 44.4
     - -0.5
     - 37.6
   * - trst_ps
     - 101
     - 139
     - 69
   * - trig_to_ramp_ps (trig to the end of reset)
     - 255
     - 352
     - 184
   * - slope_v_per_ns
     - 0.263
     - 0.230
     - 0.258
   * - linearity_pct
     - 15.0
     - 18.5
     - 14.7
   * - ctotal_ff
     - 239.9
     - 250.2
     - 235.7
   * - unit_ua
     - 2.25
     - 1.85
     - 2.77
   * - unit_low_band_ratio
     - 0.511
     - 0.512
     - 0.511
   * - vov_mv (unit source, high band)
     - 351
     - 375
     - 343
   * - sat_margin_mv (unit source, ramp at 0.46 vdd)
     - 239
     - 157
     - 314
   * - power_uw
     - 196
     - 168
     - 216
   * - source_power_uw (sources and bias diode)
     - 87
     - 74
     - 91
   * - hold_peak_mv
     - 0.03
     - 0.02
     - 0.03

At slow and 400 MHz no code gives a hit and the search ends at 31 with the error
flag (Slope code below), so the figures of that column are taken at code 31. The
400 MHz codes agree with the delay-line runs. At 200 MHz this testbench ends at 25,
28 and 20 where the delay-line search ends at 24, 31 and 21, and the cause of the
difference was not examined.

V_start is extrapolated from the straight ramp between 0.3 ns and 0.6 ns after
the reset gate falls, so it includes the charge kicks of the reset switch, the
dummy and the steering switch. ``linearity_pct`` compares the time from 0.08 to
0.12 vdd with the time from 0.36 to 0.40 vdd, so a positive value is a ramp that
starts slower than it ends. ``ctotal_ff`` is the code's current over the slope. The
power beyond the sources is the pulse generator and the reset drive, which the
power budget counts in the clock path. One run takes 8 to 9 minutes of CPU (user
time of the command), most of it in the fourteen searched transients, each of
which runs to the hitdet sample after its second ramp.

The low band lowers each source's V_ov (the jitter budget asks for 0.3 V), but
the jitter row is set at 400 MHz, in the high band.

Long and held cycles
--------------------

The last transient of the testbench runs the 400 MHz clock at the searched code
through one cycle 250 ps longer than the period, as the loop's step of ``ck_ref``
makes, and then through a Select flip. For the flip the edge after the held ramp
comes half a period late, and ``hold`` rises 849 ps before it ends, 77 ps after that
edge. These are polmux's typical figures, and they are used at every corner. Eight
steady ramps come first, and the last of them is the reference. The first and
second ramps after each event are compared with it by their slope from 0.1 to
0.4 vdd and by the time from the end of reset (the reset gate falling through
vdd/2) to the ramp's crossing of 0.12 vdd, which lies near the loop's lock point
at typical. A negative shift is an early crossing.

.. list-table:: Ramps after a long and a held cycle, schematic, ``make bench-saw``
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - memory_steady_slope_v_per_ns
     - 0.2585
     - 0.2280
     - 0.2527
   * - memory_long_first_pct, memory_long_second_pct
     - 0.36, -0.12
     - -0.20, -0.12
     - 0.53, -0.13
   * - memory_hold_first_pct, memory_hold_second_pct
     - 3.74, 0.01
     - 3.21, -0.12
     - 3.88, 0.00
   * - memory_long_first_shift_ps, memory_long_second_shift_ps
     - -35.9, -6.4
     - -21.7, -2.5
     - -48.4, -11.2
   * - memory_hold_first_shift_ps, memory_hold_second_shift_ps
     - -11.9, -7.0
     - -29.4, -5.5
     - 71.8, 4.9

After the long cycle the slope stays within 0.6 % of the steady one, but the first
ramp crosses 0.12 vdd 22 to 48 ps early. After the held cycle the first ramp is 3.2
to 3.9 % steeper. Both come mostly from the comparators on the ramp, whose input
charge during a ramp depends on the state in which the previous cycle left the tail
node of their input pair. With the two comparators replaced by 40 fF capacitors (a
deck by hand with the same cycles at the searched codes, at each corner) every ramp
stays within 0.1 % of the steady slope, and the first
ramp after the long cycle crosses 0.1465 V 3.5 to 6.6 ps early. The saw's own part
is a lower start after the held cycle, which makes that crossing 30 to 37 ps late.
During the hold ``sum`` and the source drains settle to the dump level, while after
a normal ramp they are still some 40 to 90 mV above it when the reset ends, and that
charge reaches the ramp at its start. The design notes record the probes and the
repairs that were tried.

Slope code
----------

The logic's search ends at the smallest code whose ramp gives Hit, so the code is
the critical current of the corner and frequency over the unit current, rounded
up. The critical current spreads widely over the corners: the passive corners
move R and C by about 10 % each, and the amp comparator (389 to 586 ps from fast
to slow) sets how early the ramp must pass ``vref_amp``. Bisections of the bias
diode's width on a copy of the saw testbench, with the amp comparator into
hitdet and two ramps at a fixed code, found the width at which a code just gives
Hit (runs by hand, schematic):

.. list-table:: Width at which a code just gives Hit
   :header-rows: 1

   * - Corner, frequency
     - Code, band
     - Diode width (µm)
   * - fast, 400 MHz
     - 20, high
     - 4.92
   * - fast, 200 MHz
     - 19, low
     - 5.09
   * - slow, 400 MHz
     - 24, high
     - 3.54 to 3.65

The code is close to proportional to the width, so at 400 MHz the slow corner
needs 1.64 to 1.69 times the code of the fast corner, more than the factor 1.55
between codes 20 and 31. No unit current puts both corners inside the window at
400 MHz with the comparator as it is. The diode was set to 5.4 µm, which keeps
every corner inside the window at 200 MHz and the fast corner in the high band
at 400 MHz. The slow corner then saturates at 400 MHz. The codes below are those
of the delay-line runs (``signoff sim signoff/dll.toml vcsdl --corner ...``,
schematic).

.. list-table:: Searched code with the 4.5-unit diode
   :header-rows: 1

   * - Corner
     - 400 MHz: code, band, error
     - 200 MHz: code, band, error
   * - typical
     - 28, high, 0
     - 24, low, 0
   * - slow
     - 31, high, 1
     - 31, low, 0
   * - fast
     - 22, high, 0
     - 21, low, 0

At slow and 200 MHz code 30 misses and 31 gives Hit, so that corner sits at the
top of the window with no margin. The saw testbench's own search ends at 28 there
(Results above).

The pump's copy of the unit current is set by its own mirror. With the saw's
unit lowered to 4/4.5 and the searched codes raised by 4.5/4, the pump's current
at the searched code, and with it the loop's correction per cycle, rises by
about 12 % unless the pump's ratio follows.

Delay line
----------

The delay-line testbench (``make vcsdl CORNER=... FREF=...``, bench ``vcsdl``)
runs the top level's delay path with the code and band that the control logic's
search returns, then steps ``vctrl`` over ``vl`` to ``vh`` widened by 10 mV on
each side. The README's testbench conditions give the details. A step works when
both of its ramps give exactly one ``dll_out`` edge, and its delay is read on
the second ramp. The figures below come from one run each of ``signoff sim
signoff/dll.toml vcsdl --corner typical`` (and ``slow``, ``fast``), which runs
200 and 400 MHz, on the schematic, with seven to twelve other simulations on the
machine's eight cores.

.. list-table:: Delay line, schematic, redesigned comparator, 4.5-unit diode
   :header-rows: 1

   * - Run
     - range high / low (T)
     - overlap (°)
     - lost steps high / low
     - miss disagreements
     - CPU search + sweep (s)
   * - typical, 400 MHz
     - 0.460 / 0.572
     - -13.1
     - 4 / 3
     - 7
     - 309 + 395
   * - typical, 200 MHz
     - 0.611 / 0.605
     - 38.4
     - 2 / 2
     - 2
     - 352 + 510
   * - slow, 400 MHz
     - 0.383 / none
     - none
     - 5 / 9
     - 9
     - not printed
   * - slow, 200 MHz
     - 0.682 / 0.681
     - 64.2
     - 0 / 0
     - 7
     - 378 + 432
   * - fast, 400 MHz
     - 0.491 / 0.608
     - -2.0
     - 4 / 2
     - 7
     - 362 + 470
   * - fast, 200 MHz
     - none (failed)
     - none
     - 0 / 0
     - not printed
     - not printed

At 400 MHz the window is not inside the rise comparator's working span. At
typical, ``vl`` and ``vl`` less 10 mV give no edge in either polarity, and in
Select high the step at 0.13 vdd loses one of its two edges, so the range of
Select high starts at 0.18 vdd. ``vh`` gives its edges, and ``vh`` plus 10 mV
loses one of two. Fast loses the same steps, and there Select low alone meets
its row. At slow, ``vl``, 0.13 vdd, ``vh`` and above are lost in Select high,
and in Select low no step keeps both of its edges. From 0.30 to 0.13 vdd the
first ramp after the downward change of ``vctrl`` gives none, so the testbench
fails the run, and the Select high figures of that run were read from its data
with the testbench's own functions. Both ends are set by the comparator, not by
the ramp. The ramp reaches ``vl`` less 10 mV about 0.37 ns after its reset ends
(0.23 V/ns at typical, from the delay's slope against ``vctrl``), and the
comparator has no recovery within 620 ps at slow. At the top, a crossing too
close to the next reset is not answered (``signoff/pending``, range-top and
comp-budgets).

At 200 MHz the ramp is half as steep. At typical and slow every step down to
``vl`` less 10 mV keeps its edges and the rows are met, and at typical ``vh`` and
``vh`` plus 10 mV are lost. At fast every step gave both of its edges, but two
ramps at the same ``vctrl`` differed by up to 192 ps, and in Select low the
second ramp at ``vh`` plus 10 mV came 47 ps before the one at ``vh``. The delay
was then not monotonic in ``vctrl`` and the testbench failed the run. Read on
the second ramps, Select high spans 0.752 T. The cause of the scatter was not
found, because the run keeps neither ``ramp1`` nor the comparator's output.

At 400 MHz the first ramp after a change of ``vctrl`` differs from the second by
up to 42 ps at typical and 63 ps at fast (145 ps at ``vh`` plus 10 mV in Select
low), because the rise comparator's delay depends on how long ago it last fired
(design notes). Two ramps do not show
whether a step near the ends of the span would work once settled, such as
0.13 vdd in Select high, which gives its first edge after the lost steps below
it and not its second.

Band change
-----------

The low band's unit is 0.513 of the high band's (``unit_low_band_ratio``, saw
testbench with the four-unit diode), so a search in the low band ends at about
1.95 times the code that the high band would reach. The trial at high-band code 20 takes the low band wherever the high band
would end at 20 or below, and the low band stays at or below 31 only where the
high band would need 15.9 or less. Where the high band would end between 16 and
20, the low band saturates at 31 with the error bit and its ramp stops short of
``vref_amp``. Taking the code as inversely proportional to the period less a
fixed time, the typical searches (28 in the high band at 400 MHz, 24 in the low
band at 200 MHz) give 0.43 ns for that time and put the gap between about 250
and 305 MHz at typical.

Two runs inside the gap confirm it. The first is ``make vcsdl CORNER=typical
FREF=275e6``. The second was meant as the run at the high band's lowest code
(``make vcsdl-lowcode CORNER=slow LOWCODE_FREF=257e6``) and landed in the gap at
slow. Both are schematic runs.

.. list-table:: Delay line inside the band gap, schematic
   :header-rows: 1

   * - Run
     - code, band, error
     - range high / low (T)
     - overlap (°)
     - lost steps high / low
     - CPU search + sweep (s)
   * - typical, 275 MHz
     - 31, low, 1
     - 0.546 / 0.396
     - -35.5
     - 3 / 4
     - 402 + 403
   * - slow, 257 MHz
     - 31, low, 1
     - 0.588 / 0.433
     - -27.0
     - 3 / 4
     - 376 + 392

In both runs the saturated ramp stops short of the window's top. Select high
loses 0.35 vdd and above, and Select low 0.30 vdd and above, while the bottom of
the window keeps its edges. A search at slow and 265 MHz also took the low band
and saturated, and the slow search at 200 MHz already ends at 31 in the low band,
so at slow the gap starts just above 200 MHz and reaches beyond 265 MHz.

No unit ratio of the one band bit closes the gap while every search ends between
20 and 31. For the two windows to meet, the ratio between the bands' units may be
at most 31/20 = 1.55, and together they then cover high-band codes from 12.9 to
31, a factor of 2.4. At one corner the high-band code changes by a factor of about
2.3 from 200 to 400 MHz (28 against 24 × 0.513 at typical), and the same windows
must also take the factor of 1.64 to 1.69 between the slow and fast corners, about
3.8 in all. The gap can be closed only by giving up part of the window. With the
trial at code 15 (the logic's ``BAND_TRIAL_CODE``) the low band is taken only
where the high band would end at 15 or below, so the low band ends at 29 or below,
and the high band ends between 16 and 31 with no gap. Codes 16 to 20 leave the
peak up to 1/15 rather than 1/19 above the searched threshold, which costs about
1.3 % of the range by the plan's range formula (design review C1).

A search with the trial at code 15 (the logic compiled with ``BAND_TRIAL_CODE``
at 15, a run by hand of the delay-line search deck at typical and 275 MHz) stayed
in the high band and ended at code 19 without the error bit, where the logic as
committed ends at 31 in the low band with it. The delay line was not swept at
that code.

Lowest code of the high band
----------------------------

The run at the lowest code that the high band's search returns (design review
C1) is ``make vcsdl-lowcode CORNER=slow`` at the frequency where the slow search
first stays in the high band. At 257 and 265 MHz the search took the low band
(Band change above), and at 268, 272 and 278 MHz it ended at 22, 22 and 23 in
the high band, so code 21 falls, if at all, in the few megahertz above 265 MHz
and 22 is the lowest code found. The sweep at 272 MHz
(``make vcsdl-lowcode CORNER=slow LOWCODE_FREF=272e6``, schematic, 377 + 429 s of
CPU) gave these figures:

.. list-table:: Delay line at slow and 272 MHz, code 22 of the high band
   :header-rows: 1

   * - Figure
     - Select high
     - Select low
   * - range (T)
     - 0.455
     - 0.559
   * - lost steps
     - 4
     - 3

The overlap is -17.1°, so the two ranges leave a gap. Both polarities lose
``vl``, ``vl`` less 10 mV and ``vh`` plus 10 mV, and Select high loses 0.13 vdd
as well, as at 400 MHz. The range here is limited by the span of ``vctrl`` that
the rise comparator serves, not by the quantization of code 22.
The searches at 268 and 278 MHz were made by ``python -m jingle_ramp.vcsdl`` with
the same settings, and their sweeps were stopped.

Not run: the fall configuration (``inputs=1``), the crossing corners, noise and
mismatch.

Open points
-----------

The memory of a changed cycle and the delay-line testbench's run time and scatter are open. The
probes below were made on copies of the saw and delay-line decks and were not kept, except where a
``make`` target is named. Their figures are schematic.

Memory of a long or held cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Probes of ``ibias``, ``sum``, the enabled sources' drains and the steering pair at typical and code
28 found no lasting kick in the saw. The long ramp peaks at 0.66 V with its sources in saturation,
and at the end of the next reset ``ibias`` was within 0.05 mV of the steady cycles and ``sum`` and
the drains within 4 mV, and within 1 mV 0.1 ns later. After the long cycle the two comparators drew
1.2 fC less from the ramp in its first 0.9 ns (about 5 mV). After the held cycle the amp comparator
drew 7.5 fC less over 2 ns and the rise comparator 2.7 fC more, which makes that ramp 3.7% steeper.
With the rise comparator alone on the ramp and the amp comparator as a capacitor, the long cycle
moved the crossing of 0.1465 V by 20 ps and the ramp after the held cycle kept its slope, so the
two comparators share the long cycle's shift and the amp comparator alone steepens the ramp after a
hold.

A clamp holding the ramp below about 0.70 V cut the held ramp's peak from 0.74 to 0.71 V, and the
ramp after it was still 3.8% steeper, while the long ramp's shift stayed at 36 ps, so the ramp's
ceiling is not the cause. With the comparators as capacitors the saw keeps a memory of its own
after a held cycle, because ``sum`` and the drains settle to the dump level during the hold but are
still 40 to 90 mV above it after a normal ramp. At slow the first ramp after the held cycle then
reached 0.1465 V 36.6 ps late, and a 12 µm ``xmtodump`` cut that to 28.7 ps. It was not kept,
because it removes a fifth of a shift that the comparators outweigh and moves the start level that
the searched codes rest on. A cascode holding ``sum`` still was not tried. It would have to keep
``sum`` about 0.1 V above the ramp's top (0.60 V at typical) while the sources leave saturation
above about 0.80 V at typical and 0.69 V at slow (``sat_margin_mv``). The repair belongs to the
comparator.

Delay-line run time
~~~~~~~~~~~~~~~~~~~

The run is over the plan's 8 minutes (480 s) at every corner and frequency. Its time follows the
transistor count times the time points. Short runs with ngspice's ``rusage`` at typical and 400 MHz
showed an operating point of about 6 s, about four Newton iterations a time point and nine tenths
of the time in loading the devices, and most time points sit at the largest step.

==================================  ======================================================  ====
Change                              Result                                                  Kept
==================================  ======================================================  ====
delay path alone                    the whole top level took 14 to 26 minutes of CPU        yes
straight to source stepping, KLU    operating point from 43 s to 13 s of a 146 s run,       yes
                                    transient a tenth shorter, edges within 0.1 ps
``xtrtol`` 7 in the search          first 45 ns from 4616 time points and 223 s to 2729     yes
                                    and 119 s, amp edges within 8.5 ps, same code
search without unread blocks        132 s to 107 s for 45 ns, but ``hit`` came 26 ps early  yes
                                    without a miss-path gate on ``ck_buf``, which was put
                                    back
steps aligned to the ramps          sweep from 71 to 51 cycles                              yes
unread registers and ties cut       sweep deck 828 to 666 transistors, search deck 675 to   yes
                                    559, ten-cycle sweep 12.7 to 10.5 ms a Newton
                                    iteration
largest step 50 ps                  a fifth less CPU, but a ``dll_out`` edge moved 34 ps    no
                                    and the search's amp edges 29 ps
only the read vectors saved         60.6 s against 60.1 s for ten cycles                    no
``vntol`` 10 µV, ``abstol`` 100 pA  under 2% fewer iterations                               no
three cycles before the first step  at fast 200 MHz with ``vctrl`` held the rise            no
                                    comparator fired 1158, 1094, 1076, 1071 and 1069 ps
                                    after successive ramp starts
==================================  ======================================================  ====

With the first five changes a run at typical and 400 MHz took 704 s against 2176 s before
(``signoff sim signoff/dll.toml vcsdl --corner typical``). Side by side at typical and 400 MHz the
old decks took 343 s for the search and 407 s for the sweep and the trimmed ones 300 and 314 s, 18%
less, with the figures repeated exactly. The search's 64 reference cycles are set by the logic and
the sweep needs 52, at 5 to 8 s of CPU a cycle, so trims cannot meet the budget. The runs after the
trims (``make vcsdl CORNER=... FREF=...``) give the figures of the range rows:

================  =================  ==================  ================  =======  ===============
Run               Code, band, error  CPU search + sweep  Range high / low  Overlap  Lost high / low
================  =================  ==================  ================  =======  ===============
typical, 400 MHz  28, high, 0        303 + 297 s         0.460 / 0.570 T   -13.4°   4 / 2
slow, 400 MHz     31, high, 1        285 + 273 s         0.382 T / none    none     5 / 9
fast, 400 MHz     22, high, 0        314 + 346 s         0.491 / 0.608 T   -1.8°    4 / 2
typical, 200 MHz  24, low, 0         349 + 394 s         0.598 / 0.606 T   36.3°    2 / 2
slow, 200 MHz     31, low, 0         354 + 373 s         0.694 / 0.686 T   67.2°    1 / 0
fast, 200 MHz     21, low, 0         not printed         none / 0.727 T    none     not printed / 0
================  =================  ==================  ================  =======  ===============

Select low now keeps ``vh`` plus 10 mV at typical and 400 MHz, and Select high loses ``vl`` less
10 mV at slow and 200 MHz. The fast 200 MHz run fails in Select high, and its Select low range was
read from the same data.

Scatter of the delay
~~~~~~~~~~~~~~~~~~~~

The deck repeats exactly, but neutral changes move its figures. The old deck with its start moved
from eight to three cycles changed four of its eleven delays at typical and 400 MHz by 8.7 to
12.1 ps. At typical and 200 MHz two instance lines in another order moved the delays by -57 to
+103 ps, the ranges to 0.598 and 0.611 T against 0.611 and 0.605 T and the overlap to 35.5 against
38.4 degrees, and polmux's start alone moved them by -138 to +139 ps. A change to the deck can
therefore be held to about ±12 ps of the old figures at 400 MHz and about ±100 ps at 200 MHz.

Probes at fast and 200 MHz (code 21, low band) found the cause. The ramp's reset and release do not
move, and ``ib_saw1`` stays within 0.6 mV at the ramp starts. The rise comparator's tail node sits
at ``vctrl`` plus a gate-source voltage when the ramp resets, 0.93 V at ``vctrl`` 0.514 V against
0.56 V at 0.091 V, and falls during the first 300 to 600 ps of the new ramp, pulling ``ramp1`` down
through the input device. ``ib_rise``, kicked by 15 to 20 mV each cycle, adds a memory of three to
four cycles. After the step from 0.30 vdd to ``vh`` plus 10 mV in Select low ``ramp1`` read 0.082,
0.059, 0.048 and 0.044 V at 1 ns on the four ramps at ``vh`` plus 10 mV and ``vh``, and the rise
comparator fired 51 ps later on the second ramp at ``vh``, which is the non-monotonic delay. The
sweep now writes ``ramp1``, the rise comparator's output, Select, ``hold`` and ``ib_saw1`` into
``vcsdl.dat``. The repair belongs to the comparator.
