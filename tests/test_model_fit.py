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
    assert fit.window_edge([-40e-12, -35e-12, -30e-12, -25e-12], [1, 1, 0, 0]) == \
        pytest.approx(-32.5e-12)
    assert fit.window_edge([40e-12, 35e-12, 30e-12], [1, 0, 0]) == pytest.approx(37.5e-12)
    with pytest.raises(fit.FitError, match="0 times"):
        fit.window_edge([1, 2, 3], [0, 0, 0])
    with pytest.raises(fit.FitError, match="2 times"):
        fit.window_edge([1, 2, 3], [0, 1, 0])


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


def test_reader_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "ramp.dat"
    path.write_text("time trig_v ramp_a_v\n0 0 0\n1e-12 0 zero\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read(path, ["trig_v", "ramp_a_v"])
    with pytest.raises(fit.FitError, match="no column"):
        fit.read(path, ["trig_v", "ramp_b_v"])
    with pytest.raises(fit.FitError):
        fit.read(tmp_path / "absent.dat", ["trig_v"])


def test_lock_detector_reader_on_a_known_window(tmp_path):
    # ck_fb moves from 40 ps early to 10 ps early on copy a; early is set below -27 ps
    period, step = 2.5e-9, 1e-12
    offsets = [0.0, -40e-12, -35e-12, -30e-12, -25e-12, -20e-12, 0.0]
    time = np.arange(0, (len(offsets) + 1) * period, step)
    columns = {name: np.zeros_like(time) for name in
               ("ref_v", "ref_b_v", "fb_a_v", "fb_b_v", "early_a_v", "late_a_v", "early_b_v",
                "late_b_v")}
    late_offsets = [0.0, 40e-12, 35e-12, 30e-12, 25e-12, 20e-12, 0.0]
    for index in range(len(offsets)):
        edge = 0.5e-9 + index * period
        for name in ("ref_v", "ref_b_v"):
            columns[name][(time >= edge) & (time < edge + period / 2)] = 1.2
        for name, shift in (("fb_a_v", offsets[index]), ("fb_b_v", late_offsets[index])):
            columns[name][(time >= edge + shift) & (time < edge + shift + period / 2)] = 1.2
        later = (time >= edge + 0.3e-9) & (time < edge + period + 0.3e-9)
        columns["early_a_v"][later] = 1.2 if offsets[index] < -27e-12 else 0.0
        columns["late_b_v"][later] = 1.2 if late_offsets[index] > 22e-12 else 0.0
    path = tmp_path / "lockdet.dat"
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names] + [np.full_like(time, 1.2)])
    np.savetxt(path, table, header=" ".join(["time"] + names + ["vdd_v"]), comments="")
    found = fit.read_lockdet(path, period)
    assert found["lock_edge_early"] == pytest.approx(-27.5e-12, abs=1.5e-12)
    assert found["lock_edge_late"] == pytest.approx(22.5e-12, abs=1.5e-12)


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
