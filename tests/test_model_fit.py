import math
from pathlib import Path

import numpy as np
import pytest

from model import decks, fit, loop, params

CASES = Path(__file__).parent / "cases"


# deck instances

NETLIST = """.subckt saw trig hold code0 code1 ibias ramp vdd vss inputs=2
.ends
.subckt cp up upb dn
+ dnb vctrl vdd vss
.ends
"""


def test_ports_are_read_with_continuation_lines():
    ports = decks.subcircuit_ports(NETLIST)
    assert ports["saw"] == ["trig", "hold", "code0", "code1", "ibias", "ramp", "vdd", "vss"]
    assert ports["cp"] == ["up", "upb", "dn", "dnb", "vctrl", "vdd", "vss"]


def test_instance_follows_the_subcircuit_port_order():
    ports = decks.subcircuit_ports(NETLIST)
    text, absent = decks.expand(
        "*> xs saw ramp=r vss=0 vdd=v ibias=b code1=c1 code0=c0 hold=h trig=t ?band=bb | inputs=1",
        ports)
    assert text.strip() == "xs t h c0 c1 b r v 0 saw inputs=1"
    assert absent == [("xs", "band")]


def test_optional_port_is_connected_when_present():
    ports = decks.subcircuit_ports(NETLIST.replace("code1 ibias", "code1 band ibias"))
    text, absent = decks.expand(
        "*> xs saw trig=t hold=h code0=c0 code1=c1 ?band=bb ibias=b ramp=r vdd=v vss=0", ports)
    assert text.split()[:7] == ["xs", "t", "h", "c0", "c1", "bb", "b"]
    assert absent == []


def test_instance_without_a_port_or_with_an_unknown_one_fails():
    ports = decks.subcircuit_ports(NETLIST)
    with pytest.raises(decks.DeckError, match="no net for port ramp"):
        decks.expand("*> xs saw trig=t hold=h code0=c0 code1=c1 ibias=b vdd=v vss=0", ports)
    with pytest.raises(decks.DeckError, match="no port max"):
        decks.expand("*> xc cp up=a upb=b dn=c dnb=d vctrl=e vdd=f vss=0 max=g", ports)
    with pytest.raises(decks.DeckError, match="no subcircuit"):
        decks.expand("*> xp pd ref=a", ports)
    with pytest.raises(decks.DeckError, match="port=net"):
        decks.expand("*> xc cp up", ports)


# stimulus

def test_bit_sources_follow_the_code():
    text = fit.bit_sources("a", [(0.0, 5, 0), (1e-9, 6, 1)])
    lines = text.splitlines()
    bit0 = next(line for line in lines if line.startswith("va0 "))
    bit1 = next(line for line in lines if line.startswith("va1 "))
    band = next(line for line in lines if line.startswith("vaband "))
    assert "0 {vdd}" in bit0 and "1e-09 {vdd} 1.04e-09 0" in bit0
    assert "1e-09 0 1.04e-09 {vdd}" in bit1
    assert "1e-09 0 1.04e-09 {vdd}" in band


def test_tie_lines_give_the_code_bits():
    lines = fit.tie_lines({"k": (21, 0)}).splitlines()
    high = sorted(line.split()[1] for line in lines if line.endswith("tiehi"))
    assert high == ["k0", "k2", "k4"]


# readers, on synthetic waveforms with known answers

def synthetic_ramp(slope=0.25e9, period=2.5e-9, release=0.27e-9, onset=0.15e-9, start=0.01,
                   cycles=3, step=2e-12):
    time = np.arange(0, (cycles + 0.5) * period, step)
    ramp = np.zeros_like(time)
    trig = np.zeros_like(time)
    edges = 0.5e-9 + period * np.arange(cycles + 1)
    for edge in edges:
        trig[(time >= edge) & (time < edge + period / 2)] = 1.2
    for edge, following in zip(edges, edges[1:]):
        inside = (time >= edge + release) & (time < following + onset)
        ramp[inside] = start + slope * (time[inside] - edge - release)
        dip = (time >= edge + release - 20e-12) & (time < edge + release)
        ramp[dip] = start - 0.02 * (1 - (edge + release - time[dip]) / 20e-12)
    return time, trig, ramp, edges


def test_ramp_cycle_finds_slope_release_and_onset():
    time, trig, ramp, edges = synthetic_ramp()
    cycle = fit.ramp_cycle(time, ramp, edges[1], edges[2], 0.1, 0.45)
    assert cycle["slope"] == pytest.approx(0.25e9, rel=1e-3)
    assert cycle["release"] == pytest.approx(0.27e-9 - 2e-12, abs=3e-12)
    assert cycle["onset"] == pytest.approx(0.15e-9, abs=3e-12)
    assert cycle["start"] == pytest.approx(0.01, abs=1e-3)


def test_ramp_cycle_that_never_rises_fails():
    time, trig, ramp, edges = synthetic_ramp(slope=0.02e9)
    with pytest.raises(fit.FitError, match="never runs"):
        fit.ramp_cycle(time, ramp, edges[1], edges[2], 0.1, 0.45)


def test_slope_line_through_codes():
    per_code, offset, residual = fit.fit_line([16, 24, 31], [0.16e9, 0.24e9, 0.31e9])
    assert per_code == pytest.approx(0.01e9, rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e3)
    assert residual < 1e-6
    with pytest.raises(fit.FitError):
        fit.fit_line([16, 16], [0.16e9, 0.16e9])


def test_clipping_fit_recovers_knee_and_ceiling():
    base = params.load(CASES / "model_params.toml").replace(ramp_knee=0.6, ramp_ceiling=1.0,
                                                            ramp_start=0.0)
    slope = 0.3e9
    times = np.linspace(0, 5e-9, 800)
    values = np.array([loop.ramp_level(base, slope, when) for when in times])
    knee, ceiling, error = fit.fit_clipping(times, values, slope, 0.0, 0.1)
    assert knee == pytest.approx(0.6, abs=0.02)
    assert ceiling == pytest.approx(1.0, abs=0.02)
    assert error < 5e-3


def test_clipping_fit_refuses_a_straight_ramp():
    times = np.linspace(0, 2e-9, 200)
    with pytest.raises(fit.FitError, match="never leaves"):
        fit.fit_clipping(times, 0.2e9 * times, 0.2e9, 0.0, 0.05)


def test_window_edge_is_the_midpoint_of_the_change():
    assert fit.window_edge([-31e-12, -29e-12, -27e-12, -25e-12], [1, 1, 0, 0], 1) == \
        pytest.approx(-28e-12)
    assert fit.window_edge([40e-12, 50e-12, 60e-12], [0, 0, 1], 0) == pytest.approx(55e-12)
    with pytest.raises(fit.FitError, match="0 times"):
        fit.window_edge([1, 2, 3], [0, 0, 0], 0)
    with pytest.raises(fit.FitError, match="2 times"):
        fit.window_edge([1, 2, 3], [0, 1, 0], 0)
    with pytest.raises(fit.FitError, match="starts with the flag set"):
        fit.window_edge([1, 2, 3], [1, 0, 0], 0)
    with pytest.raises(fit.FitError, match="starts with the flag clear"):
        fit.window_edge([1, 2, 3], [0, 1, 1], 1)


def test_pulse_widths_of_a_known_train():
    time = np.arange(0, 10e-9, 1e-12)
    signal = np.zeros_like(time)
    for start, width in ((1e-9, 200e-12), (4e-9, 300e-12)):
        signal[(time >= start) & (time < start + width)] = 1.2
    widths = fit.pulse_widths(time, signal, 0.6, 0, 10e-9)
    assert widths == pytest.approx([200e-12, 300e-12], abs=2e-12)


def test_searched_code_is_one_above_the_last_miss():
    values = {"slope_per_code_high": 1e7, "slope_offset_high": 0.0, "release_delay": 0.25e-9,
              "reset_onset": 0.15e-9, "ramp_start": 0.0, "vref_amp": 0.5}
    # a ramp of 2.4 ns reaches 0.5 V from 20.8 codes on, so code 20 is the last miss
    assert fit.searched_code(values, 400e6) == 21
    assert fit.searched_code(dict(values, slope_per_code_high=1e5), 400e6) == 31
    # half a nanosecond of lead leaves 1.9 ns, which reaches 0.5 V from 26.3 codes on
    assert fit.searched_code(values, 400e6, lead=0.5e-9) == 27


def test_reader_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "ramp.dat"
    path.write_text("time trig_v ramp_a_v\n0 0 0\n1e-12 0 zero\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read(path, ["trig_v", "ramp_a_v"])
    with pytest.raises(fit.FitError, match="no column"):
        fit.read(path, ["trig_v", "ramp_b_v"])
    with pytest.raises(fit.FitError):
        fit.read(tmp_path / "absent.dat", ["trig_v"])


def lockdet_table(path, plan, period, decide, shift=0.0):
    """A lock detector deck's table for a plan, each flag set by decide(copy, offset, state)."""
    cycles = max(len(entries) for entries in plan.values())
    time = np.arange(0, (cycles + 1.5) * period, 0.5e-12)
    columns = {f"{kind}_{copy}_v": np.zeros_like(time) for copy in plan
               for kind in ("ref", "fb", "early", "late")}
    for copy, entries in plan.items():
        state = {"early": 1, "late": 1}
        for index in range(cycles + 1):
            offset = entries[index][0] if index < len(entries) else 0.0
            edge = 0.5e-9 + index * period
            columns[f"ref_{copy}_v"][(time >= edge) & (time < edge + period / 2)] = 1.2
            rise = edge + offset + shift
            columns[f"fb_{copy}_v"][(time >= rise) & (time < rise + period / 2)] = 1.2
            for flag in ("early", "late"):
                state[flag] = decide(flag, offset + shift, state[flag])
                later = (time >= edge + 0.3e-9) & (time < edge + period + 0.3e-9)
                columns[f"{flag}_{copy}_v"][later] = 1.2 * state[flag]
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names] + [np.full_like(time, 1.2)])
    np.savetxt(path, table, header=" ".join(["time"] + names + ["vdd_v"]), comments="")


def sticky_window(flag, offset, state):
    # clears inside 21 ps of ck_ref, sets beyond 27 ps, on either side: more memory than the
    # 4 ps steps of each scan hide
    if flag == "early":
        return int(offset < (-21e-12 if state else -27e-12))
    return int(offset > (21e-12 if state else 27e-12))


