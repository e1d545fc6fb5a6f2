Clock path (ckbuf, polmux, og, div4)
====================================

These four blocks carry the reference and the output clock around the sawtooth
delay line. Every figure below comes from the schematic, with junction areas and
the wire estimates named in each testbench, and was printed by
``make bench-NAME CORNER=...`` for the corner in its column. The crossing corners,
mismatch samples and a jitter estimate were not run for these blocks.

ckbuf
-----

``spice/ckbuf.spice`` is two inverters, 1 µm / 2 µm and then 3 µm / 6 µm, all at
minimum length. The input presents about 5 fF to ``ck_ref`` or to the tree
replica. The output stage gives 40 ps edges into polmux and 26 ps edges into the
phase detector at typical. A PMOS twice the NMOS width keeps rise and fall within
4 ps of each other at every corner. Three instances are placed: ``ck_ref`` to
polmux, ``ck_ref`` to pd, and ``ck_fb`` to pd.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - in
     - clock in
   * - out
     - same polarity as ``in``
   * - vdd, vss
     - supply

The testbench drives ``ck_ref`` from a 40 ps pulse behind 50 Ω and ``ck_fb`` from
a kit buf_8, as at the end of the tree replica. The loads are an instance of
polmux with 8 fF of wire, and an instance of pd with 12 fF on each input. Delays
run from the buffer's own input to its output at half supply.

.. list-table:: ckbuf, schematic, ``make bench-ckbuf``
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - delay_rise_ps (into polmux)
     - 80.9
     - 111.7
     - 61.8
   * - delay_fall_ps
     - 81.6
     - 110.5
     - 61.1
   * - asym_ps
     - -0.7
     - 1.2
     - 0.7
   * - pd_ref_asym_ps / pd_fb_asym_ps
     - -3.8 / -2.2
     - -2.8 / -0.6
     - -1.3 / -0.7
   * - pd_pair_skew_rise_ps
     - 1.6
     - 6.5
     - -1.9
   * - power_each_uw (400 MHz)
     - 33
     - 30
     - 37

The two pd buffers are identical and carry identical loads, so their pair skew
here comes only from the different input edges (a 50 Ω source against a buf_8).
At slow it takes 6.5 ps of the 8 ps budget shared with the pd input. Random
mismatch between the pair has not been simulated.

polmux
------

``spice/polmux.spice`` splits ``ck`` into an inverted path (1.5 µm / 3 µm
inverter) and a non-inverted path through an always-on transmission gate
(3 µm / 3 µm). A 2:1 transmission-gate mux of the same size picks one of them and
a two-inverter buffer (1 µm / 2 µm, 3 µm / 6 µm) drives ``ck_int``. ``s`` high
selects the non-inverted path.

``sel`` is retimed by a kit flop on the rising edge of ``ck_int``. A second flop
copies the retimed value one edge later, and their XOR marks the interval between
the toggle and the new clock's first rising edge. The mux select passes a kit
delay gate (dlygate4sd1) first, so ``hold`` is already high when the old clock is
cut short. ``hold`` is the XOR gated by the new clock, which a kit mux2 picks
ahead of the main mux and two inverters delay. It therefore falls 50 to 110 ps
after the new ``ck_int`` edge, after the saw's own reset pulse has started and
before it ends. A kit nor2b_2 drives ``hold`` into the saw's 6 µm pull-up.

The ``sel`` change from the logic is estimated to arrive 0.4 to 0.6 ns after a
``ck_ref`` rising edge (div4, the logic clock buffer and a register). Both
possible ``ck_int`` edges are then at least 0.4 ns away from it, so the retiming
flop should not go metastable. This has not been simulated with the logic.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ck
     - clock from ckbuf
   * - sel
     - polarity request from the logic, high for the non-inverted clock
   * - ck_int
     - internal clock to the rise saw, hitdet and the retiming flops
   * - hold
     - high from the retimed toggle to the new clock's first rising edge
   * - vdd, vss
     - supply

