import math
from pathlib import Path

import pytest

from model import loop, params

CASES = Path(__file__).parent / "cases"
FREF = 400e6
PERIOD = 1 / FREF


@pytest.fixture
def base():
    return params.load(CASES / "model_params.toml")


def drive(**changes):
    values = dict(code=22, band=0, sel=1, pd_en=0, preset=1, code_chg=0)
    values.update(changes)
    return values


def run(plant, cycles, **changes):
    sense = None
    for _ in range(cycles):
        sense = plant.logic_cycle(drive(**changes))
    return sense


def errors(plant, start=0):
    return [record["phase_error"] for record in plant.history[start:]
            if record["phase_error"] is not None]


def wrapped(value):
    return (value + PERIOD / 2) % PERIOD - PERIOD / 2


# delay line

def test_known_slope_gives_known_delay(base):
    # 22 codes of 10 mV/ns from 0 V: vinit (0.288 V) is crossed 1309 ps after the release
    expected = 250e-12 + 150e-12 + 0.288 / 0.22e9 + 200e-12 + 300e-12
    assert loop.line_delay(base, FREF, 22, 0, 0.288) == pytest.approx(expected, rel=1e-9)

    plant = loop.Plant(base, FREF, 0.0, 0.0)
    run(plant, 6)
    assert errors(plant)[-1] == pytest.approx(wrapped(expected), abs=1e-15)


def test_low_band_halves_the_slope(base):
    high = loop.line_delay(base, FREF, 22, 0, 0.1)
    low = loop.line_delay(base, FREF, 22, 1, 0.1)
    assert low - high == pytest.approx(0.1 / 0.11e9 - 0.1 / 0.22e9, rel=1e-9)


def test_ramp_clips_towards_its_ceiling(base):
    slope = 0.22e9
    straight = base.ramp_knee / slope
    assert loop.ramp_level(base, slope, straight) == pytest.approx(base.ramp_knee)
    late = loop.ramp_level(base, slope, 3 * straight)
    assert base.ramp_knee < late < base.ramp_ceiling
    assert loop.ramp_level(base, slope, 100 * straight) == pytest.approx(base.ramp_ceiling)
    assert loop.crossing_delay(base, slope, base.ramp_ceiling) == math.inf
    level = 0.8
    elapsed = loop.crossing_delay(base, slope, level)
    assert elapsed > (level - base.ramp_start) / slope
    assert loop.ramp_level(base, slope, elapsed) == pytest.approx(level, abs=1e-9)


def test_reset_dead_time_and_late_crossing_lose_the_edge(base):
    # the ramp's usable span runs from the recovery to the fire lead before its reset
    assert loop.line_delay(base, FREF, 22, 0, 0.0) is None
    top = (PERIOD - 150e-12 + 50e-12 - 150e-12) * 0.22e9
    assert loop.line_delay(base, FREF, 22, 0, top - 0.001) is not None
    assert loop.line_delay(base, FREF, 22, 0, top + 0.001) is None


def test_ramp_above_vctrl_at_the_top_gives_misses(base):
    plant = loop.Plant(base.replace(vinit=0.5), FREF, 0.0, 0.0)
    sense = run(plant, 6)
    assert sense["miss_s"] == 1
    assert errors(plant) == []


# phase detector, pump and filter

def locked(base, tree_delay, cycles=80, **changes):
    plant = loop.Plant(base, FREF, tree_delay, 0.0)
    run(plant, 3, **changes)
    run(plant, cycles, pd_en=1, preset=0, **changes)
    return plant


