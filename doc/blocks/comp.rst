Comparator (comp)
=================

Design
------

``spice/comp.spice`` is a continuous-time comparator of three PMOS-input stages and two
inverters. The output rises when ``inp`` is above ``inn``. Every branch is mirrored from
``ibias`` by the diode ``xmb`` (40 µm / 0.3 µm, 0.5 µA/µm at 20 µA), so one netlist serves the
timing instances (rise, fall and amp, 20 µA of bias, two refgen units) and the window pair
(win_hi and win_lo, 10 µA, one unit), whose currents are all half as large.

The first stage is a 40 µm / 0.2 µm PMOS pair in 20 fingers with its wells on its common source
``tail1``, loaded by 5.3 kΩ of rppd. Its width is set by headroom. At slow_cold with both inputs
at ``vref_amp`` the pair needs about 0.50 V of V_SG, and its 120 µm / 0.3 µm tail source has a
saturation voltage (the model's ``vdss``) of about 0.10 V. That leaves 73 mV between the tail's
V_SD and its knee, against the 60 mV the plan asks for. A narrower pair is faster but fails
that margin (see the design notes). The drains sit at 0.16 V with a gain of 3.0 at typical, low
enough for the second pair at fast.

The second stage is a 3 µm / 0.13 µm pair at five times ``ibias`` with 7.9 kΩ loads, a gain of
2.5 and outputs at 0.39 V. The third stage is a 2 µm / 0.13 µm pair at 4.5 times ``ibias`` into
an NMOS mirror (1 µm / 0.13 µm), whose output ``stage3`` rises on a crossing. Its balance level
is the mirror's V_GS (0.68 V at typical), and the gain to ``stage3`` is 47 in all. The first
inverter (1.5 µm NMOS against 0.3 µm PMOS) trips below that level, near 0.4 V, and an inverter of
kit inv_2 size drives the load. Resistor loads keep the first two stages' swings within
``I·R`` and their mismatch low. Estimated wire loads of 1 to 3 fF (kit ``cparasitic``) sit on
every inner node, for the drawn pair. The plan's row has two gain stages ahead of the inverter;
three are used because no two-stage candidate was faster within the power budget (design notes,
third iteration).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - in
     - ramp (rise, amp, fall), ``vctrl`` (win_hi) or ``vl`` (win_lo)
   * - inn
     - in
     - threshold: ``vctrl``, ``vref_amp``, ``vpw``, ``vh``, or ``vctrl`` (win_lo)
   * - ibias
     - in
     - current sunk by refgen: 20 µA for rise, fall and amp, 10 µA for win_hi and win_lo
   * - out
     - out
     - high when ``inp`` > ``inn``
   * - vdd, vss
     - supply
     -

.. list-table:: Bias branches
   :header-rows: 1

   * - Branch
     - Current (× ``ibias``)
     - At 20 µA
   * - bias diode
     - 1
     - 20 µA
   * - first stage tail
     - 3
     - 60 µA
   * - second stage tail
     - 5
     - 100 µA
   * - third stage tail
     - 4.5
     - 90 µA
   * - total
     - 13.5
     - 270 µA

Delay
~~~~~

The delay is 470 to 500 ps at typical and 585 to 625 ps at slow, against the plan's 200 ps at
slow. In a run by hand at slow on a one-comparator deck (ideal 0.21 V/ns ramp), the first
stage's differential output crossed zero 220 ps after the input, the second stage's 75 ps
later, and the output followed about 280 ps after that, through the third stage and the two
inverters. The first stage's lag is set by the headroom rule, which limits the pair to about
0.75 µA/µm, while the pair's drain carries 0.55 fF/µm and its gate overlap feeds the ramp
forward into the drain. Two kit-sized inverters into the rise comparator's load alone took
110 to 180 ps at slow. The design notes give the three attempts at a faster chain and why none
reached the budget within the power allowed.

Offset
~~~~~~

The estimate uses the kit's mismatch parameters for sg13_lv devices (σ(V_T) of
2.2 mV·µm/√(WL) for PMOS and 3.9 mV·µm/√(WL) for NMOS) and for rppd (1.5 %·µm/√(WL) on the sheet
resistance). Each source is divided by the gain in front of it at typical (3.0 after the first
stage, 7.5 after the second). No Monte Carlo run was made.

