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

The current source is a diode of four units on ``ibias`` and binary sources of
1, 2, 4, 8 and 16 units, each unit 1.2 µm / 3 µm. A unit therefore carries
exactly ``ibias/4`` in the high band. ``band`` high joins a second diode of four
units, so a unit carries ``ibias/8``. The second diode's drain stays on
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

The figures below come from the schematic, from
``make bench-saw CORNER=typical`` (and ``slow``, ``fast``). The testbench
``benches/saw.sp`` drives ``trig`` from a 400 MHz pulse source with 40 ps edges
through 50 Ω and a kit buf_2, takes the bias and ``vref_amp`` from refgen, and
loads the ramp with the real rise and amp comparators (the second comparator,
``spice/comp.spice`` as committed) and the 4 fF wire estimate. The slope search is run as the logic runs
it: five trials for the largest code whose ramp stays below ``vref_amp`` when
the steering switch starts to turn off, then one code above. The unit current
is measured on a second instance at code 1 with its ramp held at 0.25 vdd.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - code_400
     - 22
     - 27
     - 18
   * - code_200
     - 11
     - 13
     - 9
   * - start_mv (V_start)
     - 9.7
     - 9.3
     - 21.2
   * - settle_mv (ramp as the reset gate falls through 0.9 vdd)
     - -1.8
     - -0.3
     - -1.7
   * - peak_minus_vref_mv at 400 MHz
     - 9.1
     - 0.1
     - 28.5
   * - peak_minus_vref_200_mv
     - 25.8
     - 3.8
     - 39.6
   * - trst_ps
     - 101
     - 138
     - 70
   * - trig_to_ramp_ps (trig to the end of reset)
     - 252
     - 347
     - 181
   * - slope_v_per_ns
     - 0.219
     - 0.211
     - 0.226
   * - linearity_pct
     - 4.7
     - 4.7
     - 2.6
   * - ctotal_ff
     - 251
     - 263
     - 244
   * - unit_ua
     - 2.50
     - 2.06
     - 3.06
   * - vov_mv (unit source)
     - 370
     - 396
     - 361
   * - sat_margin_mv (unit source, ramp at 0.46 vdd)
     - 219
     - 136
     - 296
   * - power_uw
     - 186
     - 166
     - 208
   * - source_power_uw (sources and bias diode)
     - 78
     - 73
     - 85
   * - hold_peak_mv
     - 0.03
     - 0.02
     - 0.03

V_start is extrapolated from the straight ramp between 0.3 ns and 0.6 ns after
the reset gate falls, so it includes the charge kicks of the reset switch, the
dummy and the steering switch. The linearity figure compares the slope between
0.36 and 0.40 vdd with the slope between 0.08 and 0.12 vdd. Most of it comes from
the comparator inputs, whose capacitance changes as the pair switches. With
10 fF capacitors in their place the figure was -1.5 % at typical. The power
beyond the sources is the pulse generator and the reset drive, which the power
budget counts in the clock path. One bench run takes about 75 s of CPU.

The search codes hold their windows at all three corners, but with almost no
margin at slow: at 250.6 fF (typical) the slow ramp at code 27 passes ``vref_amp`` by
only 0.1 mV. The spread comes from the refgen unit current (2.06 to 3.06 µA) and the
MIM corners, and it fills most of the 16 to 27 window on its own. The search itself
compares the simulated ramp with ``vref_amp``; the logic will search on hitdet's output,
which includes the amp comparator's delay (see the design notes).

Not run: the fall configuration (``inputs=1``), the crossing corners, noise and
mismatch.
