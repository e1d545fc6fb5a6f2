"""Named cases of the logic testbench: dll_ctrl in Icarus, closed around the loop model.

Each case prints one line, PASS or FAIL with its name and what it checked, and fails its cocotb
test when any check fails. A failed check shows as "missed: TEXT". A precondition is a condition
of the scenario rather than of the logic; when one fails the case ends there, and its line starts
"FAIL NAME: precondition LABEL missed: TEXT", which jingle_ramp.logic_bench reads.
"""

import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock

from model import loop as model_loop
from model import params as model_params
from sim import search
from tb.harness import Loop, within

ROOT = Path(__file__).resolve().parent.parent

# plant parameters: the model's parameter file for the typical corner, or LOGIC_MODEL_PARAMS
PARAMS = Path(os.environ.get("LOGIC_MODEL_PARAMS", ROOT / "model" / "params" / "typical.toml"))

# timing of the logic as the architecture sets it, in logic cycles; never read from the design
PRESET_CYCLES = 2
TREE_WAIT_CYCLES = 2
HOLDOFF_CYCLES = 8
LOCK_SAMPLES = 8
UNLOCK_SAMPLES = 4
WATCHDOG_CYCLES = 4
BAND_TRIAL_CODE = 20
CONFIG_LATENCY = 4

# the specification's figures that the cases hold the loop to
LOCK_LIMIT_REFS = 200
PHASE_LIMIT = 30e-12

# tree delays of the cold starts, one to two periods as in the clock tree's span
COLD_TREE = {400e6: 3.1e-9, 200e6: 7.3e-9}

# a calibration that cannot succeed: every ramp slope halved, so that vref_amp would need codes
# above 31 in both bands (the search at full slope ends between 20 and 31)
FAILED_SLOPE_SCALE = 0.5

# a step of ck_ref, as a fraction of the period, that ends one ramp before its crossing
LONE_MISS_STEP = 0.45

# a rise comparator that cannot fire near the bottom of the window, as at slow (design review
# D3): its recovery lengthened until the ramp has reached this fraction of the window above vl
DEAD_FRACTION = 0.15

# the locked point above the lowest level that fires, less than one missing edge's dn moves vctrl
DEAD_MARGIN = 0.04

MISSED = "missed: "


class Case:
    def __init__(self, name):
        self.name = name
        self.results = []
        self.unmet = None

    def check(self, ok, text):
        if MISSED in text:
            raise ValueError(f"{self.name}: a check's text may not hold {MISSED!r}")
        self.results.append((bool(ok), text))
        return bool(ok)

    def precondition(self, ok, label, text):
        """A condition of the scenario; when it fails the case ends here."""
        if not label or any(character.isspace() for character in label) or MISSED in text:
            raise ValueError(f"{self.name}: precondition label {label!r} or text unusable")
        if ok:
            self.results.append((True, text))
            return
        self.unmet = (label, text)
        self.finish()

    def finish(self):
        failed = [text for ok, text in self.results if not ok]
        passed = [text for ok, text in self.results if ok]
        if not self.results and self.unmet is None:
            failed = ["no check ran"]
        shown = []
        if self.unmet is not None:
            label, text = self.unmet
            shown.append(f"precondition {label} {MISSED}{text}")
        shown += [f"{MISSED}{text}" for text in failed] + passed
        verdict = "FAIL" if len(shown) > len(passed) else "PASS"
        print(f"{verdict} {self.name}: " + "; ".join(shown), flush=True)
        assert verdict == "PASS", f"{self.name}: " + "; ".join(shown[:len(shown) - len(passed)])


def params():
    return model_params.load(PARAMS)


def start_clock(dut, fref):
    Clock(dut.clk, round(4e12 / fref), unit="ps").start(start_high=False)


def period(fref):
    return 1.0 / fref


def tree_for(plant_params, fref, code, band, vctrl, sel=1, shortest=0.3e-9):
    """Tree delay that puts the locked point at vctrl in the polarity sel."""
    line = model_loop.line_delay(plant_params, fref, code, band, vctrl, inverted=(sel == 0))
    if line is None:
        raise ValueError(f"no dll_out edge at vctrl {vctrl:.3f} V, code {code}, band {band}")
    tree = (-line) % period(fref)
    while tree < shortest:
        tree += period(fref)
    return tree


def reachable(plant_params, fref, code, band, tree, sel):
    """vctrl inside the window whose line delay plus the tree is whole periods, or None."""
    best = None
    steps = 400
    for index in range(steps + 1):
        vctrl = plant_params.vl + (plant_params.vh - plant_params.vl) * index / steps
        line = model_loop.line_delay(plant_params, fref, code, band, vctrl, inverted=(sel == 0))
        if line is None:
            continue
        offset = (line + tree + period(fref) / 2) % period(fref) - period(fref) / 2
        if best is None or abs(offset) < abs(best[1]):
            best = (vctrl, offset)
    if best is None or abs(best[1]) > 5e-12:
        return None
    return best[0]


async def search_only(dut, plant_params, fref):
    """Code and band that the search returns, from a short run of its own."""
    loop = Loop(dut, model_loop.Plant(plant_params, fref, COLD_TREE[fref], 0.0), fref)
    await loop.reset()
    record = await loop.run(40, until=lambda entry: entry["pd_en"])
    if not record["pd_en"]:
        raise RuntimeError("the search did not end within 40 logic cycles")
    return record["code"], record["band"]


async def locked_loop(dut, plant_params, fref, tree, mode=0, sel_value=1, cycles=120):
    """A loop from reset, run until lock has held for LOCK_SAMPLES cycles or cycles pass."""
    loop = Loop(dut, model_loop.Plant(plant_params, fref, tree, 0.0), fref)
    loop.configure(mode=mode, sel_value=sel_value)
    await loop.reset()
    await run_to_lock(loop, cycles)
    return loop


async def run_to_lock(loop, cycles):
    """Run until lock has held for LOCK_SAMPLES cycles, or cycles pass."""
    count = 0

    def held(record):
        nonlocal count
        count = count + 1 if record["lock"] else 0
        return count >= LOCK_SAMPLES

    await loop.run(cycles, until=held)


def settled(loop, case, refs_after, what):
    """Lock held at the end and phase error within the limit over the last refs_after cycles."""
    last = loop.records[-1]
    errors = loop.phase_errors(len(loop.plant.history) - refs_after, -1)
    worst = max((abs(error) for error in errors if error is not None), default=math.inf)
    case.check(last["lock"], f"{what}: lock high at the end")
    case.check(within(errors, PHASE_LIMIT),
               f"{what}: phase error within 30 ps over the last {refs_after - 1} reference "
               f"cycles (worst {worst * 1e12:.1f} ps)")


