Comparator (comp)
=================

Design
------

``spice/comp.spice`` is a continuous-time comparator of three differential gain
stages and two inverters. Every bias current is mirrored from ``ibias`` by a
diode-connected PMOS, so the fast instances (10 µA) and the window instances
(2 µA) use the same netlist. The static supply current is 18 times ``ibias``.
The output rises when ``inp`` is above ``inn``.

The first stage is a PMOS pair of 8 µm / 0.5 µm with its wells on ``vdd`` and
rppd loads of 9 kΩ to ``vss``. It carries 80 µA and has a gain of 2.5, with the
drains at 0.34 V. Resistor loads keep NMOS mismatch out of the first stage and
bound its swing, so it recovers quickly from a saturated state. The pair width is
set by kickback and input capacitance rather than by offset. The bias diode
(12 µm / 0.5 µm) and every tail source run at 0.83 µA/µm, so the 96 µm first
tail source keeps a small saturation voltage at high common mode.

The second stage is a short PMOS pair (2 µm / 0.13 µm, 40 µA) with 12 kΩ loads,
a gain of 2.1 and outputs at 0.23 V. The third stage is a short PMOS pair
(1.5 µm / 0.13 µm, 50 µA) into an NMOS mirror, whose output node ``stage3``
rises on a crossing. An NMOS follower from the third tail holds ``stage3`` near
0.2 V before a crossing instead of at ground, which saves about 30 ps. The first
inverter trips near 0.4 V (NMOS 1 µm / 0.3 µm against PMOS 0.4 µm / 0.13 µm),
and an inverter of kit inv_2 size drives the output.

The resistive levels scale with ``ibias``. At 2 µA the first-stage drains sit at
0.07 V, and ``stage3`` swings only between 0.3 V and 0.58 V, so the first
inverter's trip must lie inside that range. The operating point was checked with
both input states at 10 µA and 2 µA at typical, slow, fast and slow_cold, and the
output was within 2 µV of its rail in every case.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - in
     - ramp (rise, amp, fall) or ``vctrl`` (win_hi) or ``vl`` (win_lo)
   * - inn
     - in
     - threshold: ``vctrl``, ``vref_amp``, ``vpw``, ``vh`` or ``vctrl``
   * - ibias
     - in
     - current sunk by refgen, 10 µA on rise, amp and fall, 2 µA on win_hi and win_lo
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
   * - bias diode
     - 1
   * - first stage tail
     - 8
   * - second stage tail
     - 4
   * - third stage tail
     - 5
   * - total
     - 18

Delay
~~~~~

For a ramp input each stage adds a lag rather than a fixed delay. An AC analysis
at balance (0.24 vdd, typical) gives a group delay of 129 ps to the first-stage
outputs, 221 ps to the second-stage outputs and 462 ps to ``stage3``, with gains
of 2.5, 5.3 and 23 from the input. The transient delay on a 0.21 V/ns ramp is
close to the last figure. Each stage's lag is its gain divided by its
gain-bandwidth, and with about 40 µA per branch no stage of this kit exceeds
about 4·10¹⁰ rad/s once it is loaded by the next one. A cascade of such stages
cannot reach the output swing in less than about 280 ps, before the output
inverter.

For comparison, a chain of three kit inv_1 driven by the same 0.21 V/ns ramp takes
347 ps from its dc switching point to the third output (a separate ngspice run at
typical, not part of the testbench), and the first inverter alone takes 200 ps.

Offset
~~~~~~

The estimate uses the kit mismatch models: σ(V_T) = 2.2 mV·µm/√(WL) per PMOS and
3.9 mV·µm/√(WL) per NMOS (``sg13g2_moslv_mismatch.lib``), and 1.5 %·µm/√(WL) on
rppd sheet resistance (``smm_rsh`` in ``resistors_mod_mismatch.lib``). Later
stages are divided by the gain in front of them.

.. list-table:: Input-referred offset, one sigma
   :header-rows: 1

   * - Source
     - Estimate
   * - first pair, WL = 4 µm²
     - 1.6 mV
   * - first-stage rppd loads, 0.5 µm × 17.3 µm, times I/gm = 0.14 V
     - 1.0 mV
   * - second pair, WL = 0.26 µm², 6.1 mV divided by 2.5
     - 2.4 mV
   * - third pair and NMOS mirror, 16.5 mV divided by 5.3
     - 3.1 mV
   * - total
     - 4.3 mV

