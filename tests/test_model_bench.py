import math
from pathlib import Path

import numpy as np
import pytest

from jingle_ramp import model_bench as bench
from model import params
from tb import scenarios

CASES = Path(__file__).parent / "cases"
PS = 1e-12


class FakeLoop:
    """Records and plant history as the harness keeps them, from per-cycle Select and error."""

    def __init__(self, sel, errors, lock=None):
        self.records = [{"cycle": index, "ref": 4 * index + 3, "sel": value,
                         "lock": 0 if lock is None else lock[index]}
                        for index, value in enumerate(sel)]
        self.plant = type("Plant", (), {})()
        self.plant.history = [{"phase_error": error} for error in errors]
        self.release_cycle = 0
        self.release_ref = 0

    def changes(self, name, start=0):
        from tb.harness import changes
        return changes(self.records, name, start)

    def lock_held_from(self, start=0):
        from tb.harness import lock_held_from
        return lock_held_from(self.records, start)

    def phase_errors(self, first_ref, last_ref=None):
        return [entry["phase_error"] for entry in self.plant.history[first_ref:last_ref]]


def test_back_within_needs_a_whole_hold():
    errors = [45 * PS] * 7 + [10 * PS] * 60 + [50 * PS]
    assert scenarios.back_within(errors) == 7
    assert scenarios.back_within([45 * PS] * 7 + [10 * PS] * 59) is None
    assert scenarios.back_within([10 * PS] * 30 + [None] + [10 * PS] * 60) == 31
    assert scenarios.back_within([-29 * PS] * 60) == 0
    assert scenarios.back_within([-31 * PS] * 60) is None


def test_flip_recovery_is_counted_from_each_select_change():
    # Select changes at logic cycles 10 and 60, so at reference cycles 44 and 244
    sel = [1] * 10 + [0] * 50 + [1] * 50
    errors = [5 * PS] * 440
    errors[44:44 + 13] = [300 * PS] * 13
    errors[244:244 + 21] = [-200 * PS] * 21
    found = scenarios.flip_recoveries(FakeLoop(sel, errors), 0)
    assert [item["ref"] for item in found] == [44, 244]
    assert [item["recovery"] for item in found] == [13, 21]
    assert found[0]["span"] == 200


def test_flip_that_never_recovers_before_the_next():
    sel = [1] * 10 + [0] * 20 + [1] * 30
    errors = [5 * PS] * 240
    errors[44:124] = [100 * PS] * 80
    found = scenarios.flip_recoveries(FakeLoop(sel, errors), 0)
    assert found[0]["recovery"] is None and found[0]["span"] == 80
    assert found[1]["recovery"] == 0


def test_lock_cycles_take_the_later_of_lock_and_settling():
    sel = [1] * 100
    lock = [0] * 30 + [1] * 70
    errors = [200 * PS] * 50 + [5 * PS] * 351
    assert scenarios.lock_cycles(FakeLoop(sel, errors, lock)) == 123
    late = [0] * 90 + [1] * 10
    assert scenarios.lock_cycles(FakeLoop(sel, errors, late)) is None
    lost = [0] * 30 + [1] * 69 + [0]
    assert scenarios.lock_cycles(FakeLoop(sel, errors, lost)) is None
    drifting = [200 * PS] * 50 + [5 * PS] * 300 + [40 * PS] * 51
    assert scenarios.lock_cycles(FakeLoop(sel, drifting, lock)) is None


def test_worst_counts_an_unsettled_run_as_the_cap():
    assert bench.worst([10, 150, 40], 300) == 150
    assert bench.worst([150, 10, 40], 300) == 150
    assert bench.worst([10, None, 40], 300) == 300


