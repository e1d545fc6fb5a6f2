"""Tests of the logic testbench's harness, case helpers, runner and command."""

import pytest

from model import loop as model_loop
from model import params as model_params
from jingle_ramp import logic_bench
from tb import cases, harness, runner

PS = 1e-12
ROUND_PARAMS = cases.ROOT / "tests" / "cases" / "model_params.toml"


def records(values, name="lock"):
    return [{"cycle": index, name: value} for index, value in enumerate(values)]


def test_within_takes_the_magnitude_and_needs_every_edge():
    assert harness.within([10 * PS, -29 * PS], 30 * PS)
    assert not harness.within([10 * PS, -31 * PS], 30 * PS)
    assert not harness.within([-31 * PS, 10 * PS], 30 * PS)
    assert not harness.within([10 * PS, None], 30 * PS)
    assert not harness.within([], 30 * PS)


def test_lock_held_from_finds_the_final_run():
    assert harness.lock_held_from(records([0, 1, 1, 0, 1, 1, 1])) == 4
    assert harness.lock_held_from(records([1, 1, 1])) == 0
    assert harness.lock_held_from(records([1, 1, 0])) is None
    assert harness.lock_held_from(records([0, 1, 1, 0, 1]), start=2) == 4
    assert harness.lock_held_from([]) is None


def test_changes_names_the_cycle_of_the_new_value():
    assert harness.changes(records([1, 1, 0, 0, 1], "sel"), "sel") == [2, 4]
    assert harness.changes(records([1, 1, 0, 0, 1], "sel"), "sel", start=3) == [4]
    assert harness.changes(records([0, 0, 0], "sel"), "sel") == []


def test_search_codes_for_a_threshold():
    # the ramp reaches vref_amp from code 23 up: trials 16, 24, 20, 22, 23
    codes, result, error = cases.sar_codes([0, 1, 0, 0, 1], band_hit=0)
    assert codes == [20, 16, 24, 20, 22, 23]
    assert (result, error) == (23, False)
    # from code 24 up: the last trial misses and the search ends one above it
    assert cases.sar_codes([0, 1, 0, 0, 0], band_hit=0)[1:] == (24, False)


def test_search_codes_saturate_when_hit_never_rises():
    codes, result, error = cases.sar_codes([0, 0, 0, 0, 0], band_hit=0)
    assert codes == [20, 16, 24, 28, 30, 31]
    assert (result, error) == (31, True)


def test_tree_and_reachable_agree_on_a_locked_point():
    plant = model_params.load(ROUND_PARAMS)
    fref = 400e6
    tree = cases.tree_for(plant, fref, 23, 0, 0.3)
    line = model_loop.line_delay(plant, fref, 23, 0, 0.3)
    assert tree >= 0.3e-9
    assert abs(((line + tree) * fref) - round((line + tree) * fref)) < 1e-6
    assert cases.reachable(plant, fref, 23, 0, tree, 1) == pytest.approx(0.3, abs=2e-3)


def test_reachable_refuses_a_point_outside_the_window():
    plant = model_params.load(ROUND_PARAMS)
    fref = 400e6
    top = model_loop.line_delay(plant, fref, 23, 0, plant.vh)
    tree = (-(top + 100 * PS)) % (1 / fref)
    assert cases.reachable(plant, fref, 23, 0, tree, 1) is None


