Loop model
==========

The loop model (``model/``) is an edge-by-edge description of the analog loop, in Python with
numpy. It is the plant that the control logic closes in Icarus under cocotb, both in the logic
testbench and in the model bench, and it carries the rows of the specification that are judged
on the model: lock time, flip recovery and bandwidth. Its parameters are fitted at each corner to
short characterisation decks of the blocks (``benches/model/``), so every figure it gives is a
model figure on parameters from the schematic netlists at that corner.

Time runs in seconds from the plant's origin, where the first logic clock edge is taken. Events
are handled in time order, one reference cycle after another.

Equations
---------

**Clock path.** With Select high, ``ck_int`` rises ``ck_int_delay`` after each rising edge of
``ck_ref``. With Select low it rises ``ck_int_delay_inverted`` after each falling edge. Select
is retimed on the rising edge of ``ck_int``. On the edge where the retimed value changes, the
ramp is held in reset (``hold``) and the next ``ck_int`` edge comes from the new polarity, half a
period later, so a flip moves every later edge by T/2 and costs exactly one ramp.

**Ramp.** A ramp is released ``release_delay`` after its ``ck_int`` edge and ends
``reset_onset`` after the next one. Its slope is

    S = slope_per_code · code + slope_offset

for the band in use. From the release it follows the straight line
``v = ramp_start + S·t`` up to ``ramp_knee`` and then bends into the ceiling,

    v = ceiling − (ceiling − knee) · exp(−(line − knee)/(ceiling − knee)),

which keeps the slope continuous at the knee.

**Timing comparators.** The rise comparator fires when the ramp reaches
``vctrl + comp_offset``. Its delay at local slope S and crossing level L is

    t_d = comp_delay · (comp_reference_slope / S)^comp_delay_slope_exponent
          + comp_delay_per_volt · (L − comp_reference_level).

The crossing is where the model's own ramp line reaches that level. ``comp_delay`` and
``comp_delay_per_volt`` are fitted so that release, crossing and delay together give the delay
deck's time from ``ck_int`` to the rise comparator's output at every level that fires normally,
because the rise comparator on ``vctrl`` pulls its own ramp off the ramp deck's line by up to
140 ps, and a delay taken from the true crossing left that error in the delay line.

A crossing gives an edge only when it comes at least ``comp_recovery`` after the release and at
least ``comp_fire_lead`` before the end of the ramp. Otherwise the ramp ends without a rise
crossing, which is a miss. The amp comparator shares the cell and the law: a ramp gives a Hit
when it reaches ``vref_amp + comp_offset`` a fire lead before its end. ``dll_out`` rises
``og_delay`` after the rise comparator, and ``ck_fb`` follows by the tree replica's delay, which
is an argument of the plant and may change during a run.

**Memory of a changed cycle.** A ``ck_int`` cycle whose length differs from the reference
period T moves the next two ramps. With Δ1 the length of the cycle that ends at a ramp's
``ck_int`` edge less T, and Δ2 that of the cycle before it, the ramp's release moves by

    Δt = memory_first · Δ1 + memory_second · Δ2.

``memory_first`` is negative at every corner, so a ramp after a longer cycle crosses early and
one after a shorter cycle late, with its slope unchanged. The cause lies in the input charge of the rise and amp comparators,
whose tail node has not settled when the reset ends. The whole ramp moves, so the amp
comparator's crossing moves with the rise comparator's. The cycle in which a Select flip holds
the ramp counts as no change, because the flip is already in the model as its hold.

**Hit detector.** ``hit_sample_delay`` after each ``ck_int`` edge, ``hit`` and ``miss`` take the
values of the ramp that this edge ended and hold them for a cycle. The first sample after
``code_chg`` rises gives no Hit.

**Detector.** ``ck_pd_ref`` and ``ck_pd_fb`` lag ``ck_ref`` and ``ck_fb`` by ``pd_input_delay``
(the feedback input by ``pd_fb_skew`` more). The detector arms on the falling edge of
``ck_pd_ref`` after ``pd_en`` rises and disarms at once when it falls. Armed, each stage takes the
first edge of its input; a reference edge starts ``dn`` and a feedback edge starts ``up``. When
both have fired, both pulses end ``pd_reset_overlap`` later, and edges during that reset are
lost. The first error after arming therefore lies within ±T/2, and a missing feedback edge gives
a long ``dn`` pulse.

