"""Closed-loop testbench: python3 -m jingle_ramp.loop [--corner NAME] [--form full|split].

Under signoff the corner and the run folder come from its environment.
"""

import argparse
import copy
import json
import math
import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from model import fit
from model import loop as model_loop
from model import params as model_params
from sim import corners, cosim, decks, measure, ngspice, search
from tb import runner

LOCK_TOLERANCE = 10e-12
RESET = 3e-9
FIRST_EDGE = 1e-9
EDGE = 40e-12
STEP = 250e-12
START_LAG = 600e-12

# integration. trtol=1 holds the locked loop's cycle-to-cycle scatter under 2 ps at a 20 ps
# largest step; the sparse solver's operating point was singular at vout_rise with KLU until
# rshunt was added
MAX_STEP = 10e-12
OPTIONS = ".option method=trap klu rshunt=1e12 trtol=1 gminsteps=0"

# tree replica: kit buffers, each driving a wire estimate, with 20 fF more on ck_fb
TREE_CELL = "sg13g2_buf_8"
TREE_WIRE_FF = 60
TREE_MOST = 40
# the chosen replica is timed again from og, with the top level's loads on dll_out and ck_fb
# and their other inputs held low: the chain's buf_8 drive and next-stage loads put its delay
# about 4 ps short of run 2's
FEEDBACK_LOADS = ["xckfb", "xlock"]
FEEDBACK_INTERNAL = ("hit", "max", "min", "miss")
FEEDBACK_HELD = ("ck_ref", "clk_logic") + FEEDBACK_INTERNAL
REPLICA_RISE = 0.5e-9

# the split form: the model settles, then the transistors run from its locked state, hold
# lock and take the step. The model steps between logic cycles, so the cycles before the step
# are a multiple of four
CYCLES_BEFORE_STEP = 24
RESPONSE_CYCLES = 12
CYCLES_AFTER_STEP = 12
FINAL_CYCLES = 20
# run 2 arms at 5 ns, while the saw's bias still settles from the ramps' start at ground. The
# detector follows the drift, and the locked run before the step starts once it has settled
SPLIT_ARM_TIME = 5e-9
MODEL_WARMUP_LOGIC_CYCLES = 2

# the full form: logic from reset in the transistor deck
SEARCH_LOGIC_CYCLES = 16
FULL_SETTLE_CYCLES = 80

# the form each locked corner uses, from the CPU time of the full form (design notes)
FORMS = {"typical": "split", "slow": "split", "fast": "split"}

PROBES = ["xdut.max", "xdut.min", "xdut.up", "xdut.dn", "xdut.vout_rise", "xdut.ck_int",
          "xdut.ramp1", "xdut.ib_saw1", "xdut.hit", "xdut.miss", "clk_logic", "max_s", "min_s",
          "miss_s", "xdut.hold", "xdut.xsaw1.gate", "xdut.xmux.selr", "xdut.vout_fall",
          "xdut.xog.clear_n"]
LOGIC_NETS = ([f"code{index}" for index in range(5)] + ["band", "sel", "pd_en", "preset"]
              + [f"status{index}" for index in range(6)])


class LoopError(RuntimeError):
    pass


# reference clock

def clock_edges(fref, stop, step_at=None, step=STEP):
    """Rising edges of ck_ref from FIRST_EDGE to stop; those at or after step_at come step later."""
    period = 1.0 / fref
    rises = FIRST_EDGE + period * np.arange(int((stop - FIRST_EDGE) / period) + 1)
    if step_at is not None:
        rises = np.where(rises >= step_at, rises + step, rises)
    return rises[rises < stop]


def reference_clock(fref, stop, step_at=None, step=STEP):
    """ck_ref as a PWL source with 40 ps edges behind 50 ohm, with an optional phase step."""
    period = 1.0 / fref
    points = ["0 0"]
    for rise in clock_edges(fref, stop, step_at, step):
        fall = rise + period / 2
        points.append(f"{rise:.6g} 0 {rise + EDGE:.6g} {{vdd}} {fall:.6g} {{vdd}} "
                      f"{fall + EDGE:.6g} 0")
    return ["* reference clock, 40 ps edges behind 50 ohm",
            f"vck cksrc 0 pwl({' '.join(points)})",
            "rck cksrc ck_ref 50"]


# tree replica

def tree_lines(stages):
    return decks.tree(stages, TREE_CELL, TREE_WIRE_FF)