def test_lock_detector_reader_on_a_known_window(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    lockdet_table(path, plan, period, sticky_window)
    found = fit.read_lockdet(path, period, plan)
    # midpoints of the 4 ps scans
    assert found["lock_edge_early"] == pytest.approx(-20e-12, abs=0.5e-12)
    assert found["lock_edge_late"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["lock_edge_early_set"] == pytest.approx(-26e-12, abs=0.5e-12)
    assert found["lock_edge_late_set"] == pytest.approx(26e-12, abs=0.5e-12)
    assert not found["merged_early"] and not found["merged_late"]


def test_lock_detector_without_memory_gives_one_edge_on_the_merged_grid(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    # one edge at 19 ps early and 23 ps late, whatever the state
    lockdet_table(path, plan, period, lambda flag, offset, state: int(
        offset < -19e-12 if flag == "early" else offset > 23e-12))
    found = fit.read_lockdet(path, period, plan)
    # samples at 20 and 18 ps early, 24 and 22 ps late, from the two scans together
    assert found["lock_edge_early"] == pytest.approx(-19e-12, abs=0.5e-12)
    assert found["lock_edge_early_set"] == found["lock_edge_early"]
    assert found["lock_edge_late"] == pytest.approx(23e-12, abs=0.5e-12)
    assert found["lock_edge_late_set"] == found["lock_edge_late"]
    assert found["merged_early"] and found["merged_late"]


def test_lock_plan_scans_each_edge_both_ways_on_one_copy():
    plan = fit.lockdet_plan()
    assert list(plan) == ["a"]
    scans = {}
    for offset, scan in plan["a"]:
        scans.setdefault(scan, []).append(round(offset * 1e12))
    assert scans["early_clear"] == [-30, -26, -22, -18]
    assert scans["early_set"] == [-16, -20, -24, -28]
    assert scans["late_clear"] == [30, 26, 22, 18]
    assert scans["late_set"] == [16, 20, 24, 28]
    # each scan starts from the state that it leaves
    order = [scan for _, scan in plan["a"]]
    assert order.index("early_clear") == order.index("set") + 1
    assert order.index("late_clear") == len(order) - 1 - order[::-1].index("set") + 1


def test_lock_detector_reader_refuses_a_window_outside_its_scans(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    lockdet_table(path, plan, period, lambda flag, offset, state: int(
        offset < -8e-12 if flag == "early" else offset > 21e-12 if state else offset > 27e-12))
    with pytest.raises(fit.FitError, match="0 times over the scan from -30 to -18 ps"):
        fit.read_lockdet(path, period, plan)


def test_lock_detector_reader_refuses_a_clock_off_its_plan(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    lockdet_table(path, plan, period, sticky_window, shift=15e-12)
    with pytest.raises(fit.FitError, match="planned"):
        fit.read_lockdet(path, period, plan)


# a ramp line of 0.25 V/ns at code 21 from -10 mV, released 270 ps after ck_int
LINE = {"vinit": 0.29, "release_delay": 0.27e-9, "ramp_start": -0.01,
        "slope_per_code_high": 0.01e9, "slope_offset_high": 0.04e9}


def deck_crossings(levels, offset, intrinsic, slope=0.25e9, start=-0.01):
    """Crossings of the delay deck's upper levels on a ramp of slope from start."""
    crossings = []
    for level in levels:
        elapsed = (level - start) / slope
        delay = intrinsic(level) + offset / slope
        crossings.append({"level": level, "slope": slope, "delay": delay,
                          "path": LINE["release_delay"] + elapsed + delay})
    return crossings


def test_comparator_law_from_known_delays():
    # delays of 200 ps at 0.25 V/ns scaling as 1/sqrt(slope), 100 ps/V with level, 5 mV offset
    offset = 0.005
    ramp_cycles = []
    # two of the ramps are timed 0.1 V under vinit
    for code, slope, level in ((16, 0.16e9, 0.19), (24, 0.24e9, 0.19), (31, 0.31e9, 0.29)):
        intrinsic = 200e-12 * math.sqrt(0.25e9 / slope) + 100e-12 * (level - 0.29)
        ramp_cycles.append({"slope": slope, "index": 1, "code": code, "comp_level": level,
                            "comp_delay": intrinsic + offset / slope})
    crossings = deck_crossings((0.12, 0.29, 0.46), offset,
                               lambda level: 200e-12 + 100e-12 * (level - 0.29))
    delay = {"offset": offset, "crossings": crossings, "code": 21, "recovery": 0.43e-9,
             "staircase": [(0.3e-9, None, 0.1), (0.43e-9, 0.46e-9, 0.12)], "stair_paths": []}
    found, sources = fit.comparator_parameters(ramp_cycles, delay, LINE)
    assert found["comp_delay_slope_exponent"] == pytest.approx(0.5, rel=1e-6)
    # the law is taken at vctrl plus the offset, where the model evaluates it
    assert found["comp_delay"] == pytest.approx(200e-12 - 100e-12 * offset, rel=1e-6)
    assert found["comp_delay_per_volt"] == pytest.approx(100e-12, rel=1e-6)
    assert found["comp_reference_slope"] == pytest.approx(0.25e9, rel=1e-9)
    assert found["comp_fire_lead"] == pytest.approx(217e-12, rel=1e-6)
    assert found["comp_recovery"] == pytest.approx(0.43e-9, rel=1e-6)
    assert "100, 120 mV" in sources["comp_recovery"]
    assert set(sources) == set(found)


def model_line(values, found, code=21):
    """ck_int to the rise comparator's edge in the loop model with the fitted law."""
    p = dict(values, comp_offset=found["comp_offset"], comp_delay=found["comp_delay"],
             comp_reference_slope=found["comp_reference_slope"],
             comp_reference_level=found["comp_reference_level"],
             comp_delay_per_volt=found["comp_delay_per_volt"],
             comp_delay_slope_exponent=found["comp_delay_slope_exponent"],
             comp_recovery=0.0, comp_fire_lead=0.0, ck_int_delay=0.0, og_delay=0.0,
             reset_onset=0.15e-9, ramp_knee=1.0, ramp_ceiling=1.5)
    p = type("Params", (), p)
    return lambda level: loop.line_delay(p, 400e6, code, 0, level)


@pytest.mark.parametrize("slope, start", [(0.23e9, 0.02), (0.28e9, -0.03)])
def test_delay_law_follows_the_deck_where_its_ramp_leaves_the_line(slope, start):
    # the deck's ramp, 0.23 V/ns from +20 mV, crosses up to 80 ps from the model's line; the
    # model must still give the deck's delay at every level that fires normally
    offset = 0.004
    ramp_cycles = [{"slope": 0.16e9, "index": 1, "code": 16, "comp_delay": 230e-12},
                   {"slope": 0.31e9, "index": 1, "code": 31, "comp_delay": 190e-12}]
    crossings = deck_crossings((0.29, 0.46), offset, lambda level: 480e-12 + 30e-12 * level,
                               slope, start)
    low = deck_crossings((0.15,), offset, lambda level: 480e-12 + 30e-12 * level, slope, start)[0]
    # a staircase level that fires before the comparator has recovered is left out
    early = dict(deck_crossings((0.12,), offset, lambda level: 600e-12, slope, start)[0])
    stairs = [{"level": early["level"], "path": early["path"], "elapsed": 0.3e-9},
              {"level": low["level"], "path": low["path"], "elapsed": 0.5e-9}]
    delay = {"offset": offset, "crossings": crossings, "code": 21, "recovery": 0.45e-9,
             "staircase": [(0.3e-9, 700e-12, 0.12), (0.5e-9, 480e-12, 0.15)],
             "stair_paths": stairs}
    found, sources = fit.comparator_parameters(ramp_cycles, delay, LINE)
    line = model_line(LINE, found)
    for point in [low] + crossings:
        assert line(point["level"]) == pytest.approx(point["path"], abs=0.05e-12)
    assert line(0.12) != pytest.approx(early["path"], abs=10e-12)
    # each volt costs 1/slope of the deck's ramp, not of the line
    assert found["comp_delay_per_volt"] == pytest.approx(1 / slope - 1 / 0.25e9 + 30e-12,
                                                         rel=1e-6)
    assert "150, 290, 460 mV" in sources["comp_delay"]


def test_delay_law_needs_two_levels():
    points = [{"level": 0.29, "path": 1.9e-9}, {"level": 0.29, "path": 1.91e-9}]
    with pytest.raises(fit.FitError, match="two levels"):
        fit.path_law(points, LINE, 21, 0.0, 0.5, 0.29)
    with pytest.raises(KeyError):
        fit.path_law([{"level": 0.15}, {"level": 0.29}], LINE, 21, 0.0, 0.5, 0.29)


def charge_cycles(up_rate, dn_rate, overlap, up_dead, dn_dead, errors):
    cycles = []
    for error in errors:
        up = overlap + max(-error, 0.0)
        dn = overlap + max(error, 0.0)
        step = up_rate * (up - up_dead) - dn_rate * (dn - dn_dead)
        cycles.append({"error": error, "up": up, "dn": dn, "step": step, "level": 0.29})
    return cycles


@pytest.mark.parametrize("up_rate, dn_rate", [(27e6, 31e6), (31e6, 27e6)])
def test_charge_law_from_known_rates(up_rate, dn_rate):
    errors = [0.0, 50e-12, 100e-12, -50e-12, -100e-12]
    cycles = charge_cycles(up_rate, dn_rate, 180e-12, 4e-12, -4e-12 * up_rate / dn_rate, errors)
    found = fit.fit_charge(cycles, 27)
    assert found["pump_up_rate"] == pytest.approx(up_rate / 27, rel=1e-9)
    assert found["pump_dn_rate"] == pytest.approx(dn_rate / 27, rel=1e-9)
    assert found["pump_up_dead"] == pytest.approx(4e-12, rel=1e-6)
    assert found["pump_dn_dead"] == pytest.approx(-4e-12 * up_rate / dn_rate, rel=1e-6)
    assert found["pd_reset_overlap"] == pytest.approx(180e-12, rel=1e-9)
    assert found["charge_residual"] < 1e-9


def test_charge_law_keeps_the_static_error():
    # dead widths split evenly; the error where up and dn balance is what the cycles show
    cycles = charge_cycles(30e6, 30e6, 180e-12, 10e-12, -5e-12, [0.0, 50e-12, 100e-12,
                                                                  -50e-12, -100e-12])
    found = fit.fit_charge(cycles, 30)
    up, dn = found["pump_up_dead"], found["pump_dn_dead"]
    assert up == pytest.approx(-dn, rel=1e-6)
    # up charges 15 ps less than dn at zero error, so the balance lies 15 ps early
    assert 30e6 * (180e-12 + 15e-12 - up) == pytest.approx(30e6 * (180e-12 - dn), rel=1e-6)


def test_charge_law_needs_both_sides_and_the_right_sense():
    one_side = charge_cycles(30e6, 30e6, 180e-12, 0.0, 0.0, [0.0, 50e-12, 100e-12, 150e-12,
                                                             -50e-12])
    with pytest.raises(fit.FitError, match="1 cycles with ck_fb early"):
        fit.fit_charge(one_side, 30)
    backwards = charge_cycles(-30e6, -30e6, 180e-12, 0.0, 0.0, [0.0, 50e-12, 100e-12,
                                                               -50e-12, -100e-12])
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.fit_charge(backwards, 30)


def test_detector_cycles_of_a_known_run():
    period, step = 2.5e-9, 1e-12
    time = np.arange(0, 4.5 * period, step)
    table = {name: np.zeros_like(time) for name in
             ("ck_ref_v", "ck_pd_ref_v", "ck_pd_fb_v", "up2_v", "dn2_v", "vctrl2_v")}
    vctrl = np.full_like(time, 0.29)
    for index, error in enumerate([None, 40e-12, -60e-12, None]):
        edge = 0.5e-9 + index * period
        table["ck_ref_v"][(time >= edge) & (time < edge + period / 2)] = 1.2
        ref_pd = edge + 70e-12
        table["ck_pd_ref_v"][(time >= ref_pd) & (time < ref_pd + period / 2)] = 1.2
        if error is None:
            continue
        fb_pd = ref_pd + error
        table["ck_pd_fb_v"][(time >= fb_pd) & (time < fb_pd + period / 2)] = 1.2
        end = max(ref_pd, fb_pd) + 180e-12
        table["dn2_v"][(time >= ref_pd) & (time < end)] = 1.2
        table["up2_v"][(time >= fb_pd) & (time < end)] = 1.2
        vctrl[time >= end] += 30e6 * (end - fb_pd) - 30e6 * (end - ref_pd)
    table["vctrl2_v"] = vctrl
    cycles = fit.detector_cycles(time, table, period, 0.6)
    assert [c["error"] for c in cycles] == pytest.approx([40e-12, -60e-12], abs=1.5e-12)
    assert [c["dn"] for c in cycles] == pytest.approx([220e-12, 180e-12], abs=1.5e-12)
    assert [c["up"] for c in cycles] == pytest.approx([180e-12, 240e-12], abs=1.5e-12)
    assert cycles[0]["step"] == pytest.approx(-1.2e-3, abs=1e-5)
    assert cycles[1]["step"] == pytest.approx(1.8e-3, abs=1e-5)


def test_comparator_law_needs_edges_at_two_codes():
    cycles = [{"slope": 0.31e9, "index": 1, "code": 31, "comp_delay": 400e-12},
              {"slope": 0.16e9, "index": 1, "code": 16}]
    delay = {"offset": 0.0, "crossings": [], "code": 21, "recovery": 0.43e-9,
             "staircase": [], "stair_paths": []}
    with pytest.raises(fit.FitError, match=r"codes \[31\] only"):
        fit.comparator_parameters(cycles, delay, {"vinit": 0.29, "release_delay": 0.27e-9})


def check_deck(folder, body):
    path = folder / "check.sp"
    path.write_text("deck check\nv1 a 0 pulse(0 1 1n 0.1n 0.1n 1n 5n)\nr1 a 0 1k\n"
                    ".control\ntran 10p 12n\n" + body + ".endc\n.end\n")
    return path


def test_runner_keeps_the_cpu_time_of_its_own_deck(tmp_path):
    runner = decks.Runner(tmp_path / "run", "typical")
    text = runner.ngspice(check_deck(runner.folder, "meas tran up when v(a)=0.5 rise=1\n"))
    assert "up" in text and (runner.folder / "run.log").read_text() == text
    first = runner.cpu
    assert first > 0
    runner.ngspice(check_deck(runner.folder, "meas tran up when v(a)=0.5 rise=2\n"))
    assert runner.cpu > first


def test_runner_fails_on_a_failed_measure(tmp_path):
    runner = decks.Runner(tmp_path / "run", "typical")
    with pytest.raises(decks.DeckError, match="ngspice failed"):
        runner.ngspice(check_deck(runner.folder, "meas tran up when v(a)=0.5 rise=4\n"))


def test_span_levels_from_the_comparator_return_and_lead():
    values = {"slope_per_code_high": 1e7, "slope_offset_high": 0.0, "release_delay": 0.25e-9,
              "reset_onset": 0.15e-9, "ramp_start": 0.0}
    # 0.2 V/ns at code 20; the output comes down 0.7 ns after ck_int, 0.45 ns after the release,
    # and the staircase crosses from a quarter to three quarters of a comparator delay later
    stairs, high = fit.span_levels(values, 20, 400e6, 0.7e-9, 0.4e-9)
    assert stairs == pytest.approx([0.2e9 * (0.45e-9 + 0.4e-9 * part)
                                    for part in fit.STAIRCASE], rel=1e-9)
    assert stairs == sorted(stairs)
    # 2.4 ns of ramp less the lead and the margin
    assert high == pytest.approx(0.2e9 * (2.4e-9 - 0.4e-9 - fit.SPAN_MARGIN), rel=1e-9)


def test_delay_plan_keeps_its_levels_inside_the_span():
    first = fit.DELAY_FIRST_CYCLE
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48)
    assert stairs == 1
    memory = [0.29] * fit.MEMORY_CYCLES
    assert levels[first:toggle] == pytest.approx([0.12, 0.29, 0.29] + memory + [0.46])
    assert levels == sorted(levels)
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.11, 0.15, 0.2], highest=0.4)
    assert stairs == 3
    assert levels[:first] == pytest.approx([0.11] * first)
    assert levels[first:toggle] == pytest.approx([0.11, 0.15, 0.2, 0.29, 0.29] + memory + [0.4])
    # vinit under the staircase's top: the middle level moves to the centre of what is left
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.2, 0.3], highest=0.44)
    assert levels[first:toggle] == pytest.approx([0.2, 0.3, 0.37, 0.37]
                                                 + [0.37] * fit.MEMORY_CYCLES + [0.44])
    with pytest.raises(fit.FitError, match="no span"):
        fit.delay_plan(0.1, 0.29, 0.48, [0.45], highest=0.44)
    with pytest.raises(fit.FitError, match="must rise"):
        fit.delay_plan(0.1, 0.29, 0.48, [0.2, 0.15])


def test_recovery_is_the_first_of_the_levels_that_all_fire_normally():
    upper = [(0.29, 480e-12), (0.46, 490e-12)]
    # the law through the upper levels gives 466 ps at 0.15 V and 471 ps at 0.2 V
    stairs = [(0.3e-9, None, 0.1), (0.45e-9, 600e-12, 0.13), (0.6e-9, 470e-12, 0.15),
              (0.75e-9, 475e-12, 0.2)]
    assert fit.recovery(stairs, upper) == pytest.approx(0.525e-9)
    # a slow edge above a good one ends the search there
    stairs[2] = (0.6e-9, 500e-12, 0.15)
    assert fit.recovery(stairs, upper) == pytest.approx(0.675e-9)
    # a whole staircase that fires gives its first crossing, in either order of the delays
    assert fit.recovery([(0.3e-9, 471e-12, 0.2), (0.4e-9, 472e-12, 0.25)],
                        upper) == pytest.approx(0.3e-9)
    assert fit.recovery([(0.3e-9, 472e-12, 0.2), (0.4e-9, 471e-12, 0.25)],
                        upper) == pytest.approx(0.3e-9)
    with pytest.raises(fit.FitError, match="no staircase level"):
        fit.recovery([(0.3e-9, None, 0.1), (0.45e-9, 600e-12, 0.2)], upper)
    with pytest.raises(fit.FitError, match="two upper levels"):
        fit.recovery(stairs, upper[:1])