**Pump and filter.** While ``up`` is on, ``vctrl`` rises at

    code · pump_up_rate_per_code (· pump_low_band_ratio in the low band),

starting ``pump_up_dead`` after the pulse starts; ``dn`` likewise falls. A negative dead width
moves its charge at the start of the pulse. The rates and dead widths describe the pump as the
detector drives it, with both pulses present in every cycle, so a static error follows from them as
it does in the circuit. ``max`` and ``miss`` keep ``up`` off, and ``min`` keeps ``dn`` off. ``max``
follows ``vctrl > vh + window_offset_high`` and ``min`` follows ``vctrl < vl − window_offset_low``,
each ``window_delay`` late, so a pulse in flight overshoots the window by its slew times that
delay. While ``preset`` is high ``vctrl`` approaches ``vinit`` with ``preset_time_constant``.

**Lock detector and synchronisers.** Each window flag has two edges, one for each state that the
previous sample left. A set ``early`` stays set while ``ck_fb`` rises more than
``−lock_edge_early`` before ``ck_ref`` (within the half period that ``ck_fb`` stays high), and a
clear one sets when ``ck_fb`` rises more than ``−lock_edge_early_set`` before it. ``late``
likewise stays set while ``ck_ref`` was high ``lock_edge_late`` before a ``ck_fb`` edge, and sets
from clear at ``lock_edge_late_set``. The circuit resets its window flops in every cycle, and
where the deck's two scans of a flag change it exactly once between them, both edges take that
one value. Both flags are retimed on the falling edges of ``ck_ref``. ``hit`` passes two
flops on those edges. ``max``, ``min`` and ``miss`` pass two flops and a hold, which at each
falling edge takes the flag from the second flop and ORs it with what it holds, except at the
first falling edge after a logic clock edge, where it takes the new flag alone. The logic reads
the hold, so a flag seen at any falling edge reaches exactly one logic sample. The logic clock
follows ``ck_ref`` through the divider, and the logic's outputs reach the IP
``logic_output_delay`` after its edge.

**Small-signal loop.** A small error changes the ``dn`` or ``up`` width one for one, so the
correction per cycle is

    g = code · (pump_up_rate_per_code + pump_dn_rate_per_code)/2 · (1/S + comp_delay_per_volt),

which is free of the code when ``slope_offset`` is small. The correction made at the end of a
detector pulse reaches the detector with the first ramp whose crossing comes later, L reference
cycles after the comparison (``loop.latency``). The phase of the line then obeys
d[n+1] = d[n] − g·e[n+1−L], whose closed-loop response is

    H(z) = g·z^−L / (1 − z^−1 + g·z^−L),

and the bandwidth figure is f_ref/f_bw at the −3 dB point of |H|. For L = 1 and g = 0.12 this is
49.1.

Parameters
----------

Every parameter is a TOML table with its value, its unit and the run or equation that gave it
(``model/params.py``). A missing parameter, a wrong unit or a value that is not a finite number
stops the load with ``ParamError`` naming the parameter. ``model/params/typical.toml``, the plant
of the logic testbench, is the model bench's fit at typical and is written by ``make
model-params`` (see Results).