def runs(lock_cycles, recoveries, down=None):
    """Bench results with the given flip recoveries in the upward sweep, and in the downward one
    (the same unless given)."""
    lock = [{"cycles": value, "code": 27, "band": 0} for value in lock_cycles]
    sweeps = []
    for direction, values in ((1, recoveries), (-1, recoveries if down is None else down)):
        flips = [value if isinstance(value, dict) else {"recovery": value, "span": 400}
                 for value in values]
        sweeps.append({"direction": direction, "flips": len(flips), "recoveries": flips,
                       "missing_edges": len(flips), "final_worst": 8 * PS, "locked": 1})
    drift = [{"case": case, "tree": 0.0, "code": 27, "flips": 0, "misses": 0,
              "missing_edges": 0, "final_worst": 6 * PS, "locked": 1}
             for case in ("cold_to_hot", "hot_to_cold")]
    return {"lock": {"cap": 300, "runs": lock}, "sweeps": {"rate": 1e-12, "runs": sweeps},
            "drift": {"tail": 240, "runs": drift}}


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_report_takes_the_worst_run_at_each_frequency():
    p = params.load(CASES / "model_params.toml")
    found = {200e6: runs([120] * 63 + [180], [20, 35]), 400e6: runs([None] + [90] * 63, [None])}
    lines = bench.report(p, {"pump": {"code": 22}}, found)
    values = figures(lines)
    assert values["lock_cycles_200"] == 180
    assert values["lock_cycles_400"] == 300
    assert values["flip_recovery_cycles_200"] == 35
    assert values["flip_recovery_cycles_400"] == bench.NEVER_RECOVERED
    assert values["flip_never_recovered_200"] == 0
    assert values["flip_never_recovered_400"] == 2
    assert values["s2_cold_to_hot_final_error_ps_200"] == pytest.approx(6)
    for tag in ("200", "400"):
        assert 20 < values[f"bw_divisor_low_{tag}"] <= values[f"bw_divisor_high_{tag}"]
    assert all(math.isfinite(value) for value in values.values())


def flip_figures(recoveries, down=None):
    p = params.load(CASES / "model_params.toml")
    found = {200e6: runs([120] * 64, [20]), 400e6: runs([90] * 64, recoveries, down)}
    values = figures(bench.report(p, {"pump": {"code": 22}}, found))
    return values["flip_recovery_cycles_400"], values["flip_never_recovered_400"]


def test_never_recovered_cap_fails_the_row():
    assert bench.NEVER_RECOVERED > 60
    assert bench.worst([None, 35], bench.NEVER_RECOVERED) == bench.NEVER_RECOVERED


def test_flip_that_never_comes_back_fails_the_figure():
    # one flip at reference cycle 44, after which the error stays at 100 ps to the end
    sel = [1] * 10 + [0] * 90
    errors = [5 * PS] * 44 + [100 * PS] * 356
    found = scenarios.flip_recoveries(FakeLoop(sel, errors), 0)
    assert [item["recovery"] for item in found] == [None]
    value, never = flip_figures(found, [])
    assert value == bench.NEVER_RECOVERED and value > 60
    assert never == 1


def test_chattering_flips_fail_the_figure():
    # Select changes every 7 or 8 logic cycles, about 30 reference cycles apart, with the error
    # out of the limit between them; after the last change the loop settles
    sel, value = [], 1
    for length in [7, 8] * 5:
        sel += [value] * length
        value = 1 - value
    sel += [value] * 60
    refs = [4 * cycle + 4 for cycle in range(1, len(sel)) if sel[cycle] != sel[cycle - 1]]
    errors = [5 * PS] * (4 * len(sel) + 4)
    for first, last in zip(refs, refs[1:]):
        errors[first:last] = [120 * PS] * 10 + [20 * PS] * (last - first - 10)
    errors[refs[-1]:refs[-1] + 17] = [-150 * PS] * 17
    found = scenarios.flip_recoveries(FakeLoop(sel, errors), 0)
    assert len(found) == 10
    assert {item["span"] for item in found[:-1]} == {28, 32}
    assert [item["recovery"] for item in found] == [None] * 9 + [17]
    value, never = flip_figures(found, [])
    assert value == bench.NEVER_RECOVERED and value > 60
    assert never == 9


def test_recovered_flips_give_the_slowest_recovery():
    assert flip_figures([13], []) == (13, 0)
    assert flip_figures([20, 35], []) == (35, 0)
    assert flip_figures([35, 20], []) == (35, 0)
    assert flip_figures([20], [35]) == (35, 0)
    assert flip_figures([35], [20]) == (35, 0)
    assert flip_figures([None, 35], []) == (bench.NEVER_RECOVERED, 1)
    assert flip_figures([35, None], [None]) == (bench.NEVER_RECOVERED, 2)


def test_never_recovered_flip_is_counted_as_the_cap_not_its_span():
    short = {"recovery": None, "span": 30}
    assert flip_figures([short, 20], []) == (bench.NEVER_RECOVERED, 1)
    assert flip_figures([20, short], [short]) == (bench.NEVER_RECOVERED, 2)