The testbench drives ``ck`` through a ckbuf from a 40 ps pulse behind 50 Ω, and
``sel`` from a kit buf_1. ``ck_int`` drives an instance of the saw (code 21, biased
from refgen), an instance of hitdet and 15 fF of wire, and ``hold`` drives the
saw and 6 fF. ``sel`` falls at ten periods and rises at twenty.
``step_error_sel_*_ps`` is the shift of the ``ck_int`` rising edge across a
toggle, less T/2. It includes the duty error of the ckbuf in front. The bench
counts ``hold`` as ending at the edge (``hold_ends_at_edge`` = 1) when it falls
between 0 and 120 ps after the new rising edge.

.. list-table:: polmux, schematic, ``make bench-polmux`` (400 MHz, step errors at 200 MHz within 0.2 ps)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - pass_delay_400_ps
     - 165.9
     - 234.5
     - 117.6
   * - inv_delay_400_ps
     - 165.9
     - 235.6
     - 118.2
   * - path_diff_400_ps
     - 0.0
     - 1.1
     - 0.7
   * - step_error_sel_fall_400_ps
     - -2.0
     - -3.7
     - -2.0
   * - step_error_sel_rise_400_ps
     - -0.4
     - 0.9
     - 0.1
   * - hold_width_sel_fall_400_ps / 200
     - 849 / 2098
     - 683 / 1933
     - 962 / 2212
   * - hold_lead_sel_rise_400_ps (hold up before the cut)
     - 50
     - 72
     - 41
   * - hold_end_sel_fall_400_ps / sel_rise
     - 77 / 66
     - 108 / 94
     - 57 / 50
   * - hold_ends_at_edge_400, _200
     - 1, 1
     - 1, 1
     - 1, 1
   * - ramp_at_new_edge_sel_rise_400_mv
     - 0.0
     - -0.1
     - 0.0
   * - ckbuf_polmux_power_400_uw
     - 119
     - 107
     - 134

At slow ``hold`` ends 108 ps after the edge, close to the 120 ps reset pulse of
the saw. A slower saw pulse would extend that one reset, which delays the first
ramp after a flip and does not shorten any cycle.

og
--

``spice/og.spice`` holds two identical edge-triggered flops (``og_flop``), the
clear gate and the output stage. The rise flop has D tied high and is clocked by
the rise comparator. The fall flop is clocked by the fall comparator and takes
``qr`` as D, so a fall edge with no rise before it is ignored. An and-or-invert
gate clears both flops when both are set, or while ``rst`` is high. The output is
``qr`` and not ``qf`` (a nand of ``qr`` and the inverted ``qf``), buffered by three
inverters, the last 3 µm / 6 µm. It rises at the rise flop's
clock-to-q and falls at the fall flop's clock-to-q, so neither edge waits for the
clear. The inverter on ``qf`` adds one stage to the falling path, and the nand's
series pull-down slows the rising path by about as much.

``og_flop`` is the six-nand positive-edge flop with an active-low clear on the
set, input and ``q_n`` gates. Clock to ``q`` is two gates and clear to ``q`` is two
gates, against four or five stages in the kit flop. The clear loop must finish before the
next rise edge, which comes 0.76 ns after a fall edge at the 69.5% duty code and
400 MHz.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - rise
     - rise comparator output, rising edge sets ``dll_out``
   * - fall
     - fall comparator output, rising edge clears ``dll_out``
   * - rst
     - active high, holds ``dll_out`` low
   * - out
     - ``dll_out``, into the tree replica
   * - vdd, vss
     - supply