The systematic offset printed by the testbench (about -6.6 mV at typical) comes
from the first inverter tripping below the balance level of ``stage3`` with only
23 of dc gain in front of it. It is the same for every threshold within 2 mV and
appears in the delay figures as an early switch of about 30 ps. No Monte Carlo
run was made.

Testbench
---------

``benches/comp.sp`` drives the comparators from sawtooth ramps made by
``spice/saw.spice`` and takes ``vl``, ``vinit``, ``vh``, ``vref_amp`` and every
bias from four instances of ``spice/refgen.spice``. A short first run at code 19
measures the slope, and the code is then set for 0.21 V/ns at that corner, as
the slope search does in the loop; the code and the resulting slope are printed. The levels 0.44 and 0.46 vdd
come from an rppd ladder with cmim decoupling, and 0.06 vdd is the ``vpw`` output
of ``spice/pwdac.spice`` at duty code 0. ``vctrl`` is ``spice/lf.spice`` held at
``vinit`` through 1 MΩ of rppd. Every ramp and comparator starts low because
``hold`` is high for the first 0.34 ns.

The delay line runs at 400 MHz as in the loop: the rise comparator on ``vctrl``
and the amp comparator on ``vref_amp`` sit on ramp1, the rise output triggers a
second saw whose ramp feeds the fall comparator at ``vpw``, and both outputs
drive ``spice/og.spice``. The amp output drives ``spice/hitdet.spice``. Seven
more comparators sit on four 200 MHz ramps, two to a ramp, for the threshold
sweep, each loaded like the rise comparator by an og rise input, a saw trigger
and 10 fF. The window pair sits on ``vctrl`` at 2 µA and drives
``spice/lockdet.spice`` and ``spice/pd.spice``, and a third window instance is
held in the high state into a kit flop, so both output states are checked.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Definition
   * - delay_06_ps ... delay_46_ps
     - first crossing of a 200 MHz ramp to ``out`` at vdd/2, thresholds 0.06, 0.08,
       0.24, 0.40, 0.42, 0.44 and 0.46 vdd; 0.42 is loaded by hitdet
   * - delay_vinit_400mhz_ps
     - rise comparator on ``vctrl`` at ``vinit``, third 400 MHz cycle
   * - recovery_06_ps, recovery_24_ps, recovery_46_ps
     - ramp falling through the threshold at its first reset to ``out`` at vdd/2;
       9999 means ``out`` stayed above vdd/2 until the next crossing
   * - fall_code0_missed_of_3, fall_code0_worst_low_v
     - fall comparator at duty code 0 (0.06 vdd), 400 MHz: cycles in which ``out``
       did not fall below vdd/2 between a reset of ramp2 and its next crossing, and
       the highest of those minima
   * - slope_code, slope_v_per_ns
     - code chosen for 0.21 V/ns, and ramp1 over 200 ps around the rise crossing
   * - headroom_vref_mv, headroom_vh_mv, headroom_cm44_mv
     - first tail V_SD less the PSP ``vdss`` of the tail, both inputs at 0.42, 0.40
       or 0.44 vdd
   * - tail_current_cm44_ratio
     - first tail current with both inputs at 0.44 vdd over that at 0.24 vdd
   * - offset_mv
     - mean of the two switching points of a ±20 mV triangle at ``vinit``
       (within about 0.5 mV of a dc sweep)
   * - power_uw
     - supply power of the rise instance at 400 MHz
   * - power_win_uw, power_win_low_state_uw
     - largest supply power of the three window instances, and of the two in the
       low state (normal operation)
   * - kick_fc
     - 2.1 pF times the change of ``vctrl`` from the ramp start to the rise output
   * - cin_ff
     - charge drawn by the rise input while ramp1 rises from 0.02 V to 0.38 V, over that rise
   * - win_hi_out_v, win_lo_out_v, win_high_state_out_v
     - window outputs at the end of the run

Results
-------