.. list-table:: Input-referred offset, one sigma, typical
   :header-rows: 1

   * - Source
     - Estimate
   * - first pair, 40 µm × 0.2 µm
     - 1.1 mV
   * - first-stage loads, 0.47 % of the 0.16 V drop, over 3.0
     - 0.25 mV
   * - second pair, 3 µm × 0.13 µm, 5.0 mV over 3.0
     - 1.6 mV
   * - second-stage loads, 0.39 % of the 0.39 V drop, over 7.5
     - 0.2 mV
   * - third pair, 2 µm × 0.13 µm (6.1 mV), and NMOS mirror, 1 µm × 0.13 µm (14 mV), over 7.5
     - 2.0 mV
   * - total
     - 2.9 mV

The fall comparator's offset is the same estimate, against the plan's 2 mV. The systematic
offset printed by the testbench (-2.7 to -5.6 mV) comes from the first inverter tripping below
the mirror's balance level (about 0.27 V below it, over a gain of 47), and it appears in the
delay figures as an early switch of 10 to 22 ps.

Testbench
---------

``benches/comp.sp`` drives the comparators from sawtooth ramps made by ``spice/saw.spice`` and
takes ``vl``, ``vinit``, ``vh``, ``vref_amp`` and every bias from ``spice/refgen.spice``. One
refgen instance biases the delay line and the window pair directly; the other instances get
copies of its 10 µA unit, made from its ``ib_cp`` output by a PMOS diode, an NMOS diode of the
unit's size and sinks of one or two units. Every ramp and comparator starts low, because ``hold``
keeps the saws in reset for the first 0.34 ns; the fall saw is held too, unlike in the loop,
because a saw that starts with its ramp at the top runs fast for tens of nanoseconds. Triggers are driven through 50 Ω and kit buffers
with 40 ps edges.

