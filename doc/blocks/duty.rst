Duty-cycle testbench
====================

The duty cycle of ``dll_out`` is set on the fall path. Each rise edge of the rise comparator
restarts the fall ramp, the fall comparator fires when that ramp passes ``vpw`` from pwdac, and
og turns the two comparator edges into the high phase of ``dll_out``. The high time is
``A + vpw/S``, where S is the fall ramp's slope (set by the slope code) and A is the fixed part
(fall pulse generator, reset, fall comparator and og). The testbench
``jingle_ramp/duty.py`` (bench ``duty``) measures it on the transistor netlists of the leaves,
with the slope code that the logic's search on ``hit`` would choose in the same mismatch sample.

Testbench
---------

The deck holds the fall path and everything that shapes its edges. It does not include the top
level. Each leaf is instantiated by port name from the netlist in use, so that a leaf that gains
a port (the saw's ``band``, hitdet's ``rise`` and ``miss``) is wired by name, and a port the
testbench does not know stops the run.

.. list-table:: Deck
   :header-rows: 1

   * - Part
     - Contents
   * - reference clock
     - 0 to ``vdd`` pulse with 40 ps edges behind 50 Ω into ``ck_ref``, which also drives the
       detector's ckbuf and 15 fF of wire
   * - clock path
     - ckbuf and polmux make ``ck_int`` (15 fF), Select held high
   * - rise ramp
     - saw on ``ck_int``, rise comparator against ``vctrl``, amp comparator against
       ``vref_amp``, hitdet on the amp comparator, ``hit`` (and ``miss``) into a kit flop's D
       input
   * - fall ramp
     - saw with ``inputs=1`` on the rise comparator's output, fall comparator against ``vpw``
       from pwdac
   * - output
     - og, ``dll_out`` into a kit buf_8 with 60 fF of wire, the first stage of the tree
       replica, and 20 fF after it
   * - ``vctrl``
     - lf (2.1 pF) held at refgen's ``vinit`` through a 1 µm by 7 µm rppd (about 1.9 kΩ), as
       during a preset
   * - bias
     - refgen, whose pump and window-comparator outputs each sink into a PMOS diode of the size
       of that block's own input
   * - registers
     - slope code, duty code, ``band`` (when the saw has it: low at 400 MHz, high at 200 MHz),
       Select and ``code_chg`` from kit buf_1 cells on the bench supply, each input a source
       whose level is a deck parameter (``reg_code0`` and so on), and ``rst`` from a buf_1,
       released at the first ``ck_ref`` edge
   * - wires
     - the top level's estimates on every net of the deck

One ngspice run makes every figure of a sample, so the search and the duty codes see the same
mismatch. Both ramps start from ground, and Select's two retiming flops in polmux start in the
state that holds the non-inverted clock, as after the logic's reset. The first ``ck_ref`` edge
comes at 0.45 T less 0.8 ns (at least 0.1 ns), so that the fall ramp has run for about a period
when the first rise edge restarts it.

Slope search
~~~~~~~~~~~~

The search runs in one transient, as the logic runs it on ``hit``: five trials from code 16, a
trial that misses ``vref_amp`` keeps its code, and each following trial adds the next lower
bit. The result is one code above the largest code that missed, at most 31, and a search that
never hit sets ``search_error``. Trial k runs on the ramp that starts at the ``ck_int`` edge
after the ``ck_ref`` edge 2(k-1) and is read 2.5 ns after ``ck_ref`` edge 2k-1, once hitdet has
sampled it (up to 2.17 ns after that edge, at slow and 200 MHz). The next trial's code and ``code_chg`` are
applied at the read, so the ramp running then is mixed and hitdet ignores it, and ``code_chg``
falls one period later. Each trial therefore takes two reference periods, against two logic
cycles in the logic. The script writes ``hit`` and the code bits, and Python repeats the search
from the recorded ``hit``. A code that differs from the one the deck applied, or ``hit`` moving
within 0.2 ns before a read, fails the run.

