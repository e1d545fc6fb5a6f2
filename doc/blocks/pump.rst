Phase detector, charge pump and loop filter
===========================================

The detector compares the buffered ``ck_ref`` and ``ck_fb`` edges and drives the
current-steering pump, which charges the 2.1 pF loop filter on ``vctrl``. The
figures below come from the schematics (``spice/pd.spice``, ``spice/cp.spice``,
``spice/lf.spice``) and were printed by ``make bench-pd CORNER=...`` and
``make bench-cp CORNER=...``.

Phase detector
--------------

The detector is the dynamic, precharged detector of Kim et al. ("A 960 Mb/s/pin
interface for skew-tolerant bus using low jitter PLL", IEEE JSSC, May 1997). Each
input has a TSPC-style stage. Node ``a`` is precharged while the stage clock is low
and reset is released, and the next rising clock edge discharges node ``b``, which
is the stage output (active low). Because ``a`` cannot precharge while the clock is
high, a stage released during the high phase waits for the next rising edge. A
kit ``o21ai`` raises ``rst`` when both stages have fired, or while the detector is
disarmed, and the overlap of ``up`` and ``dn`` that this loop produces removes the
dead zone.

``up`` is asserted from the ``fb`` edge to the ``ref`` edge when ``fb`` comes first,
and ``dn`` from the ``ref`` edge to the ``fb`` edge when ``ref`` comes first. A NOR
with ``max`` (``min``) gates ``up`` (``dn``). Each command leaves through an inverter
pair, and its complement through a transmission gate and one inverter. The gate is
sized so that the low pulse of ``upb`` is as wide as the high pulse of ``up``, which
makes the gate coupling of the two steering switches into the pump's source node
cancel.

``en`` is retimed by a kit ``dfrbp`` clocked on the falling edge of ``ref``, with
``en`` also on its asynchronous clear, so a low ``en`` disarms at once and a rising
``en`` arms only at a falling edge of ``ref``. The first comparison then pairs edges
that lie within ±T/2 of each other, which is the cure for the wrong-direction start
of design review R1. The flop, the reset gate and the precharge together take about
300 ps at typical, so both stage clocks pass through the same delay (two
``dlygate4sd1`` and two ``buf_1``). This centres the window of the first pairing on
the falling edge of ``ref`` at the three corners run, so an offset of -1.2 ns is read as a
lead and +1.2 ns as a lag.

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
   * - max, min
     - in
     - window comparator outputs, block ``up`` and ``dn``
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

A diode of four PMOS units (1 µm/2 µm each) takes ``ibias``, so a unit carries
ibias/4, the same unit as the ramp sources. The source array holds 1 to 16 units
per bit behind PMOS bit switches, and the diode has the same switch, always on, so
the ratio holds exactly. The sink array has NMOS units of 4 µm/1 µm in weak
inversion, with bit switches at their sources. Four NMOS steering switches of 3 µm
take the source current either to ``vctrl`` (``up``) or to a dump node (``upb``),
and the sink current either from ``vctrl`` (``dn``) or from the dump node (``dnb``).
A five-transistor buffer with a 1 pF capacitor holds the dump node at ``vctrl``, so
the source and sink drains stay put when the current is steered.

A replica branch of four source and four sink units, with its switches scaled to
the main ones at code 21, runs continuously. A PMOS-input amplifier compares the
replica output with ``vctrl`` and drives the gates of every sink unit. The replica
sink is the amplifier's second stage, compensated by 0.1 pF and 3 kΩ from its drain
to the gates. The source current is set by ``ibias`` alone and the sink follows it
at the present ``vctrl``.

A bare sink unit at 80 mV and 125 °C carries about 20% less than in saturation,
because the weak-inversion knee is near 4 kT/q. A device size therefore cannot give
the 50 mV saturation voltage of design review R9 at slow. The replica amplifier
raises the sink gates instead, which holds the sink current within 0.4% down to
``vl`` at slow.

``preset`` closes a transmission gate of 4 µm devices between ``vinit`` and
``vctrl``. From ``vh``, the 2.1 pF settle to 2% of ``vinit`` within 20 ns only if
the source of ``vinit`` has a Thevenin resistance of 2 kΩ or less (3.5 time
constants, the gate adding a few hundred ohms), or is a buffered node that recovers
from the 0.4 pC step as quickly. refgen's buffered ``vinit`` does so.

.. list-table:: cp ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up, upb, dn, dnb
     - in
     - steering commands from pd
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

``lf`` is one cap_cmim of 37.4 µm by 37.4 µm (2.1 pF) from ``vctrl`` to ``vss``,
top plate on ``vctrl``.

Results
-------

The pd testbench drives ``ref`` and ``fb`` from 400 MHz pulse sources with 40 ps
edges behind 50 Ω through two ckbuf instances, and loads the detector with a cp
instance at code 21, the loop filter and refgen. Widths are pulse areas over one
period divided by vdd, taken after arming. The drift of ``vctrl`` over six periods
at small offsets gives the static offset (the offset of zero net charge) and the
dead zone (the smallest tested offset, 5 ps, from which every larger offset moves
``vctrl`` the right way relative to the drift at zero offset). The arming case has
``fb`` lagging 350 ps and ``en`` rising 300 ps after a ``ref`` edge, between the two
edges, where an unretimed detector would start with a 2150 ps ``up``.

.. list-table:: pd, from make bench-pd CORNER=typical, slow and fast
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - upw_m1200_ps / dnw_m1200_ps
     - 1402 / 180
     - 1484 / 256
     - 1348 / 131
   * - upw_m200_ps / dnw_m200_ps
     - 397 / 181
     - 470 / 250
     - 344 / 133
   * - upw_p200_ps / dnw_p200_ps
     - 172 / 387
     - 240 / 459
     - 126 / 337
   * - upw_p1200_ps / dnw_p1200_ps
     - 167 / 1397
     - 230 / 1473
     - 124 / 1346
   * - reset_ps
     - 193
     - 266
     - 142
   * - deadzone_ps
     - 5
     - 5
     - 5
   * - static_offset_ps
     - 0.07
     - -2.6
     - 1.4
   * - first_dn_ps / first_up_ps
     - 536 / 170
     - 604 / 233
     - 487 / 126
   * - upw_m200_max_ps, dnw_p200_min_ps
     - 0, 0
     - 0, 0
     - 0, 0

The reset overlap is longer than it needs to be. The static-offset budget allows
5 ps for pump mismatch times overlap, and at the measured mismatch the overlap costs
under 1.5 ps at code 21 but about 6 ps at codes 16 and 27 at slow (2.3% of 266 ps).
A faster reset gate than the kit ``o21ai`` would shorten it.

The cp testbench uses refgen for ``ibias`` and ``vinit``, kit buffers and inverters
for the code, ``up`` and ``dn``, and holds ``vctrl`` with a stiff source behind
50 Ω of rppd and a transistor gate that opens when ``preset`` rises. Currents are
operating points with ``up`` alone, ``dn`` alone and both, at 0.08, 0.24 and 0.40
vdd. Mismatch is (source - sink) over their mean.

.. list-table:: cp, from make bench-cp CORNER=typical, slow and fast
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - source_vl_ua / sink_vl_ua
     - 53.5 / 53.6
     - 44.1 / 44.2
     - 65.5 / 65.6
   * - source_vh_ua / sink_vh_ua
     - 52.9 / 53.3
     - 43.5 / 44.0
     - 64.8 / 65.2
   * - sink_droop_vl_pct (vl against vinit)
     - -0.34
     - -0.13
     - -0.30
   * - mismatch_vl / vinit / vh (%), code 21
     - -0.21 / -0.26 / -0.58
     - -0.25 / -0.33 / -0.38
     - -0.09 / -0.19 / -0.44
   * - worst mismatch (%), code 16 / 27
     - -1.28 / 1.15
     - -2.29 / 2.27
     - -0.99 / 0.75
   * - unit_offset_pct (unit against ibias/4)
     - 0.54
     - 0.37
     - 0.79
   * - preset_settle_ns (vh to 2% of vinit)
     - 8.5
     - 13.4
     - 5.7
   * - pump_power_uw (code 21, idle)
     - 119
     - 93
     - 153

Not run: the crossing corners, mismatch samples, the leakage of the preset gate at
125 °C, and the noise of the pump.
