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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine (a Python virtual environment with numpy, scipy,
matplotlib and pytest from PyPI):

```
make loop      # the closed loop on transistors at 400 MHz and the typical corner
make test      # the tests of the project's own measurements
```

The sign-off is `signoff run signoff/dll.toml`. `signoff` is a tool this project needs and does not
install; it comes with the machine, as do ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in
`signoff/pending`, which also names every part not built yet. `.ci/run` installs what it uses,
runs `make test`, then `signoff run signoff/dll.toml` whole, and prints `signoff/pending`.

Other targets: `make bench-BLOCK CORNER=...` runs one block testbench (`benches/BLOCK.sp`) at one
corner, `make vcsdl` the delay-line testbench, `make loop-r1` the closed loop started with
`ck_fb` lagging (design review R1), `make loop-behavioural BLOCKS=...` the design-aid loop with the
listed blocks replaced by behavioural stand-ins (`benches/behavioural/`), and `make plots` the
figures in `doc/`.

The specification names cocotb and klayout for the model, the logic testbench and the layout
scripts; none of these parts exists yet, so neither package is installed. All packages named are
served by PyPI.

## Testbench conditions

The closed-loop testbench (`jingle_ramp/loop.py`, bench `loop`) and the delay-line testbench
(`jingle_ramp/vcsdl.py`, bench `vcsdl`) run the whole transistor top level, `spice/jingle_ramp.spice`
with every leaf of `spice/`, at the corner that `signoff` (or `CORNER=` outside it) names.

- **Supplies.** The IP runs from `vdd` at the corner's voltage. Everything that belongs to the
  bench (register stand-ins, tree replica, loads on the logic inputs) runs from a second source
  at the same voltage, so the IP's power is the first source's alone.
- **Reference clock.** `ck_ref` is a 0 to `vdd` pulse source with 40 ps edges behind 50 Ω.
- **Logic outputs.** Until the control logic lands, its register outputs are held by kit cells:
  the slope code, duty code 4, `code_chg` and (in the loop) Select by `sg13g2_tiehi` and
  `sg13g2_tielo`, and `rst`, `pd_en`, `preset` and (in the delay-line testbench) Select by
  stepped bench sources through `sg13g2_buf_1`, which give them real edges. The slope code is
  the one that the saw testbench's search returns at the corner (`make bench-saw`: 22 at
  typical, 27 at slow and 18 at fast for 400 MHz; 11, 13 and 9 for 200 MHz), typed into
  `jingle_ramp/bench.py`. `rst` falls at 3 ns; `preset` is held and `pd_en` low until 20 ns,
  when the detector is armed and the phase error is first read.
- **Start.** Both ramps start from ground, as after a reset (an initial condition on `ramp1` and
  `ramp2`); `vctrl` starts at `vinit` through the pump's preset.
- **Tree replica.** `dll_out` drives five kit `sg13g2_buf_8` in series, each driving 60 fF of wire
  (`cparasitic`), with 20 fF more on `ck_fb`. Its delay at typical is about 454 ps
  (`loop.tree_delay_ps`), which puts `ck_fb` about 600 ps behind `ck_ref` at the start.
  `make loop-r1` uses two stages, so that `ck_fb` starts about 350 ps behind (design review R1).
- **Loads.** Each logic input of the IP (`hit_s`, `max_s`, `min_s`, `early`, `late`,
  `clk_logic`) drives a kit `sg13g2_buf_1`.
- **Figures.** Edges are read at `vdd`/2. The phase error of a reference cycle is the time of the
  nearest rising edge of `ck_fb` less that of `ck_ref`, positive when `ck_fb` lags. A cycle is
  locked when its error lies within 10 ps of the mean over the final run of such cycles;
  `loop.locked_cycles` counts that final run and `loop.static_error_ps` is the magnitude of its
  mean. `loop.power_mw` is the mean of `vdd` times the IP's supply current over the locked
  cycles. The loop runs 70 reference cycles after arming.
- **Delay line.** `vctrl` is stepped through 200 Ω from 0.06 to 0.405 of `vdd`, three cycles a
  step, in Select high, brought back to `vinit`, Select is toggled, and the steps are repeated
  downwards in Select low. A step is lost when it gives no `dll_out` edge; the range of a
  polarity is the delay span over the steps within `vl` to `vh` that all gave edges, as a share
  of the period.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `jingle_ramp.spice` is the top level with its wire loads |
| `benches/` | block testbenches (plain ngspice decks) and the behavioural stand-ins |
| `jingle_ramp/` | the closed-loop and delay-line testbenches, measurements, block-testbench runner and plots |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, design notes, block documents and figures |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs |
