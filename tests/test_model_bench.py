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


def runs(lock_cycles, recoveries):
    lock = [{"cycles": value, "code": 27, "band": 0} for value in lock_cycles]
    sweeps = [{"direction": direction, "flips": len(recoveries),
               "recoveries": [{"recovery": value, "span": 400} for value in recoveries],
               "missing_edges": len(recoveries), "final_worst": 8 * PS, "locked": 1}
              for direction in (1, -1)]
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
    assert values["flip_recovery_cycles_400"] == 400
    assert values["s2_cold_to_hot_final_error_ps_200"] == pytest.approx(6)
    for tag in ("200", "400"):
        assert 20 < values[f"bw_divisor_low_{tag}"] <= values[f"bw_divisor_high_{tag}"]
    assert all(math.isfinite(value) for value in values.values())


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