def select_changes(loop, start=0):
    return loop.changes("sel", start)


def falls(loop, start):
    """Logic cycles after start at which pd_en fell."""
    pairs = zip(loop.records[start:], loop.records[start + 1:])
    return [record["cycle"] for previous, record in pairs
            if previous["pd_en"] and not record["pd_en"]]


def requested_by_plant(loop, cycle):
    """True when the request that pd_en fell for came from a flag of the plant's own."""
    sample = loop.records[cycle - 1]
    return sample["sense"] == sample["plant"] and any(
        sample["plant"][name] for name in ("max_s", "min_s", "miss_s"))


def plant_flags(record):
    return [name for name in ("max_s", "min_s", "miss_s") if record["plant"][name]]


def watchdog_quiet(case, loop, start, what):
    set_at = [record["cycle"] for record in loop.records[start:] if record["watchdog"]]
    case.check(not set_at, f"{what}: watchdog bit 0 throughout"
                           + (f" (set from cycle {set_at[0]})" if set_at else ""))


def sar_codes(hits, band_hit):
    """Codes that the search must drive, and its result, for the hit answers it was given."""
    found = search.trials([band_hit] + list(hits))
    return [code for code, _ in found.trials], found.code, found.error


# cold start and band choice

async def cold_start(dut, fref, expected_band):
    name = f"cold_start_{fref / 1e6:.0f}"
    case = Case(name)
    start_clock(dut, fref)
    plant_params = params()
    loop = Loop(dut, model_loop.Plant(plant_params, fref, COLD_TREE[fref], 0.0), fref)
    await loop.reset()
    await loop.run(120)
    release = loop.release_ref
    held = loop.lock_held_from(loop.release_cycle)
    if case.check(held is not None, "lock declared and held to the end of 120 logic cycles"):
        lock_ref = loop.records[held]["ref"]
        case.check(lock_ref - release <= LOCK_LIMIT_REFS,
                   f"lock {lock_ref - release} reference cycles after reset release "
                   f"(limit {LOCK_LIMIT_REFS})")
        errors = loop.phase_errors(lock_ref, -1)
        case.check(within(errors, PHASE_LIMIT),
                   f"phase error within 30 ps over the {len(errors)} cycles from lock on")
    last = loop.records[-1]
    case.check(last["band"] == expected_band and 20 <= last["code"] <= 31 and not last["error"],
               f"band {last['band']} and code {last['code']} (band {expected_band}, code 20 to "
               f"31, no error)")
    case.check(len(select_changes(loop, loop.release_cycle)) <= 1,
               f"{len(select_changes(loop, loop.release_cycle))} Select changes (at most one)")
    watchdog_quiet(case, loop, 0, "search and cold start")
    case.finish()


@cocotb.test()
async def cold_start_400(dut):
    await cold_start(dut, 400e6, 0)


@cocotb.test()
async def cold_start_200(dut):
    await cold_start(dut, 200e6, 1)


async def band_choice(dut, fref, expected_band):
    case = Case(f"band_choice_{fref / 1e6:.0f}")
    start_clock(dut, fref)
    loop = Loop(dut, model_loop.Plant(params(), fref, COLD_TREE[fref], 0.0), fref)
    await loop.reset()
    await loop.run(40, until=lambda entry: entry["pd_en"])
    records = loop.since_release()

    # the trials start at the third edge after release, past the reset synchroniser
    # the record after an edge holds what the logic samples at the next edge
    reads = [records[index] for index in (2, 4, 6, 8, 10, 12)]
    trial_codes = [records[index]["code"] for index in (2, 3, 5, 7, 9, 11)]
    trial_bands = [records[index]["band"] for index in (2, 3, 5, 7, 9, 11)]
    hits = [record["sense"]["hit_s"] for record in reads]
    case.check(trial_codes[0] == BAND_TRIAL_CODE and trial_bands[0] == 0,
               f"band trial at code {trial_codes[0]}, band {trial_bands[0]} (20, high band)")
    case.check(all(band == hits[0] for band in trial_bands[1:]),
               f"hit {hits[0]} at the band trial gives band {trial_bands[1]} "
               f"(expected {expected_band})")
    case.check(trial_bands[1] == expected_band, f"band {trial_bands[1]} at {fref / 1e6:.0f} MHz")
    codes, result, _ = sar_codes(hits[1:], hits[0])
    case.check(trial_codes == codes, f"trial codes {trial_codes} follow the hits {hits[1:]}")
    final = records[-1]
    case.check(final["code"] == result and 20 <= result <= 31,
               f"search ends at code {final['code']}, one above the largest code without a "
               f"hit ({result - 1}), within 20 to 31")
    marked = all(record["code_chg"] == int(record["code"] != previous["code"]
                                           or record["band"] != previous["band"])
                 for previous, record in zip(records[2:], records[3:]))
    case.check(marked, "code_chg high in exactly the logic cycles that follow a code change")
    case.finish()


@cocotb.test()
async def band_choice_400(dut):
    await band_choice(dut, 400e6, 0)


@cocotb.test()
async def band_choice_200(dut):
    await band_choice(dut, 200e6, 1)


@cocotb.test()
async def calibration_fails(dut):
    case = Case("calibration_fails")
    fref = 400e6
    start_clock(dut, fref)
    base = params()
    slow = base.replace(**{name: getattr(base, name) * FAILED_SLOPE_SCALE
                           for name in ("slope_per_code_high", "slope_offset_high",
                                        "slope_per_code_low", "slope_offset_low")})
    loop = Loop(dut, model_loop.Plant(slow, fref, COLD_TREE[fref], 0.0), fref)
    await loop.reset()
    await loop.run(30)
    records = loop.since_release()
    case.check(not any(record["sense"]["hit_s"] for record in records[:16]),
               "no hit during the search with every slope halved")
    last = records[-1]
    case.check(last["code"] == 31 and last["band"] == 0,
               f"code {last['code']}, band {last['band']} (31, high band)")
    case.check(last["error"] == 1, f"error bit {last['error']} (1)")
    # the ramps at half slope miss vinit, so in automatic mode Select may flip after arming
    armed = [record for record in records if record["pd_en"] and not record["preset"]]
    case.check(armed and all(record["code"] == 31 for record in armed),
               f"the detector is armed at code 31 all the same ({len(armed)} armed cycles)")
    case.finish()


# Select control