def test_delay_step_decays_by_one_minus_g_with_one_cycle_latency(base):
    # feedback edge one period after ck_ref, locked at 0.15 V; the tree then gains 20 ps
    line = loop.line_delay(base, FREF, 22, 0, 0.15)
    tree = PERIOD - line
    assert loop.latency(base, FREF, line, tree) == 1
    plant = locked(base, tree)
    assert abs(errors(plant)[-1]) < 1e-14
    start = len(plant.history)
    plant.tree_delay += 20e-12
    run(plant, 10, pd_en=1, preset=0)
    sequence = [error for error in errors(plant, start) if abs(error) > 1e-14]
    assert sequence[0] == pytest.approx(20e-12, rel=1e-6)
    for before, after in zip(sequence[0:8], sequence[1:9]):
        assert after == pytest.approx(0.88 * before, rel=1e-6)


def test_reference_step_returns_as_the_correction_it_caused(base):
    # a step of ck_ref reaches ck_fb through the line one latency later; what remains is
    # the correction made meanwhile, which then decays
    line = loop.line_delay(base, FREF, 22, 0, 0.15)
    plant = locked(base, PERIOD - line)
    start = len(plant.history)
    plant.phase_step(-20e-12)
    run(plant, 4, pd_en=1, preset=0)
    sequence = [error for error in errors(plant, start) if abs(error) > 1e-14]
    assert sequence[0] == pytest.approx(20e-12, rel=1e-6)
    assert sequence[1] == pytest.approx(-0.12 * 20e-12, rel=1e-6)
    assert sequence[2] == pytest.approx(-0.88 * 0.12 * 20e-12, rel=1e-6)


def test_latency_grows_with_the_tree(base):
    line = loop.line_delay(base, FREF, 22, 0, 0.15)
    tree = 3 * PERIOD - line
    assert loop.latency(base, FREF, line, tree) == 3
    plant = locked(base, tree, cycles=120)
    start = len(plant.history)
    plant.tree_delay += 10e-12
    run(plant, 6, pd_en=1, preset=0)
    sequence = [error for error in errors(plant, start) if abs(error) > 1e-14]
    # the first correction shows three comparisons after the step
    assert sequence[:3] == pytest.approx([10e-12] * 3, rel=1e-6)
    assert sequence[3] == pytest.approx(0.88 * 10e-12, rel=1e-6)


def test_up_down_mismatch_times_overlap_is_a_static_error(base):
    tree = PERIOD - loop.line_delay(base, FREF, 22, 0, 0.15)
    mismatched = base.replace(pump_up_rate_per_code=1.26e6, pump_dn_rate_per_code=1.14e6)
    plant = locked(mismatched, tree, cycles=150)
    # charge balance with ck_fb lagging by e: 1.26 o = 1.14 (o + e) over the overlap o
    assert errors(plant)[-1] == pytest.approx(200e-12 * 0.12 / 1.14, rel=1e-3)


def first_correction(plant, start):
    levels = [record["vctrl"] for record in plant.history[start:]]
    steps = [after - before for before, after in zip(levels, levels[1:]) if after != before]
    return steps[0]


def test_first_edge_pairing_after_arming(base):
    # feedback 0.4 T late: the first pulse after arming is dn for 0.4 T, not up for 0.6 T,
    # and 0.4 T early gives up for 0.4 T
    line = loop.line_delay(base, FREF, 22, 0, 0.288)
    for lag, direction in ((0.4, -1), (-0.4, +1)):
        plant = loop.Plant(base, FREF, 3 * PERIOD - line + lag * PERIOD, 0.0)
        run(plant, 3, preset=0)
        start = len(plant.history)
        run(plant, 2, pd_en=1, preset=0)
        step = first_correction(plant, start)
        assert step == pytest.approx(direction * 0.4 * PERIOD * 22 * 1.2e6, rel=1e-6)


def test_first_edge_pairing_holds_for_every_arming_phase(base):
    line = loop.line_delay(base, FREF, 22, 0, 0.288)
    for phase in range(8):
        plant = loop.Plant(base, FREF, 3 * PERIOD - line + 0.4 * PERIOD, phase * PERIOD / 8)
        run(plant, 3, preset=0)
        start = len(plant.history)
        run(plant, 2, pd_en=1, preset=0)
        assert first_correction(plant, start) < 0, phase


