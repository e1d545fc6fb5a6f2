Phase detector, charge pump and loop filter
===========================================

The detector compares the buffered ``ck_ref`` and ``ck_fb`` edges and sends ``up`` and ``dn``
commands to the current-steering pump, which charges the loop filter on ``vctrl``. The window
comparators' ``max`` and ``min`` and hitdet's ``miss`` act on the pump's own switches, so the
window stops the pump whatever the detector does. The figures below come from the schematics
(``spice/pd.spice``, ``spice/cp.spice``, ``spice/lf.spice``); no layout is drawn.

Phase detector
--------------

The detector is the dynamic, precharged detector of Kim et al. ("A 960 Mb/s/pin interface for
skew-tolerant bus using low jitter PLL", IEEE JSSC, May 1997). Each input has a TSPC-style
stage. Node ``a`` is precharged while the stage clock is low and reset is released, and the
next rising clock edge discharges node ``b``, which is the stage output (active low). Because
``a`` cannot precharge while the clock is high, a stage released during the high phase waits
for the next rising edge. A kit ``o21ai`` raises ``rst`` when both stages have fired, or while
the detector is disarmed, and the overlap of ``up`` and ``dn`` that this loop produces removes
the dead zone.

``up`` is asserted from the ``fb`` edge to the ``ref`` edge when ``fb`` comes first, and ``dn``
from the ``ref`` edge to the ``fb`` edge when ``ref`` comes first. Each command leaves through
three inverters, and its complement through two inverters with a transmission gate between
them. The first inverter pulls up through two PMOS in series, which trims the start of every
command and keeps the commands near the reset overlap. The gate (1.69 µm NMOS, 2.1 µm PMOS)
places the falling edge of ``upb`` against the rising edge of ``up``. That sets the pump's
steering overlap and with it the net charge of a lock cycle with equal commands, and the size
centres the static offset between the slow and fast corners.

``en`` is retimed by a kit ``dfrbp`` clocked on the falling edge of ``ref``, with ``en`` also on
its asynchronous clear, so a low ``en`` disarms at once and a rising ``en`` arms only at a
falling edge of ``ref``. The first comparison then pairs edges that lie within ±T/2 of each
other, which is the cure for the wrong-direction start of design review R1. The flop, the reset
gate and the precharge together take about 300 ps at typical, so both stage clocks pass
through the same delay (two ``dlygate4sd1`` and two ``buf_1``). This centres the window of the
first pairing on the falling edge of ``ref`` at the three corners run, so an offset of -1.2 ns
is read as a lead and +1.2 ns as a lag.

.. list-table:: pd ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref, fb
     - in
     - buffered ``ck_ref`` and ``ck_fb`` (ckbuf outputs)
   * - en
     - in
     - ``pd_en`` from the logic, retimed inside on the falling edge of ``ref``
   * - up, upb
     - out
     - raise ``vctrl`` (more delay), and its complement
   * - dn, dnb
     - out
     - lower ``vctrl``, and its complement
   * - vdd, vss
     - supply
     -

Charge pump
-----------

The unit current is ``ibias/4.5``, as in the ramps. A diode of 4.5 PMOS units (4.5 µm / 2 µm in
four fingers) takes ``ibias`` behind an always-on switch scaled like a bit switch. In the low
band (``band`` high) a second diode of the same size behind its own switch doubles the diode, so
the unit halves exactly as the ramps' does and the correction per cycle does not change with
the band. The bias lines of the matching amplifier and the dump buffer follow the same diode
and halve with it. The source array holds 1 to 16 units per bit behind PMOS bit switches. The
sink array has NMOS units of 4 µm / 1 µm in weak inversion, with bit switches at their sources.

Four NMOS steering switches of 3 µm take the source current either to ``vctrl`` or to a dump
node, and the sink current either from ``vctrl`` or from the dump node. A buffer holds the
dump node at ``vctrl``. The switches are driven inside the pump from the detector's commands
and the window flags:

.. list-table:: Switch drive
   :header-rows: 1

   * - Switch
     - Closed when
   * - up (source to ``vctrl``)
     - ``up`` and not (``max`` or ``miss``)
   * - up dump (source to dump)
     - ``upb`` or ``max`` or ``miss``
   * - dn (sink from ``vctrl``)
     - ``dn`` and not ``min``
   * - dn dump (sink from dump)
     - ``dnb`` or ``min``

Each gate is a NAND or NOR followed by an inverter with a 3 µm PMOS and a 0.8 µm NMOS. A
switch therefore closes fast and opens slowly, so the two switches of a pair overlap near the
top of their swing at both edges and the source and sink nodes never float. A 3 µm NMOS on
each of ``max``, ``miss`` and ``min`` pulls the switch's gate down straight from the flag, and the
gate logic then holds it open and closes the dump switch. A miss opens only the up switch, so
the reference-first ``dn`` of a missing ``ck_fb`` edge still brings ``vctrl`` back (design
review C4).

The dump buffer is a PMOS pair of 40 µm / 0.5 µm in weak inversion on a 40 µA tail, in unity
gain, with 0.5 pF on the dump node. Its speed sets the loop gain: during a one-sided command the
idle current leaves the dump node off by the command's charge over the dump capacitance, and at
every later switching the source and sink nodes (about 60 fF together) carry the difference
between dump and ``vctrl`` into ``vctrl``, against the correction, until the buffer has caught
up. This was the cause of the low loop gain of design review L6. With the first landing's
buffer (20 µA tail, 20 µm / 1 µm pair, 1 pF) in place of the present one and nothing else
changed, the cp testbench gives a correction per cycle of 0.102 at typical against 0.122
(design notes).

A replica branch of four source and four sink units, with its switches scaled to the main
ones at code 21, runs continuously. A PMOS-input amplifier compares the replica output with
``vctrl`` and drives the gates of every sink unit. The replica sink is the amplifier's second
stage, compensated by 0.1 pF and 3 kΩ from its drain to the gates. The source current is set
by ``ibias`` alone and the sink follows it at the present ``vctrl``.

A bare sink unit at 80 mV and 125 °C carries about 20% less than in saturation, because the
weak-inversion knee is near 4 kT/q, and a sweep of bare units (2 to 16 µm wide, 0.5 to 4 µm
long, at 2.5 µA) found no size that keeps 95% of the current there; no size gives the 50 mV
saturation voltage that design review R9 names. The replica amplifier raises the sink gates
instead, which holds the sink current within 0.2% down to ``vl`` at slow (below).

``preset`` closes a transmission gate of 4 µm devices between ``vinit`` and ``vctrl``. From
``vh``, ``vctrl`` settles to 2% of ``vinit`` within 20 ns only if the source of ``vinit`` has a
Thevenin resistance of 2 kΩ or less (3.5 time constants, the gate adding a few hundred ohms), or
is a buffered node that recovers from the 0.4 pC step as quickly. refgen's buffered ``vinit``
does so.

.. list-table:: cp ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up, upb, dn, dnb
     - in
     - commands from pd
   * - max, min
     - in
     - window comparator outputs; ``max`` opens the up switch, ``min`` the dn switch
   * - miss
     - in
     - from hitdet; opens the up switch for the cycle after a ramp without a rise crossing
   * - band
     - in
     - high in the low band, halves the unit current
   * - code0 to code4
     - in
     - slope code, binary, the same as the ramps
   * - ibias
     - in
     - 10 µA at typical, sunk by refgen from this node
   * - preset
     - in
     - active high, connects ``vctrl`` to ``vinit``
   * - vinit
     - in
     - preset level, 0.24 vdd from refgen
   * - vctrl
     - out
     - control voltage
   * - vdd, vss
     - supply
     -

Loop filter
-----------

``lf`` is one cap_cmim of 34.8 µm by 34.8 µm (1.82 pF) from ``vctrl`` to ``vss``, top plate on
``vctrl``. The correction per cycle is set by all the capacitance on ``vctrl``: the filter, the
pump's own inputs and switches, the rise comparator, the two window comparators and the wire.
With those loads the total is close to the 2.1 pF of the loop's design point.

Loop gain
---------

The cp testbench estimates the correction per cycle as ``g = C_L·ΔV/(Δw·I_ramp)``. Every cycle
carries equal ``up`` and ``dn`` commands of 190 ps (the reset overlap), and two further runs add
100 ps to ``up`` or to ``dn``. ΔV is the change of ``vctrl``'s slope per cycle over cycles 5 to
8 against the first run, Δw the added width per cycle, ``C_L`` 250 fF scaled by the corner's
MIM factor (the ramp capacitance, which tracks the filter) and ``I_ramp`` 22 units of
``ibias/4.5`` (``ibias/9`` in the low band, run at 3.5 ns). The pump drives ``vctrl`` loaded as in
the loop, so ΔV counts every capacitance on ``vctrl`` and includes what the dump node gives back
in the cycles after a one-sided command. Lone commands of 50 to 300 ps give the charge out of
the pump's port over the command and the next 1.6 ns, against the dc current times the width of
the command at the pump's input.

A lone command of 100 to 300 ps passes 0.87 to 1.0 of the dc current times its width at the
three corners. A shorter one is mostly lost in the switch drive, whose gates do not reach full
swing in time: at 44 ps only 0.28 to 0.30 of the charge passes at typical, and none at slow.
This is the deficit in short pulses that the first landing measured (38 µA against 55 µA at
dc). The loop does not see it, because the detector sends every command with the reset overlap
(188 ps at typical). The part of the charge that does not scale with width (the switches'
channel charge and the overlap into the dump node) is the same for ``up`` and ``dn`` and cancels
in lock, which is why the estimate uses added width.

Window stop
-----------

The window testbench runs the detector, pump, filter and both window comparators at code 31,
the largest pump current, with ``ck_fb`` leading or lagging ``ck_ref`` by a fixed 0.7, 0.85, 1.0
or 1.15 ns. ``vctrl`` starts at ``vinit`` and runs into ``vh`` or ``vl`` in steps of one command a
cycle, and each offset puts the crossing at another point of a command. The overshoot is the
furthest ``vctrl`` gets past the threshold until 5 ns after the flag first rises, so the command
in flight and any charge returned later are included, and the worst of the four offsets is
printed.

``max`` takes the up switch's gate to half supply 78 ps after it crosses half supply itself at
typical, 105 ps at slow and 59 ps at fast (``stop_delay_ps``). The overshoot is nonetheless set
by the window comparators. Toward ``vh`` the flag rises 480 to 650 ps after the crossing in the
worst cases, so ``vctrl`` is already 8.4 mV (slow) to 23.1 mV (fast) past ``vh`` when it rises.
The overshoot meets the 10 mV budget at slow with no margin (9.9 mV past ``vh``, and 11.0 mV
at the furthest point of the whole run), and is 20 to 29 mV at typical and fast. No change of
the pump's stop can lower it much, because the budget assumes window comparators of 250 ps and
the comparator document gives 590 to 910 ps. Toward ``vl`` at slow ``min`` rises before
``vctrl`` reaches ``vl`` in the worst case, and the overshoot there is under 0.1 mV.

The first runs of this testbench, with the pump's unit at ``ibias/4``, gave 13.4 mV past ``vh``
at slow. The unit at ``ibias/4.5`` (Charge pump above) lowers the current of a command by 11%,
and with it the overshoot.

After the flag ``vctrl`` can still rise by up to 4 mV over about 2 ns. During a long one-sided
command the dump buffer cannot keep up with the idle current, and the dump node falls up to
130 mV below ``vctrl``. The buffer's tail follows it, and the input pair's gate capacitance to
the tail (about 0.1 pF) holds back part of the command's charge, which returns to ``vctrl`` as
the dump node recovers. This delays part of the command's charge without adding to it.

Results
-------

Every figure below comes from the schematics at the three corners, one run of each testbench
per corner:

.. code-block:: none

   make bench-cp CORNER=typical        (and CORNER=slow, CORNER=fast)
   make bench-pd CORNER=typical
   make bench-window CORNER=typical    (and CORNER=slow, CORNER=fast)

The correction per cycle lies between 0.113 and 0.126 in both bands at the three corners,
inside 0.12 ±15% (0.102 to 0.138). The window flags block a 300 ps command to within 0.002 fC,
and ``miss`` leaves the ``dn`` charge alone. The overshoot past ``vh`` at slow is 9.9 mV against
the 10 mV budget, and 20 to 29 mV at typical and fast, for the reason given under Window
stop.

.. list-table:: Pump currents and supply (cp testbench, code 22 unless named)
   :header-rows: 1

   * - Figure
     - Meaning
     - typical
     - slow
     - fast
   * - ``ibias_ua``
     - ``ibias`` from refgen (µA)
     - 10.13
     - 8.37
     - 12.36
   * - ``unit_ua``
     - unit current, source at ``vinit`` over 22 (µA)
     - 2.291
     - 1.884
     - 2.815
   * - ``source_vinit_ua``
     - source current at ``vinit`` (µA)
     - 50.4
     - 41.5
     - 61.9
   * - ``sink_vinit_ua``
     - sink current at ``vinit`` (µA)
     - 50.5
     - 41.6
     - 62.0
   * - ``sink_droop_vl_pct``
     - sink current lost at ``vl`` against ``vinit`` (%)
     - -0.17
     - 0.18
     - -0.23
   * - ``mismatch_c16_max_pct``
     - worst up/dn mismatch over ``vl``, ``vinit``, ``vh``, code 16 (%)
     - -1.15
     - -1.95
     - -0.93
   * - ``mismatch_c22_max_pct``
     - the same, code 22 (%)
     - -0.46
     - -0.46
     - -0.32
   * - ``mismatch_c27_max_pct``
     - the same, code 27 (%)
     - 0.98
     - 1.94
     - 0.63
   * - ``band_ratio``
     - source current, high band over low band
     - 1.961
     - 1.960
     - 1.958
   * - ``pump_power_uw``
     - idle supply power, high band (µW)
     - 133
     - 104
     - 172
   * - ``pump_power_band1_uw``
     - idle supply power, low band (µW)
     - 74
     - 58
     - 95
   * - ``preset_settle_ns``
     - ``vctrl`` from ``vh`` to within 2% of ``vinit`` (ns)
     - 7.8
     - 12.3
     - 5.2

.. list-table:: Charge per command and correction per cycle (cp testbench)
   :header-rows: 1

   * - Figure
     - Meaning
     - typical
     - slow
     - fast
   * - ``q_up_50_ratio``
     - charge of a lone 50 ps ``up`` over dc current times width
     - 0.31
     - -0.00
     - 1.01
   * - ``q_up_100_ratio``
     - charge of a lone 100 ps ``up`` over dc current times width
     - 0.92
     - 0.96
     - 0.90
   * - ``q_up_200_ratio``
     - charge of a lone 200 ps ``up`` over dc current times width
     - 0.91
     - 0.91
     - 0.92
   * - ``q_up_300_ratio``
     - charge of a lone 300 ps ``up`` over dc current times width
     - 0.92
     - 0.91
     - 0.93
   * - ``q_dn_50_ratio``
     - the same for ``dn``
     - 0.27
     - 0.00
     - 0.81
   * - ``q_dn_100_ratio``
     - the same for ``dn``
     - 1.01
     - 0.86
     - 1.01
   * - ``q_dn_200_ratio``
     - the same for ``dn``
     - 0.99
     - 1.00
     - 0.97
   * - ``q_dn_300_ratio``
     - the same for ``dn``
     - 0.97
     - 0.97
     - 0.95
   * - ``q_up_slope_ratio``
     - charge per added width from 100 to 300 ps over dc current, ``up``
     - 0.93
     - 0.89
     - 0.94
   * - ``q_dn_slope_ratio``
     - the same for ``dn``
     - 0.94
     - 1.02
     - 0.93
   * - ``g_up``
     - correction per cycle, 100 ps more ``up``
     - 0.124
     - 0.115
     - 0.125
   * - ``g_dn``
     - correction per cycle, 100 ps more ``dn``
     - 0.121
     - 0.114
     - 0.123
   * - ``g_est``
     - mean of the two
     - 0.123
     - 0.115
     - 0.124
   * - ``g_band1``
     - the mean in the low band at 3.5 ns
     - 0.122
     - 0.113
     - 0.126
   * - ``q_up_max_fc``
     - charge of a 300 ps ``up`` with ``max`` high (fC)
     - -0.000
     - 0.000
     - -0.001
   * - ``q_miss_fc``
     - net charge of 300 ps ``up`` and ``dn`` with ``miss`` high (fC)
     - -14.5
     - -12.0
     - -17.7
   * - ``q_dn_min_fc``
     - charge of a 300 ps ``dn`` with ``min`` high (fC)
     - 0.001
     - 0.000
     - 0.001
   * - ``stop_delay_ps``
     - ``max`` at half supply to the up switch's gate at half supply (ps)
     - 78
     - 105
     - 59

.. list-table:: Phase detector (pd testbench, ``ck_fb`` offset against ``ck_ref``, negative when early)
   :header-rows: 1

   * - Figure
     - Meaning
     - typical
     - slow
     - fast
   * - ``reset_ps``
     - ``up`` width at zero offset, the reset overlap (ps)
     - 188
     - 261
     - 136
   * - ``reset_dn_ps``
     - ``dn`` width at zero offset (ps)
     - 189
     - 263
     - 137
   * - ``upw_m200_ps``
     - ``up`` width at -200 ps (ps)
     - 400
     - 475
     - 345
   * - ``dnw_m200_ps``
     - ``dn`` width at -200 ps (ps)
     - 174
     - 242
     - 123
   * - ``upw_p200_ps``
     - ``up`` width at +200 ps (ps)
     - 165
     - 232
     - 117
   * - ``dnw_p200_ps``
     - ``dn`` width at +200 ps (ps)
     - 390
     - 464
     - 338
   * - ``upw_m1200_ps``
     - ``up`` width at -1.2 ns (ps)
     - 1410
     - 1494
     - 1352
   * - ``dnw_p1200_ps``
     - ``dn`` width at +1.2 ns (ps)
     - 1407
     - 1487
     - 1351
   * - ``deadzone_ps``
     - smallest offset from which every larger one moves ``vctrl`` the right way (ps)
     - 5
     - 5
     - 5
   * - ``static_offset_ps``
     - offset of zero net charge a cycle, detector and pump at code 22 (ps)
     - -0.07
     - -3.04
     - 2.67
   * - ``first_dn_ps``
     - first ``dn`` after arming, ``ck_fb`` 350 ps late (ps)
     - 539
     - 608
     - 487
   * - ``first_up_ps``
     - first ``up`` after arming, the reset overlap (ps)
     - 161
     - 222
     - 116
   * - ``disarmed_pulse_ps``
     - command width while disarmed (ps)
     - 0.000
     - 0.004
     - 0.001

.. list-table:: Window stop (window testbench, code 31, worst of four offsets)
   :header-rows: 1

   * - Figure
     - Meaning
     - typical
     - slow
     - fast
   * - ``overshoot_hi_mv``
     - furthest ``vctrl`` above ``vh`` within 5 ns of ``max`` (mV)
     - 20.2
     - 9.9
     - 25.1
   * - ``overshoot_lo_mv``
     - furthest ``vctrl`` below ``vl`` within 5 ns of ``min`` (mV)
     - 14.2
     - 0.0
     - 28.9
   * - ``flag_hi_mv``
     - ``vctrl`` above ``vh`` as ``max`` crosses half supply (mV)
     - 20.2
     - 8.4
     - 23.1
   * - ``flag_lo_mv``
     - ``vctrl`` below ``vl`` as ``min`` crosses half supply (mV)
     - 8.0
     - -0.9
     - 26.7
   * - ``lag_hi_ps``
     - crossing of ``vh`` to ``max`` at half supply (ps)
     - 652
     - 484
     - 565
   * - ``lag_lo_ps``
     - crossing of ``vl`` to ``min`` at half supply (ps)
     - 274
     - 990
     - 645
   * - ``chatter_hi_mv``
     - furthest above ``vh`` over the whole run (mV)
     - 20.3
     - 11.0
     - 25.1
   * - ``chatter_lo_mv``
     - furthest below ``vl`` over the whole run (mV)
     - 22.1
     - 2.2
     - 28.9
   * - ``slew_hi_mv_per_ns``
     - mean slope of ``vctrl`` over the 5 ns before ``max`` (mV/ns)
     - 10.8
     - 7.8
     - 19.3
   * - ``slew_lo_mv_per_ns``
     - the same before ``min`` (mV/ns)
     - 12.9
     - 8.1
     - 16.8

Open points
-----------

The loop gain at fast and the window overshoot are open. The runs below were made on copies of the
pump deck and the testbenches and were not kept, except where a command is named. Their figures are
schematic, or model where the model bench is named.

Dump buffer and loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~

A deck at typical (code 22, the pump with a copy of the detector's output stage, the filter and the
three comparator loads) carried equal 196 ps commands every cycle and 106 ps more of ``up`` or
``dn`` in one. With the landing's buffer the switches passed 0.99 of the dc current times the added
width within that cycle but only 0.84 to 0.86 over it and the next four, and 0.80 to 0.82 reached
the filter. With the dump node held at ``vctrl`` by an ideal source they passed 1.01 to 1.03 and
the filter took 0.96 to 0.98.

==================================  =============================================  ====
Buffer change                       Share passed over five cycles                  Kept
==================================  =============================================  ====
tail and NMOS mirror doubled, 1 pF  0.86, the mirror's gate capacitance slowed it  no
                                    as much as the current sped it
0.5 pF and a 40 µA tail             0.88 for ``up``, 0.91 for ``dn``               yes
pair of 40 µm / 0.5 µm              0.93 and 0.96, in weak inversion, against      yes
                                    20 µm / 1 µm before
1 pF on the sink gates              cp testbench 0.103 to 0.099 at slow and 0.109  no
                                    to 0.108 at typical
==================================  =============================================  ====

Pump unit at fast
~~~~~~~~~~~~~~~~~

Both pump diodes widened from 4.5 to 5.4 units, a pump unit of 0.83 times the ramp's, brought the
correction per cycle at fast to 0.139 and the widest bandwidth at 400 MHz from 19.96 to 26.5
(``signoff sim signoff/dll.toml model`` at the three corners, on a copy, model). At fast none of
the 64 lock runs at either frequency then held lock within 300 cycles, and the tree sweeps ended
20.5 to 28.7 ps from zero. The lock detector's window at fast ends at -19.8 and +19.6 ps, and the
model's static error there is 19.1 ps with the pump as it is, so a smaller pump current moves the
settled error out of the window. The static error at fast has to come down before the pump's ratio
can.

Window overshoot
~~~~~~~~~~~~~~~~

In the window testbench's first runs, with the pump's unit at ``ibias/4``, the window comparator
flagged the crossing 530 to 750 ps after it in every worst case. At slow (0.85 ns offset) ``vctrl``
crossed ``vh`` at 26.65 ns and reached its furthest point, about 10 mV, at 27.07 ns as the command
ended, and ``max`` reached half supply at 27.17 ns, so no change to the pump's stop lowers the slow
figure. After the flag ``vctrl`` still rose by up to 4 mV over about 2 ns at typical: at code 31
the buffer's 40 µA tail cannot supply the sink's 79 µA, the dump node fell 132 mV below ``vctrl``,
and while it recovered 3 to 8 µA flowed into ``vctrl`` as through about 0.1 pF. With the buffer
pair's wells on ``vdd`` the return was still 2.6 mV against 3.9 mV, so most of it passes through
the pair's gate-source capacitance, and the wells stay on the tail.