.. list-table::
   :header-rows: 1
   :widths: 26 8 36 30

   * - Parameter
     - Unit
     - Meaning
     - Deck
   * - vdd, vl, vinit, vh, vref_amp
     - V
     - supply and refgen taps
     - ramp
   * - ck_int_delay, ck_int_delay_inverted
     - s
     - clock path in each polarity
     - delay
   * - pd_input_delay, pd_fb_skew
     - s
     - detector input buffers
     - pump
   * - logic_output_delay
     - s
     - ``ck_ref`` through div4 and a kit register
     - delay
   * - release_delay, reset_onset, ramp_start
     - s, s, V
     - reset dead time, end of the ramp, pedestal
     - ramp
   * - slope_per_code_high, slope_offset_high, slope_per_code_low, slope_offset_low
     - V/s
     - slope against code in each band
     - ramp
   * - ramp_knee, ramp_ceiling
     - V
     - clipping
     - ramp (code 31 over two periods)
   * - comp_offset
     - V
     - timing comparator offset
     - delay (triangle)
   * - comp_delay, comp_reference_slope, comp_reference_level, comp_delay_per_volt
     - s, V/s, V, s/V
     - comparator delay law
     - delay
   * - comp_delay_slope_exponent
     - 1
     - delay against input slope
     - ramp (codes 16 and 31 high, 24 low)
   * - comp_fire_lead
     - s
     - top of the usable span of the ramp
     - delay (top level)
   * - comp_recovery
     - s
     - bottom of the usable span of the ramp
     - delay (staircase)
   * - memory_first, memory_second
     - 1
     - move of the first and second ramp after a changed cycle, per second of change
     - delay (one longer cycle)
   * - window_delay, window_offset_high, window_offset_low
     - s, V, V
     - window comparators
     - pump (triangle)
   * - og_delay, hit_sample_delay
     - s
     - output generator, hit detector sample
     - delay
   * - pd_reset_overlap
     - s
     - width of the later detector pulse
     - pump
   * - pump_up_rate_per_code, pump_dn_rate_per_code, pump_up_dead, pump_dn_dead
     - V/s, V/s, s, s
     - charge per detector cycle against the error
     - pump (detector into the pump)
   * - pump_low_band_ratio
     - 1
     - low-band pump current, mean of the up and dn ratios
     - pump (second detector and pump, band high)
   * - preset_time_constant
     - s
     - preset of ``vctrl``
     - pump
   * - lock_edge_early, lock_edge_late
     - s
     - edges where a set window flag clears
     - lockdet
   * - lock_edge_early_set, lock_edge_late_set
     - s
     - edges where a clear window flag sets
     - lockdet

Characterisation decks
----------------------

The decks are plain ngspice decks in which a line ``*> NAME CELL port=net ...`` becomes an
instance in the subcircuit's own port order, so that they follow the blocks' ports as these
change; a port written ``?port=net`` is connected only where the cell has it. Each deck drives
its clocks from 40 ps sources behind 50 Ω into kit cells, loads each block with its next stage,
and takes its references and bias currents from refgen. The fit runs them two at a time, each in
its own folder, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under signoff, or through the
project's corner header and ``spice/`` outside it. Every comparator and pump takes the refgen
sink that it has in the top level. The delay and pump decks run at the code that the logic's
search will find, taken from the ramp deck's slopes with the rise comparator's delay left before
the end of the ramp. The delay deck places its levels from the ramp deck as well: a staircase
that crosses a quarter, a half and three quarters of a comparator delay after the rise
comparator's output has come down from its last edge, and a top level that crosses a comparator
delay and 100 ps before the reset.

The memory coefficients come from the rise comparator's edge, timed from its ``ck_int`` edge, of
the first and second ramp after the longer cycle. They are taken against the mean of the two
ramps at the same level before it, and divided by the change (250 ps). The gap between those two
ramps is written into the coefficients' source.

.. list-table::
   :header-rows: 1
   :widths: 12 52 26 10

   * - Deck
     - What it runs
     - Gives
     - Largest step
   * - ramp
     - three saws on one ``ck_int`` stand-in at 400 MHz, codes 16 and 31 in the high band and 24
       in the low band (band input high), each loaded by a rise and an amp comparator; the code
       31 ramp runs for two periods once; the rise comparators of the code 16 and 24 ramps take
       0.16 vdd from a source through 20 Ω, the code 31 one ``vinit``
     - taps, slopes, release, onset, pedestal, clipping, comparator delay on the ramps that fire
       before their reset, and when its output comes down after the next reset
     - 20 ps
   * - delay
     - ckbuf, polmux, both saws, rise, amp and fall comparators (the fall one on ``vpw`` from
       pwdac at duty code 4), og, hitdet, the first tree stage, div4 with one kit register; both
       ramps start at ground and polmux in the non-inverted state; og leaves reset after the
       first cycle; ``vctrl`` on the loop filter, driven through 10 kΩ with a 100 ps pulse at
       each change of level and floating through the ramps as in the loop, over the staircase,
       the middle and the top level, each level read at the ``ck_int`` edge, Select toggled once; at the middle level one ``ck_ref`` cycle
       250 ps longer; an offset instance on a ±20 mV triangle
     - clock path, comparator law and recovery, og, hit sample, logic output delay, offset,
       memory of a changed cycle
     - 20 ps
   * - pump
     - two ckbufs and pd into one pump on its filter, started at ``vinit``, with errors of 0,
       ±50 and ±100 ps at the detector's inputs, one a cycle, and a copy of all three with the
       pump's band input high; a further pump held at ``vh`` and then preset; both window
       comparators on a 20 mV/ns triangle
     - detector delays and overlap, pump rates and dead widths in both bands, preset, window
       comparators
     - 20 ps
   * - lockdet
     - one lock detector at 400 MHz: ``ck_fb`` set at 150 ps early, stepped inwards by 4 ps a
       cycle from 32 to 16 ps, then outwards from the clear flag from 14 to 30 ps; then the same
       on the late side; the retimed flags are read
     - the edges that set and clear each flag
     - 20 ps