A first run at code 24 measures the slope of ramp1 and the amp comparator's delay at
``vref_amp``. The main run then uses the smallest code whose ramp reaches ``vref_amp`` one amp
delay before its reset, which is where the slope search on hitdet ends; hitdet's output is
printed to confirm a hit at that code. The delay line runs at 400 MHz as in the loop: rise and
amp comparators on ramp1 (``vctrl`` is ``spice/lf.spice`` held at ``vinit`` through 1 MΩ), the
rise output triggering a second saw whose ramp feeds the fall comparator at ``vpw`` for duty code
0, both outputs into ``spice/og.spice`` and the amp output into ``spice/hitdet.spice``. Four
comparators on two 200 MHz ramps at the same code give the delay at ``vl``, ``vinit``, ``vh`` and
``vref_amp``, each loaded like the rise comparator (og rise input, saw trigger and 10 fF) or, at
``vref_amp``, by hitdet. Four more on two 400 MHz ramps, with thresholds from 0.05 to 0.15 vdd,
give the recovery. The window pair sits on two loop filters, one pulled up through ``vh`` and one
pulled down through ``vl`` by rppd and a switch, and drives ``spice/lockdet.spice`` and
``spice/pd.spice``. An offset instance sees a ±20 mV triangle around ``vinit``, and two
headroom instances have both inputs at ``vref_amp`` and at 0.46 vdd. A unit-code saw with its
ramp held at 0.25 vdd gives the unit current. One corner takes 170 to 200 s of CPU.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Definition
   * - tail_vsd_mv, tail_knee_mv, headroom_vref_mv
     - first tail's V_SD, its ``vdss`` and their difference, both inputs at ``vref_amp``
   * - tail_current_046_ratio
     - first tail current with both inputs at 0.46 vdd over that at ``vref_amp``
   * - saw_unit_ua
     - unit current of the saw, at code 1 with its ramp held at 0.25 vdd
   * - amp_delay_code24_ps, slope_code, hit_at_code
     - amp delay used to choose the code, the code, and hitdet's output after the second ramp
   * - slope_v_per_ns
     - ramp1 over 200 ps around the rise crossing, third cycle
   * - delay_vl_ps, delay_vinit_ps, delay_vh_ps, delay_vref_amp_ps
     - first crossing of a 200 MHz ramp to ``out`` at vdd/2
   * - delay_rise_400mhz_ps
     - rise comparator on ``vctrl`` at ``vinit``, third 400 MHz cycle
   * - recovery_crossing_ps_k, recovery_normal_delay_ps_k, recovery_pass_k
     - for each recovery threshold: its crossing after the third reset (ramp falling through
       0.2 vdd), its delay on the first ramp, and 1 when after both the second and the third
       reset ``out`` is low at the crossing, low 10 ps before the first-ramp delay and high
       10 ps after it
   * - recovery_ps
     - the earliest crossing that passes, 9999 when none does
   * - fall_code0_missed_of_2, fall_code0_worst_low_v
     - fall comparator at duty code 0: cycles in which ``out`` did not fall below vdd/2 between a
       reset of ramp2 and its next crossing, and the highest of those minima
   * - ramp_capacitance_ff, correction_per_cycle
     - code times unit current over the ramp1 slope between 0.1 and 0.4 vdd (second cycle), and
       that capacitance over the 2.1 pF filter
   * - fall_ramp_capacitance_ff
     - the same for the fall ramp, with its one comparator input
   * - kick_fc
     - 2.1 pF times the change of ``vctrl`` from the ramp start to the rise output
   * - cin_ff
     - charge drawn by the rise input while ramp1 rises from 0.02 V to 0.38 V, over that rise
   * - offset_mv
     - mean of the two switching points of the triangle
   * - delay_win_hi_ps, delay_win_lo_ps, window_hi_input_slope_v_per_ns, window_lo_input_slope_v_per_ns
     - crossing of ``vh`` (rising) or ``vl`` (falling) to ``max`` or ``min`` at vdd/2, and the
       input's slope there
   * - power_rise_uw, power_timing_three_uw
     - supply power of the rise instance, and of rise, amp and fall together, over the second
       and third 400 MHz cycles
   * - power_window_pair_uw, power_window_pair_high_uw
     - supply power of the window pair with both outputs low, and with both high

Results
-------