def test_min_gates_dn_with_an_overshoot_of_rate_times_window_delay(base):
    # vctrl 5 mV above vl and ck_fb 0.45 T late: the first dn pulse crosses vl early on and
    # runs on for the window comparator's delay
    fast = base.replace(pump_dn_rate_per_code=6e6)
    start_level = base.vl + 0.005
    line = loop.line_delay(base, FREF, 22, 0, start_level)
    plant = loop.Plant(fast, FREF, 3 * PERIOD - line + 0.45 * PERIOD, 0.0)
    run(plant, 2, preset=0)
    plant.vctrl = start_level
    run(plant, 1, preset=0)
    sense = run(plant, 3, pd_en=1, preset=0)
    assert sense["min_s"] == 1
    lowest = min(record["vctrl"] for record in plant.history)
    # the overlap's up pulse in the same pair takes back 5.3 mV
    expected = 22 * 6e6 * base.window_delay - 22 * 1.2e6 * base.pd_reset_overlap
    assert base.vl - lowest == pytest.approx(expected, rel=1e-6)


def test_max_and_miss_gate_up(base):
    fast = base.replace(pump_up_rate_per_code=6e6)
    start_level = base.vh - 0.005
    line = loop.line_delay(base, FREF, 22, 0, start_level)
    plant = loop.Plant(fast, FREF, 3 * PERIOD - line - 0.45 * PERIOD, 0.0)
    run(plant, 2, preset=0)
    plant.vctrl = start_level
    run(plant, 1, preset=0)
    run(plant, 3, pd_en=1, preset=0)
    assert any(record["max"] for record in plant.history)
    highest = max(record["vctrl"] for record in plant.history)
    overshoot = 22 * 6e6 * base.window_delay
    assert overshoot - 22 * 1.2e6 * base.pd_reset_overlap <= highest - base.vh <= overshoot + 1e-9

    # beyond the ramp's top every ramp misses, and miss keeps up off while dn brings vctrl down
    assert any(record["miss"] for record in plant.history)
    assert plant.vctrl < base.vh


# polarity switch

def test_select_flip_moves_ck_int_by_half_a_period(base):
    plant = loop.Plant(base, FREF, 0.3e-9, 0.0)
    run(plant, 4, preset=0)
    before = errors(plant)[-1]
    start = len(plant.history)
    sense = run(plant, 4, preset=0, sel=0)
    after = errors(plant, start)[-1]
    assert abs(wrapped(after - before)) == pytest.approx(PERIOD / 2, abs=1e-15)
    assert plant.history[-1]["sel"] == 0
    # the held ramp of the toggle shows as one miss
    assert any(record["miss"] for record in plant.history[start:])
    assert sense["miss_s"] == 0


def test_flip_holds_exactly_one_ramp(base):
    plant = loop.Plant(base, FREF, 0.3e-9, 0.0)
    run(plant, 4, preset=0)
    start = len(plant.history)
    run(plant, 4, preset=0, sel=0)
    assert sum(record["miss"] for record in plant.history[start:]) == 1


def memory_params(base, first=-0.14, second=-0.03):
    return base.replace(memory_first=first, memory_second=second)


def step_errors(chosen, step):
    plant = loop.Plant(chosen, FREF, 0.3e-9, 0.0)
    run(plant, 4)
    start = len(plant.history)
    plant.phase_step(step)
    run(plant, 4)
    return errors(plant, start)


def step_deviations(chosen, base, step):
    """Errors after a step of ck_ref that differ from those of the model without memory."""
    with_memory, without = step_errors(chosen, step), step_errors(base, step)
    assert len(with_memory) == len(without)
    return [error - plain for error, plain in zip(with_memory, without)
            if abs(error - plain) > 1e-15]


@pytest.mark.parametrize("first, second", [(-0.14, -0.03), (-0.03, -0.14)])
def test_longer_cycle_moves_the_next_two_ramps(base, first, second):
    moved = step_deviations(memory_params(base, first, second), base, 250e-12)
    assert moved == pytest.approx([first * 250e-12, second * 250e-12], abs=1e-15)



@pytest.mark.parametrize("first, second", [(-0.14, -0.03), (-0.03, -0.14)])
@pytest.mark.parametrize("change", [250e-12, -250e-12])
def test_memory_shift_of_one_changed_cycle(base, first, second, change):
    plant = loop.Plant(memory_params(base, first, second), FREF, 0.3e-9, 0.0)
    ramp = loop.Ramp(0.0, 0.0, 0.22e9, False)
    edges = [0.0, PERIOD, 2 * PERIOD + change, 3 * PERIOD + change, 4 * PERIOD + change]
    shifts = []
    for edge in edges:
        plant._record_cycle(edge, ramp)
        shifts.append(plant.memory_shift())
    assert shifts == pytest.approx([0.0, 0.0, first * change, second * change, 0.0], abs=1e-18)


def test_flip_hold_gives_no_memory_shift(base):
    plant = loop.Plant(memory_params(base), FREF, 0.3e-9, 0.0)
    run(plant, 4, preset=0)
    before = errors(plant)[-1]
    start = len(plant.history)
    run(plant, 4, preset=0, sel=0)
    later = [error for error in errors(plant, start) if abs(error - before) > 1e-15]
    assert later
    assert all(abs(wrapped(error - before)) == pytest.approx(PERIOD / 2, abs=1e-15)
               for error in later)


# hit detector, synchronisers and lock detector

def test_hit_rises_above_the_searched_code_and_ignores_the_first_ramp(base):
    # the ramp reaches vref_amp a fire lead before its reset from code 22 on at 10 mV/ns a code
    span = PERIOD - 150e-12 + 50e-12 - 150e-12
    lowest = math.ceil(base.vref_amp / (1e7 * span))
    plant = loop.Plant(base, FREF, 0.0, 0.0)
    assert run(plant, 3, code=lowest - 1)["hit_s"] == 0
    assert run(plant, 3, code=lowest)["hit_s"] == 1

    # after a code change the first sample is blanked
    plant = loop.Plant(base, FREF, 0.0, 0.0)
    run(plant, 3, code=31)
    plant.logic_cycle(drive(code=31, code_chg=1))
    samples = [record["hit"] for record in plant.history[-4:]]
    assert 0 in samples


def test_lock_window_flags(base):
    line = loop.line_delay(base, FREF, 22, 0, 0.288)
    for offset, early, late in ((-40e-12, 1, 0), (0.0, 0, 0), (40e-12, 0, 1)):
        plant = loop.Plant(base, FREF, 3 * PERIOD - line + offset, 0.0)
        sense = run(plant, 4)
        assert (sense["early"], sense["late"]) == (early, late), offset


def test_lock_window_flags_keep_their_state_between_the_edges(base):
    sticky = base.replace(lock_edge_early_set=-60e-12, lock_edge_late_set=60e-12)
    line = loop.line_delay(sticky, FREF, 22, 0, 0.288)
    for sign, name in ((-1, "early"), (1, "late")):
        plant = loop.Plant(sticky, FREF, 3 * PERIOD - line + sign * 40e-12, 0.0)
        flags = []
        for offset in (40e-12, 80e-12, 40e-12, 10e-12, 40e-12):
            plant.tree_delay = 3 * PERIOD - line + sign * offset
            flags.append(run(plant, 2)[name])
        assert flags == [0, 1, 1, 0, 0], name


def test_synchroniser_takes_two_falling_edges(base):
    plant = loop.Plant(base, FREF, 0.0, 0.0)
    run(plant, 2, code=31)
    record = plant.history
    first_hit = next(index for index, item in enumerate(record) if item["hit"])
    plant_sense = run(plant, 1, code=31)
    assert plant_sense["hit_s"] == 1
    assert first_hit >= 1


