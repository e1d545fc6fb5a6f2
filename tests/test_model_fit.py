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
    columns = {name: np.zeros_like(time) for name in
               ("ref_a_v", "ref_b_v", "fb_a_v", "fb_b_v", "early_a_v", "late_a_v", "early_b_v",
                "late_b_v")}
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
    # clears inside 24 ps of ck_ref (early) or 22 ps (late), sets beyond 31 and 27 ps
    if flag == "early":
        return int(offset < (-24e-12 if state else -31e-12))
    return int(offset > (22e-12 if state else 27e-12))


def test_lock_detector_reader_on_a_known_window(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    lockdet_table(path, plan, period, sticky_window)
    found = fit.read_lockdet(path, period, plan)
    assert found["lock_edge_early"] == pytest.approx(-24e-12, abs=1.01e-12)
    assert found["lock_edge_late"] == pytest.approx(22e-12, abs=1.01e-12)
    assert found["lock_edge_early_set"] == pytest.approx(-31e-12, abs=1.01e-12)
    assert found["lock_edge_late_set"] == pytest.approx(27e-12, abs=1.01e-12)


def test_lock_detector_reader_refuses_a_window_outside_its_scans(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    lockdet_table(path, plan, period, lambda flag, offset, state: int(
        offset < -8e-12 if flag == "early" else offset > 21e-12 if state else offset > 27e-12))
    with pytest.raises(fit.FitError, match="0 times over the scan from -36 to -10 ps"):
        fit.read_lockdet(path, period, plan)


def test_lock_detector_reader_refuses_a_clock_off_its_plan(tmp_path):
    period = 2.5e-9
    plan = fit.lockdet_plan()
    path = tmp_path / "lockdet.dat"
    lockdet_table(path, plan, period, sticky_window, shift=15e-12)
    with pytest.raises(fit.FitError, match="planned"):
        fit.read_lockdet(path, period, plan)


def test_comparator_law_from_known_delays():
    # delays of 200 ps at 0.25 V/ns scaling as 1/sqrt(slope), 100 ps/V with level, 5 mV offset
    offset = 0.005
    ramp_cycles = []
    for code, slope in ((16, 0.16e9), (24, 0.24e9), (31, 0.31e9)):
        intrinsic = 200e-12 * math.sqrt(0.25e9 / slope)
        ramp_cycles.append({"slope": slope, "index": 1, "code": code,
                            "comp_delay": intrinsic + offset / slope})
    crossings = []
    for level in (0.12, 0.29, 0.46):
        intrinsic = 200e-12 + 100e-12 * (level - 0.29)
        crossings.append({"level": level, "slope": 0.25e9, "delay": intrinsic + offset / 0.25e9})
    delay = {"offset": offset, "crossings": crossings, "code": 21, "low_after_edge": 0.7e-9}
    found, sources = fit.comparator_parameters(ramp_cycles, delay, {"vinit": 0.29,
                                                                    "release_delay": 0.27e-9})
    assert found["comp_delay_slope_exponent"] == pytest.approx(0.5, rel=1e-6)
    assert found["comp_delay"] == pytest.approx(200e-12, rel=1e-6)
    assert found["comp_delay_per_volt"] == pytest.approx(100e-12, rel=1e-6)
    assert found["comp_fire_lead"] == pytest.approx(217e-12, rel=1e-6)
    assert found["comp_recovery"] == pytest.approx(0.7e-9 - 0.27e-9 - (183e-12 + 20e-12),
                                                   rel=1e-6)
    assert set(sources) == set(found)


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
    delay = {"offset": 0.0, "crossings": [], "code": 21, "low_after_edge": 0.7e-9}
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
