"""Runs of the control logic around the fitted model for the model bench, as cocotb tests.

The bench passes its files through the environment: MODEL_PARAMS (the corner's parameters),
MODEL_PARAMS_COLD and MODEL_PARAMS_HOT (the S2 case), MODEL_FREF (one reference frequency) and
MODEL_RESULTS (a JSON file that the runs write). Each test records figures, never verdicts; the
bench judges nothing either, signoff holds the figures to the limits.
"""

import json
import os

import cocotb

from model import loop as model_loop
from model import params as model_params
from tb.harness import Loop

PHASE_LIMIT = 30e-12
STARTS = 64
TREE_SPAN = 2.2
# run lengths in logic cycles of four reference cycles
LOCK_RUN = 75
SETTLE_RUN = 64
DRIFT_RUN = 500
TAIL_RUN = 60
SWEEP_RATE = 1e-12
# a recovered flip holds its error within the limit this many reference cycles
HOLD = 60


def settings():
    fref = float(os.environ["MODEL_FREF"])
    return model_params.load(os.environ["MODEL_PARAMS"]), fref, 1.0 / fref


def write(key, value):
    path = os.environ["MODEL_RESULTS"]
    found = {}
    if os.path.isfile(path):
        with open(path) as handle:
            found = json.load(handle)
    found[key] = value
    with open(path, "w") as handle:
        json.dump(found, handle, indent=1)


def settled_from(errors, limit=PHASE_LIMIT):
    """Index from which every cycle has an edge within limit, or None."""
    index = len(errors)
    while index > 0 and errors[index - 1] is not None and abs(errors[index - 1]) <= limit:
        index -= 1
    return index if index < len(errors) else None


async def from_reset(dut, plant, fref, cycles):
    loop = Loop(dut, plant, fref)
    await loop.reset()
    await loop.run(cycles)
    return loop


def lock_cycles(loop):
    """Reference cycles from reset release to lock held with the error inside the limit from
    then on; None when the run ends without both, or with them for fewer than HOLD cycles."""
    held = loop.lock_held_from(loop.release_cycle)
    if held is None:
        return None
    lock_ref = loop.records[held]["ref"] - loop.release_ref
    errors = loop.phase_errors(loop.release_ref)
    errors = errors[:len(errors) - 1]
    settled = settled_from(errors)
    if settled is None:
        return None
    found = max(lock_ref, settled)
    return found if found <= len(errors) - HOLD else None


@cocotb.test()
async def lock_from_reset(dut):
    """64 start phases of the reference against the logic clock, with tree delays spread over
    0 to 2.2 periods."""
    p, fref, period = settings()
    clock = Loop(dut, model_loop.Plant(p, fref, 0.0), fref)
    clock.start()
    runs = []
    for index in range(STARTS):
        tree = TREE_SPAN * period * index / (STARTS - 1)
        phase = period * ((index * 37) % STARTS) / STARTS
        plant = model_loop.Plant(p, fref, tree, phase)
        loop = await from_reset(dut, plant, fref, LOCK_RUN)
        cycles = lock_cycles(loop)
        flips = len(loop.changes("sel", loop.release_cycle))
        runs.append({"tree": tree, "phase": phase, "cycles": cycles, "flips": flips,
                     "code": loop.records[-1]["code"], "band": loop.records[-1]["band"],
                     "error": loop.records[-1]["error"]})
    write("lock", {"cap": 4 * LOCK_RUN, "runs": runs})


def back_within(errors, limit=PHASE_LIMIT, hold=HOLD):
    """First index from which hold cycles in a row have an edge within limit, or None."""
    run = 0
    for index, error in enumerate(errors):
        run = run + 1 if error is not None and abs(error) <= limit else 0
        if run == hold:
            return index + 1 - hold
    return None