Figures come from the schematic, printed by ``make bench-comp CORNER=typical`` (and ``slow``,
``fast`` and ``slow_cold``). The comparator testbench is not part of CI at any corner.
Because a hit needs the ramp at ``vref_amp`` one amp delay before the reset, the searched codes
give 0.26 to 0.29 V/ns rather than the 0.21 V/ns of a ramp that just reaches ``vref_amp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
   * - tail_vsd_mv
     - 283
     - 282
     - 321
     - 171
   * - tail_knee_mv
     - 125
     - 155
     - 108
     - 98.4
   * - headroom_vref_mv
     - 158
     - 127
     - 214
     - 72.9
   * - tail_current_046_ratio
     - 0.982
     - 0.986
     - 0.979
     - 0.964
   * - saw_unit_ua
     - 2.58
     - 2.09
     - 3.24
     - 2.12
   * - amp_delay_code24_ps
     - 479
     - 588
     - 382
     - 546
   * - slope_code
     - 27
     - 31
     - 21
     - 31
   * - hit_at_code
     - 1
     - 1
     - 1
     - 1
   * - slope_v_per_ns
     - 0.286
     - 0.261
     - 0.277
     - 0.269
   * - delay_vl_ps
     - 493
     - 618
     - 406
     - 566
   * - delay_vinit_ps
     - 485
     - 611
     - 397
     - 558
   * - delay_vh_ps
     - 501
     - 625
     - 409
     - 580
   * - delay_vref_amp_ps
     - 473
     - 586
     - 389
     - 546
   * - delay_rise_400mhz_ps
     - 483
     - 606
     - 399
     - 545
   * - recovery_crossing_ps_1
     - 150
     - 199
     - 112
     - 221
   * - recovery_crossing_ps_2
     - 242
     - 310
     - 194
     - 343
   * - recovery_crossing_ps_3
     - 381
     - 473
     - 320
     - 515
   * - recovery_crossing_ps_4
     - 515
     - 623
     - 453
     - 667
   * - recovery_ps
     - none (9999)
     - none (9999)
     - none (9999)
     - none (9999)
   * - fall_code0_missed_of_2
     - 2
     - 2
     - 2
     - 2
   * - ramp_capacitance_ff
     - 248
     - 256
     - 248
     - 245
   * - correction_per_cycle
     - 0.118
     - 0.122
     - 0.118
     - 0.117
   * - fall_ramp_capacitance_ff
     - 254
     - 266
     - 246
     - 263
   * - kick_fc
     - 9.56
     - 7.78
     - 11.4
     - 8.91
   * - cin_ff
     - 48.4
     - 43.6
     - 38.4
     - 42.7
   * - offset_mv
     - -4.30
     - -5.65
     - -2.68
     - -4.50
   * - delay_win_hi_ps
     - 707
     - 590
     - 633
     - 820
   * - delay_win_lo_ps
     - 772
     - 815
     - 663
     - 906
   * - window_hi_input_slope_v_per_ns
     - 0.017
     - 0.012
     - 0.023
     - 0.011
   * - window_lo_input_slope_v_per_ns
     - 0.026
     - 0.020
     - 0.034
     - 0.021
   * - power_rise_uw
     - 326
     - 261
     - 424
     - 249
   * - power_timing_three_uw
     - 910
     - 721
     - 1183
     - 676
   * - power_window_pair_uw
     - 346
     - 273
     - 450
     - 266
   * - power_window_pair_high_uw
     - 339
     - 275
     - 429
     - 259

Every recovery instance failed at every corner (``recovery_pass_k`` 0): its output was still high
at the crossing. The recovery instances' first-ramp delays lie within 10 ps of the threshold
sweep's at each corner.

Limits not met
~~~~~~~~~~~~~~

The limits below are the plan's budgets for the comparator. None is a row of the
specification's table on its own; they feed the range, duty and static phase error rows.

* Delay is 470 to 500 ps at typical, 585 to 625 ps at slow and 390 to 410 ps at fast, against
  200 ps at slow, and the amp comparator's 390 to 590 ps is far from the 100 ps aimed at. The
  spread over typical, slow and fast is ±107 ps at ``vinit`` against ±50 ps. The design notes
  give the three attempts and the reasons.
* No recovery crossing fires within 10 ps of its first-ramp delay at any corner, up to the
  latest tested (450 to 670 ps after the reset), so recovery is longer than that, against 350 ps
  at slow. The output is still high from the previous crossing when the next one comes. The fall
  comparator at duty code 0 therefore misses every edge, as before.
* The code chosen at slow and slow_cold is 31, the top code, where a hit still comes; any more
  amp delay or less unit current runs the search out of codes.
* The window pair takes 590 to 910 ps on inputs moving at 11 to 34 mV/ns, against 250 ps. The
  systematic offset makes both fire early, by 80 to 460 ps at these slopes, so the lag itself
  is longer still.
* The offset estimate is 2.9 mV (one sigma) against 2 mV for the fall comparator.
* Kickback into ``vctrl`` is 7.8 to 11.4 fC, against about 2 fC for the static phase error's
  4 ps share; the second iteration gave 3.5 to 5.0 fC with an 8 µm pair.

Met: 73 mV of headroom at slow_cold with a converged operating point, 0.91 mW for the three
timing instances and 0.35 mW for the window pair at typical (1.18 mW and 0.45 mW at fast), and a
ramp capacitance of 245 to 256 fF, which gives a correction of 0.117 to 0.122 per cycle against
0.12 ±15 %. The fall ramp, with its one comparator input, is 246 to 266 fF.

