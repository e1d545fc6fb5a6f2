# jingle-ramp

jingle-ramp is a delay-locked deskew IP for the clock and strobe path of a DRAM PHY, built in
IHP SG13G2 with sg13_lv devices for 1.2 V ± 5%, -40 to 125 °C and reference clocks of 200 to
400 MHz. It takes `ck_ref` and drives `dll_out` at the same frequency, so that the clock at the end
of the clock tree, seen through its replica as `ck_fb`, is aligned with `ck_ref`. The duty cycle of
`dll_out` is set by a 3-bit code.

The delay element is a voltage-controlled sawtooth delay line with input-polarity switching
(C.-C. Chen and S.-I. Liu, "An Infinite Phase Shift Delay-Locked Loop With Voltage-Controlled
Sawtooth Delay Line", IEEE JSSC, Nov. 2008). Each rising edge of the internal clock `ck_int`
restarts a ramp whose slope is set by a 5-bit current code, and the ramp's crossing of `vctrl`
becomes the rising edge of `dll_out`. A second ramp, started at that edge and compared with the
duty voltage `vpw`, gives the falling edge. When `vctrl` leaves the window between `vl` and `vh`,
Select inverts the clock into the ramps, which moves the delay by half a period, so the loop has no
end of range.

```
 ck_ref ─┬─ ckbuf ─ polmux ─ ck_int ─ saw ─ ramp1 ─┬─ comp rise (vctrl) ── og ─ dll_out ─▶ tree ─▶ ck_fb
         │            ▲ sel                        ├─ comp amp (vref_amp) ─ hitdet ─▶ hit          │
         │            │                            └─ vout_rise ─ saw ─ ramp2 ─ comp fall (vpw) ─ og
         ├─ ckbuf ─ pd ◀─ ckbuf ◀──────────────────────────────────────────────────────────────────┘
         │          └─ up/dn ─ cp ─ vctrl (lf) ─ comp win_hi (vh), comp win_lo (vl) ─▶ max, min
         ├─ lockdet ─▶ early, late, hit_s, max_s, min_s
         └─ div4 ─ clk_logic ─▶ control logic: code, sel, pd_en, preset
 refgen ─▶ vl, vinit, vh, vref_amp, bias currents        pwdac ─▶ vpw
```

## Results

Every row of the specification's limits, with the figures of one sign-off run of this landing
(`signoff run signoff/dll.toml` on a clean clone, as `.ci/run` makes it). Each figure names its
source: schematic (the netlists in `spice/`, simulated by ngspice) or model (the loop model of
`model/`, fitted at the corner to schematic block decks by the same run). No layout is drawn, so no
figure comes from an extracted layout. Corners are typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V,
125 °C) and fast (ff, 1.26 V, -40 °C), given as typical / slow / fast. Pending rows stand with
their reasons in `signoff/pending`.