def detector_table(rates, period=2.5e-9, step=1e-12):
    """Two detector and pump copies on the same errors, copy 2 and 3 at their own rates."""
    time = np.arange(0, 4.5 * period, step)
    names = ["ck_ref_v", "ck_pd_ref_v", "ck_pd_fb_v"] + [f"{kind}{copy}_v" for copy in rates
                                                         for kind in ("up", "dn", "vctrl")]
    table = {name: np.zeros_like(time) for name in names}
    for copy in rates:
        table[f"vctrl{copy}_v"] += 0.29
    for index, error in enumerate([None, 40e-12, -60e-12, None]):
        edge = 0.5e-9 + index * period
        table["ck_ref_v"][(time >= edge) & (time < edge + period / 2)] = 1.2
        ref_pd = edge + 70e-12
        table["ck_pd_ref_v"][(time >= ref_pd) & (time < ref_pd + period / 2)] = 1.2
        if error is None:
            continue
        fb_pd = ref_pd + error
        table["ck_pd_fb_v"][(time >= fb_pd) & (time < fb_pd + period / 2)] = 1.2
        end = max(ref_pd, fb_pd) + 180e-12
        for copy, (up_rate, dn_rate) in rates.items():
            table[f"dn{copy}_v"][(time >= ref_pd) & (time < end)] = 1.2
            table[f"up{copy}_v"][(time >= fb_pd) & (time < end)] = 1.2
            table[f"vctrl{copy}_v"][time >= end] += (up_rate * (end - fb_pd)
                                                     - dn_rate * (end - ref_pd))
    return time, table


@pytest.mark.parametrize("high, low", [((30e6, 30e6), (15e6, 16e6)),
                                       ((15e6, 16e6), (30e6, 30e6))])
def test_detector_cycles_read_each_copy_on_its_own(high, low):
    time, table = detector_table({"2": high, "3": low})
    for copy, (up_rate, dn_rate) in (("2", high), ("3", low)):
        cycles = fit.detector_cycles(time, table, 2.5e-9, 0.6, copy=copy)
        assert [c["error"] for c in cycles] == pytest.approx([40e-12, -60e-12], abs=1.5e-12)
        assert cycles[0]["step"] == pytest.approx(up_rate * 180e-12 - dn_rate * 220e-12,
                                                  abs=1e-5)
        assert cycles[1]["step"] == pytest.approx(up_rate * 240e-12 - dn_rate * 180e-12,
                                                  abs=1e-5)
    del table["vctrl3_v"]
    with pytest.raises(KeyError):
        fit.detector_cycles(time, table, 2.5e-9, 0.6, copy="3")


@pytest.mark.parametrize("scale", [(0.5, 0.55), (0.55, 0.5)])
def test_low_band_ratios_of_known_rates(scale):
    errors = [0.0, 50e-12, 100e-12, -50e-12, -100e-12]
    high = fit.fit_charge(charge_cycles(30e6, 32e6, 180e-12, 0.0, 0.0, errors), 27)
    low = fit.fit_charge(charge_cycles(30e6 * scale[0], 32e6 * scale[1], 180e-12, 0.0, 0.0,
                                       errors), 27)
    found = fit.low_band_ratios(high, low)
    assert found["pump_low_band_up"] == pytest.approx(scale[0], rel=1e-9)
    assert found["pump_low_band_dn"] == pytest.approx(scale[1], rel=1e-9)
    # a low band as strong as the high one is no band at all
    with pytest.raises(fit.FitError, match="low band's up rate"):
        fit.low_band_ratios(high, high)


def ramp_table(path, low_after, delay=400e-12, period=2.5e-9):
    """A ramp deck's table with one ramp a: 0.3 V/ns from 250 ps after each trig edge, its rise
    comparator at vinit firing delay after the crossing and falling low_after after the next
    trig edge."""
    time = np.arange(0, 7.6e-9, 1e-12)
    trig_edges = [0.5e-9 + index * period for index in range(3)]
    trig = np.zeros_like(time)
    ramp = np.zeros_like(time)
    rise = np.zeros_like(time)
    for edge in trig_edges:
        trig[(time >= edge) & (time < edge + period / 2)] = 1.2
        after = time - edge - 250e-12
        inside = (time >= edge) & (time < edge + period)
        ramp[inside] = np.maximum(after[inside], 0) * 0.3e9
    for edge in trig_edges[1:]:
        fired = edge + 250e-12 + 0.29 / 0.3e9 + delay
        rise[(time >= fired) & (time < edge + period + low_after)] = 1.2
    columns = {"vl_v": 0.1, "vinit_v": 0.29, "vh_v": 0.48, "vref_v": 0.5, "vdd_v": 1.2}
    table = [time, trig, ramp, rise] + [np.full_like(time, value) for value in columns.values()]
    header = ["time", "trig_v", "ramp_a_v", "rise_a_v"] + list(columns)
    np.savetxt(path, np.column_stack(table), header=" ".join(header), comments="")


@pytest.mark.parametrize("low_after", [0.6e-9, 0.8e-9])
def test_ramp_reader_times_the_comparator_and_its_return(tmp_path, low_after):
    path = tmp_path / "ramp.dat"
    ramp_table(path, low_after)
    figures, cycles = fit.read_ramp(path, {"a": (24, 0, "trig_v", [0, 1], "vinit_v")}, 2.5e-9)
    timed = [cycle for cycle in cycles if "comp_delay" in cycle]
    assert [cycle["index"] for cycle in timed] == [1]
    assert timed[0]["comp_delay"] == pytest.approx(400e-12, abs=2e-12)
    assert timed[0]["comp_low"] == pytest.approx(low_after, abs=2e-12)
    assert timed[0]["comp_level"] == pytest.approx(0.29)
    assert timed[0]["slope"] == pytest.approx(0.3e9, rel=1e-3)
    assert figures["vinit"] == pytest.approx(0.29)


def test_charge_balance_between_the_cycles_that_bracket_it():
    errors = np.array([-100e-12, -50e-12, -12e-12, 39e-12, 89e-12])
    steps = np.array([4.9e-3, 3.3e-3, 1.4e-3, -1.0e-3, -2.6e-3])
    # 1.4 mV at -12 ps and -1.0 mV at 39 ps vanish at 17.75 ps, in either order of the cycles
    assert fit.charge_balance(errors, steps) == pytest.approx(17.75e-12, rel=1e-9)
    assert fit.charge_balance(errors[::-1], steps[::-1]) == pytest.approx(17.75e-12, rel=1e-9)
    with pytest.raises(fit.FitError, match="keeps its sign from -100 to 89 ps"):
        fit.charge_balance(errors, np.abs(steps))


def test_charge_law_puts_its_balance_where_the_cycles_do():
    # the charge near zero error is steeper than the lines through the whole scan
    cycles = charge_cycles(30e6, 33e6, 150e-12, 0.0, 0.0, [0.0, 50e-12, 100e-12, -50e-12,
                                                          -100e-12])
    cycles[0]["step"] += 0.6e-3
    found = fit.fit_charge(cycles, 21)
    balance = found["charge_balance"]
    up_rate, dn_rate = found["pump_up_rate"] * 21, found["pump_dn_rate"] * 21
    overlap = found["pd_reset_overlap"]
    # the model's charge at the balance, with the fitted rates and dead widths
    charge = (up_rate * (overlap - found["pump_up_dead"])
              - dn_rate * (overlap + balance - found["pump_dn_dead"]))
    assert balance > 0
    assert charge == pytest.approx(0.0, abs=1e-9)
    step_zero, step_fifty = cycles[0]["step"], cycles[1]["step"]
    assert balance == pytest.approx(50e-12 * step_zero / (step_zero - step_fifty), rel=1e-9)