def both_polarities(plant_params, fref, code, band):
    """The locked point in Select high farthest from the window's edges in both polarities,
    and that margin."""
    choice, margin = None, 0.0
    span = plant_params.vh - plant_params.vl
    for index in range(1, 40):
        vctrl = plant_params.vl + span * index / 40
        # the low end of the window may lie inside the rise comparator's recovery
        if model_loop.line_delay(plant_params, fref, code, band, vctrl) is None:
            continue
        tree = tree_for(plant_params, fref, code, band, vctrl)
        other = reachable(plant_params, fref, code, band, tree, 0)
        if other is None:
            continue
        nearest = min(vctrl - plant_params.vl, plant_params.vh - vctrl,
                      other - plant_params.vl, plant_params.vh - other)
        if nearest > margin:
            choice, margin = vctrl, nearest
    return choice, margin


async def overlap_loop(dut, case, fref):
    """A loop from reset whose target both polarities reach, or None when there is none."""
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    choice, margin = both_polarities(plant_params, fref, code, band)
    overlap_precondition(case, plant_params, choice, margin)
    tree = tree_for(plant_params, fref, code, band, choice)
    loop = Loop(dut, model_loop.Plant(plant_params, fref, tree, 0.0), fref)
    await loop.reset()
    return loop


def overlap_precondition(case, plant_params, choice, margin):
    span = plant_params.vh - plant_params.vl
    case.precondition(choice is not None and margin >= 0.05 * span, "overlap",
                      f"a target with {margin * 1e3:.0f} mV to the window's edges in both "
                      f"polarities (at least 5% of the window)")


class Stimulus:
    """max_s for one cycle once the detector has been armed for the hold-off and 4 cycles, which
    starts a flip; then, from the re-arming, held values for a number of cycles."""

    def __init__(self, loop, held, cycles):
        self.loop, self.held, self.cycles = loop, held, cycles
        self.pulse = self.flip = self.armed = None

    def __call__(self, record):
        records = self.loop.since_release()
        if self.pulse is None:
            armed = [entry for entry in records if entry["pd_en"]]
            if len(armed) > HOLDOFF_CYCLES + 4:
                self.pulse = record["cycle"]
                return {"max_s": 1}
            return None
        if self.flip is None:
            flips = select_changes(self.loop, self.pulse)
            self.flip = flips[0] if flips else None
        if self.flip is not None and self.armed is None and record["pd_en"]:
            self.armed = record["cycle"]
        if self.flip is not None and self.armed is None:
            return self.held.get("during")
        if self.armed is not None and record["cycle"] - self.armed < self.cycles:
            return self.held.get("after")
        return None


async def max_after_flip_case(dut, name, fref):
    """Design review R1: max high just after a flip waits for the hold-off."""
    case = Case(name)
    start_clock(dut, fref)
    for cycles, second in ((HOLDOFF_CYCLES + 2, True), (HOLDOFF_CYCLES - 2, False)):
        loop = await overlap_loop(dut, case, fref)
        stimulus = Stimulus(loop, {"after": {"max_s": 1}}, cycles)
        loop.override = stimulus
        await loop.run(80, until=lambda record: stimulus.armed is not None
                       and record["cycle"] > stimulus.armed + HOLDOFF_CYCLES + 6)
        if not case.check(stimulus.armed is not None,
                          f"one cycle of max_s flipped Select and the detector re-armed "
                          f"(max_s then held for {cycles} cycles)"):
            continue
        armed = stimulus.armed
        later = [cycle for cycle in select_changes(loop, armed) if cycle > armed]
        drops = falls(loop, armed)
        if second:
            case.check(drops and drops[0] == armed + HOLDOFF_CYCLES,
                       f"max_s held from the re-arming: pd_en falls "
                       f"{drops[0] - armed if drops else None} cycles after it ({HOLDOFF_CYCLES})")
            case.check(len(later) == 1 and later[0] == armed + HOLDOFF_CYCLES + PRESET_CYCLES,
                       f"the second flip comes {later[0] - armed if later else None} cycles "
                       f"after the re-arming ({HOLDOFF_CYCLES + PRESET_CYCLES})")
        else:
            own = [cycle for cycle in drops if not requested_by_plant(loop, cycle)]
            case.check(not own and (not drops or drops[0] >= armed + HOLDOFF_CYCLES),
                       f"max_s held for {cycles} cycles from the re-arming: no request taken "
                       f"before the hold-off's end and none from the stimulus "
                       f"({len(drops)} taken, {len(own)} from the stimulus)")
    case.finish()


@cocotb.test()
async def max_after_flip(dut):
    await max_after_flip_case(dut, "max_after_flip", 400e6)


# the same at 200 MHz, where the fitted model's two polarities share targets with margin
@cocotb.test()
async def max_after_flip_200(dut):
    await max_after_flip_case(dut, "max_after_flip_200", 200e6)


async def toggle_miss_case(dut, name, fref):
    """Design review C4: the miss of a toggle's held ramp requests no second flip."""
    case = Case(name)
    start_clock(dut, fref)
    loop = await overlap_loop(dut, case, fref)
    # the toggle's miss is stretched on the logic's input from the flip to two cycles past
    # the re-arming, so that the logic samples it whatever its phase
    stimulus = Stimulus(loop, {"during": {"miss_s": 1}, "after": {"miss_s": 1}}, 2)
    loop.override = stimulus
    await loop.run(150)
    if case.check(stimulus.armed is not None,
                  "one cycle of max_s flipped Select and the detector re-armed"):
        flip_ref = loop.records[stimulus.flip]["ref"]
        misses = [entry for entry in loop.plant.history[flip_ref - 4:flip_ref + 12]
                  if entry["miss"]]
        case.check(misses, f"the plant's held ramp made a miss after the toggle "
                           f"({len(misses)} reference cycles)")
        drops = falls(loop, stimulus.armed)
        own = [cycle for cycle in drops if not requested_by_plant(loop, cycle)]
        case.check(not own and (not drops or drops[0] >= stimulus.armed + HOLDOFF_CYCLES),
                   f"no request taken before the hold-off's end and none from the miss "
                   f"({len(drops)} taken later on the plant's own flags)")
        settled(loop, case, 40, "after the flip")
    case.finish()


@cocotb.test()
async def toggle_miss(dut):
    await toggle_miss_case(dut, "toggle_miss", 400e6)


# the same at 200 MHz, where the fitted model's two polarities share targets with margin
@cocotb.test()
async def toggle_miss_200(dut):
    await toggle_miss_case(dut, "toggle_miss_200", 200e6)


@cocotb.test()
async def flip_at_vh(dut):
    """A target a tenth of a period beyond the delay at vh in Select high must give one flip on
    max and a relock, at four phases of the reference against the logic clock."""
    case = Case("flip_at_vh")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    top = model_loop.line_delay(plant_params, fref, code, band, plant_params.vh)
    tree = (-(top + 0.1 * period(fref))) % period(fref)
    while tree < 0.3e-9:
        tree += period(fref)
    for quarter in range(4):
        phase = quarter * period(fref) / 4
        loop = Loop(dut, model_loop.Plant(plant_params, fref, tree, phase), fref)
        await loop.reset()
        await loop.run(100)
        flips = select_changes(loop, loop.release_cycle)
        stuck = loop.records[-1]["plant"]
        high = sum(entry["max"] for entry in loop.plant.history[-40:])
        case.check(len(flips) >= 1,
                   f"phase {quarter}/4 T: {len(flips)} Select changes (at least one); max high "
                   f"in {high} of the last 40 reference cycles, max_s {stuck['max_s']} at the "
                   f"last sample")
        if flips:
            settled(loop, case, 40, f"phase {quarter}/4 T, relock")
        watchdog_quiet(case, loop, 0, f"phase {quarter}/4 T")
    case.finish()


class PulsedMax(model_loop.Plant):
    """The plant with max at lockdet's synchroniser forced high in one reference cycle of four,
    the pattern that the detector's dn pulses can leave at vh, from a given cycle for a given
    number of cycles. The pump still takes max from the comparator."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.pulses = set()

    def flag_inputs(self, time):
        values = super().flag_inputs(time)
        cycle = math.floor((time - self.start_phase) / self.period)
        values["max"] = int(values["max"] or cycle in self.pulses)
        return values


@cocotb.test()
async def max_one_in_four(dut):
    """max high in one reference cycle of four, at each of the four phases against the logic
    clock: the held flag must reach a logic sample and flip Select."""
    case = Case("max_one_in_four")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    choice, margin = both_polarities(plant_params, fref, code, band)
    case.precondition(choice is not None, "overlap", "a target that both polarities reach")
    tree = tree_for(plant_params, fref, code, band, choice)
    for quarter in range(4):
        plant = PulsedMax(plant_params, fref, tree, 0.0)
        loop = Loop(dut, plant, fref)
        await loop.reset()
        await run_to_lock(loop, 120)
        start = len(loop.records)
        first = len(plant.history) + 4
        first += (quarter - first) % 4
        plant.pulses = {first, first + 4}
        await loop.run(60)
        flips = select_changes(loop, start - 1)
        if case.check(len(flips) == 1, f"phase {quarter}/4: {len(flips)} Select changes (one)"):
            requests = [record for record in loop.records[start:flips[0]]
                        if record["plant"]["max_s"]]
            taken = requests[0]["cycle"] + 1 + PRESET_CYCLES if requests else None
            case.check(taken == flips[0],
                       f"phase {quarter}/4: the first sample with max_s flips Select "
                       f"{flips[0] - requests[0]['cycle'] if requests else None} cycles later "
                       f"({1 + PRESET_CYCLES})")
            settled(loop, case, 40, f"phase {quarter}/4, relock")
        watchdog_quiet(case, loop, 0, f"phase {quarter}/4")
    case.finish()


async def select_write_armed_case(dut, name, fref):
    """Design review S3: Select written through mode and sel_value while the detector is armed."""
    case = Case(name)
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    choice, margin = both_polarities(plant_params, fref, code, band)
    overlap_precondition(case, plant_params, choice, margin)
    tree = tree_for(plant_params, fref, code, band, choice)
    loop = await locked_loop(dut, plant_params, fref, tree)
    case.check(loop.records[-1]["lock"] and loop.records[-1]["sel"] == 1,
               "locked in Select high before the write")
    written = len(loop.records)
    loop.configure(mode=1, sel_value=0)
    await loop.run(120)
    records = loop.records[written:]
    flips = select_changes(loop, written - 1)
    if case.check(len(flips) == 1, f"{len(flips)} Select change after the write (one)"):
        toggle = flips[0]
        before = loop.records[toggle - PRESET_CYCLES:toggle]
        case.check(all(not record["pd_en"] and record["preset"] for record in before),
                   f"pd_en low and preset high for the {PRESET_CYCLES} cycles before Select moves")
        armed = [record["cycle"] for record in records if record["cycle"] > toggle
                 and record["pd_en"]]
        case.check(armed and armed[0] - toggle >= 2,
                   f"pd_en rises {armed[0] - toggle if armed else None} cycles after the toggle "
                   f"(at least 2)")
    case.check(loop.records[-1]["sel"] == 0 and loop.records[-1]["loss_of_lock"] == 1,
               "Select held low, loss of lock recorded")
    settled(loop, case, 40, "relock in Select low")
    case.finish()


@cocotb.test()
async def select_write_armed(dut):
    await select_write_armed_case(dut, "select_write_armed", 400e6)


# the same at 200 MHz, where the fitted model's two polarities share targets with margin
@cocotb.test()
async def select_write_armed_200(dut):
    await select_write_armed_case(dut, "select_write_armed_200", 200e6)


@cocotb.test()
async def mode_three(dut):
    """The undefined mode 3 behaves as automatic."""
    case = Case("mode_three")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    tree = tree_for(plant_params, fref, code, band, plant_params.vinit)
    loop = await locked_loop(dut, plant_params, fref, tree)
    case.check(loop.records[-1]["lock"] and loop.records[-1]["sel"] == 1, "locked in Select high")
    written = len(loop.records)
    loop.configure(mode=3, sel_value=0, slope=(1 << 5) | 5)
    await loop.run(12)
    case.check(not select_changes(loop, written - 1) and loop.records[-1]["pd_en"]
               and loop.records[-1]["code"] == code and loop.records[-1]["lock"],
               "mode 3 with sel_value 0 and a slope written: Select, code and lock unchanged")

    # a stimulus of max for one cycle, taken as in automatic mode
    pulsed = len(loop.records)
    loop.override = lambda record: {"max_s": 1} if record["cycle"] == pulsed else None
    await loop.run(12)
    flips = select_changes(loop, pulsed)
    case.check(len(flips) == 1 and flips[0] == pulsed + 1 + PRESET_CYCLES,
               f"one cycle of max_s gives a toggle {flips[0] - pulsed if flips else None} "
               f"cycles later ({1 + PRESET_CYCLES})")
    case.finish()


# ramps without a rise crossing

def top_delay(plant_params, fref, code, band):
    """Line delay at the highest vctrl that still gives an edge, Select high."""
    low, high = plant_params.vl, plant_params.ramp_ceiling
    for _ in range(40):
        middle = (low + high) / 2
        if model_loop.line_delay(plant_params, fref, code, band, middle) is None:
            high = middle
        else:
            low = middle
    return model_loop.line_delay(plant_params, fref, code, band, low)


def drifted(plant_params, fref, code, band, vctrl):
    """The parameters with every slope lowered until the latest crossing that fires lies 10 mV
    under vctrl, and that scale."""
    ramp_time = (period(fref) - plant_params.release_delay + plant_params.reset_onset
                 - plant_params.comp_fire_lead)
    full = model_loop.slope(plant_params, code, band)
    low, high = 0.3, 1.0
    for _ in range(40):
        middle = (low + high) / 2
        top = model_loop.ramp_level(plant_params, full * middle, ramp_time)
        if top - plant_params.comp_offset < vctrl - 0.01:
            low = middle
        else:
            high = middle
    return plant_params.replace(
        slope_per_code_high=plant_params.slope_per_code_high * low,
        slope_offset_high=plant_params.slope_offset_high * low,
        slope_per_code_low=plant_params.slope_per_code_low * low,
        slope_offset_low=plant_params.slope_offset_low * low), low


class LaterParams(model_loop.Plant):
    """The plant with new parameters from a chosen reference cycle on, so that a change can
    start at any of the four reference cycles of a logic cycle."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.pending = None
        self.pending_ref = None

    def set_params_at(self, params, ref):
        self.pending, self.pending_ref = params, ref

    def _ref_rise(self):
        if self.pending is not None and len(self.history) >= self.pending_ref:
            self.set_params(self.pending)
            self.pending = None
        super()._ref_rise()


@cocotb.test()
async def miss_automatic(dut):
    """Design review S2 and V4: the ramp's top falls below vctrl after lock, in automatic mode,
    with the change at each reference cycle of a logic cycle; misses of the plant's own in two
    samples running must flip Select."""
    case = Case("miss_automatic")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    locked_at = plant_params.vh - 0.03
    tree = tree_for(plant_params, fref, code, band, locked_at)
    flipped = []
    for offset in range(4):
        where = f"change at reference cycle {offset}"
        plant = LaterParams(plant_params, fref, tree, 0.0)
        loop = Loop(dut, plant, fref)
        await loop.reset()
        await run_to_lock(loop, 120)
        case.precondition(loop.records[-1]["lock"], "locked",
                          f"{where}: locked near the top of the window ({locked_at:.3f} V)")
        lowered, scale = drifted(plant_params, fref, code, band, plant.history[-1]["vctrl"])
        changed = len(loop.records)
        plant.set_params_at(lowered, len(plant.history) + offset)
        await loop.run(150)

        # the first two samples after the change that carry a flag of the plant's own
        flagged = [record["cycle"] for record in loop.records[changed:] if plant_flags(record)]
        first = flagged[0] if flagged else None
        pair = ([loop.records[first], loop.records[first + 1]]
                if first is not None and first + 1 < len(loop.records) else [])
        if pair and all(plant_flags(record) == ["miss_s"] for record in pair):
            flipped.append(offset)
            flips = select_changes(loop, changed - 1)
            second = first + 1
            case.check(loop.records[second]["pd_en"] and not loop.records[second + 1]["pd_en"],
                       f"{where}: miss_s alone in two samples running, pd_en falls on the edge "
                       f"that takes the second")
            case.check(flips and flips[0] == second + 1 + PRESET_CYCLES,
                       f"{where}: Select toggles {flips[0] - second if flips else None} cycles "
                       f"after the second sample ({1 + PRESET_CYCLES})")
        watchdog_quiet(case, loop, changed, where)
        settled(loop, case, 40, f"{where}, slope at {scale:.2f}, relock")
    case.precondition(flipped, "alignment",
                      f"the plant's own miss_s alone in two samples running, at reference cycles "
                      f"{flipped} of the change (at least one)")
    case.finish()


async def drift_case(dut, name, mode, beyond=False):
    """Design review S2 and C4: the ramp's top falls below vctrl after lock; with beyond, the
    target then moves a tenth of a period past the delay at the ramp's top, under vh."""
    case = Case(name)
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    locked_at = plant_params.vh - 0.03
    tree = tree_for(plant_params, fref, code, band, locked_at)
    loop = await locked_loop(dut, plant_params, fref, tree, mode=mode, sel_value=1)
    case.precondition(loop.records[-1]["lock"], "locked",
                      f"locked near the top of the window ({locked_at:.3f} V)")
    lowered, scale = drifted(plant_params, fref, code, band, loop.plant.history[-1]["vctrl"])
    changed = len(loop.records)
    changed_ref = len(loop.plant.history)
    loop.plant.set_params(lowered)
    if beyond:
        top = top_delay(lowered, fref, code, band)
        tree = (-(top + 0.1 * period(fref))) % period(fref)
        while tree < 0.3e-9:
            tree += period(fref)
        loop.plant.tree_delay = tree
    await loop.run(150)
    misses = [entry for entry in loop.plant.history[changed_ref:] if entry["miss"]]
    case.precondition(misses, "misses",
                      f"ramps without a rise crossing after the slope fell to {scale:.2f} of its "
                      f"value ({len(misses)} reference cycles)")
    seen = [record["cycle"] for record in loop.records[changed:] if record["sense"]["miss_s"]]
    flips = select_changes(loop, changed - 1)
    watchdog = loop.records[-1]["watchdog"]
    if mode == 0:
        if case.check(seen and flips, "miss_s seen and Select flipped"):
            request = loop.records[flips[0] - PRESET_CYCLES - 1]
            before = loop.records[flips[0] - PRESET_CYCLES - 2]
            flags = [name for name in ("max_s", "min_s") if request["sense"][name]]
            if request["sense"]["miss_s"] and before["sense"]["miss_s"]:
                flags.append("miss_s in two samples running")
            # the missing edges can also slip the detector, whose dn then runs vctrl to vl
            case.check(flags and request["sense"] == request["plant"],
                       f"the flip was requested by the plant's own {', '.join(flags) or 'nothing'}")
        watchdog_quiet(case, loop, changed, "automatic mode")
        settled(loop, case, 40, "relock in the other polarity")
    elif beyond:
        case.check(seen, f"miss_s seen by the logic ({len(seen)} cycles)")
        case.check(not flips, f"{len(flips)} Select changes in mode 1 (none), watchdog bit "
                              f"{watchdog}")
        tail = loop.plant.history[-41:-1]
        edges = sum(1 for entry in tail if entry["phase_error"] is not None)
        case.check(edges >= 30, f"dll_out edges in {edges} of the last 40 reference cycles with "
                                f"the target out of reach (at least 30)")
    else:
        case.check(not flips, f"{len(flips)} Select changes (none), watchdog bit {watchdog}")
        settled(loop, case, 40, "recovered")
    case.finish()


@cocotb.test()
async def miss_select_held(dut):
    await drift_case(dut, "miss_select_held", 1)


@cocotb.test()
async def beyond_top_automatic(dut):
    await drift_case(dut, "beyond_top_automatic", 0, beyond=True)


@cocotb.test()
async def beyond_top_select_held(dut):
    await drift_case(dut, "beyond_top_select_held", 1, beyond=True)


# watchdog

async def edges_stopped_case(dut, name, mode):
    """Design review D3: a lost edge near the bottom of the window, where the rise comparator
    cannot fire, lets the detector's reference-first dn run vctrl to vl with min and miss set."""
    case = Case(name)
    fref = 400e6
    start_clock(dut, fref)
    base = params()
    code, band = await search_only(dut, base, fref)
    lowest = base.vl + DEAD_FRACTION * (base.vh - base.vl)
    recovery = model_loop.crossing_delay(base, model_loop.slope(base, code, band),
                                         lowest + base.comp_offset)
    plant_params = base.replace(comp_recovery=max(base.comp_recovery, recovery))
    tree = tree_for(plant_params, fref, code, band, lowest + DEAD_MARGIN)
    loop = Loop(dut, model_loop.Plant(plant_params, fref, tree, 0.0), fref)
    loop.configure(mode=mode, sel_value=1, slope=(band << 5) | code)
    await loop.reset()
    await run_to_lock(loop, 120)
    case.precondition(loop.records[-1]["lock"], "locked",
                      f"locked {DEAD_MARGIN * 1e3:.0f} mV above {lowest:.3f} V, below which the "
                      f"comparator's recovery of {plant_params.comp_recovery * 1e12:.0f} ps gives "
                      f"no edge")

    # ck_ref early, which ends one ramp before its crossing
    stepped = len(loop.records)
    stepped_ref = len(loop.plant.history)
    loop.plant.phase_step(-LONE_MISS_STEP * period(fref))
    await loop.run(150)
    drops = falls(loop, stepped)
    acted = drops[0] if drops else None
    before = loop.plant.history[stepped_ref:None if acted is None else loop.records[acted]["ref"]]
    stuck = [entry for entry in before
             if entry["phase_error"] is None and entry["min"] and entry["miss"]]
    case.precondition(len(stuck) >= 4, "edges",
                      f"ck_ref {LONE_MISS_STEP:.2f} T early: no dll_out edge, min and miss set, "
                      f"in {len(stuck)} reference cycles before pd_en fell (at least 4)")

    flips = select_changes(loop, stepped - 1)
    case.check(acted is not None, "pd_en fell after the edges stopped")
    if acted is not None and mode == 0:
        request = loop.records[acted - 1]
        case.check(flips and flips[0] == acted + PRESET_CYCLES and requested_by_plant(loop, acted),
                   f"a flip acted, requested by the plant's own {', '.join(plant_flags(request))}")
        watchdog_quiet(case, loop, 0, "automatic mode, the flip's request first")
    elif acted is not None:
        window = loop.records[acted - WATCHDOG_CYCLES:acted]
        case.check(all(record["sense"] == record["plant"] and plant_flags(record)
                       for record in window),
                   f"the plant's own min_s or miss_s in the {WATCHDOG_CYCLES} samples before "
                   f"pd_en fell")
        case.check(loop.records[acted]["watchdog"] and not loop.records[acted - 1]["watchdog"]
                   and all(record["watchdog"] for record in loop.records[acted:]),
                   "watchdog bit set on the edge that drops pd_en, and held")
        preset = loop.records[acted:acted + PRESET_CYCLES + TREE_WAIT_CYCLES]
        rearmed = loop.records[acted + PRESET_CYCLES + TREE_WAIT_CYCLES]
        case.check(all(not record["pd_en"] and record["preset"] for record in preset)
                   and rearmed["pd_en"] and not rearmed["preset"],
                   f"pd_en low and preset high for {PRESET_CYCLES + TREE_WAIT_CYCLES} cycles, "
                   f"then re-armed")
        case.check(not flips and all(record["code"] == code for record in loop.records[stepped:]),
                   f"{len(flips)} Select changes (none), code {code} kept")
    settled(loop, case, 40, "restart and relock")
    case.finish()


@cocotb.test()
async def edges_stopped_automatic(dut):
    await edges_stopped_case(dut, "edges_stopped_automatic", 0)


@cocotb.test()
async def edges_stopped_select_held(dut):
    await edges_stopped_case(dut, "edges_stopped_select_held", 1)


@cocotb.test()
async def edges_stopped_override(dut):
    await edges_stopped_case(dut, "edges_stopped_override", 2)


def schedule(start, entries):
    """A stimulus: entries maps logic cycles from start to the flags put on the logic's inputs."""
    table = {start + offset: flags for offset, flags in entries.items()}
    return lambda record: table.get(record["cycle"])


# flags shorter than the watchdog's run, then runs of exactly its length, on a locked loop
SHORT_FLAGS = {0: {"max_s": 1}, 2: {"min_s": 1},
               4: {"max_s": 1}, 5: {"max_s": 1}, 6: {"max_s": 1},
               8: {"min_s": 1}, 9: {"min_s": 1}, 10: {"min_s": 1},
               12: {"miss_s": 1},
               14: {"miss_s": 1}, 15: {"miss_s": 1}, 16: {"miss_s": 1},
               18: {"max_s": 1}, 19: {"min_s": 1}, 20: {"max_s": 1},
               22: {"max_s": 1}, 23: {"max_s": 1}, 24: {"max_s": 1},
               26: {"max_s": 1}, 27: {"max_s": 1}, 28: {"max_s": 1}}
SHORT_SPAN = 31


@cocotb.test()
async def held_flags(dut):
    """Design review V1: with Select held, flags of up to three samples running and a lone miss
    leave pd_en and preset alone; four samples running start the watchdog's preset on the
    edge that takes the fourth. The flags are a stimulus on the logic's inputs."""
    case = Case("held_flags")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    tree = tree_for(plant_params, fref, code, band, plant_params.vinit)
    for mode in (1, 2):
        loop = Loop(dut, model_loop.Plant(plant_params, fref, tree, 0.0), fref)
        loop.configure(mode=mode, sel_value=1, slope=(band << 5) | code)
        await loop.reset()
        await run_to_lock(loop, 120)
        case.precondition(loop.records[-1]["lock"], "locked", f"mode {mode}: locked at vinit")

        start = len(loop.records)
        loop.override = schedule(start, SHORT_FLAGS)
        await loop.run(SHORT_SPAN)
        loop.override = None
        span = loop.records[start:start + SHORT_SPAN]
        case.precondition(not any(plant_flags(record) for record in span), "quiet",
                          f"mode {mode}: no flag of the plant's own under the stimulus")
        case.check(all(record["pd_en"] and not record["preset"] and not record["watchdog"]
                       for record in span) and not select_changes(loop, start - 1),
                   f"mode {mode}: pd_en high, preset low, watchdog bit 0 and Select unchanged "
                   f"through max_s and min_s of one to three samples running, runs of three "
                   f"apart by one sample, a lone miss_s and three running")

        for flag in ("max_s", "miss_s", "min_s"):
            await run_to_lock(loop, 120)
            start = len(loop.records)
            loop.override = schedule(start, {offset: {flag: 1}
                                             for offset in range(WATCHDOG_CYCLES)})
            await loop.run(WATCHDOG_CYCLES + PRESET_CYCLES + TREE_WAIT_CYCLES + 2)
            loop.override = None
            drops = falls(loop, start - 1)
            acted = drops[0] if drops else None
            case.check(acted == start + WATCHDOG_CYCLES,
                       f"mode {mode}: {flag} in {WATCHDOG_CYCLES} samples running drops pd_en "
                       f"{acted - start if acted is not None else None} cycles after the first "
                       f"({WATCHDOG_CYCLES})")
            if acted is not None:
                preset = loop.records[acted:acted + PRESET_CYCLES + TREE_WAIT_CYCLES]
                case.check(loop.records[acted]["watchdog"] and all(
                    record["preset"] and not record["pd_en"] for record in preset),
                           f"mode {mode}: watchdog bit set, preset high and pd_en low for "
                           f"{PRESET_CYCLES + TREE_WAIT_CYCLES} cycles")
            case.check(not select_changes(loop, start - 1), f"mode {mode}: no Select change")
        await run_to_lock(loop, 120)
        settled(loop, case, 40, f"mode {mode}: relock")
    case.finish()


@cocotb.test()
async def lone_miss(dut):
    """A ck_ref edge that comes early cuts one ramp short; that one miss must recover through
    dn in automatic mode, while a miss in two samples running flips Select."""
    case = Case("lone_miss")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    choice, margin = both_polarities(plant_params, fref, code, band)
    tree = tree_for(plant_params, fref, code, band, choice if choice else plant_params.vinit)
    loop = await locked_loop(dut, plant_params, fref, tree)
    case.check(loop.records[-1]["lock"], "locked in automatic mode")

    # a phase step of ck_ref
    stepped = len(loop.records)
    stepped_ref = len(loop.plant.history)
    loop.plant.phase_step(-LONE_MISS_STEP * period(fref))
    await loop.run(60)
    misses = sum(entry["miss"] for entry in loop.plant.history[stepped_ref:])
    seen = [record["cycle"] for record in loop.records[stepped:] if record["sense"]["miss_s"]]
    case.check(misses == 1, f"ck_ref {LONE_MISS_STEP:.2f} T early: {misses} ramps without a "
                            f"crossing (one)")
    case.check(len(seen) == 1, f"miss_s in {len(seen)} logic samples (one)")
    case.check(not select_changes(loop, stepped - 1), "no Select change")
    settled(loop, case, 40, "after the step")
    watchdog_quiet(case, loop, 0, "lone miss")

    # miss_s in two samples running, a stimulus
    if choice is not None:
        pulsed = len(loop.records)
        loop.override = lambda record: ({"miss_s": 1} if record["cycle"] in (pulsed, pulsed + 1)
                                        else None)
        await loop.run(12)
        flips = select_changes(loop, pulsed)
        case.check(len(flips) == 1 and flips[0] == pulsed + 2 + PRESET_CYCLES,
                   f"miss_s in two samples running gives a toggle "
                   f"{flips[0] - pulsed if flips else None} cycles after the first "
                   f"({2 + PRESET_CYCLES})")
    case.finish()


# slope override

async def override_case(dut, name, offset=None, value=None):
    """Design review R11: a slope written over the searched one holds Select."""
    case = Case(name)
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    target = value if value is not None else code + offset
    target = max(0, min(31, target))
    tree = tree_for(plant_params, fref, code, band, plant_params.vinit)
    loop = await locked_loop(dut, plant_params, fref, tree, mode=1, sel_value=1)
    case.check(loop.records[-1]["lock"], f"locked at code {code} with Select held high")
    expect_lock = reachable(plant_params, fref, target, band, tree, 1) is not None
    written = len(loop.records)
    loop.configure(mode=2, sel_value=1, slope=(band << 5) | target)
    await loop.run(120)
    records = loop.records[written:]
    moved = [record for record in records if record["code"] != code]
    if case.check(moved, f"code moved to {target}" if moved else "code never moved"):
        first = moved[0]["cycle"]
        case.check(all(record["code"] == target and record["band"] == band
                       for record in loop.records[first:]),
                   f"code {target} and band {band} held after the write")
        case.check(loop.records[first]["code_chg"] and not loop.records[first + 1]["code_chg"],
                   "code_chg high for the one cycle of the change")
        before = loop.records[first - PRESET_CYCLES:first + 1]
        case.check(all(not record["pd_en"] for record in before),
                   "pd_en low before the code moved")
    flips = select_changes(loop, written - 1)
    case.check(not flips, f"{len(flips)} Select changes (none)")
    held = loop.lock_held_from(written)
    if expect_lock:
        settled(loop, case, 40, f"code {target} reaches the target, relock")
    else:
        case.check(held is None, f"code {target} cannot reach the target in the window: "
                                 f"no lock at the end")
    case.finish()


@cocotb.test()
async def override_zero(dut):
    await override_case(dut, "override_zero", value=0)


@cocotb.test()
async def override_below(dut):
    await override_case(dut, "override_k_minus_2", offset=-2)


@cocotb.test()
async def override_above(dut):
    await override_case(dut, "override_k_plus_4", offset=4)


@cocotb.test()
async def override_top(dut):
    await override_case(dut, "override_31", value=31)


# lock detection and reset