| Row | Limit | Figure (typical / slow / fast) | Bench, source | Status |
|---|---|---|---|---|
| lock_typical | ≥ 20 cycles | 23 | `loop` run 2, schematic | met |
| lock_every_corner | ≥ 20 cycles | 23 / 0 (edges lost) / 22 | `loop` run 2, schematic | pending: slow |
| lock_start_error | ≥ 500 ps | 609 / 658 / 602 | `loop` run 1, model | met |
| static_phase_error | ≤ 30 ps | 8.1 / none (no locked cycle) / 13.8; a mean over run 2's 20 cycles after arming, which still hold part of the start error; not the settled error | `loop` run 2, schematic | pending: slow |
| static_phase_error_stretch | ≤ 15 ps (stretch) | as above | `loop` run 2, schematic | not gated |
| power | ≤ 6 mW at typical | 3.22 | `loop` run 2, schematic | met |
| model_agreement | ≤ 20 % | 3.8 / none / 4.7 | `loop` run 2 and model | pending: slow |
| duty_50 | 46 to 54 % | 66.2 / 73.7 / 57.9 (12 samples a corner: 62.4–67.3, 72.9–76.2, 56.1–58.9) | `duty`, schematic | pending |
| duty_50_stretch | 48 to 52 % (stretch) | as above | `duty`, schematic | not gated |
| duty_50_200_stretch | 46 to 54 % at 200 MHz (stretch) | 51.5 / 58.6 / 45.9 | `duty`, schematic | not gated |
| duty_lowest_code | ≤ 30 % | no fall at codes 0 and 1 (typical, slow) and code 0 (fast) | `duty`, schematic | pending |
| duty_highest_code | ≥ 65 % | not taken (sweep fails at its lowest codes); code 7 gives 89.2 / 95.7 / 80.3 | `duty`, schematic | pending |
| duty_step_min, duty_step_max | 3 to 7 points | not taken; codes 2 to 7 step by 7.6–7.8 / 6.8–7.5 / 6.6–7.8 | `duty`, schematic | pending |
| range_select_high | ≥ 0.6 T | 400 MHz: 0.460 / 0.382 (run fails) / 0.491; 200 MHz: 0.598 / 0.694 / none (run fails) | `vcsdl`, schematic | pending |
| range_select_low | ≥ 0.6 T | 400 MHz: 0.570 / none / 0.608; 200 MHz: 0.606 / 0.686 / 0.727 (run fails) | `vcsdl`, schematic | pending |
| range_overlap | ≥ 30° | 400 MHz: -13.4 / none / -1.8; 200 MHz: 36.3 / 67.2 / none | `vcsdl`, schematic | pending |
| lock_time_200 | ≤ 200 cycles | 168 / 164 / 172 | `model`, model | met |
| lock_time_400 | ≤ 200 cycles | 168 / 300 (runs that do not lock within 300 cycles) / 172 | `model`, model | pending: slow; typical and fast met on the model; at 400 MHz a tree delay in the range_overlap gap never locks, and a flip into it never recovers |
| flip_recovery_200 | ≤ 60 cycles | 33 / 34 / 29 | `model`, model | met |
| flip_recovery_400 | ≤ 60 cycles | 28 / 28 / 25 | `model`, model | met on the model; at 400 MHz a tree delay in the range_overlap gap never locks, and a flip into it never recovers |
| bandwidth_widest_200, _400 | f_ref/f_bw ≥ 20 | 200 MHz: 28.8 / 30.3 / 21.4; 400 MHz: 25.1 / 26.4 / 19.96 | `model`, model | 200 MHz met at typical, slow and fast; both frequencies miss f_ref/20 at the fast-hot crossing (ff, 125 °C); 400 MHz pending: fast |
| bandwidth_narrowest_200, _400 | f_ref/f_bw ≤ 60 | 200 MHz: 44.2 / 45.6 / 36.9; 400 MHz: 40.6 / 41.9 / 35.4 | `model`, model | met |
| period_jitter | ≤ 3 ps rms | not printed | no jitter estimate yet | pending |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | 0 failures of 31 cases (three 400 MHz cases are listed, excused only if they miss their precondition alone; all three pass), 0 unknown outputs | `logic`, RTL in Icarus against the model | met |
| flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0 markers, slack ≥ 0 | not printed | the flow is later work | pending |

The searched codes behind these figures: the delay-line testbench's logic search ends at 28,
31 (error bit) and 22 at 400 MHz and at 24, 31 and 21 (low band) at 200 MHz; the model's search
in the loop and model benches ends at 29, 31 and 23 at 400 MHz. At the fast-hot crossing (ff,
125 °C, 1.26 V) and 400 MHz the search ends at 31 in the low band with the error bit set,
because the band trial at code 20 hits. The logic document's Start-up and slope search names
the schematic run that showed it. The loop bench's run 1 is the fitted model with the logic
from reset, and its run 2 the whole transistor top level from run 1's state (Testbench
conditions below).

The project's own rows for cases of the design review run in the same sign-off at every corner,
on the schematic, and are all met:

