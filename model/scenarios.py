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
LOCK_RUN_LOGIC_CYCLES = 110
FLIP_STEP = 0.3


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
    then on; None when the run ends without both."""
    held = loop.lock_held_from(loop.release_cycle)
    if held is None:
        return None
    lock_ref = loop.records[held]["ref"] - loop.release_ref
    errors = loop.phase_errors(loop.release_ref)
    errors = errors[:len(errors) - 1]
    settled = settled_from(errors)
    if settled is None:
        return None
    return max(lock_ref, settled)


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
        loop = await from_reset(dut, plant, fref, LOCK_RUN_LOGIC_CYCLES)
        cycles = lock_cycles(loop)
        flips = len(loop.changes("sel", loop.release_cycle))
        runs.append({"tree": tree, "phase": phase, "cycles": cycles, "flips": flips,
                     "code": loop.records[-1]["code"], "band": loop.records[-1]["band"],
                     "error": loop.records[-1]["error"]})
    write("lock", runs)


async def flip_case(dut, p, fref, tree, step):
    plant = model_loop.Plant(p, fref, tree, 0.0)
    loop = await from_reset(dut, plant, fref, 90)
    before = len(loop.records)
    start_ref = len(plant.history)
    plant.phase_step(step)
    await loop.run(60)
    flips = loop.changes("sel", before - 1)
    if not flips:
        return None
    flip_ref = loop.records[flips[0]]["ref"] + 1
    errors = loop.phase_errors(flip_ref)
    errors = errors[:len(errors) - 1]
    settled = settled_from(errors)
    return {"tree": tree, "step": step, "flips": len(flips), "start_ref": start_ref,
            "recovery": None if settled is None else settled}


@cocotb.test()
async def select_flips(dut):
    """Phase steps of 0.3 T each way from lock, which leave the window and flip Select, over
    tree delays from 0 to 2.2 periods."""
    p, fref, period = settings()
    Loop(dut, model_loop.Plant(p, fref, 0.0), fref).start()
    runs = []
    for index in range(12):
        tree = TREE_SPAN * period * index / 11
        for sign in (1, -1):
            for size in (FLIP_STEP, 2 * FLIP_STEP):
                found = await flip_case(dut, p, fref, tree, sign * size * period)
                if found is not None:
                    runs.append(found)
                    break
    write("flips", runs)


@cocotb.test()
async def tree_sweeps(dut):
    """The tree delay swept up through 2.2 periods and back down, tracked through its flips."""
    p, fref, period = settings()
    Loop(dut, model_loop.Plant(p, fref, 0.0), fref).start()
    rate = 1e-12
    results = []
    for direction in (1, -1):
        start = 0.0 if direction > 0 else TREE_SPAN * period
        plant = model_loop.Plant(p, fref, start, 0.0)
        loop = await from_reset(dut, plant, fref, 90)
        sweep_ref = len(plant.history)
        steps = int(TREE_SPAN * period / rate / 4)
        for _ in range(steps):
            plant.tree_delay += direction * 4 * rate
            await loop.step()
        await loop.run(40)
        errors = loop.phase_errors(sweep_ref)[:-1]
        missing = sum(1 for error in errors if error is None)
        flips = len(loop.changes("sel", len(loop.records) - steps - 40))
        worst = max((abs(error) for error in errors[-40 * 4:] if error is not None), default=None)
        results.append({"direction": direction, "flips": flips, "missing_edges": missing,
                        "final_worst": worst, "locked": loop.records[-1]["lock"]})
    write("sweeps", results)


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
            loop = await from_reset(dut, plant, fref, 90)
            code = loop.records[-1]["code"]
            for step in range(500):
                plant.set_params(blended(first, second, (step + 1) / 500))
                await loop.step()
            await loop.run(60)
            tail = loop.phase_errors(len(plant.history) - 60 * 4)[:-1]
            errors = [error for error in tail if error is not None]
            flips = len(loop.changes("sel", len(loop.records) - 560))
            misses = sum(record["miss"] for record in plant.history[-2000:])
            results.append({"case": name, "tree": tree, "code": code, "flips": flips,
                            "misses": misses, "missing_edges": len(tail) - len(errors),
                            "final_worst": max(map(abs, errors)) if errors else None,
                            "locked": loop.records[-1]["lock"]})
    write("drift", results)
