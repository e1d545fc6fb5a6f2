"""The control logic closed around the loop model, for cocotb tests on dll_ctrl.

At each rising edge of clk the logic's outputs are read and handed to the plant, which runs four
reference cycles and returns what the logic samples at the next rising edge. Those values are
driven onto the logic's inputs at the falling edge in between.
"""

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

DRIVE = ("code", "band", "sel", "pd_en", "preset", "code_chg")
SENSE = ("hit_s", "max_s", "min_s", "miss_s", "early", "late")
STATUS = ("lock", "loss_of_lock", "error", "status_sel", "status_band", "watchdog")


class HarnessError(RuntimeError):
    pass


def read(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise HarnessError(f"{name} is {value} at a rising edge of clk")
    return int(value)


class Loop:
    """One dll_ctrl instance and the plant it controls.

    override, when set, is called with each logic cycle's record and returns a dict of sense
    values to put on the logic's inputs in place of the plant's (a stimulus, not a model).
    """

    def __init__(self, dut, plant, fref):
        self.dut = dut
        self.plant = plant
        self.fref = fref
        self.records = []
        self.release_cycle = None
        self.override = None
        self.clock = None
        self.configure()
        dut.rst.value = 1
        for name in SENSE:
            getattr(dut, name).value = 0

    def start(self):
        """Start clk at f_ref/4; returns the clock task."""
        period_ps = round(4e12 / self.fref)
        self.clock = Clock(self.dut.clk, period_ps, unit="ps").start(start_high=False)
        return self.clock

    def configure(self, duty=4, mode=0, sel_value=1, slope=0):
        """Write the configuration registers; the logic synchronises them."""
        self.dut.duty_reg.value = duty
        self.dut.mode_reg.value = mode
        self.dut.sel_value_reg.value = sel_value
        self.dut.slope_reg.value = slope

    async def reset(self, cycles=2):
        """Hold rst for some cycles while the plant runs on the reset outputs, then release it."""
        await FallingEdge(self.dut.clk)
        self.dut.rst.value = 1
        for _ in range(cycles):
            await self.step()
        self.dut.rst.value = 0
        self.release_cycle = len(self.records)
        self.release_ref = len(self.plant.history)

    async def step(self):
        """One logic cycle; returns its record."""
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        drive = {name: read(getattr(dut, name), name) for name in DRIVE}
        status = read(dut.status, "status")
        record = dict(drive)
        record.update(cycle=len(self.records), ref=len(self.plant.history),
                      duty=read(dut.duty, "duty"), status=status)
        record.update({name: (status >> bit) & 1 for bit, name in enumerate(STATUS)})
        sense = self.plant.logic_cycle(drive)
        record["plant"] = dict(sense)
        if self.override is not None:
            sense.update(self.override(record) or {})
        record["sense"] = dict(sense)
        self.records.append(record)
        await FallingEdge(dut.clk)
        for name in SENSE:
            getattr(dut, name).value = int(sense[name])
        return record

    async def run(self, cycles, until=None):
        """Step up to cycles logic cycles, or until until(record) is true; returns the last
        record."""
        record = None
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                break
        return record

    # views of the run

    def since_release(self):
        return self.records[self.release_cycle:]

    def changes(self, name, start=0):
        return changes(self.records, name, start)

    def lock_held_from(self, start=0):
        return lock_held_from(self.records, start)

    def phase_errors(self, first_ref, last_ref=None):
        """Phase errors of the plant's reference cycles in a range; None marks a missing edge."""
        history = self.plant.history[first_ref:last_ref]
        return [entry["phase_error"] for entry in history]


def changes(records, name, start=0):
    """Logic cycles at which an output took a new value, from record start on."""
    found = []
    for previous, record in zip(records[start:], records[start + 1:]):
        if record[name] != previous[name]:
            found.append(record["cycle"])
    return found


def lock_held_from(records, start=0):
    """First logic cycle of the final run of lock high, or None when lock is low at the end."""
    records = records[start:]
    if not records or not records[-1]["lock"]:
        return None
    index = len(records) - 1
    while index > 0 and records[index - 1]["lock"]:
        index -= 1
    return records[index]["cycle"]


def within(errors, limit):
    """True when every cycle has an edge and every error is within limit."""
    return bool(errors) and all(error is not None and abs(error) <= limit for error in errors)