The decks moved no delay by more than 3 ps and no rate by more than 1.3% between largest steps of
10 and 20 ps, and the lock detector's edges by no more than 0.3 ps.

The bench also runs the ramp deck, without the two-period ramp, at −40 and 125 °C at the corner's
process and supply for the S2 case; the corner's own run serves the extreme that it sits at, and
the clipping stays the corner's.

Model bench
-----------

``python -m jingle_ramp.model_bench`` (bench ``model`` in ``signoff/dll.toml``) characterises and fits the
corner, writes ``params.toml`` into its run folder, and runs ``tb/scenarios.py`` under cocotb
with the logic testbench's harness (``tb/harness.py``) at 200 and 400 MHz, two simulators at a
time. Its comment lines give the CPU time of each part (characterisation decks, fit, S2 ramp
decks, logic runs, bandwidth) and of each deck; a corner must take no more than 5 minutes of CPU
time in all.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Run
   * - lock_cycles_200, _400
     - 64 runs of 300 reference cycles from reset, tree delays spread from 0 to 2.2 T and the
       reference's phase against the logic clock stepped over the period; cycles from reset
       release until lock is held and every later error lies within 30 ps, worst run. A run that
       does not get there at least 60 cycles before its end counts as 300.
   * - flip_recovery_cycles_200, _400
     - the flips of the two tree sweeps below; cycles from each Select change until the error
       lies within 30 ps for 60 cycles in a row, looked for up to the next change or the end of
       the run, worst flip. A flip that never gets there counts as 240 cycles, four times the
       limit, however soon the next flip came, so chattering flips fail the row.
   * - flip_never_recovered_200, _400
     - the flips of the two tree sweeps that never get there, each counted as 240 cycles in the
       figure above
   * - bw_divisor_low_200, _high_200, _low_400, _high_400
     - smallest and largest f_ref/f_bw over 45 tree delays from 0 to 2.2 T in both polarities,
       at the searched code, with g and L of each locked point
   * - sweep_*
     - the tree delay swept up and down through 2.2 T at 1 ps a cycle after lock: Select flips,
       missing edges, and the largest error over the last 240 cycles
   * - s2_*
     - design review S2: searched at one temperature extreme, then moved to the other over 2000
       reference cycles with no new search, at three tree delays; runs locked at the end, flips,
       misses, missing edges and the largest error over the last 240 cycles

Results
-------