Not run: Monte Carlo offset, ``.noise``, the fast_hot_low and passive crossing corners.

Open points
-----------

The comparator misses its delay and recovery budgets after three iterations, and neither of the
plan's two ways past the headroom rule has been adopted. The runs below were made on small decks
and on copies of the testbench and were not kept. Their figures are schematic.

Iterations tried
~~~~~~~~~~~~~~~~

The first cut had two stages. A symmetric OTA with NMOS diode loads took 840 ps at typical, because
the idle diode cut off and the mirror's gate capacitance set the lag. The loads became rppd
resistors, which also hold the drains near 0.23 V where NMOS diodes sat at 0.45 to 0.55 V at
slow_cold. With the wells on the tail node the pair stayed unbalanced for about 450 ps after the
crossing, so they went to ``vdd``, until the third iteration returned them to the common source for
headroom. Ten times the bias current did not shorten the delay, which the pair's gain-bandwidth
against its own drain capacitance set.

The second iteration tried a PMOS pair into an NMOS mirror, which took 530 to 840 ps at typical
over four sizings because the mirror output starts near ground and must charge 15 to 20 fF by 0.4 V
with a current that grows as gm·S·t. A latch as the decision stage took 550 to 800 ps, a symmetric
OTA as the last stage was 60 to 100 ps slower than the mirror stage, and PMOS followers into an
NMOS pair lagged 215 ps in the followers alone at 20 µA. Every femtofarad on ``da`` or ``db`` costs
about 4 ps. Its own chain with an 8 µm pair gives 529 ps at slow on the third iteration's small
deck, but misses the headroom rule.

The third iteration kept the 40 µm pair that the headroom rule allows and tried three chains behind
it, on a deck of one comparator driven by an ideal 0.21 V/ns ramp and loaded by a kit inv_2 and
10 fF. The pair alone lags about 45 ps as its load goes to zero and 95 ps at a gain of 1, against
20 and 40 ps for a 10 µm pair, which needs 65 mV more V_SG at slow_cold.

=======================================  =============  ==========================================
Chain behind the pair                    Slow           Outcome
=======================================  =============  ==========================================
rppd stage, mirror stage, two inverters  580 to 610 ps  the mirror node gains under 2 and reaches
                                                        balance 150 to 190 ps after the first
                                                        stage
two rppd stages, clamped push-pull node  480 ps         720 µW at typical, and 660 ps when held to
                                                        300 µW at slow
folded cascode into a PMOS mirror        600 to 620 ps  the fold node carries the pair's 22 fF,
                                                        and the sinks add 1.5 to 2 mV of offset a
                                                        side
three rppd and mirror stages             577 ps         kept, at 13.5 times ``ibias``: 500 ps at
                                                        typical, -4.7 mV of systematic offset at
                                                        slow, 314 µW at typical
=======================================  =============  ==========================================

An NMOS follower clamp on ``stage3`` saved 40 ps at slow but moved the systematic offset from -4.7
to -10.8 mV. A 4 µm / 0.2 µm second pair and a 2 µm / 0.26 µm mirror bring the offset estimate to
about 2.1 mV and add 95 ps at slow. With the wells 0.3 V below the common source a 10 µm pair needs
0.51 V of V_SG at slow_cold (single-device runs), which would halve the first stage's lag. A chain
of ideal 60 Grad/s integrators after the pair still needs about 160 ps before the output inverter,
and two kit inverters into the rise load take 110 to 180 ps at slow. No chain behind a pair sized
for the headroom rule therefore reaches 200 ps at slow within the power budget.

Fourth-iteration study
~~~~~~~~~~~~~~~~~~~~~~

