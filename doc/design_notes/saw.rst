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
exactly ``ibias/4``. Static PMOS switches driven by the code bits connect the
enabled sources to a common node (``sum``), and one steering pair sends that
current to the ramp or, during reset, to ``vss``. The sources never leave
saturation and the steering pair's charge kick does not depend on the code. The
ramp-side switch closes two stages before the reset switch opens, so the current
is already flowing when the ramp is released.

The reset switch is a 20 µm NMOS (49 Ω at slow). Its dummy is a quarter of its
size and is driven from the inverted gate, so it closes only after the reset
switch has opened. The ramp capacitor is a cap_cmim of 8.9 µm by 8.9 µm. With
the internal devices, two comparator inputs and the 4 fF wire estimate of the
top level, the rise ramp totals 243 fF at typical. The parameter ``inputs``
(default 2) lengthens the capacitor by 3.2 µm for ``inputs=1``, which adds the
43 fF of the missing comparator input on the fall ramp.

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
loads the ramp with the real rise and amp comparators (``spice/comp.spice`` as it stood
when these figures were made) and the 4 fF wire estimate. The slope search is run as the logic runs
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
     - -5.5
     - -2.1
     - 1.7
   * - settle_mv (ramp as the reset gate falls through 0.9 vdd)
     - -2.4
     - -0.9
     - -2.2
   * - peak_minus_vref_mv at 400 MHz
     - 9.2
     - 3.6
     - 20.0
   * - peak_minus_vref_200_mv
     - 25.8
     - 7.0
     - 30.6
   * - trst_ps
     - 101
     - 138
     - 69
   * - trig_to_ramp_ps (trig to the end of reset)
     - 252
     - 347
     - 181
   * - slope_v_per_ns
     - 0.226
     - 0.218
     - 0.232
   * - linearity_pct
     - -8.4
     - -4.1
     - -9.3
   * - ctotal_ff
     - 243
     - 254
     - 237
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
margin at slow. At 243 fF the slow ramp at code 27 passes ``vref_amp`` by
3.6 mV, and with the capacitor trimmed to 250 fF the slow corner gave 28 at
400 MHz and 14 at 200 MHz. The total is therefore 243 fF, 2.8 % under the
planned 250 fF, which lowers g by the same amount. The spread comes from the
refgen unit current (2.06 to 3.06 µA) and the MIM corners, and it fills most of
the 16 to 27 window on its own.

Not run: the fall configuration (``inputs=1``), the crossing corners, noise and
mismatch.

Design notes
------------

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
