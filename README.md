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

Every row of the specification's limits, as run by `signoff run signoff/dll.toml` (the run made
for this table, report in `build/signoff/dll/report.json`, same decks and figures as `make loop`
and `make vcsdl`). All figures come from the schematic netlists in `spice/`; no layout is drawn
and the loop model is not built, so no figure comes from an extracted layout or from the model.
Corners are typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
-40 °C). "Pending" rows are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| lock_typical | ≥ 20 cycles | 32 | bench `loop`, typical | met |
| lock_every_corner | ≥ 20 cycles | typical 32, slow 1, fast 18 | bench `loop` | pending: slow needs the logic's Select change; fast falls 2 cycles short |
| lock_start_error | ≥ 500 ps | typical 599, slow 1237, fast 122 | bench `loop` | pending: fast |
| static_phase_error | ≤ 30 ps | typical 0.3, slow 552, fast 1.0 | bench `loop` | pending: slow does not lock |
| static_phase_error_stretch | ≤ 15 ps (stretch) | as above | bench `loop` | printed, not gated |
| power | ≤ 6 mW | 2.33 | bench `loop`, typical | met |
| model_agreement | ≤ 20 % | not printed | bench `loop` | pending: no model, no phase step |
| duty_50 | 46 to 54 % | not printed | no duty testbench | pending |
| duty_50_stretch | 48 to 52 % (stretch) | not printed | no duty testbench | not gated |
| duty_50_200_stretch | 46 to 54 % at 200 MHz (stretch) | not printed | no duty testbench | not gated |
| duty_lowest_code | ≤ 30 % | not printed | no duty testbench | pending |
| duty_highest_code | ≥ 65 % | not printed | no duty testbench | pending |
| duty_step_min | ≥ 3 points | not printed | no duty testbench | pending |
| duty_step_max | ≤ 7 points | not printed | no duty testbench | pending |
| range_select_high | ≥ 0.6 T | 400 MHz: typical 0.623, slow 0.407, fast 0.735; 200 MHz: typical 0.717, slow 0.618, fast 0.712 | bench `vcsdl` | pending: slow at 400 MHz |
| range_select_low | ≥ 0.6 T | 400 MHz: typical 0.621, slow 0.335, fast 0.729; 200 MHz: typical 0.719, slow 0.620, fast 0.720 | bench `vcsdl` | pending: slow at 400 MHz |
| range_overlap | ≥ 30° | 400 MHz: typical 43, slow -86, fast 83; 200 MHz: typical 78, slow 42, fast 77 | bench `vcsdl` | pending: slow at 400 MHz |
| lock_time_200, lock_time_400 | ≤ 200 cycles | not printed | no model | pending |
| flip_recovery_200, flip_recovery_400 | ≤ 60 cycles | not printed | no model | pending |
| bandwidth_widest_200, bandwidth_widest_400 | f_ref/f_bw ≥ 20 | not printed | no model | pending |
| bandwidth_narrowest_200, bandwidth_narrowest_400 | f_ref/f_bw ≤ 60 | not printed | no model | pending |
| period_jitter | ≤ 3 ps rms | not printed | no jitter testbench | pending |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | not printed | no logic | pending |
| flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0 markers, slack ≥ 0 | not printed | no logic | pending |

The project adds three rows of its own for cases of the design review (S1 and S4), run by the
same sign-off command: `og_runts` (og testbench: runts on `dll_out` after `rst` is released at
eight phases; at most 0 at typical; 0 in `signoff sim signoff/dll.toml og`) and
`lock_window_early` and `lock_window_late` (lock detector testbench: window edges between 15 and
30 ps at every corner; -26.7 and +26.1 ps at typical in `signoff sim signoff/dll.toml lockdet`,
-22.9 and +19.8 ps at slow and -22.0 and +22.0 ps at fast from `make bench-lockdet`). These three
rows were added after the sign-off run above and are run in CI.

The closed-loop run at typical took 979 s of ngspice CPU time (1079 s wall) in that sign-off run,
with eight simulations sharing the machine's eight cores; `make loop` alone gave 1080 s with
seven others running. Of the design review's runs asked of the blocks built so far, the loop
started with `ck_fb` 340 ps late (`make loop-r1`, typical) locked for its last 21 cycles with a
static error of 4.5 ps, and the Select toggle at `vinit` left no phase on `dll_out` shorter than
0.336 T at typical and 400 MHz (`vcsdl.toggle_shortest_phase_tref`).

![lock transient](doc/lock_transient.png)

![delay against vctrl](doc/tuning_400.png)

The plots are made by `make plots` from the runs of `make loop` and `make vcsdl` at typical
(`build/loop/transistor/typical`, `build/vcsdl_400/transistor/typical`).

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

Other targets: `make bench-BLOCK CORNER=...` runs one block testbench (`benches/BLOCK.sp`) at one
corner, `make vcsdl` the delay-line testbench, `make loop-r1` the closed loop started with
`ck_fb` lagging (design review R1), `make loop-behavioural BLOCKS=...` the design-aid loop with the
listed blocks replaced by behavioural stand-ins (`benches/behavioural/`), and `make plots` the
figures in `doc/`.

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
2. a chain of 40 tree-replica stages, which gives the delay of every length;
3. run 1 (model): the control logic `rtl/dll_ctrl.sv` in Icarus, closed through cocotb around the
   fitted model (`model.loop.Plant`) from reset in automatic mode, until the logic has held its
   lock output for more than 8 logic cycles (120 logic cycles at most);