def test_runner_fails_on_a_design_that_does_not_build(tmp_path):
    garbled = tmp_path / "dll_ctrl.sv"
    garbled.write_text(runner.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(runner.RunnerError):
        runner.run("tb.cases", tmp_path / "run", rtl=garbled)


def test_bench_fails_without_a_parameter_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--params", str(tmp_path / "none.toml"), "--folder", str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_bench_counts_the_cases_that_catch_a_missing_hold_off(tmp_path):
    names = ["max_after_flip", "toggle_miss", "max_after_flip_200", "toggle_miss_200"]
    tests, failed, verdicts = runner.run("tb.cases", tmp_path, parameters={"HOLDOFF_CYCLES": 0},
                                         testcase=names,
                                         env={"LOGIC_MODEL_PARAMS": str(ROUND_PARAMS)})
    assert (tests, failed) == (4, 4)
    assert sorted(line.split()[:2] for line in verdicts) == sorted(
        ["FAIL", f"{name}:"] for name in names)


LISTED = {"toggle_miss": ("overlap", "plant")}
ON_PRECONDITION = "FAIL toggle_miss: precondition overlap missed: a target; locked"


def test_a_listed_case_failing_on_its_precondition_alone_is_excused():
    verdicts = ["PASS cold_start_400: lock", ON_PRECONDITION,
                "FAIL loss_and_relock: missed: relock"]
    assert logic_bench.counted_failures(3, 2, verdicts, LISTED) == (1, ["toggle_miss"])
    assert logic_bench.counted_failures(3, 2, list(reversed(verdicts)), LISTED) == (
        1, ["toggle_miss"])
    assert logic_bench.counted_failures(1, 0, ["PASS toggle_miss: lock"], LISTED) == (0, [])


def test_a_listed_case_failing_on_anything_else_counts():
    # another check as well as the precondition
    both = "FAIL toggle_miss: precondition overlap missed: a target; missed: relock; locked"
    assert logic_bench.counted_failures(1, 1, [both], LISTED) == (1, [])
    # another check alone
    assert logic_bench.counted_failures(1, 1, ["FAIL toggle_miss: missed: relock"], LISTED) == (
        1, [])
    # a precondition other than the one it is listed for
    other = "FAIL toggle_miss: precondition locked missed: locked at vinit"
    assert logic_bench.counted_failures(1, 1, [other], LISTED) == (1, [])
    # a case that is not listed, failing on a precondition
    unlisted = "FAIL loss_and_relock: precondition overlap missed: a target"
    assert logic_bench.counted_failures(2, 2, [ON_PRECONDITION, unlisted], LISTED) == (
        1, ["toggle_miss"])


@pytest.mark.parametrize("line", [
    "FAIL toggle_miss precondition overlap missed: a target",
    "FAIL toggle_miss: precondition overlap: a target",
    "FAIL toggle_miss: precondition missed: a target",
    "FAIL toggle_miss: precondition overlap missed: ",
    "FAIL toggle_miss: locked",
    "PASS toggle_miss: missed: relock",
    "PASS toggle_miss:",
])
def test_a_garbled_verdict_line_fails(line):
    with pytest.raises(ValueError):
        logic_bench.counted_failures(1, int(line.startswith("FAIL")), [line], LISTED)


def test_a_missing_or_extra_verdict_line_fails():
    with pytest.raises(ValueError):
        logic_bench.counted_failures(2, 1, [ON_PRECONDITION], LISTED)
    with pytest.raises(ValueError):
        logic_bench.counted_failures(1, 1, [ON_PRECONDITION, ON_PRECONDITION], LISTED)
    # a listed case without a verdict of its own
    with pytest.raises(ValueError):
        logic_bench.counted_failures(1, 0, ["PASS cold_start_400: lock"], LISTED)


def test_verdict_lines_must_agree_with_the_count():
    with pytest.raises(ValueError):
        logic_bench.counted_failures(2, 2, [ON_PRECONDITION, "PASS cold_start_400: x"], LISTED)
    with pytest.raises(ValueError):
        logic_bench.counted_failures(1, 0, [ON_PRECONDITION], LISTED)


def test_a_failed_precondition_ends_the_case_in_a_line_the_bench_reads(capsys):
    case = cases.Case("toggle_miss")
    case.check(True, "locked")
    with pytest.raises(AssertionError):
        case.precondition(False, "overlap", "a target with 14 mV")
    line = capsys.readouterr().out.strip()
    assert line == "FAIL toggle_miss: precondition overlap missed: a target with 14 mV; locked"
    assert logic_bench.read_verdict(line) == ("FAIL", "toggle_miss", "overlap", 1)
    assert logic_bench.counted_failures(1, 1, [line], LISTED) == (0, ["toggle_miss"])


def test_a_failed_check_before_the_precondition_still_counts(capsys):
    case = cases.Case("toggle_miss")
    case.check(False, "relock")
    with pytest.raises(AssertionError):
        case.precondition(False, "overlap", "a target")
    line = capsys.readouterr().out.strip()
    assert logic_bench.counted_failures(1, 1, [line], LISTED) == (1, [])


def test_a_met_precondition_reads_as_a_passed_check(capsys):
    case = cases.Case("toggle_miss")
    case.precondition(True, "overlap", "a target")
    case.finish()
    line = capsys.readouterr().out.strip()
    assert line == "PASS toggle_miss: a target"
    assert logic_bench.counted_failures(1, 0, [line], LISTED) == (0, [])


def test_a_case_refuses_text_that_would_read_as_a_failure():
    case = cases.Case("toggle_miss")
    with pytest.raises(ValueError):
        case.check(True, "missed: nothing")
    with pytest.raises(ValueError):
        case.precondition(True, "two words", "a target")


def test_runner_fails_on_a_test_module_that_does_not_load(tmp_path):
    with pytest.raises(runner.RunnerError):
        runner.run("tb.no_such_cases", tmp_path)