Duty codes
~~~~~~~~~~

pwdac's 2 pF on ``vpw`` settles to 2% of a step in about 160 ns (pwdac testbench), so a code
stepped within one transient would be read near the tap of the code before it. Each duty code
therefore runs its own transient from its operating point, at which ``vpw`` has settled, with
the searched slope code. Before each of these transients the control script sets the register
parameters with ``alterparam`` and resets the circuit. The operating point then starts from the
deck, as the search's does, and not from the state where the transient before it stopped, from
which it can fail to converge (Design notes, duty). The mismatch draw is kept through the reset.
The transient stops at the first rising edge of ``dll_out`` and again
at the falling edge that follows, and the duty cycle is that high time over the reference
period, with both crossings at ``vdd``/2. A trace with no rise, no fall, any other edge, or a
high phase of a period or more gives no figure for that code, and the testbench exits with an
error after printing the figures it has. Without the stops the transient would end three
periods after the first ``ck_ref`` edge.

A run without mismatch at 400 MHz measures codes 0 to 7. A mismatch sample, and a run at
another frequency, measures code 4 alone, which is the only code their rows judge.
``--codes all`` measures every code there too. A 400 MHz run without mismatch also measures
code 4 with the slope code one above the searched one, unless the search ended at 31. No row
reads that figure, so the mismatch samples leave it out.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``slope_code``
     - the searched slope code
   * - ``search_error``
     - 1 when no trial hit and the code saturated at 31, which also fails the run
   * - ``code0_pct`` to ``code7_pct``
     - high time of ``dll_out`` at that duty code over the reference period
   * - ``step_min_pct``, ``step_max_pct``
     - smallest and largest difference between neighbouring codes, code k+1 less code k, so a
       duty that falls from one code to the next gives a negative smallest step
   * - ``fixed_high_ps``
     - A at code 4: the high time less ``vpw/S``, where ``vpw/S`` is taken as twice the fall
       ramp's time from ``vpw``/2 to ``vpw`` (exact for a straight ramp from ground)
   * - ``code4_above_pct``
     - code 4 with the slope code one above the searched one (design review R2), in a 400 MHz
       run without mismatch

Accuracy and run time
~~~~~~~~~~~~~~~~~~~~~

The deck integrates with trap at trtol 3 and a largest step of 20 ps. At the default trtol of 7
the high time at code 4 moved by 5 to 10 ps from one cycle to the next. At trtol 3 it holds
within about 2 ps, and reads about 6 ps (0.25 points) longer than with a 5 ps step and trtol 1.
The first high phase after the operating point was 4 ps longer than the 22nd cycle of the same
run (0.16 points), with ``vpw`` still drifting by about 0.02 mV a cycle under the fall
comparator's kick (typical, code 4, slope code 22, runs by hand with the first comparator).
With the redesigned comparator the first high phase reads lower than the cycles after it. From
the operating point at typical without mismatch (code 4, slope code 24, one transient of
26 periods by hand) the first read 66.21%, as the testbench gives, cycles 2 to 5 read 67.0 to
67.5%, and cycles 10 to 25 66.8 to 67.3%, with ``vpw`` falling by about 0.06 mV a cycle. The
three cycles read in the search's transient just after the searched code was applied gave 63.4
to 64.7%, because the ramps had not yet recovered from the code change. The states in which hitdet's
flops and pwdac's inner nodes settle at the operating point also count. Operating points that
started from an earlier transient moved the figures by up to 0.24 points at fast.