| Row | Bench | Figure (typical / slow / fast) |
|---|---|---|
| og_runts (S1, A3) | `og` | 0 |
| og_pulses_per_window_min, _max (S1, A3) | `og` | 19 to 20 `dll_out` pulses in the 20 cycles after `rst` is released, at each of eight phases |
| lock_window_early, lock_window_late (S4, A3), 15 to 30 ps | `lockwin` | -23.8 and +23.3 / -27.7 and +27.5 / -19.8 and +19.6 ps |
| lock_sweep_monotonic, lock_outputs_retimed, lock_sync_follow | `lockdet` | 1 at every corner |
| lock_flag_hold (held flags seen by the logic at every phase) | `lockdet` | 12 of 12 cases |
| lock_clk_logic_margin | `lockdet` | 1107 / 1049 / 1145 ps |

Run times of the same sign-off run, on the machine's eight cores (`ci-time`, `loop-cpu`,
`vcsdl-time` and `duty-run-time` in `signoff/pending`):

| Bench | Corner | Time | Run |
|---|---|---|---|
| whole `.ci/run` | all | 40.5 min wall with both planted faults (spec check 2183 s, faults 146 s), against the plan's 35 and the 30 aimed at | sign-off run of this landing, clean clone |
| `loop` | typical / slow / fast | 1406 / 1080 / 1944 s CPU, 1354 / 1029 / 1938 s wall | sign-off run of this landing |
| `vcsdl` | typical / slow / fast | ngspice CPU (search and sweep) 400 MHz 530 / 495 / 527 s, 200 MHz 635 / 622 / 678 s; 542 to 734 s wall a run | sign-off run of this landing |
| `duty` | all, 42 runs | 95 to 326 s wall a run, 94 min in all; 286 / 282 / 324 s ngspice CPU for the 400 MHz sweep at slow / typical / fast | sign-off run of this landing |
| `model` | typical / slow / fast | 167 / 164 / 164 s wall | sign-off run of this landing |
| `lockdet` | typical / slow / fast | 329 / 348 / 293 s wall | sign-off run of this landing |
| `lockwin` | typical / slow / fast | 356 / 381 / 345 s wall | sign-off run of this landing |
| `og` | typical / slow / fast | 196 / 192 / 169 s wall | sign-off run of this landing |
| the two planted faults | typical, and each corner for the pump mirror | 146 s wall in all (the pump-mirror fault reruns the model bench at three corners) | sign-off run of this landing |

![lock transient](doc/lock_transient.png)

![lock transient at slow](doc/lock_transient_slow.png)

![delay against vctrl](doc/tuning_400.png)