@cocotb.test()
async def loss_and_relock(dut):
    case = Case("loss_and_relock")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    tree = tree_for(plant_params, fref, code, band, plant_params.vinit)
    loop = await locked_loop(dut, plant_params, fref, tree)
    case.check(loop.records[-1]["lock"] and not loop.records[-1]["loss_of_lock"],
               "locked, no loss of lock before the step")
    # a step of ck_ref alone passes through the delay line to ck_fb, so the tree delay steps
    stepped = len(loop.records)
    loop.plant.tree_delay += 0.2 * period(fref)
    await loop.run(100)
    records = loop.records[stepped:]
    dropped = [record["cycle"] for record in records if not record["lock"]]
    if case.check(dropped, "lock fell after a tree delay step of 0.2 T"):
        case.check(dropped[0] - stepped <= UNLOCK_SAMPLES + 2,
                   f"lock fell {dropped[0] - stepped} logic cycles after the step "
                   f"(within {UNLOCK_SAMPLES + 2})")
        case.check(all(record["loss_of_lock"] for record in loop.records[dropped[0]:]),
                   "loss of lock set and held")
    case.check(not select_changes(loop, stepped - 1), "no Select change")
    settled(loop, case, 40, "relock after the step")
    watchdog_quiet(case, loop, 0, "tree delay step")
    case.finish()


@cocotb.test()
async def lock_count(dut):
    """Design review V1: lock after exactly 8 in-window samples running and lost after exactly 4
    out of it. The out-of-window samples are a stimulus (early high on the logic's input); the
    in-window ones are the plant's own."""
    case = Case("lock_count")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    tree = tree_for(plant_params, fref, code, band, plant_params.vinit)
    loop = await locked_loop(dut, plant_params, fref, tree)
    case.precondition(loop.records[-1]["lock"], "locked", "locked at vinit")

    out = {"early": 1}
    pattern = {0: out, 1: out, 2: out, 4: out, 5: out, 6: out,
               8: out, 9: out, 10: out, 11: out, 19: out}
    start = len(loop.records)
    loop.override = schedule(start, pattern)
    await loop.run(30)
    loop.override = None
    records = loop.records[start:]
    case.precondition(all(not (record["plant"]["early"] or record["plant"]["late"]
                               or record["plant"]["miss_s"]) for record in records),
                      "window", "the plant's own samples in the window throughout")

    lock = [record["lock"] for record in records]
    case.check(all(lock[1:9]),
               "lock kept through three out-of-window samples, one in, three out, one in")
    case.check(lock[11] and not lock[12],
               f"lock held after 3 out-of-window samples running and lost after the 4th "
               f"(lock {lock[11]}, then {lock[12]})")
    case.check(records[12]["loss_of_lock"] and not records[11]["loss_of_lock"],
               "loss of lock set on the edge that drops lock")
    case.check(not any(lock[12:20]),
               "no lock after 7 in-window samples running, one out of the window next")
    case.check(not lock[27] and all(lock[28:]),
               f"lock declared after the 8th in-window sample running and not the 7th "
               f"(lock {lock[27]}, then {lock[28]})")
    case.check(not any(record["watchdog"] for record in records)
               and all(record["pd_en"] for record in records),
               "detector armed and watchdog bit 0 throughout")
    case.finish()


@cocotb.test()
async def reset_in_search(dut):
    case = Case("reset_in_search")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    loop = Loop(dut, model_loop.Plant(plant_params, fref, COLD_TREE[fref], 0.0), fref)
    await loop.reset()
    await loop.run(9)
    middle = loop.records[-1]
    trials = len(loop.changes("code", loop.release_cycle))
    case.check(middle["preset"] and not middle["pd_en"] and trials >= 2,
               f"in the search, {trials} trial codes driven, when rst rises")
    await loop.reset()
    reset_records = loop.records[-2:]
    case.check(all(record["code"] == BAND_TRIAL_CODE and record["band"] == 0 and record["sel"]
                   and record["preset"] and not record["pd_en"] and record["status"] == 0b01000
                   for record in reset_records),
               "outputs at their reset values while rst is high")
    await loop.run(120)
    searched = [record for record in loop.since_release() if record["pd_en"]]
    case.check(searched and searched[0]["code"] == code and searched[0]["band"] == band,
               f"the search run again gives code {searched[0]['code'] if searched else None} "
               f"(undisturbed search: {code})")
    settled(loop, case, 40, "lock after the second search")
    case.finish()


# registers

@cocotb.test()
async def config_write(dut):
    """Design review V1: a configuration word is taken on the fourth edge after it appears, and
    a word held for one cycle, or bits that change on different edges, never show."""
    case = Case("config_write")
    fref = 400e6
    start_clock(dut, fref)
    plant_params = params()
    code, band = await search_only(dut, plant_params, fref)
    tree = tree_for(plant_params, fref, code, band, plant_params.vinit)
    loop = await locked_loop(dut, plant_params, fref, tree)
    case.precondition(loop.records[-1]["lock"] and loop.records[-1]["duty"] == 4, "locked",
                      "locked at vinit, duty 4")

    # a held write, 4 to 3
    start = len(loop.records)
    loop.configure(duty=3)
    await loop.run(CONFIG_LATENCY + 2)
    duty = [record["duty"] for record in loop.records[start:]]
    case.check(duty == [4] * (CONFIG_LATENCY - 1) + [3] * 3,
               f"duty 3 written: duty {duty} after each edge, taken on edge {CONFIG_LATENCY}")

    # a word on the inputs for one cycle
    start = len(loop.records)
    loop.configure(duty=6)
    await loop.step()
    loop.configure(duty=3)
    await loop.run(CONFIG_LATENCY + 2)
    duty = [record["duty"] for record in loop.records[start:]]
    case.check(6 not in duty and duty[-1] == 3, f"duty 6 for one cycle never taken: duty {duty}")

    # 3 to 4 with bit 2 a cycle ahead of bits 1 and 0, which shows 7 for one cycle
    start = len(loop.records)
    loop.configure(duty=7)
    await loop.step()
    loop.configure(duty=4)
    await loop.run(CONFIG_LATENCY + 2)
    duty = [record["duty"] for record in loop.records[start:]]
    case.check(7 not in duty and duty[CONFIG_LATENCY:] == [4] * 3
               and duty[CONFIG_LATENCY - 1] == 3,
               f"duty 4 with its bits a cycle apart: duty {duty}, 7 never shown, 4 taken on edge "
               f"{CONFIG_LATENCY} after the last bit")

    # mode 1 with sel_value 0 for one cycle
    start = len(loop.records)
    loop.configure(duty=4, mode=1, sel_value=0)
    await loop.step()
    loop.configure(duty=4, mode=0, sel_value=1)
    await loop.run(12)
    records = loop.records[start:]
    case.check(not select_changes(loop, start - 1) and all(
        record["pd_en"] and not record["preset"] and record["lock"] for record in records),
               "mode 1 with sel_value 0 for one cycle never taken: Select, pd_en and lock steady")
    case.finish()