Model figures on parameters fitted to the schematic netlists, from ``signoff sim signoff/dll.toml
model --corner typical`` (and ``slow``, ``fast``). Corners are typical (tt, 1.2 V, 25 °C), slow
(ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - lock_cycles_200
     - 172
     - 168
     - 176
     - ≤ 200 cycles
   * - lock_cycles_400
     - 168
     - 300 (5 of 64 runs)
     - 300 (1 of 64 runs)
     - ≤ 200 cycles
   * - flip_recovery_cycles_200
     - 33
     - 34
     - 29
     - ≤ 60 cycles
   * - flip_recovery_cycles_400
     - 28
     - 28
     - 25
     - ≤ 60 cycles
   * - flip_never_recovered_200, _400
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - bw_divisor_low_200, _high_200
     - 32.6, 47.9
     - 34.7, 49.9
     - 24.4, 39.9
     - 20 to 60
   * - bw_divisor_low_400, _high_400
     - 33.4, 48.6
     - 34.8, 49.9
     - 26.3, 41.7
     - 20 to 60
   * - searched code, 400 MHz (high band) and 200 MHz (low band)
     - 29, 25
     - 31 (error bit), 30
     - 23, 22
     -
   * - loop gain g at the 400 MHz code and ``vinit``
     - 0.121
     - 0.118
     - 0.140
     - planned 0.102 to 0.138
   * - memory_first, memory_second
     - −0.155, −0.034
     - −0.070, +0.014
     - −0.156, −0.035
     -
   * - settled error (``ck_fb`` late), lock window edges
     - 13.9, ±23.3 ps
     - 13.7, ±27.6 ps
     - 18.7, ±19.0 ps
     -
   * - usable ``vctrl`` and range of a polarity, 400 MHz
     - 105 to 487 mV, 0.544 T
     - 133 to 443 mV, 0.463 T
     - 101 to 514 mV, 0.590 T
     -
   * - s2 runs locked at the end (cold to hot, hot to cold), each frequency
     - 3 of 3, 3 of 3
     - 3 of 3, 3 of 3
     - 3 of 3, 3 of 3
     -
   * - s2 flips and misses (each), all runs
     - 0
     - 0
     - 1 (400 MHz, cold to hot)
     -
   * - CPU time of the bench
     - 317 s
     - 278 s
     - 302 s
     - 300 s

The settled error and the usable ``vctrl`` come from the sign-off runs before the memory was added
and were not read again. The flip rows were read again with the figure as defined above, from
``signoff sim signoff/dll.toml model`` at each corner on the netlists from which the committed
``model/params/typical.toml`` was fitted; the other rows were not. The CPU times were taken on a
machine shared with other runs, where the bench without the memory cycles took 264 s at typical (see
the design notes).

At slow and 400 MHz the search ends at code 31 with the error bit set, and the rise comparator
gives a normal edge only for crossings from 0.56 ns after the ramp's release to 0.63 ns before
its reset. Each polarity then spans 0.463 T, less than the half period that makes the two
polarities meet, so 7% of the tree delays lie out of reach of both. The five lock runs that do
not lock sit at such tree delays and flip Select back and forth, and the downward tree sweep
flips 15 times where it crosses them. The cause lies in the comparator's delay and recovery and
in the saw's current, which leaves the slow search at the top code, not in the logic or the
model.

At fast the model settles 18.7 ps late, where the detector's and pump's charges balance, and the
lock window's edges lie at ±19.0 ps. Every lock run at 200 MHz and 63 of 64 at 400 MHz lock, but
with 0.3 ps of margin; the one that does not stays out of the window after its flip. The cause
is the static offset of the detector and pump at fast, where up moves more charge than dn at zero
error (rates of 1.74 and 1.93 mV/ns per code, pump deck), against a lock window that the lock
detector narrows to 19 ps at fast.

The lock window edges come from the lockdet deck's two interleaved scans, which change each flag
exactly once together at every corner, so one edge serves both states. The lock detector
testbench gives −26.7 and 26.1 ps at typical, −22.9 and 19.8 ps at slow and −22.0 and 22.0 ps at
fast from the first edge after its operating point; it was not run again here.

``model/params/typical.toml`` is what the logic testbench closes its cases around. ``make
model-params`` runs ``python -m jingle_ramp.model_bench --corner typical --folder build/model/params``, checks
the run's ``params.toml`` with the loader and writes it under three header lines that name the
target and the run, above the bench's own header. The committed file comes from that run on the
schematic netlists of this landing (91 s of wall time and 174 s of CPU), and it equals value for
value a separate run of the same fit on the same netlists. Against the earlier file, which was
fitted before the delay law was taken from the delay deck's own path, ``comp_delay_per_volt``
moved from 0.030 to 0.668 ns/V, ``memory_first`` from −0.155 to −0.193, ``comp_delay`` from 498
to 523 ps and ``hit_sample_delay`` from 1.433 to 1.305 ns. The logic testbench was not run on the
file as part of its regeneration.

Limits of the model
-------------------

A ramp keeps the slope of the code in effect at its release; the one ramp that a code change
cuts is ignored by the hit detector. ``vctrl`` is held during a ramp between pump events, so a
detector pulse that overlaps the ramp's crossing moves that crossing only once the pulse has
ended. The fire lead is taken as the comparator's own delay at the top level of the delay deck,
rather than from a search of the latest crossing that still gives an edge. The recovery is known
to within half a step of the delay deck's staircase (about 17 mV at typical and 20 mV at slow).
The charge per detector cycle is linear on each side of zero error, fitted between ±100 ps;
beyond that the circuit's charge grows about
20% more slowly, so acquisition from large errors is a little faster in the model. The memory of a
changed cycle is fitted to one cycle 250 ps longer, at the middle level of the delay deck and at
400 MHz, and is taken as linear in the change and two cycles deep. A shorter cycle takes the same
coefficients, although it moves the next ramp less: a deck with a cycle 250 ps shorter as well
gave a first coefficient of -0.117 for it against -0.197 for the longer one at typical, and
-0.244 against -0.257 at fast (see the design notes). No scenario of the model bench or the loop
bench shortens a cycle. The ramp's crossing in the delay deck scatters by some picoseconds from
cycle to cycle (the reference ramps' gap is in the coefficients' source), and ``memory_first``
moved by up to 0.1 between variants of the deck, so ``memory_second``, which moves a ramp by less
than 10 ps at 250 ps, is within that scatter. The window
comparators are a threshold and a fixed delay, whatever the overdrive. The low band's slope line
is the high band's scaled by one code's ratio. Random jitter and device noise are not in the
model.

Open points
-----------

The delay law's straight line and the scatter of the memory coefficients are open. The runs below
used the decks of ``signoff sim signoff/dll.toml model`` at typical and fast, or copies of them
that were not kept, and the loop bench's runs on the fitted parameters.

Delay law against the delay deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the change the fit took the crossing from the ramp deck's straight line (0.288 V/ns from
-24 mV at code 29, typical). ``ramp1`` in the delay path crossed 139 mV 497 ps after its release
against the line's 553 ps and 467 mV 1829 ps after it against 1690 ps, because the rise comparator
pulls it through its input, while the deck itself matched the top level (at 147 mV run 2 took
1877.5 ps and the deck 1885.5 ps).

