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
(and ``slow``, ``fast``), with the comparator of the first transistor loop and the
bias diode of four units. The testbench has not been run with the 4.5-unit
diode, so the codes, unit current, V_ov and saturation margin in the table
belong to the four-unit diode. The testbench
``benches/saw.sp`` drives ``trig`` from a pulse source with 40 ps edges through
50 Ω and a kit buf_2, takes the bias and ``vref_amp`` from refgen, and loads the
ramp with the real rise and amp comparators and the 4 fF wire estimate. The amp
comparator drives a hitdet instance, and the slope search runs as the logic runs
it on ``hit``: a trial at code 20 of the high band picks the band (a hit selects
the low band), five trials find the largest code whose second ramp gives no hit,
and the search ends one code above it, at 31 with the error flag if no trial hit.
The unit current is measured on a second instance at code 1 with its ramp held
at 0.25 vdd, in both bands. The remaining figures are taken at the code searched
for 400 MHz.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - code_400, band_400, error_400
     - 24, 0, 0
     - 30, 0, 0
     - 31, 1, 1
   * - code_200, band_200, error_200
     - 22, 1, 0
     - 27, 1, 0
     - 17, 1, 0
   * - start_mv (V_start)
     - 12.2
     - 12.0
     - 17.8
   * - settle_mv (ramp as the reset gate falls through 0.9 vdd)
     - -1.3
     - 0.4
     - -2.7
   * - peak_minus_vref_mv at 400 MHz
     - 55.8
     - 52.8
     - -39.9
   * - peak_minus_vref_200_mv
     - 38.1
     - 35.5
     - 18.5
   * - trst_ps
     - 101
     - 139
     - 70
   * - trig_to_ramp_ps (trig to the end of reset)
     - 255
     - 352
     - 184
   * - slope_v_per_ns
     - 0.239
     - 0.234
     - 0.202
   * - unit_ua
     - 2.50
     - 2.06
     - 3.06
   * - unit_low_band_ratio
     - 0.512
     - 0.513
     - 0.511
   * - vov_mv (unit source, high band)
     - 370
     - 396
     - 361
   * - sat_margin_mv (unit source, ramp at 0.46 vdd)
     - 219
     - 136
     - 296
   * - power_uw
     - 192
     - 173
     - 200
   * - source_power_uw (sources and bias diode)
     - 84
     - 80
     - 135
   * - hold_peak_mv
     - 0.03
     - 0.02
     - 0.03

At fast and 400 MHz the trial at code 20 already gives a hit, so the search takes
the low band, where no code reaches ``vref_amp`` and it ends at 31 with the error
flag. The figures taken at that code (slope, linearity, ``ctotal_ff``) are then
those of the low band's code 31 and are not comparable, so ``ctotal_ff`` and
``linearity_pct`` are left out of the table (251 fF and 4.8 % at typical, 264 fF
and 5.1 % at slow).

V_start is extrapolated from the straight ramp between 0.3 ns and 0.6 ns after
the reset gate falls, so it includes the charge kicks of the reset switch, the
dummy and the steering switch. The power beyond the sources is the pulse
generator and the reset drive, which the power budget counts in the clock path.
One bench run takes about 7 minutes of CPU, most of it in the fourteen searched
transients, each of which runs to the hitdet sample after its second ramp.

The low band lowers each source's V_ov (the jitter budget asks for 0.3 V), but
the jitter row is set at 400 MHz, in the high band.

Delay line
----------

The delay-line testbench (``make vcsdl CORNER=... FREF=...``, bench ``vcsdl``)
runs the top level's delay path with the code and band that the control logic's
search returns on that path, then steps ``vctrl`` over ``vl`` to ``vh`` widened by
10 mV on each side (the README's testbench conditions give the details). The
figures below come from the schematic with the first comparator, one run each
(``make vcsdl`` with ``CORNER`` and ``FREF`` as in the first column), on a machine
shared with six to eight other simulations. The runs at slow and fast for 200 MHz
were not made in this iteration.

.. list-table:: Delay line, schematic, first comparator
   :header-rows: 1

   * - Run
     - code, band
     - range high / low (T)
     - overlap (°)
     - lost steps high / low
     - miss disagreements
     - CPU search + sweep (s)
   * - typical, 400 MHz
     - 23, 0
     - 0.690 / 0.689
     - 68.0
     - 2 / 2
     - 6
     - 1632 + 544
   * - typical, 200 MHz
     - 22, 1
     - 0.713 / 0.697
     - 73.7
     - 0 / 0
     - 1
     - 2291 + 707
   * - slow, 400 MHz
     - 28, 0
     - 0.387 / none
     - none
     - 5 / 9
     - 3 (Select high)
     - 1719 (whole run)

At slow and 400 MHz the testbench stopped with an error, because no step of
Select low gave an edge on every ramp: from 0.13 to 0.35 vdd each step gave two
edges in three cycles, which the rule of design review A4 no longer counts. The
Select high figures above were read from the same run's data with the
testbench's own functions (only 0.18 to 0.35 vdd work, about 0.39 T), so the
slow range rows stay unmet with this comparator, as the first landing found. The
two lost steps of each polarity at typical are ``vl`` less 10 mV and ``vh``
plus 10 mV: the rise comparator of the first transistor loop gives no edge there,
so the window's overshoot is not covered (design review L5 and C2). The six ramps
on which ``miss`` disagrees with ``dll_out`` lie at ``vh`` and ``vh`` plus 10 mV
(one at ``vh`` plus 10 mV at 200 MHz).
There the crossing leaves the first comparator about 470 ps late, after hitdet's
split, so the ramp that ended reads as a miss although it made its edge.

The run at the lowest code that the high band's search returns (design review
C1), ``make vcsdl-lowcode CORNER=slow``, was not run. Its frequency
(``LOWCODE_FREF``, 305 MHz) is an estimate from the slow search at 400 MHz with the
first comparator, and is to be set again from the search once the unit current is
centred on the new comparator.

Between 200 and 400 MHz the band trial leaves a gap. The low band is taken
whenever code 20 of the high band hits, that is wherever the high band's search
would end at 20 or below, but the low band needs twice that code, so it ends at
31 with the error flag wherever the high band would need more than about 15.5.
Scaled from the typical search at 400 MHz (code 23, an estimate by the ramp time
and not a run), this holds from about 300 to 365 MHz, where the ramp then stops
short of ``vref_amp`` and the range of each polarity falls below half a period.
A band trial at a lower code would put the high band's lowest codes under 20
(design review C1), and with the code spread over corners no single band step of
a 5-bit code keeps every search between 20 and 31 over the whole 200 to 400 MHz
span.

Not run: the fall configuration (``inputs=1``), the crossing corners, noise and
mismatch.