The testbench drives ``rise`` and ``fall`` from 40 ps pulses behind 100 Ω through
kit buf_2 cells, which match the comparators' inv_2 output stage. ``rise`` also
drives the trigger input of a saw instance and 10 fF. ``out`` drives a kit buf_8
and 30 fF. Rise-to-fall spacings of 1.25 ns, 0.6 ns (short) and 1.74 ns (long)
are 50%, 24% and 69.5% of the 2.5 ns cycle. For the reset test ``rst`` is
released at (k + 1/2)/8 of a cycle after a rise edge for k = 0 to 7. Phases 0 to
3 lie between the rise and the fall edge. Every ``dll_out`` pulse that starts
within 20 cycles of a release is counted, and a pulse shorter than 625 ps is a
runt. A correct og gives 19 or 20 pulses a window and no runt.

.. list-table:: og, schematic, ``make bench-og`` (400 MHz)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - delay_rise_ps
     - 336.8
     - 469.9
     - 246.7
   * - delay_fall_ps
     - 341.0
     - 480.7
     - 249.4
   * - asym_ps (fall minus rise clock to out)
     - 4.3
     - 10.7
     - 2.7
   * - asym_short_ps / asym_long_ps
     - 4.2 / 4.7
     - 11.8 / -9.5
     - 2.7 / 3.1
   * - high_time_ps (1.25 ns spacing)
     - 1234.7
     - 1233.2
     - 1239.0
   * - clear_to_next_rise_long_ps
     - 369
     - 216
     - 470
   * - runt_count
     - 0
     - 0
     - 0
   * - pulses_per_window_min
     - 19
     - 19
     - 19
   * - power_uw
     - 201
     - 175
     - 227

At slow and the long spacing the clear ends only 216 ps before the next rise
edge. The rise flop is then still settling and its clock-to-q grows by 20 ps,
which turns the asymmetry from +11 ps to -9.5 ps. The narrowest pulse after a
release is 1093 ps at slow.

div4
----

``spice/div4.spice`` is two true-single-phase-clock toggle stages in ripple,
followed by a 2 µm / 4 µm inverter into the logic clock. Each stage
(``div4_stage``) is a TSPC flop whose ``q`` feeds its own input, with a static
inverter that clocks the next stage. ``clk_logic`` therefore rises on every
fourth rising edge of ``ck`` and has a duty cycle within 1 point of 50%.

``rst`` holds, in each stage, the input node low, the precharged node high and
``q`` low. These values agree with either level of the stage clock, so nothing
moves when ``rst`` is released and the first ``clk_logic`` edge comes on the
second rising ``ck`` edge after release. ``clk_logic`` is low during ``rst``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ck
     - buffered ``ck_ref``
   * - rst
     - active high
   * - clk_logic
     - ``ck`` divided by 4, low during ``rst``
   * - vdd, vss
     - supply

The testbench drives ``ck`` through a ckbuf from a 40 ps pulse behind 50 Ω, and
``rst`` from a kit buf_1. ``clk_logic`` drives a kit buf_4 and 20 fF. Each output
period of five after release is compared with four input periods. ``rst`` is
released while ``ck`` is low at 400, 200 and 100 MHz and while ``ck`` is high at
400 MHz.

.. list-table:: div4, schematic, ``make bench-div4``
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - out_period_400_ps / 200 / 100
     - 10000 / 20000 / 40000
     - 10000 / 20000 / 40000
     - 10000 / 20000 / 40000
   * - period_error_max, every frequency (ps)
     - below 0.05
     - below 0.05
     - below 0.05
   * - duty_400_pct
     - 49.4
     - 49.2
     - 49.6
   * - first_edge_400_cycles (rising ck edges after release)
     - 2.1
     - 2.2
     - 2.1
   * - power_uw (400 MHz) / power_200_uw
     - 20.3 / 10.2
     - 18.4 / 9.2
     - 22.6 / 11.3

Testbenches
-----------

The operating point of each testbench with kit flops needs source stepping.
ngspice reports the failed gmin stepping on the way as a warning, and the runner
treats any line containing "failed" as fatal. The testbenches therefore set
``gminsteps=0``, which goes straight to source stepping.