============  =====================  =========================  =========================
Corner, code  vctrl                  Deck                       Model before the change
============  =====================  =========================  =========================
typical, 29   139, 175, 292, 467 mV  1849, 2010, 2506, 3192 ps  1922, 2045, 2456, 3068 ps
fast, 23      143, 313, 494 mV       1475, 2210, 2914 ps        1600, 2208, 2854 ps
============  =====================  =========================  =========================

In run 2 at typical ``vctrl`` stood at 150.4 mV at the ``ck_int`` edge, 146.3 mV at the release and
147.7 mV at the crossing, while the deck's source held it within 0.2 mV. Through 20 kΩ a copy read
about 3 mV less at the crossing, and about 10 ps less delay at the same level. The deck now reaches
each level with a 100 ps pulse through 10 kΩ sized for 1.85 pF times the corner's MIM factor. Sized
for 1.9 pF at every corner, the middle level at fast landed at 342 mV for 313 mV and fell 3 mV a
cycle.

======================  ====================================  ====================================
Figure                  Typical                               Fast
======================  ====================================  ====================================
model less deck         +8.6, -5.1, -15.2 ps at 143, 178 and  +6.3, -14.6, +7.7 ps at 146, 315 and
                        295 mV                                493 mV
run 1's ``vctrl``       0.1304, 0.1452, 0.1481 V before,      0.1584, 0.1830, 0.1867 V
                        with the law, with the floating deck
transistors' ``vctrl``  0.1504 V at the ``ck_int`` edge when  0.1863 V
                        locked
loop gain at ``vinit``  0.121 before, 0.143 after             0.140 before, 0.162 after
memory coefficients     ``memory_first`` -0.193,              -0.230, -0.037
                        ``memory_second`` -0.035
======================  ====================================  ====================================

The law is straight in the level while the deck's delays bend, so it departs from them by up to
15 ps, and it is measured at the searched code of the high band only.

Memory coefficients
~~~~~~~~~~~~~~~~~~~

The first ramp after the longer cycle fired 47.6, 49.2 and 38.8 ps early in three variants of the
deck at typical and 64.2 and 39.1 ps early in two at fast, although the stimulus before it differed
only in the breakpoints of the ``vctrl`` source. The rise comparator's delay stayed within 1.7 ps
over the middle level's ramps, so the scatter lies in the ramp's crossing, which the deck
integrates at the default trtol and a 20 ps step. The coefficients are known to about 0.05 (12 ps
at 250 ps), and ``memory_second`` lies within that. A deck with a shorter cycle as well gave -0.197
for the longer and -0.117 for the shorter at typical, -0.059 and -0.058 at slow and -0.257 and
-0.244 at fast, and took the delay deck from 89 to 140 s and the bench from 264 to 325 s at
typical. The deck now runs the longer cycle alone, about 31 s more than without the memory cycles,
and a tighter trtol would cost CPU time that the bench does not have.