Every figure below comes from the schematic. The deck holds 887 transistors, whose evaluation
is 90% of the analysis time, and an iteration costs about 12 ms of CPU on the shared machine.
A mismatch sample reads the deck, runs the search's operating point (about 250 iterations) and
the search, then reads the deck again at the reset and runs the code-4 operating point (200 to
660 iterations) and transient (about 1400 iterations). In runs by hand at typical without
mismatch the search took 2056 time points and 8184 iterations at 400 MHz and 12518 iterations
at 200 MHz, so it is about four fifths of a sample. Its ten periods are set by the logic's algorithm: five trials of two
periods, because hitdet answers only after the next ramp has started. Integration settings that
shorten it move each ramp by 2 to 3 mV at its reset release, against about 20 mV from one slope
code to the next. At 12 ms an iteration the 42 searches of a sign-off take about 70 CPU
minutes by themselves, and a sample stays at about twice the minute that the plan allows. The settings tried are listed in the
design notes.

Results
-------

Runs of ``signoff sim signoff/dll.toml duty --corner CORNER --samples 2 -j 1``, schematic,
400 MHz unless noted, with the saw's unit current at ``ibias``/4.5. Every run ran whole. Fast
sample 1 ran a second time with gmin stepping, because source stepping failed in its first
operating point. The 400 MHz sweep failed on its lowest codes, so signoff took no figure from
it, and the table gives its printed figures. The CPU times were taken one run at a time, at a load
average of 7 to 9 on the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``slope_code``
     - 24
     - 30
     - 20
   * - ``code0_pct``, ``code1_pct``
     - no fall, no fall
     - no fall, no fall
     - no fall, 36.3
   * - ``code2_pct`` to ``code7_pct``
     - 50.8, 58.5, 66.2, 73.9, 81.5, 89.2
     - 59.4, 66.2, 73.7, 81.0, 88.3, 95.7
     - 42.9, 50.7, 57.9, 65.3, 72.8, 80.3
   * - steps between the codes that have a fall (points)
     - 7.60 to 7.76
     - 6.79 to 7.48
     - 6.64 to 7.75
   * - ``fixed_high_ps``
     - 654
     - 863
     - 475
   * - ``code4_above_pct``
     - 64.4
     - 72.1
     - 55.7
   * - ``slope_code``, samples 1 and 2
     - 24, 26
     - 29, 30
     - 20, 20
   * - ``code4_pct``, samples 1 and 2
     - 65.9, 63.3
     - 74.6, 74.0
     - 57.5, 57.8
   * - ``fixed_high_ps``, samples 1 and 2
     - 631, 669
     - 839, 875
     - 445, 478
   * - ``code4_pct`` at 200 MHz (slope code)
     - 51.5 (24)
     - 58.6 (28)
     - 45.9 (20)
   * - ``fixed_high_ps`` at 200 MHz
     - 531
     - 824
     - 262
   * - ngspice CPU, samples 1 and 2
     - 146 s, 142 s
     - 107 s, 94 s
     - 204 s, 163 s
   * - ngspice CPU, sweep and 200 MHz run
     - 302 s, 159 s
     - 331 s, 173 s
     - 380 s, 200 s

Code 0 loses its falling edge at every corner, and code 1 at typical and slow (design review L4),
for the cause described below. The fixed part A is 445 to 875 ps over the 400 MHz runs against
300 ± 60 ps, so code 4 misses the 46 to 54% row at every corner and in both samples.

Results before the saw's re-centring
------------------------------------

