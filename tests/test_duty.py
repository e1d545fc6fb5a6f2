from pathlib import Path

import numpy as np
import pytest

from jingle_ramp import duty
from sim.measure import read_table

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 2.5 * NS
COLUMNS = ["out", "fallramp", "pw"] + [f"code{index}v" for index in range(5)]


def case(name):
    return read_table(CASES / name, COLUMNS)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def levels(code, time):
    return {f"code{index}v": np.full_like(time, VDD * ((code >> index) & 1)) for index in range(5)}


# one high phase

def test_high_phase_of_the_known_clock():
    table = case("duty_clock.txt")
    rise, fall = duty.high_phase(table["time"], table["out"], VDD / 2)
    assert rise == pytest.approx(1.00 * NS, abs=0.1 * PS)
    assert fall == pytest.approx(2.25 * NS, abs=0.1 * PS)


def test_code_figures_of_the_known_clock():
    table = case("duty_clock.txt")
    percent, rise, fall = duty.code_figures(table, VDD, PERIOD, 22)
    assert percent == pytest.approx(50.0, abs=0.01)
    percent_200, _, _ = duty.code_figures(table, VDD, 2 * PERIOD, 22)
    assert percent_200 == pytest.approx(25.0, abs=0.01)


def test_code_figures_refuse_a_trace_at_another_slope_code():
    with pytest.raises(ValueError, match="slope code 22"):
        duty.code_figures(case("duty_clock.txt"), VDD, PERIOD, 21)


def test_fixed_high_of_the_known_clock():
    # 1250 ps high, ramp from 1.05 ns at 0.2 V/ns to vpw = 0.2 V: a ramp term of 1000 ps
    table = case("duty_clock.txt")
    rise, fall = duty.high_phase(table["time"], table["out"], VDD / 2)
    assert duty.fixed_high(table, rise, fall) == pytest.approx(250 * PS, abs=0.1 * PS)


def test_fixed_high_grows_with_a_steeper_ramp():
    # twice the slope halves the ramp term to 500 ps
    table = case("duty_clock.txt")
    steeper = dict(table)
    steeper["fallramp"] = 2 * table["fallramp"]
    rise, fall = duty.high_phase(table["time"], table["out"], VDD / 2)
    assert duty.fixed_high(steeper, rise, fall) == pytest.approx(750 * PS, abs=0.1 * PS)


def test_fixed_high_needs_the_ramp_to_reach_vpw():
    table = case("duty_clock.txt")
    low = dict(table)
    low["pw"] = table["pw"] * 2
    rise, fall = duty.high_phase(table["time"], table["out"], VDD / 2)
    with pytest.raises(ValueError):
        duty.fixed_high(low, rise, fall)


def test_missing_fall_fails():
    table = case("duty_missing_fall.txt")
    with pytest.raises(ValueError, match="no falling edge"):
        duty.code_figures(table, VDD, PERIOD, 22)


def test_extra_edge_fails():
    table = case("duty_extra_edge.txt")
    with pytest.raises(ValueError, match="2 rising and 2 falling"):
        duty.code_figures(table, VDD, PERIOD, 22)


def test_inverted_trace_fails():
    table = case("duty_clock.txt")
    inverted = dict(table)
    inverted["out"] = VDD - table["out"]
    with pytest.raises(ValueError):
        duty.code_figures(inverted, VDD, PERIOD, 22)


def test_garbled_row_fails():
    with pytest.raises(ValueError, match="not a number"):
        case("duty_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(ValueError, match="no column"):
        read_table(CASES / "duty_clock.txt", COLUMNS + ["hitv"])


# clocks of several cycles

def clock_edges(duty_fraction, cycles=4, start=0.3 * NS):
    rises = start + PERIOD * np.arange(cycles)
    return rises, rises + duty_fraction * PERIOD


def test_high_times_of_a_30_percent_clock():
    rises, falls = clock_edges(0.3)
    percent = duty.duty_percent(duty.high_times(rises, falls, PERIOD), PERIOD)
    assert np.allclose(percent, 30.0)


def test_swapped_edges_give_the_low_time_or_fail():
    rises, falls = clock_edges(0.3)
    # the trace starts with a rise, so the falls taken as rises leave a fall first
    with pytest.raises(ValueError, match="alternate"):
        duty.high_times(falls, rises, PERIOD)
    # starting with a fall, the exchange measures the low phases
    percent = duty.duty_percent(duty.high_times(falls[:-1], rises[1:], PERIOD), PERIOD)
    assert np.allclose(percent, 70.0)


def test_missing_fall_in_a_clock_fails():
    rises, falls = clock_edges(0.4)
    with pytest.raises(ValueError, match="4 rising edges but 3"):
        duty.high_times(rises, np.delete(falls, 2), PERIOD)


def test_missing_rise_in_a_clock_fails():
    rises, falls = clock_edges(0.4)
    with pytest.raises(ValueError):
        duty.high_times(np.delete(rises, 2), falls[:-1], PERIOD)


def test_duty_percent_needs_a_period():
    with pytest.raises(ValueError):
        duty.duty_percent(1 * NS, 0.0)


# steps between codes

def test_steps_of_an_even_ladder():
    assert duty.steps([24.0, 30.5, 37.0, 43.5, 50.0, 56.5, 63.0, 69.5]) == pytest.approx((6.5, 6.5))


def test_steps_pick_the_extremes_in_either_place():
    assert duty.steps([24.0, 27.0, 37.0, 43.5]) == pytest.approx((3.0, 10.0))
    assert duty.steps([24.0, 34.0, 37.0, 43.5]) == pytest.approx((3.0, 10.0))


def test_steps_of_a_ladder_that_turns_back():
    assert duty.steps([24.0, 30.0, 28.0, 35.0])[0] == pytest.approx(-2.0)
    assert duty.steps([35.0, 28.0, 30.0, 24.0]) == pytest.approx((-7.0, 2.0))


def test_steps_refuse_a_single_code():
    with pytest.raises(ValueError):
        duty.steps([50.0])


# slope search

def answers(threshold):
    """The hits that a ramp gives when it reaches vref_amp from the threshold code on."""
    found, step, hits = 0, duty.FIRST_TRIAL, []
    for _ in range(duty.TRIALS):
        hit = found + step >= threshold
        hits.append(hit)
        if not hit:
            found += step
        step //= 2
    return hits


@pytest.mark.parametrize("threshold", range(1, 32))
def test_search_ends_at_the_first_code_that_hits(threshold):
    _, result, error = duty.search_trials(answers(threshold))
    assert result == threshold
    assert not error


def test_search_trial_codes():
    trials, result, _ = duty.search_trials([False, True, False, True, False])
    assert trials == [16, 24, 20, 22, 21]
    assert result == 22


def test_search_without_a_hit_saturates_with_the_error():
    trials, result, error = duty.search_trials([False] * 5)
    assert trials == [16, 24, 28, 30, 31]
    assert (result, error) == (31, True)


def test_search_with_every_trial_hit_ends_at_one():
    assert duty.search_trials([True] * 5)[1:] == (1, False)


def test_search_needs_five_answers():
    with pytest.raises(ValueError):
        duty.search_trials([True] * 4)


def test_search_in_the_low_band_takes_the_same_codes():
    assert duty.search_trials([False, True, False, True, False], band=1)[:2] == (
        [16, 24, 20, 22, 21], 22)


@pytest.mark.parametrize("fref, node", [(400e6, 1), (200e6, 2)])
def test_search_control_walks_the_tables_from_the_held_band(fref, node):
    control = duty.search_control(fref, VDD)
    tables = [line for line in control if line.startswith("compose slope_trial_code ")]
    assert len(tables) == 1 and tables[0].startswith("compose slope_trial_code values 20 16 16 24 8")
    assert f"let node = {node}" in control
    # the walk's first trial is the code that the deck's registers start at
    assert duty.search.tables()["trial_code"][node] == duty.FIRST_TRIAL
    assert not any("found" in line or "step/2" in line for line in control)


def search_table(hits, codes, fref=400e6, late=None):
    """A search trace: hit takes each answer 1 ns before its read time, and each trial's code is
    held from one period before its ramp."""
    period = 1 / fref
    reads = duty.read_times(fref)
    time = np.linspace(0, reads[-1], 20001)
    hit = np.zeros_like(time)
    code = np.full(time.shape, codes[0])
    for index, when in enumerate(reads):
        change = when - (late if late is not None and index == 2 else 1 * NS)
        hit[time >= change] = VDD if hits[index] else 0.0
        if index + 1 < len(codes):
            code[time >= when] = codes[index + 1]
    table = {"time": time, "hitv": hit}
    for bit in range(5):
        table[f"code{bit}v"] = VDD * ((code >> bit) & 1)
    return table, reads, period


def test_search_result_reads_the_trace():
    hits = [False, True, False, True, False]
    table, reads, period = search_table(hits, [16, 24, 20, 22, 21])
    found, applied = duty.search_result(table, reads, VDD, period)
    assert found == hits
    assert applied == [16, 24, 20, 22, 21]


def test_search_result_refuses_hit_moving_at_a_read():
    table, reads, period = search_table([False, True, False, True, False], [16, 24, 20, 22, 21],
                                        late=0.1 * NS)
    with pytest.raises(ValueError, match="changing"):
        duty.search_result(table, reads, VDD, period)


def test_search_result_refuses_a_short_trace():
    table, reads, period = search_table([False] * 5, [16, 24, 28, 30, 31])
    keep = table["time"] < reads[-1] - 1 * NS
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(ValueError, match="ends before"):
        duty.search_result(short, reads, VDD, period)


# whole figures from a run folder

def high_phase_table(code, duty_fraction, fall_missing=False):
    time = np.array([0.0, 0.98, 1.0, 1.02, 1.05, 1.55, 2.05, 1.0 + duty_fraction * 2.5 - 0.02,
                     1.0 + duty_fraction * 2.5, 1.0 + duty_fraction * 2.5 + 0.02,
                     1.0 + duty_fraction * 2.5 + 0.03]) * NS
    order = np.argsort(time)
    time = time[order]
    out = np.interp(time, np.array([0, 0.98, 1.02, 0.98 + duty_fraction * 2.5,
                                    1.02 + duty_fraction * 2.5, 9]) * NS,
                    [0, 0, VDD, VDD, VDD if fall_missing else 0, VDD if fall_missing else 0])
    ramp = np.clip((time - 1.05 * NS) * 0.2e9, 0, None)
    return {"time": time, "out": out, "fallramp": ramp, "pw": np.full_like(time, 0.2),
            **levels(code, time)}


def run_folder(tmp_path, duties, missing=(), above=True):
    hits = [False, True, False, True, False]
    table, _, _ = search_table(hits, [16, 24, 20, 22, 21])
    write_table(tmp_path / "search.dat", table)
    for code, fraction in duties.items():
        write_table(tmp_path / f"duty{code}.dat",
                    high_phase_table(22, fraction, fall_missing=code in missing))
    if above:
        write_table(tmp_path / "above.dat", high_phase_table(23, 0.48))
    return tmp_path


def test_figures_of_a_whole_run(tmp_path):
    fractions = {code: 0.24 + 0.065 * code for code in duty.DUTY_CODES}
    folder = run_folder(tmp_path, fractions)
    results, failures = duty.figures(folder, list(duty.DUTY_CODES), 400e6, VDD)
    assert failures == []
    assert results["slope_code"] == 22
    assert results["search_error"] == 0
    assert results["code0_pct"] == pytest.approx(24.0, abs=0.05)
    assert results["code7_pct"] == pytest.approx(69.5, abs=0.05)
    assert results["step_min_pct"] == pytest.approx(6.5, abs=0.05)
    assert results["step_max_pct"] == pytest.approx(6.5, abs=0.05)
    assert results["code4_above_pct"] == pytest.approx(48.0, abs=0.05)
    # 1250 ps high less twice the 500 ps from vpw/2 to vpw
    assert results["fixed_high_ps"] == pytest.approx(250, abs=0.5)


def test_figures_report_a_lost_fall_and_keep_the_rest(tmp_path):
    fractions = {code: 0.24 + 0.065 * code for code in duty.DUTY_CODES}
    folder = run_folder(tmp_path, fractions, missing=(0,))
    results, failures = duty.figures(folder, list(duty.DUTY_CODES), 400e6, VDD)
    assert len(failures) == 1 and failures[0].startswith("duty code 0")
    assert "code0_pct" not in results
    assert "step_min_pct" not in results
    assert results["code1_pct"] == pytest.approx(30.5, abs=0.05)


def test_figures_fail_on_a_missing_trace(tmp_path):
    folder = run_folder(tmp_path, {4: 0.5}, above=False)
    with pytest.raises(FileNotFoundError):
        duty.figures(folder, [4], 400e6, VDD)


def test_figures_refuse_a_trace_at_the_wrong_code(tmp_path):
    folder = run_folder(tmp_path, {4: 0.5})
    write_table(folder / "above.dat", high_phase_table(22, 0.48))
    _, failures = duty.figures(folder, [4], 400e6, VDD)
    assert failures and "slope code 22, the search chose 23" in failures[0]


# deck

PORTS = {
    "ckbuf": ["in", "out", "vdd", "vss"],
    "polmux": ["ck", "sel", "ck_int", "hold", "vdd", "vss"],
    "saw": ["trig", "hold", "code0", "code1", "code2", "code3", "code4", "ibias", "ramp", "vdd",
            "vss"],
    "comp": ["inp", "inn", "ibias", "out", "vdd", "vss"],
    "hitdet": ["cmp", "ck_int", "code_chg", "hit", "vdd", "vss"],
    "og": ["rise", "fall", "rst", "out", "vdd", "vss"],
    "pwdac": ["duty0", "duty1", "duty2", "vpw", "vdd", "vss"],
    "refgen": ["vl", "vinit", "vh", "vref_amp", "ib_saw1", "ib_saw2", "ib_cp", "ib_rise",
               "ib_fall", "ib_amp", "ib_hi", "ib_lo", "vdd", "vss"],
    "lf": ["vctrl", "vss"],
}


def test_circuit_wires_ports_by_name():
    lines = duty.circuit(PORTS, 400e6, VDD)
    assert "xsaw2 vout_rise 0 code0 code1 code2 code3 code4 ib_saw2 ramp2 vdd 0 saw inputs=1" in lines
    assert not any(line.startswith("vreg_band") for line in lines)
    assert not any("miss" in line for line in lines)


def test_circuit_ties_the_band_by_frequency():
    ports = dict(PORTS)
    ports["saw"] = PORTS["saw"][:2] + ["band"] + PORTS["saw"][2:]
    ports["hitdet"] = ["cmp", "rise", "ck_int", "code_chg", "hit", "miss", "vdd", "vss"]
    high = duty.circuit(ports, 400e6, VDD)
    low = duty.circuit(ports, 200e6, VDD)
    assert ".param reg_band=0" in high and "vreg_band src_band 0 dc {reg_band}" in high
    assert ".param reg_band=1.2" in low
    assert "xsaw1 ck_int hold band code0 code1 code2 code3 code4 ib_saw1 ramp1 vdd 0 saw" in high
    assert "xhit cmp_amp vout_rise ck_int code_chg hit miss vdd 0 hitdet" in high


def test_circuit_refuses_an_unknown_port():
    ports = dict(PORTS)
    ports["og"] = ["rise", "fall", "rst", "enable", "out", "vdd", "vss"]
    with pytest.raises(RuntimeError, match="enable"):
        duty.circuit(ports, 400e6, VDD)


def test_subckt_ports_follow_includes(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".SUBCKT Saw trig hold\n+ Ramp vdd vss inputs=2\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f"* cells\n.include {leaf}\n.subckt og rise fall out vdd vss\n.ends\n")
    assert duty.subckt_ports(top) == {"saw": ["trig", "hold", "ramp", "vdd", "vss"],
                                      "og": ["rise", "fall", "out", "vdd", "vss"]}


def test_read_times_fall_after_each_trial_ramp():
    reads = duty.read_times(400e6)
    start = duty.clock_start(400e6)
    assert len(reads) == duty.TRIALS
    assert np.allclose(np.diff(reads), 2 * PERIOD)
    assert reads[0] == pytest.approx(start + PERIOD + duty.READ_DELAY)


def test_codes_by_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert duty.parse_codes("", 400e6) == list(duty.DUTY_CODES)
    assert duty.parse_codes("", 200e6) == [4]
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert duty.parse_codes("", 400e6) == [4]
    assert duty.parse_codes("all", 400e6) == list(duty.DUTY_CODES)
    assert duty.parse_codes("0,4,7", 400e6) == [0, 4, 7]
    with pytest.raises(SystemExit):
        duty.parse_codes("0,7", 400e6)


def test_above_in_the_nominal_400_mhz_run_alone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert duty.measures_above(400e6)
    assert not duty.measures_above(200e6)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert not duty.measures_above(400e6)


def test_deck_runs_the_search_then_each_code(tmp_path):
    setup = type("Setup", (), {"header": tmp_path / "header.spice",
                               "netlist": tmp_path / "cells.spice"})()
    text = duty.deck(setup, PORTS, 400e6, VDD, [0, 4, 7], above=True)
    control = text[text.index(".control"):]
    reads = duty.read_times(400e6)
    for when in reads:
        assert f"stop when time > {when:.6g}" in control
    assert control.count("resume") == 2 * duty.TRIALS - 2 + 4
    assert "wrdata duty0.dat" in control and "wrdata duty7.dat" in control
    assert "wrdata duty1.dat" not in control
    assert control.index("wrdata search.dat") < control.index("wrdata duty0.dat")
    assert "above.dat" in control
    assert "above.dat" not in duty.deck(setup, PORTS, 400e6, VDD, [4], above=False)


def test_each_code_starts_from_a_fresh_operating_point(tmp_path):
    setup = type("Setup", (), {"header": tmp_path / "header.spice",
                               "netlist": tmp_path / "cells.spice"})()
    text = duty.deck(setup, PORTS, 400e6, VDD, [0, 4, 7], above=True)
    control = text[text.index(".control"):].splitlines()
    transients = [index for index, line in enumerate(control) if line.strip().startswith("tran ")]
    assert len(transients) == 5
    for begin, end in zip(transients, transients[1:]):
        between = [line.strip() for line in control[begin:end]]
        assert between.count("reset") == 1
        registers = [line.split()[1] for line in between[between.index("reset") - 10:]
                     if line.startswith("alterparam")]
        assert sorted(registers) == sorted([f"reg_code{index}" for index in range(5)]
                                           + [f"reg_duty{index}" for index in range(3)]
                                           + ["reg_code_chg"])
    # the search alters its registers inside one transient, with no reset
    assert "reset" not in control[:transients[0]]
    seven = control[transients[3] - 12:transients[3]]
    assert [line.strip() for line in seven if "reg_duty" in line] == [
        f"alterparam reg_duty{index} = {VDD:g}" for index in range(3)]


def fake_runs(monkeypatch, logs):
    """sim.ngspice.run stand-in: each call writes the next log and fails where it names a failure."""
    decks = []

    def ngspice(deck, folder, timeout=None):
        decks.append(Path(deck).read_text())
        text = logs[len(decks) - 1]
        (Path(folder) / "run.log").write_text(text)
        if "failed" in text:
            raise RuntimeError("ngspice failed")
        return text

    monkeypatch.setattr(duty.ngspice, "run", ngspice)
    return decks


def test_a_failed_operating_point_is_run_again_with_gmin_stepping(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Warning: source stepping failed\nError: Transient op failed",
                                    "Note: Dynamic gmin stepping completed"])
    duty.simulate(tmp_path, "title\n" + duty.OPTIONS + "\n.end\n")
    assert len(decks) == 2
    assert "gminsteps=0" in decks[0] and "gminsteps" not in decks[1]


def test_other_failures_and_a_second_failure_still_fail(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["Error: no such vector v(nowhere) failed"])
    with pytest.raises(RuntimeError):
        duty.simulate(tmp_path, "title\n" + duty.OPTIONS + "\n.end\n")
    fake_runs(monkeypatch, ["Warning: source stepping failed", "Warning: source stepping failed"])
    with pytest.raises(RuntimeError):
        duty.simulate(tmp_path, "title\n" + duty.OPTIONS + "\n.end\n")