The lock transients are the loop bench at typical (run 1 on the model, run 2 on the schematic
against the fitted model's run of the same step) and run 2 at slow, which has no locked cycle
(`lock_every_corner`). Both come from the sign-off run of this landing, whose run folders were
copied to those that `make loop` fills. The tuning plot shows both polarities at typical, slow and
fast at 400 MHz from the same run's delay-line folders, copied to those named on it. `make plots`
makes all three.

## Running it

Two commands do all the set-up on a fresh machine (a Python virtual environment with numpy,
matplotlib, pytest and cocotb from PyPI):

```
make loop      # the closed loop on transistors at 400 MHz and the typical corner
make test      # the tests of the project's own measurements
```

The sign-off is `signoff run signoff/dll.toml`. `signoff` is a tool this project needs and does not
install; it comes with the machine, as do ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in
`signoff/pending`, which also names every part not built yet. `.ci/run` installs what it uses,
runs `make test`, then `signoff run` whole on every configuration in `signoff/` (each `*.toml` that is not a limits file), and prints `signoff/pending`.
The sign-off also plants each `[[fault]]` of `signoff/dll.toml` in a copy of the project and
requires a passing item to fail there. Two are in place: Select control without its hold-off
(`tests/faults/select_holdoff.patch`), which the logic testbench's flip cases must catch, and
the pump's mirror at half its ratio (`tests/faults/pump_mirror.patch`), which must move the
model bench's narrowest bandwidth at 400 MHz past its limit. The five one-line slips of the
logic in `tests/faults/logic_*.patch` are applied to copies of the RTL by
`tests/test_logic_faults.py` under `make test`, and the logic testbench must count a failure on
each.

Other targets: `make bench-BLOCK CORNER=...` runs one block testbench (`benches/BLOCK.sp`) at one
corner, `make vcsdl` the delay-line testbench (`make vcsdl-lowcode` at the lowest code of the high
band's search, design review C1), `make loop-r1` the closed loop started with `ck_fb` lagging
(design review R1), `make loop-full` the closed loop in one run with the logic through d_cosim,
`make loop-halfstep` the loop at half the integration step (design review L8), `make plots`
the figures in `doc/`, and `make model-params` the logic testbench's plant,
`model/params/typical.toml`, from the model bench's typical run.

Each bench of `signoff/dll.toml` is a command in `jingle_ramp/` that can also be run by hand:
`python -m jingle_ramp.loop`, `jingle_ramp.vcsdl`, `jingle_ramp.duty` and
`jingle_ramp.model_bench` take `--corner`, `python -m jingle_ramp.logic_bench` runs the logic
testbench, and `python -m jingle_ramp.run BENCH` runs a block testbench, as `make bench-BLOCK`
does. The slope search's tables in `benches/slope_search.ctl`, which the saw testbench includes,
are generated by `python -m sim.search`, and a test fails when the committed file differs from
the generator's output.

The logic testbench runs under cocotb with Icarus Verilog (`iverilog` and `vvp` come with the
machine), and cocotb is installed into the virtual environment from PyPI with the other packages
of `requirements.txt`. klayout, which the specification names for the layout scripts, is not
installed yet, because no layout is drawn.

## Testbench conditions

The closed-loop testbench (`jingle_ramp/loop.py`, bench `loop`) uses the specification's two-run
form at every corner, because one transistor run with the logic from reset would take over the
30 minutes a corner that the specification allows (design notes, closed loop). At the corner that
`signoff` (or `CORNER=` outside it) names, it runs in turn:

1. the model bench's fit (`model.fit`, decks in `benches/model`), which writes the loop model's
   parameters;
2. a chain of 40 tree-replica stages, which gives the delay of every length, and the chosen
   replica driven by og with the top level's loads on `ck_fb`, which gives the delay that run 1
   takes;
3. run 1 (model): the control logic `rtl/dll_ctrl.sv` in Icarus, closed through cocotb around the
   fitted model (`model.loop.Plant`) from reset in automatic mode, until the logic has held its
   lock output for more than 8 logic cycles (120 logic cycles at most);
4. run 2 (schematic): the whole transistor top level, `spice/jingle_ramp.spice` with every leaf of
   `spice/`, from run 1's final state, for 24 reference cycles after arming and 12 more after a
   250 ps step of `ck_ref`;
5. the fitted model's run of the same step from the same state.

`make loop-full` runs the one-run form instead (the logic through d_cosim from reset on
transistors), outside CI. The delay-line testbench (`jingle_ramp/vcsdl.py`, bench `vcsdl`) runs
the top level's delay path alone, as described under Delay line below.

- **Supplies.** The IP runs from `vdd` at the corner's voltage. Everything that belongs to the
  bench (register stand-ins, tree replica, loads on the logic inputs) runs from a second source
  at the same voltage, so the IP's power is the first source's alone.
- **Reference clock.** `ck_ref` is a 0 to `vdd` source with 40 ps edges behind 50 Ω. In run 2
  the rising edge 24 cycles after the first one that follows arming, and every edge after it,
  come 250 ps late.
- **Logic outputs.** In run 2 the logic's register outputs are held by kit cells
  (`sg13g2_tiehi`, `sg13g2_tielo`): the slope code, band and Select at run 1's final values,
  duty code 4, and `code_chg` and `preset` low. `rst` and `pd_en` come from stepped bench
  sources through `sg13g2_buf_1`, which give them real edges. `rst` falls at 3 ns and `pd_en`
  rises at 5 ns, when the detector is armed and the phase error is first read.
- **Start.** Run 1 starts from the logic's reset, which presets `vctrl` to `vinit`. In run 2 both
  ramps start from ground (an initial condition on `ramp1` and `ramp2`), and the slave nodes of
  polmux's two retiming flops start at the held Select. Starting `ramp1` at ground puts the
  saw's bias at its running level, as after a clock that has run for a while. A short run of
  the same deck from run 1's final level up to the arming cycle's `ck_int` edge comes first, and
  run 2 starts `vctrl` lower by what it gained there, so that it stands at run 1's level when the
  detector is armed (design notes, closed loop).
- **Tree replica.** `dll_out` drives a chain of kit `sg13g2_buf_8`, each driving 60 fF of wire
  (`cparasitic`), with 20 fF more on `ck_fb`. Its length is set at each corner so that the loop
  starts with `ck_fb` about 600 ps late. The fitted model gives the delay line's delay with
  `vctrl` at `vinit`, Select high, at the code and band that its search predicts, and the
  fewest stages that bring the wrapped phase error within half a stage of 600 ps are used. Both
  runs use that chain. The model takes its delay from a deck of the chosen chain alone, driven
  by og from a kit buffer on its rise input, with the top level's wire on `dll_out` and its
  `ck_fb` loads (ckbuf and the lock detector, their other inputs held low). `make loop-r1` aims
  at 350 ps instead (design review R1).
- **Loads.** Each logic input of the IP (`hit_s`, `max_s`, `min_s`, `miss_s`, `early`, `late`,
  `clk_logic`) drives a kit `sg13g2_buf_1`.
- **Integration.** Run 2 uses the trapezoidal rule with KLU, `rshunt` of 1e12 Ω, `trtol=1` and
  a largest step of 10 ps (design review L8, design notes).
- **Figures.** Edges are read at `vdd`/2. Every reference cycle after arming is checked for
  its edges. The `ck_fb` window of a cycle is the period centred on its `ck_ref` rising edge,
  and its `dll_out` window is that period moved earlier by the tree replica's delay, taken as
  the median lag of `ck_fb` after `dll_out` within one period, so that both edges of a locked
  loop lie mid-window. A cycle with exactly one rising edge in each window has a phase error,
  the time of its `ck_fb` edge less that of `ck_ref`, positive when `ck_fb` lags. A cycle with
  a missing or extra edge has none. A cycle counts only if its windows end within the run. The
  locked run is the final run of cycles whose errors all lie within 10 ps of the run's mean, so
  a missing or extra edge ends it, and a fault in its last cycle leaves no locked run at all.
  Run 1 reads the model's cycles in the same way. The figures are:

| Figure | Run | Taken as |
|---|---|---|
| `loop.start_error_ps` | 1 | magnitude of the phase error in the first cycle after the logic arms the detector |
| `loop.settling_locked_cycles`, `loop.settling_static_error_ps` | 1 | length of the locked run to the end of the run, and magnitude of its mean error |
| `loop.settling_flips` | 1 | Select changes from reset to the end |
| `loop.transistor_start_error_ps` | 2 | signed error of the first cycle after arming |
| `loop.locked_cycles` | 2 | length of the locked run that ends at the step |
| `loop.static_error_ps` | 2 | magnitude of the mean error over the final 20 cycles of that run (the whole run if shorter); those cycles still hold part of the start error, so this is not the settled error |
| `loop.cycle_scatter_ps`, `loop.largest_jump_ps` | 2 | standard deviation and largest magnitude of the change from one of those cycles to the next |
| `loop.power_mw` | 2 | mean of `vdd` times the IP's supply current over those cycles |
| `loop.tree_delay_ps`, `loop.vctrl_locked_v` | 2 | mean lag of `ck_fb` after `dll_out`, and mean `vctrl`, over those cycles |
| `loop.edge_fault_cycles` | 2 | cycles from arming to the end with a missing or extra edge |
| `loop.logic_clock_faults` | 2 | four-cycle windows from arming to the end without exactly one rising edge of `clk_logic` |
| `loop.step_correction_ok` | 2 | 1 when `vctrl` moves against the error over the first 10 cycles from the step and the error shrinks |
| `loop.step_mismatch_pct` | 2 and model | largest gap between the transistors' and the model's errors over the 12 cycles from the step, each less the mean of its own 4 cycles before the step, as a share of 250 ps |
| `loop.cpu_s` | 2 | ngspice CPU time of run 2 |

The model's run of the step starts at the `vctrl` that gives run 2's error in the first cycle
after arming, with run 2's code, band, Select and tree delay, and steps on the same cycle.
Without a locked run in run 2 the figures from `loop.static_error_ps` to `loop.vctrl_locked_v`
and `loop.step_mismatch_pct` are not printed, so their rows fail. In the same way no
`loop.start_error_ps` is printed when the first cycle after arming has a missing or extra edge.

- **Delay line.** The delay-line testbench runs two decks. The search deck holds ckbuf, polmux, the
  rise saw, the rise and amp comparators, refgen, div4, hitdet's hit path and the lock detector's
  `hit` synchroniser, copied from the leaf netlists with the wire loads of their nets. It runs
  `rtl/dll_ctrl.sv` through d_cosim (`sim/cosim.py`) from reset, with `vctrl` held at
  `vinit` through 200 Ω, for 15.75 logic cycles, and reads the code and band when `pd_en` rises
  (`vcsdl.slope_code`, `vcsdl.band`). The logic's configuration, and those of its inputs that no
  block of the deck drives, are set by sources at its bridge, and only the outputs that a kept
  block reads are buffered. The search deck sets `xtrtol` to 7, the sweep deck's value. The sweep
  deck holds ckbuf (both on `ck_ref`), polmux, both saws, the rise, amp and fall comparators,
  hitdet's miss path, og, refgen and pwdac, with og driving the first stage of the tree replica,
  and holds the searched code and band with tie cells. `vctrl` is stepped through 200 Ω over `vl`
  less 10 mV, `vl`, 0.13, 0.18, 0.24, 0.30 and 0.35 of `vdd`, `vh` and `vh` plus 10 mV, two cycles
  a step, in Select high, brought back to `vinit`, Select is toggled, and the steps are repeated
  downwards in Select low. Each step starts 100 ps after a rise ramp's reset begins, at the
  `ck_int` lag measured in the search (`vcsdl.ramp_lag_ps`), so a step holds exactly two whole
  ramps. The 10 mV on each side is the budget for the window comparators' overshoot. A step works
  when both of its ramps give exactly one `dll_out` edge, and its delay is read on the second ramp
  (design notes, delay line). `vcsdl.lost_steps_high` and `vcsdl.lost_steps_low` count the others
  over the widened window. The range of a polarity is the delay span from `vl` to `vh`, over
  working steps only, as a share of the period. `vcsdl.miss_disagreements` counts the ramps for
  which hitdet's `miss` disagrees with `dll_out`, and `vcsdl.cpu_s` is the ngspice CPU time of both
  decks. The largest time step is a 125th of the period. Both decks start the ramps from ground, as
  run 2 does, with polmux's retiming flops holding the non-inverted clock. A polarity whose delay
  is not monotonic fails the run, and the other polarity's figures are still printed.

## Layout

The Python code is split into four packages. Each imports only from itself and the packages
above it in the table (and from the standard library, numpy, matplotlib and cocotb), and
`tests/test_layers.py` fails on an import that goes the other way, lazy or not.

| Path | Contents | Imports from |
|---|---|---|
| `sim/` | corners, ngspice runs and their logs, measurements, deck helpers, the d_cosim fragment, and the logic's slope search in Python (`sim/search.py`) | none of the project |
| `model/` | the loop model, its parameters, its fit to the decks in `benches/model`, and the typical parameters that the logic testbench uses (generated by the model bench) | `sim/` |
| `tb/` | the cocotb testbenches around the logic: the named logic cases, the model bench's scenarios, the loop bench's settling run, and the reset test | `sim/`, `model/` |
| `jingle_ramp/` | the bench commands that `signoff/dll.toml` runs (loop, delay line, duty, model, logic, block testbenches) and the plots | `sim/`, `model/`, `tb/` |
| `benches/` | block testbenches (plain ngspice decks), the model fit's decks (`benches/model/`), the behavioural stand-ins and the generated search tables | |
| `spice/` | one hand-written subcircuit per block; `jingle_ramp.spice` is the top level with its wire loads | |
| `rtl/` | the control logic, `dll_ctrl.sv` | |
| `tests/` | tests of the measurements, the search and the package layers; `tests/cases/` holds their inputs and `tests/faults/` the planted faults | |
| `signoff/` | the locked limits, the sign-off configuration and the pending list | |
| `doc/` | design review, design notes, block documents and figures | |