Runs of ``signoff sim signoff/dll.toml duty --corner CORNER -j 2`` with the 12 samples of the
rows, schematic, 400 MHz unless noted, with the saw's ``band`` input, hitdet's ``miss`` and the
redesigned comparator, before the saw's unit current was re-centred to ``ibias``/4.5. Every run ran whole. The nominal sweep failed at every corner
on codes 0 and 1, so signoff took no figure from it, and the table gives its printed figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``slope_code``
     - 24
     - 26
     - 20
   * - ``code0_pct``, ``code1_pct``
     - no fall, no fall
     - no fall, no fall
     - no fall, no fall
   * - ``code2_pct`` to ``code7_pct``
     - 47.8, 54.9, 61.9, 68.9, 75.8, 82.7
     - 59.4, 67.7, 75.4, 83.1, 90.8, 98.4
     - 40.2, 47.1, 53.9, 60.7, 67.3, 74.0
   * - steps from code 2 to 7 (points)
     - 6.91 to 7.20
     - 7.66 to 8.23
     - 6.66 to 6.98
   * - ``fixed_high_ps``
     - 652
     - 866
     - 480
   * - ``code4_above_pct``
     - 60.1
     - 73.7
     - 51.9
   * - ``slope_code``, 12 samples
     - 24, one sample 23
     - 26, three samples 28
     - 20
   * - ``code4_pct``, 12 samples
     - 60.2 to 62.9
     - 72.2 to 76.7
     - 52.4 to 54.9
   * - ``fixed_high_ps``, 12 samples
     - 619 to 675
     - 832 to 901
     - 450 to 497
   * - ``code4_pct`` at 200 MHz (slope code)
     - 49.2 (23)
     - 57.2 (26)
     - 43.8 (19)
   * - ``fixed_high_ps`` at 200 MHz
     - 539
     - 826
     - 262
   * - ngspice CPU, each sample
     - 116 to 155 s
     - 94 to 124 s
     - 127 to 167 s
   * - ngspice CPU, sweep and 200 MHz run
     - 371 s, 216 s
     - 326 s, 179 s
     - 424 s, 212 s
   * - ngspice CPU, the corner's 14 runs
     - 2204 s
     - 1829 s
     - 2383 s

Codes 0 and 1 lose their falling edge at every corner (design review L4). In a run by hand at
typical with the comparator outputs probed (slope code 24), the fall ramp was back at ground
278 ps after the rise comparator's edge, from a peak of 0.63 to 0.66 V, the fall comparator's
output fell 380 to 400 ps after that, and at code 1 the ramp passed ``vpw`` 315 ps after the
reset, before the comparator had recovered, so it never fired again. At code 4 the comparator
fired 473 ps after the ramp passed ``vpw``, against the 200 ps at slow that the fixed part of
300 ps assumes. A is therefore 652 ps at typical and 866 ps at slow, and codes 2 to 7 lie 11 to
13 points above their planned duties at typical, 22 to 29 at slow and 3 to 5 at fast. Code 4
misses the 46 to 54% row at typical and slow in every sample. At fast it gives 53.9% without
mismatch and 52.4 to 54.9% over the samples, four of which lie above 54%. The steps of 7.66 to
8.23 points at slow would miss the 7-point row even with the end codes working. The cause is the
fall comparator's delay and recovery, not the testbench.

The 200 MHz runs use the saw's low band, which the runs with the first comparator did not
have, so their slope codes are about twice those below. The CPU times were taken with other
simulations sharing the machine, at a load average of 10 to 15 on its eight cores.

Results with the first comparator
---------------------------------

These figures were taken before the comparator was redesigned, with the same testbench except
for the diode that loads the window comparators' bias outputs. Runs of ``signoff sim signoff/dll.toml duty --corner CORNER --samples 3 -j 2`` (two samples at
typical), schematic, 400 MHz unless noted. The slow 200 MHz figures come from
``python -m jingle_ramp.duty --corner slow --fref 200e6``, because the sign-off run read ``hit``
too early there (design notes). The nominal sweep failed at each corner on the codes shown, so
signoff took no figure from it, and the table gives its printed figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``slope_code``
     - 22
     - 26
     - 18
   * - ``code0_pct`` to ``code7_pct``
     - no fall, 47.2, 54.4, 61.4, 68.4, 75.4, 82.4, 89.5
     - no fall, fall after a period, 63.7, 71.1, 78.5, 85.8, 93.1, fall after a period
     - no fall, 40.6, 47.4, 54.1, 60.8, 67.6, 74.5, 81.4
   * - ``fixed_high_ps``
     - 684
     - 894
     - 503
   * - ``code4_above_pct``
     - 66.3
     - 76.6
     - 58.8
   * - ``code4_pct``, mismatch samples
     - 67.9, 67.0
     - 77.6, 76.2, 74.9
     - 60.5, 59.7, 58.7
   * - ``fixed_high_ps``, mismatch samples
     - 685, 647
     - 886, 833, 812
     - 511, 476, 457
   * - ``code4_pct`` at 200 MHz
     - 52.0 (slope code 12)
     - 58.6 (slope code 14)
     - 47.1 (slope code 10)
   * - ``fixed_high_ps`` at 200 MHz
     - 719
     - 955
     - 520