def delay_table(path, levels, toggle, lose_middle=False, lose_settle=False, hit=True,
                period=2.5e-9, step=1e-12, stairs=3, memory=(0.0, 0.0), lose=None):
    """A delay deck's table: ck_int 250 ps after ck_ref (after its falls from the toggle on),
    ramps of 0.27 V/ns released 265 ps after ck_int, a rise comparator that fires 480 ps after
    its crossing when that comes at least 0.4 ns after the release, og 360 ps later, and the
    offset, hit and logic columns. memory gives the ramp's move per second of change of the
    last and the one before last cycle, as the loop model takes it."""
    first = 0.5e-9
    ref_rises = fit.clock_rises(first, period, len(levels), stairs)
    time = np.arange(0, ref_rises[toggle] + 1.5 * period + 0.5e-9, step)
    middle = fit.memory_start(stairs)
    ck_int = [rise + 250e-12 for rise in ref_rises[:toggle + 1]]
    ck_int += [rise + period / 2 + 250e-12 for rise in ref_rises[toggle:]]
    columns = {name: np.zeros_like(time) for name in
               ("ck_ref_v", "ck_int_v", "ramp_v", "vctrl_v", "rise_v", "out_v", "hit_v",
                "miss_v", "amp_v", "offset_v", "ofsp_v", "vinit_v", "clk_v", "logic_v",
                "vdd_v")}
    for rise in ref_rises:
        columns["ck_ref_v"][(time >= rise) & (time < rise + period / 2)] = 1.2
    for edge in ck_int:
        columns["ck_int_v"][(time >= edge) & (time < edge + period / 2)] = 1.2
    for index, level in enumerate(levels):
        columns["vctrl_v"][time >= ref_rises[index] + 0.1e-9] = level
    changes = [0.0] + [later - earlier - period for earlier, later in zip(ck_int, ck_int[1:])]
    for index, edge in enumerate(ck_int[:-1]):
        last = changes[index]
        before = changes[index - 1] if index else 0.0
        shift = memory[0] * last + memory[1] * before
        release = edge + 265e-12 + (shift if index < toggle else 0.0)
        inside = (time >= edge) & (time < ck_int[index + 1])
        falling = inside & (time < release)
        columns["ramp_v"][falling] = 0.6 * (release - time[falling]) / 265e-12 - 0.01
        rising = inside & (time >= release)
        columns["ramp_v"][rising] = 0.27e9 * (time[rising] - release) - 0.01
        if index >= toggle:
            continue
        level = levels[index]
        elapsed = (level + 0.01) / 0.27e9
        if elapsed < 0.4e-9 or (lose_middle and index == middle) or index == lose:
            continue
        if lose_settle and index == middle - 1:
            continue
        fired = release + elapsed + 480e-12 + 60e-12 * (level - 0.29)
        columns["rise_v"][(time >= fired) & (time < fired + 1e-9)] = 1.2
        columns["out_v"][(time >= fired + 360e-12) & (time < fired + 1.2e-9)] = 1.2
    columns["hit_v" if hit else "miss_v"][time >= 3e-9] = 1.2
    columns["vinit_v"][:] = 0.29
    triangle = np.interp(time, [0, 2e-9, 7e-9, 12e-9, 20e-9], [-0.02, -0.02, 0.02, -0.02, -0.02])
    columns["ofsp_v"] = 0.29 + triangle
    columns["offset_v"][triangle > 0.005] = 1.2
    for index in range(0, len(levels), 4):
        edge = ref_rises[index] + 200e-12
        columns["clk_v"][(time >= edge) & (time < edge + 2 * period)] = 1.2
        columns["logic_v"][time >= edge + 400e-12] = 1.2 * ((index // 4 + 1) % 2)
    columns["vdd_v"][:] = 1.2
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments="")


def test_delay_reader_takes_the_recovery_from_the_staircase(tmp_path):
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.08, 0.15, 0.19], highest=0.45)
    path = tmp_path / "delay.dat"
    delay_table(path, levels, toggle)
    found = fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)
    # 0.08 V is crossed 0.33 ns after the release, too early; 0.15 V at 0.59 ns fires
    assert [delay is None for _, delay, _ in found["staircase"]] == [True, False, False]
    assert found["recovery"] == pytest.approx((0.09 / 0.27e9 + 0.16 / 0.27e9) / 2, abs=3e-12)
    assert [c["level"] for c in found["crossings"]] == pytest.approx([0.29, 0.45], abs=1e-3)
    assert found["crossings"][0]["delay"] == pytest.approx(480e-12, abs=3e-12)
    # ck_int to the rise comparator's edge: release, crossing and comparator
    assert found["crossings"][0]["path"] == pytest.approx(265e-12 + 0.3 / 0.27e9 + 480e-12,
                                                          abs=3e-12)
    assert [point["level"] for point in found["stair_paths"]] == pytest.approx([0.15, 0.19],
                                                                              abs=1e-3)
    assert found["stair_paths"][0]["path"] == pytest.approx(
        265e-12 + 0.16 / 0.27e9 + 480e-12 - 60e-12 * 0.14, abs=3e-12)
    assert found["stair_paths"][0]["elapsed"] == pytest.approx(0.16 / 0.27e9, abs=3e-12)
    assert found["og_delay"] == pytest.approx(360e-12, abs=3e-12)
    assert found["ck_int_delay"] == pytest.approx(250e-12, abs=2e-12)
    assert found["ck_int_delay_inverted"] == pytest.approx(250e-12, abs=2e-12)
    assert found["offset"] == pytest.approx(0.005, abs=2e-4)
    assert found["logic_output_delay"] == pytest.approx(600e-12, abs=2e-12)


