References and bias (refgen, pwdac)
===================================

Reference generator (refgen)
----------------------------

Design
~~~~~~

``spice/refgen.spice`` derives every reference voltage and every bias current
of the loop from one rppd ladder between ``vdd`` and ``vss``. The ladder has
50 equal units of 1 µm by 9.25 µm (2.4 kΩ at typical), so it carries 10 µA,
and the taps ``vl``, ``vinit``, ``vh`` and ``vref_amp`` lie 4, 12, 20 and 21
units above ``vss``. Equal units keep the contact resistance out of the
ratios. ``vref_amp`` is decoupled by a 2 pF cap_cmim against the kick of the
amp comparator. ``vl``, ``vh`` and the internal ``vinit`` tap have 0.5 pF
each, because larger caps slow the settling of the ladder after power-up.

The unit current is made by a PMOS-input error amplifier that forces the
internal ``vinit`` tap (0.24 vdd) across a reference resistor of 12 ladder
units. The reference current is therefore the ladder current, vdd divided by
50 units, and it moves with the rppd corner and with ``vdd`` as the
architecture requires. The amplifier drives a PMOS pass device (8 µm / 2 µm),
and three identical PMOS devices copy its current: one into the NMOS master
(4 µm / 4 µm in five fingers), one into the sink bias of the ``vinit`` buffer,
and one into the amplifier tail through a half-size device. The dominant pole
is a 2 pF cap from the amplifier output to ``vdd``, so the pass device's gate
follows a supply step. The loop has a state with no current, so a start-up
branch pulls the amplifier output low until the master conducts.

Every ``ib_*`` output is an NMOS sink with the master's unit device. The six
10 µA outputs are one unit each, and ``ib_hi`` and ``ib_lo`` are a single
0.8 µm finger (1/5 of the unit). The kit's NMOS output conductance is high
(1.8% per 100 mV at L = 4 µm), so the outputs follow the drain voltage that
each consumer's bias diode sets. The saw and cp diodes sit about 40 mV
apart, which keeps the pump-to-ramp ratio within 0.7% of nominal.

``vinit`` is driven by a buffer rather than by the ladder tap. A level-shift
NMOS diode between the pass device and the reference resistor puts its gate
voltage (``vgn``) one V_GS above the tap, and an NMOS follower of six times its
size, biased at 60 µA, reproduces the tap at ``vinit``. The follower sources
strongly. Its sink is an NMOS whose gate is coupled to ``vinit`` by 2 pF, so a
preset from ``vh`` turns the sink hard on, while a 70 kΩ pseudo-resistor returns
the gate to its DC bias in about 150 ns. A cascode with its gate at ``vdd`` holds
the follower's drain near the V_DS of the level shift, and a 0.5 pF cap holds
``vgn`` still, so a preset does not reach the reference current.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vl``
     - out
     - 0.08 vdd, ladder tap, 0.5 pF
   * - ``vinit``
     - out
     - 0.24 vdd, buffered, 1.1 kΩ at DC and 0.64 kΩ at 10 MHz (typical)
   * - ``vh``
     - out
     - 0.40 vdd, ladder tap, 0.5 pF
   * - ``vref_amp``
     - out
     - 0.42 vdd, ladder tap, 2 pF
   * - ``ib_saw1``, ``ib_saw2``, ``ib_cp``, ``ib_rise``, ``ib_fall``, ``ib_amp``
     - sink
     - 10 µA at typical, vdd/R
   * - ``ib_hi``, ``ib_lo``
     - sink
     - 2 µA at typical
   * - ``vdd``, ``vss``
     - supply
     -

Testbench
~~~~~~~~~

``benches/refgen.sp`` loads the saw, cp and rise/fall ports with copies of
the consumers' bias diodes (the cp copy includes its series switch), and
``ib_amp``, ``ib_hi`` and ``ib_lo`` with instances of ``comp`` on their taps.
The preset path is a copy of the preset gate in cp (4 µm NMOS and PMOS) into
an instance of ``lf``, switched by a kit buffer. A bench switch parks
``vctrl`` at ``vh`` and then at ``vl`` before each preset. The preset time is
measured until ``vctrl`` stays within 2% of ``vinit``. Start-up runs from a
supply ramped from 0 in 100 ns and ends when ``ib_saw1`` stays within 2% of its
settled value. A 5% supply step shows the current following ``vdd``. The
kick on ``vref_amp`` is taken in a separate run from the operating point, with
a 400 MHz ramp to 0.46 vdd on the amp comparator. ``power_uw`` counts the
refgen supply current and the bias currents, which flow from ``vdd`` through
the consumers' diodes.

Results
~~~~~~~

Schematic simulation, ``make bench-refgen CORNER=typical``, ``CORNER=slow``
and ``CORNER=fast``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``vl_frac``, ``vh_frac``, ``vref_amp_frac``
     - 0.0800, 0.400, 0.420
     - 0.0800, 0.400, 0.420
     - 0.0800, 0.400, 0.420
   * - ``vinit_frac``
     - 0.2431
     - 0.2399
     - 0.2485
   * - ``ib_saw1_ua`` (= ``ib_saw2_ua``)
     - 10.03
     - 8.28
     - 12.25
   * - ``ib_cp_ua``
     - 10.10
     - 8.34
     - 12.33
   * - ``ib_rise_ua``, ``ib_amp_ua``
     - 10.24, 10.35
     - 8.48, 8.58
     - 12.49, 12.62
   * - ``ib_hi_ua`` (= ``ib_lo_ua``)
     - 2.10
     - 1.74
     - 2.56
   * - ``mirror_spread_pct`` (six 10 µA ports)
     - 3.2
     - 3.5
     - 2.9
   * - ``cp_to_saw_pct``
     - 0.66
     - 0.72
     - 0.64
   * - ``vinit_rout_ohm`` (1 kHz), ``vinit_z10meg_ohm``
     - 1149, 640
     - 1652, 926
     - 854, 480
   * - ``preset_from_vh_ns``, ``preset_from_vl_ns``
     - 8.8, 8.1
     - 13.9, 12.8
     - 5.9, 5.6
   * - ``startup_ns``
     - 394
     - 536
     - 317
   * - ``ib_per_vdd`` (current step over supply step)
     - 1.24
     - 1.24
     - 1.52
   * - ``iref_step_pct`` (reference node, 5% step)
     - 5.5
     - 5.6
     - 7.0
   * - ``vref_amp_ripple_mv``, ``vref_amp_shift_mv``
     - 4.8, 0.16
     - 3.8, 0.20
     - 6.0, 0.12
   * - ``power_own_uw``, ``power_uw``
     - 126, 205
     - 100, 161
     - 161, 261

The mirror spread is systematic and comes from the different port voltages of
saw (0.48 V), cp (0.52 V) and comp (0.61 V) at typical. Random mismatch was not
simulated. The pump-to-ramp ratio is set by ``ib_saw1``, ``ib_saw2`` and
``ib_cp``, which agree within 0.7% at all three corners.

Open points
~~~~~~~~~~~

The error amplifier has a gain of only 25 to 30, so its systematic offset
grows with the output voltage. At fast it is 8 mV, which raises the unit
current and ``vinit`` by 2.6% and 3.5%, and it makes the current follow
``vdd`` 1.5 times more steeply than vdd/R. Part of the same excess at typical
(1.24) comes from the output conductance of the sinks, since every consumer's
port rises with ``vdd``. Neither moves the pump-to-ramp ratio. The crossing
corners and Monte Carlo mismatch were not run.

Duty DAC (pwdac)
----------------

Design
~~~~~~

``spice/pwdac.spice`` holds a second rppd ladder of 10 µA with eight taps from
0.06 to 0.28 vdd in steps of 0.0314 vdd, a one-hot decoder of kit cells
(three inv_1, eight nand3_1 and eight inv_1), and an 8:1 mux of transmission
gates (1 µm NMOS and 1 µm PMOS) onto ``vpw``. The ladder is a 27.76 µm
bottom resistor, seven 14.41 µm step resistors and six 55.8 µm top resistors,
all 1 µm wide. The lengths include the 70 Ω of contact resistance of each
resistor, measured at 257 Ω/µm plus 70 Ω. The taps lie below 0.35 V, so the
NMOS of each gate carries the signal. ``vpw`` has 2 pF of cap_cmim against the
fall comparator's kick.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``duty0``, ``duty1``, ``duty2``
     - in
     - duty code, 1.2 V CMOS, code 4 is the 50% code
   * - ``vpw``
     - out
     - 0.06 vdd + code × 0.0314 vdd
   * - ``vdd``, ``vss``
     - supply
     -

Testbench
~~~~~~~~~

``benches/pwdac.sp`` drives the duty bits from kit buffers behind 100 Ω with
50 ps edges, steps the code from 0 to 7 every 300 ns and then back to 0, and
loads ``vpw`` with an instance of ``comp`` as the fall comparator, biased from
an instance of refgen. Settling is taken to 2% of one step after the change
from code 3 to 4 and after the change from 7 to 0. The kick is measured at
code 0 in a separate run with a 400 MHz ramp on the comparator.

Results
~~~~~~~

Schematic simulation, ``make bench-pwdac CORNER=typical``, ``CORNER=slow``
and ``CORNER=fast``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``vpw_frac_0`` to ``vpw_frac_7``
     - 0.0600, 0.0914, 0.1228, 0.1543, 0.1857, 0.2171, 0.2484, 0.2798
     - 0.0600, 0.0914, 0.1227, 0.1540, 0.1853, 0.2166, 0.2479, 0.2791
     - 0.0600, 0.0915, 0.1230, 0.1545, 0.1860, 0.2174, 0.2489, 0.2804
   * - ``step_min_mv``, ``step_max_mv``
     - 37.65, 37.71
     - 35.60, 35.75
     - 39.65, 39.67
   * - ``settling_ns`` (3 to 4), ``settling_full_ns`` (7 to 0)
     - 158, 95
     - 192, 121
     - 128, 76
   * - ``vpw_ripple_mv``, ``vpw_shift_mv``
     - 3.6, 0.00
     - 2.9, 0.00
     - 4.9, -0.01
   * - ``power_uw``
     - 12.1
     - 9.8
     - 15.0

Together with refgen the power at typical is 217 µW, against 300 µW for
refgen, pwdac and bias. The settling time is set by the tap resistance and
the 2 pF on ``vpw`` and is short against any change of the duty register.