The study sized the fastest comparator that each of the plan's two changes allows. Change A moves
``vh`` and ``vref_amp`` down together with ``vl`` at 0.08 vdd, and change B puts the pair's wells
0.2 to 0.3 V below its common source. The deck holds one refgen, thresholds from taps of 50 rppd
units, and kit saws at 400 and 200 MHz with two comparator inputs a ramp and the loop's loads. The
delay is the first crossing of a 200 MHz ramp at the 400 MHz code, and six instances at 0.04 to
0.24 vdd on 400 MHz ramps give the recovery by the testbench's test. A code above 31 runs on a
doubled unit at half the code. On this deck the committed comparator gave 620 and 594 ps at
``vinit`` and ``vref_amp`` at slow and 72.9 mV of headroom, against 611 ps, 586 ps and 72.9 mV in
the testbench.

Every candidate keeps 60 mV of headroom at the new ``vref_amp`` at slow_cold, draws at most 400 µW
at typical and has an offset estimate of 2 mV or less with each stage's gain taken as gm·R. That
gain is higher than the offset table's, so the committed comparator comes to 2.42 mV this way
against 2.9 mV, and the rule is not shown met by the table's gains. Meeting 2 mV holds the pair at
about 32 µm and costs 30 to 45 ps at slow whatever the taps.

============  ========  =====  ======  ==================  ==============  ================
Comparator    Headroom  Power  Offset  Delay at slow (ps)  Recovery at     Range at slow
              (mV)      (µW)   (mV)                        slow (ps)       (T)
============  ========  =====  ======  ==================  ==============  ================
committed     73        330    2.42    613, 613, 621, 588  none up to 894  0.49, under 0.28
A, 0.40/0.42  72        360    1.68    663, 665, 653, 618  none up to 765  0.48, under 0.32
A, 0.36/0.38  91        396    2.00    562, 568, 575, 542  682 to 918      0.48, 0.28 to
                                                                           0.38
A, 0.32/0.34  135       398    1.99    565, 570, 575, 541  731 to 980      0.46, 0.25 to
                                                                           0.35
B, 0.40/0.42  92        390    1.98    574, 581, 593, 560  none up to 955  0.50, under 0.27
============  ========  =====  ======  ==================  ==============  ================

The taps are ``vh`` and ``vref_amp`` as fractions of vdd (0.40/0.42 for the committed comparator),
and the delays are at ``vl``, ``vinit``, ``vh`` and ``vref_amp``. Recovery is the span after the
reset from the last crossing that failed to the first that passed. The range of each polarity at
400 MHz is the architecture's formula with k = 20, then with the crossings lost to recovery at the
bottom of the window taken out. A at 0.40/0.42 vdd is the fastest comparator that meets the offset
rule at the present taps. At 200 MHz the formula gives 0.53 to 0.58 T at slow for the five. B's
well node is fed from the common source through 48.6 kΩ of rppd and sunk by 4 µA, 8 µA in all, and
drops 274, 245, 312 and 247 mV at typical, slow, fast and slow_cold. Its forward current reaches
65 nA for the pair at fast and 125 °C, a corner run for this figure alone, so the pair would need
an n-well guard ring and substrate taps, and no latch-up check has been made.

The study rules out both changes as a way to the budgets. Neither comes near 200 ps at slow, and
none recovers before 500 ps. At equal amp delay, moving the taps to 0.32/0.34 vdd takes 0.048,
0.046 and 0.050 T from each polarity at 400 MHz at typical, slow and fast, and the faster
comparator returns 0.012, 0.019 and 0.009 T. B returns 0.010, 0.016 and 0.009 T for 8 µA, a well
node per comparator and forward-biased junctions. At 400 MHz the range is set by recovery, which
took 1.2 to 2.1 times the delay wherever a crossing passed, and neither change addresses it. The
next iteration is a comparator whose stages are brought back to balance during the ramp's reset.

Recovery reference
~~~~~~~~~~~~~~~~~~

Up to 500 to 620 ps after a reset at slow the output is still high from the ramp before, and the
edge is lost. Later crossings find the output low but fire more than 10 ps before the first ramp's
delay, because the first ramp starts from rest. The testbench counts those as not recovered (design
review C3), so whether the first-ramp reference or the comparator sets the recovery figures is not
established. The testbench is unchanged.