Figures come from the schematic and were printed by ``make bench-comp CORNER=typical``
(and ``slow`` and ``fast``), before the saw's ramp capacitor was lengthened by 2.4 µm. The
testbench sets the slope code for 0.21 V/ns at each corner, so the figures depend little on that
capacitor, but they were not printed again. At slow_cold (ss, 1.14 V, -40 °C) the testbench's
operating point did not converge: gmin and source stepping failed, and ngspice's transient
fallback had not finished after 40 minutes of CPU time under ``make bench-comp
CORNER=slow_cold``, nor after 52 minutes in a second run by hand with more stepping
(``itl1=5000 gminsteps=200 srcsteps=200``), so no slow_cold figures were printed.
The first cut, on its own testbench with the 0.06 vdd measurements removed, gave -72 mV of
headroom at 0.44 vdd and 707 ps of delay at ``vref_amp`` at slow_cold.
A value of "no recovery" means that the output stayed above vdd/2 until the next crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - delay_06_ps
     - 465
     - 577
     - 382
   * - delay_08_ps
     - 467
     - 579
     - 384
   * - delay_24_ps
     - 473
     - 587
     - 387
   * - delay_40_ps
     - 489
     - 613
     - 397
   * - delay_42_ps
     - 443
     - 547
     - 364
   * - delay_44_ps
     - 501
     - 629
     - 404
   * - delay_46_ps
     - 505
     - 636
     - 405
   * - delay_vinit_400mhz_ps
     - 466
     - 580
     - 381
   * - recovery_06_ps
     - no recovery
     - no recovery
     - no recovery
   * - recovery_24_ps
     - 480
     - 629
     - 370
   * - recovery_46_ps
     - 448
     - 583
     - 345
   * - fall_code0_missed_of_3
     - 3
     - 3
     - 3
   * - slope_code
     - 18
     - 23
     - 15
   * - slope_v_per_ns
     - 0.211
     - 0.212
     - 0.219
   * - headroom_vref_mv
     - -45.4
     - -89.8
     - 13.2
   * - headroom_vh_mv
     - -29.5
     - -77.6
     - 32.7
   * - headroom_cm44_mv
     - -59.4
     - -101
     - -5.17
   * - tail_current_cm44_ratio
     - 0.822
     - 0.738
     - 0.896
   * - offset_mv
     - -6.55
     - -9.56
     - -4.54
   * - power_uw
     - 255
     - 199
     - 328
   * - power_win_uw
     - 53.4
     - 41.3
     - 75.8
   * - power_win_low_state_uw
     - 49.7
     - 38.8
     - 66.2
   * - kick_fc
     - 4.26
     - 3.46
     - 5.02
   * - cin_ff
     - 31.7
     - 30.1
     - 32.9

The first cut (two stages, a 16 µm / 0.5 µm pair) was measured only on the first testbench,
which drove the inputs from ideal-slope ramps of kit devices: 550 to 640 ps of delay at typical,
8 fC of kick into ``vctrl`` and 47 fF of input capacitance. It was not run on this testbench.

Limits not met
~~~~~~~~~~~~~~

The limits below are the architecture's budgets; none of them is a row of the specification's
table on its own, and each is listed in ``signoff/pending``.

* Delay is 440 to 505 ps at typical, 547 to 636 ps at slow and 364 to 405 ps at fast, against
  200 ps at slow. At ``vref_amp`` the spread over the three corners is ±92 ps against ±50 ps.
  The delay is set by the gain-bandwidth of each stage (see Delay above).
* With its threshold at 0.06 vdd the comparator never returns low at 400 MHz, at any corner
  run: the ramp stays below that level for less time than the comparator needs to recover. The
  fall comparator at duty code 0 therefore misses every edge (``fall_code0_missed_of_3``), and
  the rise comparator loses its edges when ``vctrl`` is below about 0.07 vdd.
* The first tail leaves saturation by the model's ``vdss`` at typical (-45 mV at ``vref_amp``,
  -59 mV at 0.44 vdd) and at slow (-90 and -101 mV), against +60 mV of headroom at 0.44 vdd at
  slow-cold (design review R6). At 0.44 vdd the tail current falls to 0.82 of its value at 0.24
  vdd at typical.
* Kickback into ``vctrl`` is 3.5 to 5.0 fC, against the 4 ps share of the static phase error
  (about 2 fC).
* The offset estimate is 4.3 mV (one sigma) against 2 mV for the fall comparator, and the
  systematic offset is -4.5 to -9.6 mV.
* A window instance draws 53 µW at typical against 50 µW.

Not run: Monte Carlo offset, ``.noise``, the fast_hot_low and passive crossing
corners, and the lowest threshold at which the fall comparator still recovers at
400 MHz.
