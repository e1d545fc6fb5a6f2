"""Run 1 of the loop bench as a cocotb test: the control logic around the fitted model from
reset until it holds lock.

The bench passes LOOP_PARAMS (the fitted parameters), LOOP_FREF, LOOP_TREE (the tree replica's
delay) and LOOP_RESULTS (a JSON file that the run writes) through the environment.
"""

import json
import os
from pathlib import Path

import cocotb

from model import loop as model_loop
from model import params as model_params
from tb.harness import Loop

SETTLE_LOGIC_CYCLES = 120
HOLD_LOGIC_CYCLES = 8


@cocotb.test()
async def settling(dut):
    """The fitted model from reset, until the logic has held lock for HOLD_LOGIC_CYCLES."""
    p = model_params.load(os.environ["LOOP_PARAMS"])
    fref = float(os.environ["LOOP_FREF"])
    plant = model_loop.Plant(p, fref, float(os.environ["LOOP_TREE"]))
    loop = Loop(dut, plant, fref)
    loop.start()
    await loop.reset()
    held = 0
    for _ in range(SETTLE_LOGIC_CYCLES):
        record = await loop.step()
        held = held + 1 if record["lock"] else 0
        if held > HOLD_LOGIC_CYCLES:
            break
    keys = ("time", "phase_error", "vctrl", "sel", "code", "band", "pd_en", "preset")
    history = [{key: entry[key] for key in keys} for entry in plant.history]
    records = [{key: record[key] for key in ("cycle", "ref", "code", "band", "sel", "pd_en",
                                             "preset", "lock")}
               for record in loop.records]
    Path(os.environ["LOOP_RESULTS"]).write_text(json.dumps(
        {"history": history, "records": records, "release_ref": loop.release_ref}))