def flip_recoveries(loop, first_cycle):
    """Recovery of every Select change from logic cycle first_cycle on: reference cycles from
    the change until the error is back within the limit for hold cycles, looked for up to the
    next change or the end of the run; None where that never happens, with the cycles it had."""
    found = []
    refs = [loop.records[cycle]["ref"] + 1 for cycle in loop.changes("sel", first_cycle)]
    for index, flip_ref in enumerate(refs):
        last_ref = refs[index + 1] if index + 1 < len(refs) else len(loop.plant.history) - 1
        errors = loop.phase_errors(flip_ref, last_ref)
        found.append({"ref": flip_ref, "recovery": back_within(errors), "span": len(errors)})
    return found


@cocotb.test()
async def tree_sweeps(dut):
    """The tree delay swept up through 2.2 periods and back down, tracked through its flips;
    the flips give the recovery figure."""
    p, fref, period = settings()
    Loop(dut, model_loop.Plant(p, fref, 0.0), fref).start()
    results = []
    for direction in (1, -1):
        start = 0.0 if direction > 0 else TREE_SPAN * period
        plant = model_loop.Plant(p, fref, start, 0.0)
        loop = await from_reset(dut, plant, fref, SETTLE_RUN)
        sweep_ref = len(plant.history)
        sweep_cycle = len(loop.records) - 1
        steps = int(TREE_SPAN * period / SWEEP_RATE / 4)
        for _ in range(steps):
            plant.tree_delay += direction * 4 * SWEEP_RATE
            await loop.step()
        await loop.run(TAIL_RUN)
        errors = loop.phase_errors(sweep_ref)[:-1]
        missing = sum(1 for error in errors if error is None)
        recoveries = flip_recoveries(loop, sweep_cycle)
        worst = max((abs(error) for error in errors[-4 * TAIL_RUN:] if error is not None),
                    default=None)
        results.append({"direction": direction, "flips": len(recoveries),
                        "recoveries": recoveries, "missing_edges": missing,
                        "final_worst": worst, "locked": loop.records[-1]["lock"]})
    write("sweeps", {"rate": SWEEP_RATE, "runs": results})


def blended(cold, hot, weight):
    values = {name: cold.values[name] + weight * (hot.values[name] - cold.values[name])
              for name in cold.values}
    return model_params.Params(values, dict(cold.sources), cold.path)


@cocotb.test()
async def temperature_drift(dut):
    """Design review S2: the slope searched at one temperature extreme, then the temperature
    moves to the other over 2000 reference cycles with no new search."""
    p, fref, period = settings()
    cold = model_params.load(os.environ["MODEL_PARAMS_COLD"])
    hot = model_params.load(os.environ["MODEL_PARAMS_HOT"])
    Loop(dut, model_loop.Plant(p, fref, 0.0), fref).start()
    results = []
    for name, first, second in (("cold_to_hot", cold, hot), ("hot_to_cold", hot, cold)):
        for tree in (0.3 * period, 1.1 * period, 1.9 * period):
            plant = model_loop.Plant(first, fref, tree, 0.0)
            loop = await from_reset(dut, plant, fref, SETTLE_RUN)
            code = loop.records[-1]["code"]
            for step in range(DRIFT_RUN):
                plant.set_params(blended(first, second, (step + 1) / DRIFT_RUN))
                await loop.step()
            await loop.run(TAIL_RUN)
            tail = loop.phase_errors(len(plant.history) - TAIL_RUN * 4)[:-1]
            errors = [error for error in tail if error is not None]
            flips = len(loop.changes("sel", len(loop.records) - DRIFT_RUN - TAIL_RUN))
            misses = sum(record["miss"] for record in plant.history[-4 * DRIFT_RUN:])
            results.append({"case": name, "tree": tree, "code": code, "flips": flips,
                            "misses": misses, "missing_edges": len(tail) - len(errors),
                            "final_worst": max(map(abs, errors)) if errors else None,
                            "locked": loop.records[-1]["lock"]})
    write("drift", {"tail": 4 * TAIL_RUN, "runs": results})