def test_delay_reader_fails_on_a_lost_edge_above_the_staircase(tmp_path):
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.08, 0.15, 0.19], highest=0.45)
    path = tmp_path / "delay.dat"
    delay_table(path, levels, toggle, lose_middle=True)
    with pytest.raises(fit.FitError, match=f"no rise comparator edge in cycle {fit.memory_start(3)}"):
        fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)
    path.write_text("time ck_ref_v\n0 0\n")
    with pytest.raises(fit.FitError, match="no column"):
        fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)


def test_delay_reader_skips_the_settling_cycle_after_the_staircase(tmp_path):
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.08, 0.15, 0.19], highest=0.45)
    middle = fit.memory_start(stairs)
    assert levels[middle - 1] == levels[middle]
    path = tmp_path / "delay.dat"
    delay_table(path, levels, toggle, lose_settle=True)
    found = fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)
    assert [c["cycle"] for c in found["crossings"]] == [middle, toggle - 1]


def test_delay_reader_takes_the_sample_delay_from_miss_without_a_hit(tmp_path):
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.08, 0.15, 0.19], highest=0.45)
    path = tmp_path / "delay.dat"
    delay_table(path, levels, toggle)
    with_hit = fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)["hit_sample_delay"]
    delay_table(path, levels, toggle, hit=False)
    with_miss = fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)["hit_sample_delay"]
    # ck_int at 0.75 ns, the sample at 3 ns
    assert with_hit == pytest.approx(2.25e-9, abs=2e-12)
    assert with_miss == pytest.approx(with_hit, abs=1e-15)
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("miss_v")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(fit.FitError, match="neither hit nor miss"):
        fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)


def charged(points, resistance, capacitance, times, start):
    """The voltage of capacitance charged through resistance from a PWL source."""
    words = [float(word) for word in points.split()]
    grid = np.arange(0.0, max(times) + 1e-12, 0.1e-12)
    source = np.interp(grid, words[0::2], words[1::2])
    level, levels = start, np.empty_like(grid)
    for index, value in enumerate(source):
        level += (value - level) * 0.1e-12 / (resistance * capacitance)
        levels[index] = level
    return np.interp(times, grid, levels)


@pytest.mark.parametrize("levels", [[0.10, 0.10, 0.14, 0.18, 0.29, 0.47],
                                    [0.29, 0.47, 0.47, 0.20]])
def test_drive_pulse_lands_each_level_before_the_ramp(levels):
    rises = [0.5e-9 + 2.5e-9 * index for index in range(len(levels))]
    points = fit.drive_points(levels, rises, 10e3, 1.9e-12, 0.1e-9)
    # read 0.2 ns and 2.4 ns after each ck_ref edge: landed, and held through the ramp
    early = charged(points, 10e3, 1.9e-12, [rise + 0.2e-9 for rise in rises], levels[0])
    late = charged(points, 10e3, 1.9e-12, [rise + 2.4e-9 for rise in rises], levels[0])
    assert early == pytest.approx(levels, abs=0.5e-3)
    assert late == pytest.approx(levels, abs=0.5e-3)
    # a capacitance twice as large lands only half way
    half = charged(points, 10e3, 3.8e-12, [rises[1] + 0.2e-9], levels[0])[0]
    assert half == pytest.approx((levels[0] + levels[1]) / 2, abs=3e-3)


def test_clock_has_one_longer_cycle():
    rises = fit.clock_rises(0.5e-9, 2.5e-9, 20, 3)
    gaps = np.diff(rises) - 2.5e-9
    longer = fit.memory_start(3) + fit.MEMORY_LONG
    assert gaps[longer] == pytest.approx(250e-12, abs=1e-18)
    others = [gap for index, gap in enumerate(gaps) if index != longer]
    assert others == pytest.approx([0.0] * len(others), abs=1e-18)
    assert rises[-1] == pytest.approx(0.5e-9 + 19 * 2.5e-9 + 250e-12, abs=1e-18)


def test_memory_coefficients_of_known_shifts():
    since_edge = {index: 1.0e-9 for index in range(fit.MEMORY_CYCLES + 1)}
    since_edge[0] += 2e-12
    since_edge[1] -= 2e-12
    since_edge[fit.MEMORY_LONG + 1] -= 36e-12
    since_edge[fit.MEMORY_LONG + 2] += 6e-12
    found = fit.memory_coefficients(since_edge)
    assert found["memory_first"] == pytest.approx(-0.144, rel=1e-9)
    assert found["memory_second"] == pytest.approx(0.024, rel=1e-9)
    assert found["steady"] == pytest.approx(1.0e-9, rel=1e-12)
    assert found["spread"] == pytest.approx(4e-12, rel=1e-9)
    since_edge[fit.MEMORY_LONG + 2] = math.nan
    with pytest.raises(fit.FitError, match=f"memory cycle {fit.MEMORY_LONG + 2}"):
        fit.memory_coefficients(since_edge)
    del since_edge[0]
    with pytest.raises(fit.FitError, match="memory cycle 0"):
        fit.memory_coefficients(since_edge)


@pytest.mark.parametrize("memory", [(-0.14, -0.03), (-0.03, -0.14)])
def test_delay_reader_fits_the_memory_of_a_longer_cycle(tmp_path, memory):
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.08, 0.15, 0.19], highest=0.45)
    path = tmp_path / "delay.dat"
    delay_table(path, levels, toggle, memory=memory)
    found = fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)["memory"]
    assert [found["memory_first"], found["memory_second"]] == pytest.approx(list(memory),
                                                                          abs=0.01)
    assert found["spread"] < 3e-12


def test_delay_reader_fails_on_a_memory_ramp_without_an_edge(tmp_path):
    levels, toggle, stairs = fit.delay_plan(0.1, 0.29, 0.48, [0.08, 0.15, 0.19], highest=0.45)
    path = tmp_path / "delay.dat"
    lost = fit.memory_start(stairs) + fit.MEMORY_LONG + 1
    delay_table(path, levels, toggle, lose=lost)
    with pytest.raises(fit.FitError, match=f"memory cycle {fit.MEMORY_LONG + 1}"):
        fit.read_delay(path, levels, toggle, 2.5e-9, 26, stairs)