@pytest.mark.parametrize("garble", [
    lambda found: found.pop("sweeps"),
    lambda found: found["sweeps"].pop("runs"),
    lambda found: found["sweeps"]["runs"][0].pop("recoveries"),
    lambda found: found["sweeps"]["runs"][1]["recoveries"][0].pop("recovery"),
    lambda found: found["sweeps"]["runs"][0].update(recoveries=None),
    lambda found: found["sweeps"]["runs"][0]["recoveries"][0].update(recovery="30"),
    lambda found: found["sweeps"]["runs"][0]["recoveries"][0].update(recovery=-3),
    lambda found: found["sweeps"]["runs"][0]["recoveries"][0].update(recovery=12.5),
    lambda found: found["sweeps"]["runs"][0]["recoveries"][0].update(recovery=True),
])
def test_report_refuses_garbled_flip_records(garble):
    p = params.load(CASES / "model_params.toml")
    found = {200e6: runs([120] * 64, [20]), 400e6: runs([90] * 64, [30])}
    garble(found[400e6])
    with pytest.raises(RuntimeError, match="400 MHz"):
        bench.report(p, {"pump": {"code": 22}}, found)


def test_report_refuses_missing_runs():
    p = params.load(CASES / "model_params.toml")
    short = {200e6: runs([120] * 10, [20]), 400e6: runs([90] * 64, [30])}
    with pytest.raises(RuntimeError, match="10 lock runs"):
        bench.report(p, {"pump": {"code": 22}}, short)
    no_flips = {200e6: runs([120] * 64, []), 400e6: runs([90] * 64, [30])}
    with pytest.raises(RuntimeError, match="no Select flip"):
        bench.report(p, {"pump": {"code": 22}}, no_flips)


def test_ledger_splits_the_cpu_time_by_part():
    ledger = bench.Ledger()
    total = 0
    for _ in range(200000):
        total += 1
    ledger.close("counting")
    ledger.close("nothing")
    assert ledger.parts["counting"] > 0
    assert ledger.parts["nothing"] < ledger.parts["counting"]
    assert ledger.text().endswith("s in all")


def test_drift_takes_the_comparator_ratio_from_ramps_that_fire_in_both_runs():
    base = params.load(CASES / "model_params.toml")

    def ramp(delays):
        figures = {"vdd": 1.2, "vl": 0.1, "vinit": 0.29, "vh": 0.48, "vref_amp": 0.5}
        cycles = []
        for key, code, slope, samples in (("a", 16, 0.16e9, 3), ("b", 31, 0.31e9, 2),
                                          ("c", 24, 0.24e9, 3)):
            for index in range(samples):
                cycle = {"key": key, "code": code, "band": int(key == "c"), "index": index,
                         "slope": slope,
                         "period": 2.5e-9 if not (key == "b" and index == 0) else 5e-9,
                         "release": 0.27e-9, "onset": 0.15e-9, "start": 0.0, "residual": 0.0,
                         "intercept": -slope * 0.27e-9, "t0": 0.27e-9,
                         "samples": (np.linspace(0, 5e-9, 400),
                                     np.minimum(np.linspace(0, 5e-9, 400) * slope, 1.0))}
                if index and delays.get(key):
                    cycle["comp_delay"] = delays[key]
                cycles.append(cycle)
        return figures, cycles

    corner = type("Corner", (), {"name": "typical", "process": "tt", "vdd": 1.2, "temp": 25.0,
                                 "res": "typ"})()
    merged, sources = bench.drift_params(base, ramp({"a": 500e-12, "b": 400e-12, "c": 450e-12}),
                                         ramp({"b": 600e-12, "c": 675e-12}), 125.0, corner)
    assert merged["comp_delay"] == pytest.approx(base.comp_delay * 1.5)
    assert merged["comp_fire_lead"] == pytest.approx(base.comp_fire_lead * 1.5)
    assert "1.500" in sources["comp_delay"]
    assert merged["ramp_knee"] == base.ramp_knee
    with pytest.raises(bench.fit.FitError, match="no ramp fires in both"):
        bench.drift_params(base, ramp({"a": 500e-12}), ramp({"b": 600e-12}), 125.0, corner)