Code 0 loses its falling edge at every corner (design review L4): the fall ramp stays under
``vpw`` for less time after its reset than the fall comparator needs to recover. At slow the
fall of code 1 comes more than a period after the rise, and code 7's high phase lasts more
than a period. A is 684 ps at typical against the 300 ps planned, because the fall comparator
alone takes about 440 ps from the ramp's crossing of ``vpw`` to its output, so each code sits 17
to 20 points above its planned duty at typical and code 4 misses the 46 to 54% row at every
corner and in every sample.

Open points
-----------

A mismatch sample takes about twice the minute that the architecture allows. At typical without
mismatch the search took 2056 time points, about 16% of them rejected, and 8184 iterations, and its
operating point 254 iterations. Loading the 887 PSP transistors took 90% of the analysis time. Each
duty code took about 890 iterations to its rise and 520 more to its fall, its operating point after
a reset 200 to 660 iterations, and each reset read the deck and the kit's libraries again in about
5.5 s. The changes below were run on copies of the deck at typical, sample 1 or without mismatch,
and were not kept. The last one was also compared through ``signoff sim signoff/dll.toml duty
--corner CORNER --samples 2 -j 1`` at the three corners.

================================  ================================  ======================  ====
Change                            Figures                           Cost                    Kept
================================  ================================  ======================  ====
``reset`` before each duty code   code 4 moved by 0.001 points      149 s against 144 s     yes
no code 4 one code up in samples  no row reads it                   138 s against 165 s     yes
search at trtol 7 and 50 ps       amp edge of a trial moved 33 ps,  6195 iterations         no
                                  ``ck_int`` edges 6.5 ps           against 8630
search at trtol 3 and 50 ps       not compared                      8410 iterations         no
                                                                    against 8630
search at trtol 7 and 20 ps       ramps moved by up to 3.0 mV       2625 iterations         no
                                                                    against 3298
search at ``chgtol`` 0.1 pC       ramps moved by up to 3.3 mV       2425 iterations         no
search with Gear at trtol 3       ramps moved by up to 2.7 mV       4444 iterations         no
search at ``vntol`` 10 µV         with ``abstol`` 0.1 nA, ramps     3192 iterations         no
                                  within 0.05 mV
tolerances changed at a stop      ngspice keeps a transient's       unchanged               no
                                  starting tolerances
code 4 read in the search         63.4, 64.0 and 64.7% against      an operating point and  no
                                  66.2%                             a period less
operating-point options           ``noopiter``, gmin stepping or    281, 459 and 442        no
                                  ``rshunt``, not compared          iterations against 284
``alter`` without a reset         within 0.006 points in 10 of 12   sweep 318 s against     no
                                  runs, 0.22 and 0.24 points at     374 s
                                  fast
================================  ================================  ======================  ====

The figures of the search trials are for its first two trials (3298 iterations). Without a reset
the operating points after a transient settled hitdet's flops, the miss latch and pwdac's inner
nodes in other states than a freshly read deck does, so that state is part of what the deck
measures. A shift of 2 to 3 mV in the ramps would change the searched code of a sample whose
threshold lies that close to a code, about one sample in eight. At about 100 s of CPU a search the
42 searches of the bench need about 70 CPU minutes, so the minute a sample is out of reach while
the figures stay those of the present deck. Reaching it needs a search integrated more loosely,
which accepts a changed code in some samples, or a sign-off with fewer runs.