4. run 2 (schematic): the whole transistor top level, `spice/jingle_ramp.spice` with every leaf of
   `spice/`, from run 1's final state, for 32 reference cycles after arming and 12 more after a
   250 ps step of `ck_ref`;
5. the fitted model's run of the same step from the same state.

`make loop-full` runs the one-run form instead (the logic through d_cosim from reset on
transistors), outside CI. The delay-line testbench (`jingle_ramp/vcsdl.py`, bench `vcsdl`) runs
the top level's delay path alone, as described under Delay line below.

- **Supplies.** The IP runs from `vdd` at the corner's voltage. Everything that belongs to the
  bench (register stand-ins, tree replica, loads on the logic inputs) runs from a second source
  at the same voltage, so the IP's power is the first source's alone.
- **Reference clock.** `ck_ref` is a 0 to `vdd` source with 40 ps edges behind 50 Ω. In run 2
  the rising edge 32 cycles after the first one that follows arming, and every edge after it,
  come 250 ps late.
- **Logic outputs.** In run 2 the logic's register outputs are held by kit cells
  (`sg13g2_tiehi`, `sg13g2_tielo`): the slope code, band and Select at run 1's final values,
  duty code 4, and `code_chg` and `preset` low. `rst` and `pd_en` come from stepped bench
  sources through `sg13g2_buf_1`, which give them real edges. `rst` falls at 3 ns and `pd_en`
  rises at 5 ns, when the detector is armed and the phase error is first read.
- **Start.** Run 1 starts from the logic's reset, which presets `vctrl` to `vinit`. In run 2 both
  ramps start from ground, as after a reset (an initial condition on `ramp1` and `ramp2`), and
  `vctrl` starts at run 1's final level.
- **Tree replica.** `dll_out` drives a chain of kit `sg13g2_buf_8`, each driving 60 fF of wire
  (`cparasitic`), with 20 fF more on `ck_fb`. Its length is set at each corner so that the loop
  starts with `ck_fb` about 600 ps late. The fitted model gives the delay line's delay with
  `vctrl` at `vinit`, Select high, at the code and band that its search predicts, and the
  fewest stages that bring the wrapped phase error within half a stage of 600 ps are used. Both
  runs use that chain, and the model takes its delay from the chain's deck. `make loop-r1` aims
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
| `loop.static_error_ps` | 2 | magnitude of the mean error over the final 20 cycles of that run (the whole run if shorter) |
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

- **Delay line.** The delay-line testbench runs two decks. The search deck holds ckbuf,
  polmux, the rise saw, the rise and amp comparators, refgen, div4, hitdet's hit path and the
  lock detector's `hit` synchroniser, copied from the leaf netlists with the wire loads of their
  nets. It runs `rtl/dll_ctrl.sv` through d_cosim (`jingle_ramp/cosim.py`) from reset, with
  `vctrl` held at `vinit` through 200 Ω and the logic's other inputs held low by tie cells, for
  15.75 logic cycles, and reads the code and band when `pd_en` rises (`vcsdl.slope_code`,
  `vcsdl.band`). ngspice lowers trtol to 1 in a deck with XSPICE devices, so the search deck
  sets `xtrtol` to 7, the sweep deck's value. The sweep deck holds ckbuf (both on `ck_ref`),
  polmux, both saws, the rise, amp and fall comparators, hitdet, og, refgen and pwdac, with og
  driving the first stage of the tree replica, and holds the searched code and band with tie
  cells. `vctrl` is stepped through 200 Ω over `vl` less 10 mV, `vl`, 0.13, 0.18, 0.24, 0.30
  and 0.35 of `vdd`, `vh` and `vh` plus 10 mV, two cycles a step, in Select high, brought back
  to `vinit`, Select is toggled, and the steps are repeated downwards in Select low. Each step
  starts 100 ps after a rise ramp's reset begins, at the `ck_int` lag measured in the search
  (`vcsdl.ramp_lag_ps`), so a step holds exactly two whole ramps. The 10 mV on each side is the
  budget for the window comparators' overshoot. A step works when both of its ramps give exactly
  one `dll_out` edge, and its delay is read on the second ramp, since the comparator carries a
  memory of the cycle before; `vcsdl.lost_steps_high` and `vcsdl.lost_steps_low` count the
  others over the widened window. The range of a polarity is the delay span from `vl` to `vh`,
  over working steps only, as a share of the period. `vcsdl.miss_disagreements` counts the ramps
  for which hitdet's `miss` disagrees with `dll_out`, and `vcsdl.cpu_s` is the ngspice CPU time
  of both decks. The largest time step is a 125th of the period.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `jingle_ramp.spice` is the top level with its wire loads |
| `benches/` | block testbenches (plain ngspice decks), the model bench's decks (`benches/model/`) and the behavioural stand-ins |
| `rtl/` | the control logic, `dll_ctrl.sv` |
| `tb/` | the logic testbench (cocotb cases around the loop model) and the reset test |
| `model/` | the loop model, its fit to the block decks, the model bench, and the typical parameters that the logic testbench uses (generated by the model bench) |
| `jingle_ramp/` | the closed-loop, delay-line and duty testbenches, measurements, the d_cosim fragment, block-testbench runner and plots |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, design notes, block documents and figures |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs |
