"""Tests of the d_cosim fragment that runs the control logic inside ngspice."""

import numpy as np
import pytest

from sim import corners, cosim, measure, ngspice

NS = 1e-9
PERIOD = 5

# clk_logic rises at 2.5 ns and every 5 ns; rst falls at 10 ns, so the logic leaves its reset
# synchroniser at the edge of 17.5 ns and reads its trials on alternate edges from 27.5 ns on.
# hit_s is high at the reads of 47.5 and 67.5 ns, which gives the trials 20 (high band), 16, 24,
# 20, 22 and 21, the code 22 at 77.5 ns, and the detector armed at 87.5 ns.
HIT_PATTERN = ("pwl(0 0 45n 0 45.04n {vdd} 55n {vdd} 55.04n 0 65n 0 65.04n {vdd} 75n {vdd} "
               "75.04n 0)")
EXPECTED_CODES = [(22.5, 20), (32.5, 16), (42.5, 24), (52.5, 20), (62.5, 22), (72.5, 21),
                  (82.5, 22), (92, 22)]


def smoke_deck(folder):
    lines = ["control logic through d_cosim, smoke test",
             ".include header.spice",
             ".option method=trap",
             "vbench vddb 0 {vdd}",
             "vck cksrc 0 pulse(0 {vdd} 2.5n 40p 40p 2.46n 5n)",
             "rck cksrc ckdrive 50",
             "xck clk_logic ckdrive vddb 0 sg13g2_buf_1",
             "vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 10.04n 0)",
             "rrst rstsrc rstdrive 50",
             "xrst rst rstdrive vddb 0 sg13g2_buf_1",
             f"vhit hitsrc 0 {HIT_PATTERN}",
             "rhit hitsrc hitdrive 50",
             "xhit hit_s hitdrive vddb 0 sg13g2_buf_1"]
    for net in ("max_s", "min_s", "miss_s", "early", "late"):
        lines.append(f"xtie_{net} {net} vddb 0 sg13g2_tielo")
    # duty 4, automatic mode, sel_value 1, slope 0
    levels = {"duty_reg2": 1, "sel_value_reg": 1}
    for net in cosim.BENCH_INPUTS[1:]:
        cell = "sg13g2_tiehi" if levels.get(net) else "sg13g2_tielo"
        lines.append(f"xtie_{net} {net} vddb 0 {cell}")
    lines += cosim.fragment(folder)
    for net in cosim.IP_OUTPUTS:
        lines.append(f"xwire_{net} {net} 0 cparasitic c=10f")
    probes = cosim.IP_OUTPUTS + cosim.STATUS + ["clk_logic"]
    lines += [".tran 100p 92.5n",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata smoke.dat " + " ".join(f"v({net})" for net in probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", probes


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    # capitals in the folder, which ngspice lower-cases in a model line
    folder = tmp_path_factory.mktemp("CosimRun")
    ngspice.prepare(folder, corners.corner("typical"))
    text, probes = smoke_deck(folder)
    deck = folder / "smoke.sp"
    deck.write_text(text)
    ngspice.run(deck, folder, timeout=600)
    table = measure.read_table(folder / "smoke.dat", [f"v({net})" for net in probes])
    return {net: table[f"v({net})"] for net in probes} | {"time": table["time"]}


def level(table, net, when_ns):
    value = np.interp(when_ns * NS, table["time"], table[net])
    assert value < 0.2 or value > 1.0, f"{net} at {when_ns} ns is between levels: {value:.3f} V"
    return int(value > 0.6)


def code_at(table, when_ns):
    return sum(level(table, f"code{index}", when_ns) << index for index in range(5))


def test_the_search_runs_through_the_deck(smoke):
    driven = [code_at(smoke, when) for when, _ in EXPECTED_CODES]
    assert driven == [code for _, code in EXPECTED_CODES]


def test_the_sequence_outputs_follow_the_logic(smoke):
    # in reset and through the search: preset high, detector off, Select high, band 0
    for when in (5, 22.5, 82.5):
        assert (level(smoke, "preset", when), level(smoke, "pd_en", when)) == (1, 0)
        assert (level(smoke, "sel", when), level(smoke, "band", when)) == (1, 0)
    assert (level(smoke, "preset", 92), level(smoke, "pd_en", 92)) == (0, 1)
    # code_chg high for the cycle after each code change
    assert [level(smoke, "code_chg", when) for when in (30, 35, 40, 45)] == [1, 0, 1, 0]
    # duty 4 from the synchronised register; no lock, no error, Select high in the status
    assert [level(smoke, f"duty{index}", 92) for index in range(3)] == [0, 0, 1]
    assert [level(smoke, f"status{index}", 92) for index in range(6)] == [0, 0, 0, 1, 0, 0]


def test_outputs_leave_a_clock_edge_through_the_delay_and_a_kit_buffer(smoke):
    clock = measure.crossings(smoke["time"], smoke["clk_logic"], 0.6, "rise")
    armed = measure.crossings(smoke["time"], smoke["pd_en"], 0.6, "rise")
    assert len(armed) == 1
    edge = clock[np.argmin(np.abs(clock - armed[0]))]
    lag = armed[0] - edge
    # two kit buffers and the bridges add some 100 to 200 ps to the logic's own delay
    assert cosim.COSIM_DELAY + 80e-12 < lag < cosim.COSIM_DELAY + 250e-12


def test_wrapper_binds_vectors_most_significant_first():
    text = cosim.wrapper_text()
    bits = ", ".join(f"slope_reg{index}" for index in range(5, -1, -1))
    assert f".slope_reg({{{bits}}})" in text
    assert ".clk(clk_logic)" in text
    assert "`timescale 1ns/1ps" in text


def test_a_garbled_design_fails_to_compile(tmp_path):
    garbled = tmp_path / "dll_ctrl.sv"
    garbled.write_text(cosim.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(cosim.CosimError):
        cosim.fragment(tmp_path, rtl=garbled)