def tree_deck(setup):
    """A chain of TREE_MOST replica stages driven like dll_out, for the delay of each length."""
    lines = ["jingle_ramp tree replica delay"] + setup.includes()[:2]
    lines += ["vbench vddb 0 {vdd}",
              "vin insrc 0 pwl(0 0 0.2n 0 0.24n {vdd})",
              "rin insrc drive 50",
              f"xdrive dll_out drive vddb 0 {TREE_CELL}"]
    lines += tree_lines(TREE_MOST)
    nodes = [f"tree{index}" for index in range(TREE_MOST - 1)] + ["ck_fb"]
    lines += [f".tran 1p {0.3e-9 + TREE_MOST * 0.3e-9:.4g} 0 5p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata tree.dat v(dll_out) " + " ".join(f"v({node})" for node in nodes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", nodes


def replica_deck(setup, stages):
    """The chosen replica between og, which a rising edge at its rise input sets, and the top
    level's loads on ck_fb."""
    ports, text = decks.top_subset("feedback_load", FEEDBACK_LOADS, FEEDBACK_INTERNAL)
    path = setup.folder / "feedback_load.spice"
    path.write_text(text)
    nets = {"ck_fb": "ck_fb", "vdd": "vddb", "vss": "0"}
    nets.update({port: "0" for port in FEEDBACK_HELD})
    stop = REPLICA_RISE + 0.3e-9 * (stages + 2)
    lines = ["jingle_ramp tree replica from og"] + setup.includes()[:3] + [f".include {path}"]
    lines += [".option gminsteps=0", "vbench vddb 0 {vdd}",
              decks.stepped("rst", [(0, 1), (0.2e-9, 0)]),
              decks.stepped("rise", [(0, 0), (REPLICA_RISE, 1)]),
              "xog rise 0 rst dll_out vddb 0 og",
              "xwdll dll_out 0 cparasitic c=10f",
              "xfeedback " + " ".join(nets.get(port, f"load_{port}") for port in ports)
              + " feedback_load"]
    lines += tree_lines(stages)
    lines += [f".tran 1p {stop:.4g} 0 5p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata replica.dat v(dll_out) v(ck_fb)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def tree_delays(table, nodes, vdd):
    """Delay from dll_out to the output of each stage, one rising edge each."""
    start = measure.crossings(table["time"], table["v(dll_out)"], vdd / 2, "rise")
    if start.size != 1:
        raise LoopError(f"the tree deck's input rose {start.size} times, expected once")
    delays = []
    for node in nodes:
        found = measure.crossings(table["time"], table[f"v({node})"], vdd / 2, "rise")
        if found.size != 1:
            raise LoopError(f"{node} rose {found.size} times in the tree deck, expected once")
        delays.append(found[0] - start[0])
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise LoopError("the tree replica's delay does not grow with its length")
    return delays


def wrapped(error, period):
    """A phase error taken into [-T/2, T/2)."""
    return (error + period / 2) % period - period / 2


def choose_stages(line_delay, delays, period, target):
    """Fewest stages whose predicted start error lies within half a stage of target, or else
    nearest to it; returns (stages, error)."""
    errors = np.array([wrapped(line_delay + delay, period) for delay in delays])
    half_stage = float(np.max(np.diff(np.concatenate(([0.0], delays))))) / 2
    close = np.flatnonzero(np.abs(errors - target) <= half_stage)
    best = int(close[0]) if close.size else int(np.argmin(np.abs(errors - target)))
    return best + 1, float(errors[best])


# model

def fitted_params(folder, corner_name):
    """The model bench's characterisation and fit at the corner, written to params.toml."""
    generator = f"jingle_ramp/loop.py (python -m jingle_ramp.loop --corner {corner_name})"
    p, results = fit.fit_corner(folder, corner_name, generator)
    return p, sum(results["cpu"].values())


def given_params(folder, path):
    """A parameter file fitted by an earlier run, copied to where the settling run reads it."""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(path).read_text()
    (folder / "params.toml").write_text(text)
    return model_params.load(folder / "params.toml")


def predicted_search(p, fref):
    """Code and band that the logic's search ends at on the model, where a ramp gives a Hit when
    it reaches vref_amp the comparator's lead before its reset."""
    period = 1.0 / fref
    window = period - p.release_delay + p.reset_onset - p.comp_fire_lead

    def hit(code, band):
        ramp_slope = model_loop.slope(p, code, band)
        return model_loop.crossing_delay(p, ramp_slope, p.vref_amp + p.comp_offset) <= window

    found = search.search(hit)
    return found.code, found.band


def line_at(p, fref, code, band, vctrl, sel):
    delay = model_loop.line_delay(p, fref, code, band, vctrl, inverted=not sel)
    if delay is None:
        raise LoopError(f"the model gives no dll_out edge at code {code}, band {band}, "
                        f"vctrl {vctrl:.3f} V, Select {sel}")
    return delay


# transistor decks

def logic_lines(setup):
    """The control logic through d_cosim, reset after time zero, configured for automatic mode
    and duty code 4."""
    lines = [decks.stepped("rst", [(0, 0), (RESET / 6, 1), (RESET, 0)])]
    lines += ["* configuration registers: duty 4, automatic mode"]
    settings = {"duty_reg2": 1, "sel_value_reg": 1}
    lines += [decks.register(net, settings.get(net, 0)) for net in cosim.BENCH_INPUTS[1:]]
    return lines + cosim.fragment(setup.folder, supply="vddb")


def held_lines(state):
    """Register outputs held by kit cells at a locked state; the detector is armed at
    SPLIT_ARM_TIME, on the falling edge of ck_ref after it."""
    lines = ["* logic register outputs, held"]
    lines += [decks.register(f"code{index}", level)
              for index, level in enumerate(decks.bits(state["code"], 5))]
    lines.append(decks.register("band", state["band"]))
    lines += [decks.register(f"duty{index}", level) for index, level in enumerate(decks.bits(4, 3))]
    lines += [decks.register("code_chg", 0), decks.register("sel", state["sel"]),
              decks.register("preset", 0), decks.stepped("pd_en", [(0, 0), (SPLIT_ARM_TIME, 1)]),
              decks.stepped("rst", [(0, 1), (RESET, 0)])]
    return lines + decks.logic_loads()


def deck(setup, fref, stages, stop, step_at, logic, state=None, max_step=MAX_STEP, probe=False):
    """The whole top level with the tree replica, the logic (logic=True, from reset) or its
    outputs held at state, and ck_ref stepped at step_at."""
    lines = ["jingle_ramp closed loop"] + setup.includes() + [OPTIONS]
    lines += decks.supplies() + reference_clock(fref, stop, step_at)
    lines += logic_lines(setup) if logic else held_lines(state)
    lines += decks.top() + tree_lines(stages)
    if state is not None:
        # Select's retiming flops start at the held Select (net5, the slave node, follows q).
        # Left to the operating point they can settle inverted and toggle Select in the first
        # cycle, which runs the rise ramp into its ceiling
        level = setup.corner.vdd if state["sel"] else 0
        lines.append(f".ic v(vctrl)={state['vctrl']:.6g} v(xdut.xmux.xselr.net5)={level:g} "
                     f"v(xdut.xmux.xselq.net5)={level:g}")
    columns = ["ckref", "ckfb", "ctrl", "supply", "out"]
    lets = ["let ckref = v(ck_ref)", "let ckfb = v(ck_fb)", "let ctrl = v(vctrl)",
            "let supply = -i(vsup)", "let out = v(dll_out)"]
    nets = LOGIC_NETS if logic else []
    nets = nets + (PROBES if probe else [])
    # keep only what is written out: every node of the top level held in memory costs about
    # a gigabyte over the run
    kept = ["ck_ref", "ck_fb", "vctrl", "dll_out"] + nets
    lines += [f".tran 5p {stop:.6g} 0 {max_step:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(f"v({net})" for net in kept) + " vsup#branch",
              "run"] + lets + [
              "wrdata loop.dat " + " ".join(columns + [f"v({net})" for net in nets]),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", columns, [f"v({net})" for net in nets]


# figures

def cycle_errors(table, vdd, fref, begin, end):
    """Reference edges in [begin, end) whose windows the data covers, and their phase errors.

    A cycle without exactly one ck_fb edge and one dll_out edge has an error of nan."""
    period = 1.0 / fref
    level = vdd / 2
    time = table["time"]
    ref = measure.crossings(time, table["ckref"], level, "rise")
    fb = measure.crossings(time, table["ckfb"], level, "rise")
    out = measure.crossings(time, table["out"], level, "rise")
    ref = ref[(ref >= begin) & (ref < end) & (ref + period / 2 <= time[-1])]
    if ref.size == 0:
        raise ValueError(f"no whole reference cycle from {begin:g} to {end:g}")
    if fb.size == 0 or out.size == 0:
        return ref, np.full(ref.size, np.nan), None

    # dll_out is counted in the window of its own edge, the ck_fb window moved earlier by the tree
    errors, _ = measure.phase_errors(ref, fb, period)
    tree_lag = measure.typical_lag(out, fb, period)
    out_counts = measure.edges_per_cycle(ref, out, period, shift=tree_lag)
    errors[out_counts != 1] = np.nan
    return ref, errors, (fb, out)


def figures(table, vdd, fref, arm_time, end_time=None):
    """Lock figures of the cycles from arm_time to end_time (the end of the data by default)."""
    period = 1.0 / fref
    time = table["time"]
    end_time = time[-1] if end_time is None else end_time
    ref, errors, edges = cycle_errors(table, vdd, fref, arm_time, end_time)

    results = {}
    if np.isfinite(errors[0]):
        results["start_error_ps"] = measure.start_error(ref, errors, arm_time) * 1e12
    locked = measure.locked_cycles(errors, LOCK_TOLERANCE)
    results["locked_cycles"] = locked
    results["edge_fault_cycles"] = int(np.count_nonzero(np.isnan(errors)))
    if locked == 0:
        return results, (ref, errors)

    # the figures of a locked loop come from its final cycles, after the settling's tail
    final = min(locked, FINAL_CYCLES)
    window_start = ref[ref.size - final]
    window_end = min(ref[-1] + period / 2, time[-1])
    tail = errors[-final:]
    results["static_error_ps"] = measure.static_error(errors, final) * 1e12
    if final > 2:
        results["cycle_scatter_ps"] = float(np.std(np.diff(tail))) * 1e12
        results["largest_jump_ps"] = float(np.max(np.abs(np.diff(tail)))) * 1e12
    supply = np.full_like(time, vdd)
    results["power_mw"] = measure.average_power(time, table["supply"], supply,
                                                window_start, window_end) * 1e3
    fb, out = edges
    inside = fb[(fb > window_start) & (fb < window_end)]
    _, tree = measure.delays_after(out, inside, period)
    results["tree_delay_ps"] = float(np.mean(tree)) * 1e12
    span = (time > window_start) & (time < window_end)
    results["vctrl_locked_v"] = float(np.mean(table["ctrl"][span]))
    return results, (ref, errors)


def step_response(ref, errors, step_at, cycles, before=4):
    """Phase error of the cycles after the step, less the mean of the last cycles before it.

    ref and errors come from cycle_errors; the first cycle is that of the first stepped edge."""
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    after = np.flatnonzero(ref >= step_at)
    earlier = np.flatnonzero(ref < step_at)
    if after.size < cycles:
        raise ValueError(f"{after.size} cycles after the step, {cycles} needed")
    if earlier.size < before:
        raise ValueError(f"{earlier.size} cycles before the step, {before} needed")
    baseline = errors[earlier[-before:]]
    response = errors[after[:cycles]]
    if not (np.all(np.isfinite(baseline)) and np.all(np.isfinite(response))):
        raise ValueError("a cycle around the step has a missing or extra edge")
    return response - float(np.mean(baseline))


def step_mismatch(measured, modelled, step):
    """Largest gap between two step responses as a share of the step, in percent."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.ndim != 1 or measured.size == 0:
        raise ValueError(f"responses of {measured.shape} and {modelled.shape} cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a response holds a value that is not finite")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step}")
    return float(np.max(np.abs(measured - modelled)) / step * 100)


def correction_sign(ref, errors, control, time, cycles=10):
    """1 when vctrl moves against the phase error over the first cycles (delay grows with
    vctrl in both polarities), else 0; with the error below the lock tolerance, 1 when it stays
    there."""
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref.size < cycles + 1 or not np.all(np.isfinite(errors[:cycles + 1])):
        raise ValueError(f"the first {cycles + 1} cycles do not all have single edges")
    start = float(np.interp(ref[0], time, control))
    end = float(np.interp(ref[cycles], time, control))
    first = errors[0]
    if abs(first) < LOCK_TOLERANCE:
        return int(np.all(np.abs(errors[:cycles + 1]) < 2 * LOCK_TOLERANCE))
    return int((end - start) * first < 0 and abs(errors[cycles]) < abs(first))


def level_at(table, net, when, vdd):
    value = float(np.interp(when, table["time"], table[net]))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise ValueError(f"{net} is between levels ({value:.3f} V) at {when:g} s")
    return int(value > vdd / 2)


def logic_state(table, when, vdd):
    code = sum(level_at(table, f"v(code{index})", when, vdd) << index for index in range(5))
    return {"code": code, "band": level_at(table, "v(band)", when, vdd),
            "sel": level_at(table, "v(sel)", when, vdd),
            "pd_en": level_at(table, "v(pd_en)", when, vdd),
            "lock": level_at(table, "v(status0)", when, vdd)}


def flips(table, vdd, begin=0.0):
    time = table["time"]
    level = vdd / 2
    changes = np.concatenate((measure.crossings(time, table["v(sel)"], level, "rise"),
                              measure.crossings(time, table["v(sel)"], level, "fall")))
    return np.sort(changes[changes >= begin])


# model runs

def matching_vctrl(p, fref, tree_delay, state, error):
    """The vctrl at which the model's phase error with the logic's outputs of state is error."""
    def offset(vctrl):
        line = model_loop.line_delay(p, fref, state["code"], state["band"], vctrl,
                                     inverted=not state["sel"])
        return None if line is None else wrapped(line + tree_delay, 1.0 / fref) - error

    levels = np.linspace(p.vl, p.vh, 401)
    values = [offset(level) for level in levels]
    for index in range(len(levels) - 1):
        low, high = values[index], values[index + 1]
        if low is None or high is None or low > 0 or high < 0 or high - low > 0.5 / fref:
            continue
        left, right = levels[index], levels[index + 1]
        for _ in range(50):
            middle = (left + right) / 2
            if offset(middle) < 0:
                left = middle
            else:
                right = middle
        return (left + right) / 2
    raise LoopError(f"the model gives no phase error of {error * 1e12:.1f} ps between vl and vh "
                    f"at code {state['code']}, band {state['band']}, Select {state['sel']}")


def model_step(p, fref, tree_delay, state, start_error, before_cycles=CYCLES_BEFORE_STEP,
               cycles=RESPONSE_CYCLES, step=STEP):
    """The model's run of the transistors' step: from the phase error of the first cycle after
    arming, with the logic's outputs of state held, before_cycles to the step and cycles after.

    Returns the response as step_response does, and the model's errors from the first cycle."""
    if before_cycles % 4:
        raise ValueError("the model steps ck_ref between logic cycles, every fourth reference")
    # reference edges half a period off the logic clock's, so that every logic cycle takes
    # exactly four of them and the step lands on the edge it is meant for
    plant = model_loop.Plant(p, fref, tree_delay, start_phase=0.5 / fref)
    plant.polarity = state["sel"]
    plant.vctrl = matching_vctrl(p, fref, tree_delay, state, start_error)
    drive = {"code": state["code"], "band": state["band"], "sel": state["sel"], "pd_en": 0,
             "preset": 0, "code_chg": 0}

    # the line runs with the detector off, then the detector is armed as on the transistors
    for _ in range(MODEL_WARMUP_LOGIC_CYCLES):
        plant.logic_cycle(drive)
    first = len(plant.history)
    drive["pd_en"] = 1
    while len(plant.history) < first + before_cycles:
        plant.logic_cycle(drive)
    step_index = len(plant.history)
    plant.phase_step(step)
    while len(plant.history) < step_index + cycles + 2:
        plant.logic_cycle(drive)
    if first != 4 * MODEL_WARMUP_LOGIC_CYCLES or step_index != first + before_cycles:
        raise LoopError(f"the model took {first} and {step_index} reference edges where "
                        f"{4 * MODEL_WARMUP_LOGIC_CYCLES} and {first + before_cycles} were due")
    records = plant.history[first:step_index + cycles]
    ref = np.array([record["time"] for record in records])
    errors = np.array([np.nan if record["phase_error"] is None else record["phase_error"]
                       for record in records])
    return step_response(ref, errors, ref[before_cycles], cycles), errors


def settling_results(path):
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LoopError(f"the settling run left no readable results: {error}") from error
    for key in ("history", "records", "release_ref"):
        if key not in found:
            raise LoopError(f"the settling run's results lack {key}")
    return found


def settling_run(folder, params_path, fref, tree_delay):
    """The control logic in Icarus around the fitted model, from reset to lock held."""
    results = folder / "settling.json"
    if results.exists():
        results.unlink()
    env = {"LOOP_PARAMS": str(params_path), "LOOP_FREF": repr(float(fref)),
           "LOOP_TREE": repr(float(tree_delay)), "LOOP_RESULTS": str(results)}
    tests, failed, _ = runner.run("tb.settling", folder, env=env)
    if failed:
        raise LoopError(f"the settling run failed, see {folder / 'cocotb.log'}")
    return settling_results(results)


def settling_figures(found, fref):
    """Lock figures of the model's settling run from the detector's arming to its end, the same
    measurement as on the transistors with a missing edge as nan."""
    history = found["history"]
    records = found["records"]
    armed = [index for index, entry in enumerate(history)
             if index >= found["release_ref"] and entry["pd_en"] and not entry["preset"]]
    if not armed:
        raise LoopError("the logic never armed the detector in the settling run")
    first = armed[0]
    errors = np.array([np.nan if entry["phase_error"] is None else entry["phase_error"]
                       for entry in history[first:-1]])
    if errors.size == 0:
        raise LoopError("the settling run ends as the detector is armed")
    results = {"locked_cycles": measure.locked_cycles(errors, LOCK_TOLERANCE),
               "edge_fault_cycles": int(np.count_nonzero(np.isnan(errors)))}
    if np.isfinite(errors[0]):
        results["start_error_ps"] = abs(float(errors[0])) * 1e12
    if results["locked_cycles"]:
        results["static_error_ps"] = measure.static_error(errors, results["locked_cycles"]) * 1e12
    final = history[-1]
    selects = [record["sel"] for record in records]
    state = {"code": final["code"], "band": final["band"], "sel": final["sel"],
             "vctrl": final["vctrl"], "flips": sum(1 for a, b in zip(selects, selects[1:]) if a != b),
             "lock": records[-1]["lock"], "arm_ref": first,
             "searched": (records[-1]["code"], records[-1]["band"])}
    return results, errors, state


# the two forms

def simulate(setup, text, name):
    """Write and run a deck in the setup's folder; returns its CPU and wall seconds.

    The run ends by its own stop time, with no wall-clock limit."""
    deck_path = setup.folder / f"{name}.sp"
    deck_path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    begun = clock.time()
    ngspice.run(deck_path, setup.folder)
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, clock.time() - begun


def subfolder(setup, name):
    """A copy of setup that runs its decks in a folder of its own."""
    part = copy.copy(setup)
    part.folder = setup.folder / name
    part.folder.mkdir(parents=True, exist_ok=True)
    (part.folder / ".spiceinit").write_text(corners.spiceinit_text())
    return part


def logic_clock_faults(table, vdd, fref, begin, end):
    """Four-cycle windows from begin to end without exactly one clk_logic rising edge."""
    period = 1.0 / fref
    edges = measure.crossings(table["time"], table["v(clk_logic)"], vdd / 2, "rise")
    starts = begin + 4 * period * np.arange(int((end - begin) / (4 * period)))
    counts = np.searchsorted(edges, starts + 4 * period) - np.searchsorted(edges, starts)
    return int(np.count_nonzero(counts != 1))


def first_armed_edge(fref):
    """The first rising edge of ck_ref after run 2 arms the detector."""
    period = 1.0 / fref
    return FIRST_EDGE + period * math.ceil((SPLIT_ARM_TIME - FIRST_EDGE) / period)


def start_level(table, vdd, when):
    """vctrl at the last rising edge of ck_int before when."""
    edges = measure.crossings(table["time"], table["v(xdut.ck_int)"], vdd / 2, "rise")
    edges = edges[edges < when]
    if edges.size == 0:
        raise LoopError(f"no ck_int edge before {when * 1e9:.2f} ns in the start run")
    return float(np.interp(edges[-1], table["time"], table["ctrl"]))


def start_state(setup, fref, stages, state, max_step):
    """Run 1's state with vctrl started so low that it stands at run 1's level at the arming
    cycle's ck_int edge, and the CPU seconds of the short run that shows how far it moves.

    From the operating point, where the ramps sit at ground, vctrl follows the first ramp up
    through the rise comparator's input and keeps about 5 mV of it, which the loop's own
    level before a reset does not hold."""
    part = subfolder(setup, "start")
    until = first_armed_edge(fref) + 0.5 / fref
    text, columns, nets = deck(part, fref, stages, until, None, False, state, max_step,
                               probe=True)
    cpu, _ = simulate(part, text, "loop")
    table = measure.read_table(part.folder / "loop.dat", columns + nets)
    measured = start_level(table, setup.corner.vdd, until)
    return dict(state, vctrl=2 * state["vctrl"] - measured, measured=measured), cpu


def split_times(fref):
    """Time of run 2's phase step, a quarter period before the first stepped edge, and its stop
    time, half a period after the last cycle that the step response reads."""
    period = 1.0 / fref
    step_at = first_armed_edge(fref) + CYCLES_BEFORE_STEP * period - period / 4
    return step_at, step_at + CYCLES_AFTER_STEP * period


def split_form(setup, p, fref, stages, tree_delay, max_step):
    """Run 1 on the model from reset, run 2 on transistors from its locked state. Returns the
    printed groups, each a list of comment lines and a dict of figures."""
    vdd = setup.corner.vdd

    # run 1: the model settles with the logic acting
    params_path = setup.folder / "model" / "params.toml"
    found = settling_run(setup.folder / "settling", params_path, fref, tree_delay)
    settle, settle_errors, state = settling_figures(found, fref)
    np.savetxt(setup.folder / "settling_errors.txt", settle_errors)
    first = {"start_error_ps": settle.get("start_error_ps"),
             "settling_locked_cycles": settle["locked_cycles"],
             "settling_edge_fault_cycles": settle["edge_fault_cycles"],
             "settling_flips": state["flips"],
             "settling_static_error_ps": settle.get("static_error_ps")}
    notes = [f"# run 1, settling (model): the fitted model with the logic in Icarus from reset; "
             f"searched code {state['searched'][0]}, band {state['searched'][1]}, "
             f"{state['flips']} Select flips, lock {'held' if state['lock'] else 'not held'} at "
             f"the end, vctrl {state['vctrl']:.4f} V, Select {state['sel']}"]
    groups = [(notes, first)]

    # run 2: the transistors from that state, then the phase step
    start, start_cpu = start_state(setup, fref, stages, state, max_step)
    step_at, stop = split_times(fref)
    text, columns, nets = deck(setup, fref, stages, stop, step_at, False, start, max_step,
                               probe=True)
    cpu, wall = simulate(setup, text, "loop")
    table = measure.read_table(setup.folder / "loop.dat", columns + nets)
    ref, errors, _ = cycle_errors(table, vdd, fref, SPLIT_ARM_TIME, stop)
    write_errors(setup.folder / "errors.txt", ref, errors)
    faults = edge_fault_notes(table, vdd, fref, SPLIT_ARM_TIME, stop)
    second = {}
    if np.isfinite(errors[0]):
        second["transistor_start_error_ps"] = float(errors[0]) * 1e12
    second["edge_fault_cycles"] = int(np.count_nonzero(np.isnan(errors)))
    second["logic_clock_faults"] = logic_clock_faults(table, vdd, fref, SPLIT_ARM_TIME, stop)
    held, _ = figures(table, vdd, fref, SPLIT_ARM_TIME, step_at)
    for name in ("locked_cycles", "static_error_ps", "cycle_scatter_ps", "largest_jump_ps",
                 "power_mw", "tree_delay_ps", "vctrl_locked_v"):
        if name in held:
            second[name] = held[name]
    after = ref >= step_at
    lost = ""
    try:
        second["step_correction_ok"] = correction_sign(ref[after], errors[after], table["ctrl"],
                                                       table["time"])
    except ValueError as error:
        # the figures of the lock before the step still stand; those of the step are not printed
        lost = f"# run 2: {error} after the step, so no step figure is printed"
    second["cpu_s"] = cpu
    notes = [f"# run 2, transistors (schematic): the whole top level, the logic's outputs held "
             f"by kit cells at run 1's code, band and Select, vctrl started at "
             f"{start['vctrl']:.4f} V so that it stands at run 1's {state['vctrl']:.4f} V at the "
             f"arming cycle's ck_int edge (start run {start['measured']:.4f} V, ngspice cpu "
             f"{start_cpu:.0f} s), armed at {SPLIT_ARM_TIME * 1e9:g} ns, ck_ref stepped by "
             f"{STEP * 1e12:g} ps at {step_at * 1e9:.3f} ns, {CYCLES_AFTER_STEP} cycles after "
             f"it; lock figures from the final locked cycles before the step; ngspice cpu "
             f"{cpu:.0f} s, wall {wall:.0f} s"]
    notes += faults
    if lost:
        notes.append(lost)
    groups.append((notes, second))

    # the model runs the same step from the same state
    if "tree_delay_ps" in held and not lost:
        measured = step_response(ref, errors, step_at, RESPONSE_CYCLES)
        modelled, modelled_errors = model_step(p, fref, held["tree_delay_ps"] * 1e-12, state,
                                               errors[0])
        write_responses(setup.folder / "step.txt", measured, modelled)
        np.savetxt(setup.folder / "model_errors.txt", modelled_errors)
        notes = [f"# run 2 against the fitted model (model) run from run 2's phase error at "
                 f"arming, with the same code, band, Select, tree delay and step, over "
                 f"{RESPONSE_CYCLES} cycles after the step"]
        groups.append((notes, {"step_mismatch_pct": step_mismatch(measured, modelled, STEP)}))
    return groups


def full_form(setup, p, fref, stages, tree_delay, max_step):
    """One transistor run with the logic from reset, then the model's run of its step."""
    period = 1.0 / fref
    vdd = setup.corner.vdd
    arm_estimate = RESET + SEARCH_LOGIC_CYCLES * 4 * period
    step_at = FIRST_EDGE + period * math.ceil((arm_estimate + FULL_SETTLE_CYCLES * period
                                               - FIRST_EDGE) / period) - period / 4
    stop = step_at + (CYCLES_AFTER_STEP + 1) * period
    text, columns, nets = deck(setup, fref, stages, stop, step_at, True, None, max_step, probe=True)
    cpu, wall = simulate(setup, text, "loop")
    table = measure.read_table(setup.folder / "loop.dat", columns + nets)
    armed = measure.crossings(table["time"], table["v(pd_en)"], vdd / 2, "rise")
    if armed.size == 0:
        raise LoopError("the logic never raised pd_en")
    arm_time = float(armed[0])
    start = logic_state(table, arm_time + period, vdd)
    at_step = logic_state(table, step_at, vdd)
    selects = flips(table, vdd)
    held, _ = figures(table, vdd, fref, arm_time, step_at)
    ref, errors, _ = cycle_errors(table, vdd, fref, arm_time, stop)
    write_errors(setup.folder / "errors.txt", ref, errors)
    held["flips"] = int(selects.size)
    held["cpu_s"] = cpu
    notes = [f"# transistors (schematic) with the logic through d_cosim from reset, automatic "
             f"mode: searched code {start['code']}, band {start['band']}, detector armed at "
             f"{arm_time * 1e9:.2f} ns, Select flips at "
             f"{', '.join(f'{when * 1e9:.1f}' for when in selects) or 'none'} ns, lock "
             f"{'declared' if at_step['lock'] else 'not declared'} at the step, ck_ref stepped by "
             f"{STEP * 1e12:g} ps at {step_at * 1e9:.3f} ns; lock figures from the cycles before "
             f"the step; ngspice cpu {cpu:.0f} s, wall {wall:.0f} s"]
    notes += aliasing_notes(table, vdd, fref, arm_time, step_at)
    groups = [(notes, held)]
    if "tree_delay_ps" in held:
        measured = step_response(ref, errors, step_at, RESPONSE_CYCLES)
        stepped = int(np.flatnonzero(ref >= step_at)[0])
        begin = stepped - CYCLES_BEFORE_STEP
        if begin < 0 or not np.isfinite(errors[begin]):
            raise LoopError("no single-edge cycle to start the model's run of the step from")
        modelled, _ = model_step(p, fref, held["tree_delay_ps"] * 1e-12, at_step, errors[begin])
        write_responses(setup.folder / "step.txt", measured, modelled)
        notes = [f"# the step against the fitted model (model) run from the phase error "
                 f"{CYCLES_BEFORE_STEP} cycles before it, with the same code, band, Select, tree "
                 f"delay and step, over {RESPONSE_CYCLES} cycles after it"]
        groups.append((notes, {"step_mismatch_pct": step_mismatch(measured, modelled, STEP)}))
    return groups


def edge_fault_notes(table, vdd, fref, begin, end):
    """Cycles from begin to end with a missing or extra edge, counted by net, and the time of
    the first of them, as comment lines; none when every cycle has single edges."""
    missing = [name for name in ("time", "ckref", "ckfb", "out") if name not in table]
    if missing:
        raise ValueError(f"no column {', '.join(missing)} to count edges in")
    period = 1.0 / fref
    ref, errors, edges = cycle_errors(table, vdd, fref, begin, end)
    faults = np.isnan(errors)
    if not np.any(faults):
        return []
    if edges is None:
        silent = [name for name, column in (("ck_fb", "ckfb"), ("dll_out", "out"))
                  if measure.crossings(table["time"], table[column], vdd / 2, "rise").size == 0]
        kinds = f"{' and '.join(silent)} rose nowhere in the run"
    else:
        fb, out = edges
        fb_counts = measure.edges_per_cycle(ref, fb, period)
        out_counts = measure.edges_per_cycle(ref, out, period,
                                             shift=measure.typical_lag(out, fb, period))
        kinds = (f"ck_fb none in {np.count_nonzero(fb_counts == 0)} and more than one in "
                 f"{np.count_nonzero(fb_counts > 1)}, dll_out none in "
                 f"{np.count_nonzero(out_counts == 0)} and more than one in "
                 f"{np.count_nonzero(out_counts > 1)}")
    first = int(np.flatnonzero(faults)[0])
    return [f"# run 2: {np.count_nonzero(faults)} cycles with a missing or extra edge, the first "
            f"from the ck_ref edge at {ref[first] * 1e9:.2f} ns; {kinds}"]


def aliasing_notes(table, vdd, fref, begin, end):
    """Reference cycles in which max was high while the logic read max_s low at every edge of
    clk_logic: the max-aliasing hazard."""
    period = 1.0 / fref
    time = table["time"]
    falls = measure.crossings(time, table["ckref"], vdd / 2, "fall")
    falls = falls[(falls > begin) & (falls < end)]
    high = [when for when in falls if np.interp(when, time, table["v(xdut.max)"]) > vdd / 2]
    if not high:
        return []
    logic = measure.crossings(time, table["v(clk_logic)"], vdd / 2, "rise")
    logic = logic[(logic > high[0]) & (logic < high[-1] + 8 * period)]
    seen = [when for when in logic if np.interp(when, time, table["v(max_s)"]) > vdd / 2]
    first_cycle = int(round((high[0] - FIRST_EDGE) / period))
    return [f"# max high at {len(high)} ck_ref falling edges from cycle {first_cycle} "
            f"({high[0] * 1e9:.1f} ns) to {high[-1] * 1e9:.1f} ns; max_s high at {len(seen)} of "
            f"{logic.size} clk_logic edges in that span"]


def write_errors(path, ref, errors):
    with open(path, "w") as handle:
        for when, error in zip(ref, errors):
            handle.write(f"{when:.6e} {error:.6e}\n")


def write_responses(path, measured, modelled):
    with open(path, "w") as handle:
        handle.write("cycle transistors_s model_s\n")
        for index, (first, second) in enumerate(zip(measured, modelled)):
            handle.write(f"{index} {first:.6e} {second:.6e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--form", choices=["full", "split"], default="",
                        help="full: the logic from reset on transistors; split: the model "
                             "settles, the transistors run from its locked state")
    parser.add_argument("--fref", type=float, default=400e6)
    parser.add_argument("--start-lag", type=float, default=START_LAG,
                        help="phase error to aim the tree replica at, seconds, ck_fb late")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--params", default="",
                        help="a parameter file already fitted at the corner, in place of the fit")
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    begun = clock.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    setup = decks.Setup("loop", args.corner, (), args.folder)
    corner = setup.corner
    form = args.form or FORMS.get(corner.name, "split")
    if os.environ.get("SIGNOFF_CORNER") and (args.max_step != MAX_STEP or args.params):
        raise SystemExit("a sign-off run fits the model and integrates at the bench's own "
                         "largest step")
    period = 1.0 / args.fref

    try:
        if args.params:
            p, fit_cpu = given_params(setup.folder / "model", args.params), 0.0
        else:
            p, fit_cpu = fitted_params(setup.folder / "model", corner.name)
        code, band = predicted_search(p, args.fref)
        tree_setup = subfolder(setup, "tree")
        text, nodes = tree_deck(tree_setup)
        tree_cpu, _ = simulate(tree_setup, text, "tree")
        table = measure.read_table(tree_setup.folder / "tree.dat",
                                   ["v(dll_out)"] + [f"v({node})" for node in nodes])
        delays = tree_delays(table, nodes, corner.vdd)
        line = line_at(p, args.fref, code, band, p.vinit, 1)
        stages, predicted = choose_stages(line, delays, period, args.start_lag)
        replica_cpu, _ = simulate(tree_setup, replica_deck(tree_setup, stages), "replica")
        table = measure.read_table(tree_setup.folder / "replica.dat", ["v(dll_out)", "v(ck_fb)"])
        tree_delay = float(tree_delays(table, ["ck_fb"], corner.vdd)[0])
        print(f"# corner {corner.name}, {args.fref / 1e6:g} MHz, {form} form; model fit "
              f"{fit_cpu:.0f} s and tree decks {tree_cpu + replica_cpu:.0f} s of ngspice cpu")
        print(f"# model search: code {code}, band {band}; line delay at vinit {line * 1e12:.0f} ps;"
              f" tree replica of {stages} {TREE_CELL} with {TREE_WIRE_FF} fF each, "
              f"{delays[stages - 1] * 1e12:.0f} ps in the chain and {tree_delay * 1e12:.1f} ps "
              f"from og with the loads of ck_fb, predicted start error {predicted * 1e12:.0f} ps")
        form_run = split_form if form == "split" else full_form
        groups = form_run(setup, p, args.fref, stages, tree_delay, args.max_step)
    except (LoopError, ValueError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"loop bench failed: {error}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"# bench total: {cpu:.0f} s of child cpu, {clock.time() - begun:.0f} s wall")
    for notes, results in groups:
        for line in notes:
            print(line)
        decks.print_figures({name: value for name, value in results.items() if value is not None})


if __name__ == "__main__":
    main()