class PulsedMax(loop.Plant):
    """max forced high at the synchroniser in the listed reference cycles."""

    def __init__(self, *args, cycles=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.cycles = set(cycles)

    def flag_inputs(self, time):
        values = super().flag_inputs(time)
        values["max"] = int(math.floor((time - self.start_phase) / self.period) in self.cycles)
        return values


@pytest.mark.parametrize("start", [0.0, 0.3 * PERIOD, 0.7 * PERIOD])
@pytest.mark.parametrize("quarter", range(4))
def test_flag_in_one_cycle_of_four_reaches_every_logic_sample(base, quarter, start):
    pulses = [cycle for cycle in range(8, 40) if cycle % 4 == quarter]
    plant = PulsedMax(base, FREF, 0.0, start, cycles=pulses)
    samples = [plant.logic_cycle(drive())["max_s"] for _ in range(14)]
    assert samples[4:10] == [1] * 6
    assert samples[12:] == [0, 0]


@pytest.mark.parametrize("start", [0.0, 0.3 * PERIOD, 0.7 * PERIOD])
@pytest.mark.parametrize("cycle", range(16, 20))
def test_flag_in_one_cycle_is_seen_in_exactly_one_logic_sample(base, cycle, start):
    plant = PulsedMax(base, FREF, 0.0, start, cycles=[cycle])
    samples = [plant.logic_cycle(drive())["max_s"] for _ in range(10)]
    assert sum(samples) == 1
    # three falling edges through the synchroniser and the hold, then the next logic edge
    seen = samples.index(1) + 1
    fall = start + (cycle + 0.5) * PERIOD
    assert 0 < seen * 4 * PERIOD - (fall + 2 * PERIOD) <= 4 * PERIOD


# logic interface

def test_drive_must_be_whole(base):
    plant = loop.Plant(base, FREF, 0.0, 0.0)
    with pytest.raises(ValueError, match="lacks"):
        plant.logic_cycle({"code": 3})
    with pytest.raises(ValueError, match="not a number"):
        plant.logic_cycle(drive(sel="x"))
    with pytest.raises(ValueError, match="out of range"):
        plant.logic_cycle(drive(code=32))


def test_sense_keys(base):
    plant = loop.Plant(base, FREF, 0.0, 0.0)
    assert set(plant.logic_cycle(drive())) == set(loop.SENSE_KEYS)
    assert len(plant.history) == 4


# bandwidth

def test_bandwidth_of_one_cycle_latency_against_closed_form():
    gain = 0.12
    pole = 1 - gain
    omega = math.acos((1 + pole ** 2 - 2 * gain ** 2) / (2 * pole))
    assert loop.bandwidth_divisor(gain, 1) == pytest.approx(2 * math.pi / omega, rel=1e-6)
    assert loop.bandwidth_divisor(gain, 1) == pytest.approx(49.1, abs=0.1)


def test_bandwidth_widens_with_latency_and_gain():
    assert loop.bandwidth_divisor(0.12, 4) < loop.bandwidth_divisor(0.12, 1)
    assert loop.bandwidth_divisor(0.24, 1) < loop.bandwidth_divisor(0.12, 1) / 1.8


def test_bandwidth_needs_a_gain_and_a_latency():
    with pytest.raises(ValueError):
        loop.bandwidth_divisor(0.0, 1)
    with pytest.raises(ValueError):
        loop.bandwidth_divisor(0.12, 0)


def test_loop_gain_is_pump_rate_over_slope(base):
    assert loop.loop_gain(base, 22, 0, 0.288) == pytest.approx(0.12, rel=1e-9)
    assert loop.loop_gain(base, 22, 1, 0.288) == pytest.approx(0.12, rel=1e-9)
