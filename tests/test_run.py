"""Tests of the block testbench runner."""

import os

import pytest

from jingle_ramp import run
from sim import corners, ngspice


def write(path, text):
    path.write_text(text)
    return path


def test_signoff_deck_puts_the_netlist_in_place_of_its_cells(tmp_path):
    deck = write(tmp_path / "og.sp", "og testbench\n.include header.spice\n"
                 ".include ../spice/saw.spice\n.include ../spice/og.spice\n"
                 ".include ../spice/refgen.spice\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt og a b\n.ends\n.SUBCKT saw c d\n.ends\n")
    folder = tmp_path / "bench"
    folder.mkdir()
    copy = ngspice.signoff_deck(deck, folder, netlist).read_text().splitlines()
    assert copy.count(f".include {netlist}") == 1
    assert ".include ../spice/og.spice" not in copy
    assert ".include ../spice/saw.spice" not in copy
    assert f".include {corners.ROOT / 'spice' / 'refgen.spice'}" in copy
    assert copy[:2] == ["og testbench", ".include header.spice"]


def test_signoff_deck_points_an_include_beside_the_deck_at_its_file(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = write(benches / "saw.sp", "saw testbench\n.include header.spice\n"
                 ".include ../spice/saw.spice\n.control\n.include slope_search.ctl\n.endc\n.end\n")
    tables = write(benches / "slope_search.ctl", "compose a values 1 2\n")
    netlist = write(tmp_path / "cells.spice", ".subckt saw a b\n.ends\n")
    folder = tmp_path / "bench"
    folder.mkdir()
    copy = ngspice.signoff_deck(deck, folder, netlist).read_text().splitlines()
    assert f".include {tables.resolve()}" in copy
    assert ".include slope_search.ctl" not in copy
    # header.spice is the run folder's own, written beside the copy
    assert ".include header.spice" in copy


def test_signoff_deck_refuses_a_deck_without_the_cells(tmp_path):
    deck = write(tmp_path / "x.sp", "x\n.include ../spice/refgen.spice\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt og a b\n.ends\n")
    with pytest.raises(RuntimeError):
        ngspice.signoff_deck(deck, tmp_path, netlist)


def test_signoff_deck_fails_on_a_missing_netlist(tmp_path):
    deck = write(tmp_path / "x.sp", "x\n.include ../spice/og.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        ngspice.signoff_deck(deck, tmp_path, tmp_path / "none.spice")


# figures

LOG = """Circuit: og testbench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1238
rise_in             =  2.561270e-08
supply              =  -1.672998e-04 from=  2.530000e-08 to=  3.000000e-08
asym_ps = -4.28
runts/pulses at each release phase: 0/19 0/20
runt_count = 0
pulses_per_window_min = 19
edge_early_ps = -26.7197
fraction = .5
whole = 3.
large = 1.5E+3
"""


def test_figures_reads_each_value_as_printed():
    assert ngspice.figures(LOG) == [("rise_in", 2.56127e-08), ("asym_ps", -4.28), ("runt_count", 0.0),
                                ("pulses_per_window_min", 19.0), ("edge_early_ps", -26.7197),
                                ("fraction", 0.5), ("whole", 3.0), ("large", 1500.0)]


def test_figures_keeps_repeats_in_order():
    assert ngspice.figures("up = 1e-9\nup = 2.5e-9\n") == [("up", 1e-9), ("up", 2.5e-9)]


@pytest.mark.parametrize("line", ["sync_latency_cycles = nan", "code_400 = $code400_v",
                                  "runt_count = ", "width_ps = 12ps", "power_uw = inf"])
def test_figures_refuses_a_figure_that_is_no_number(line):
    with pytest.raises(ValueError, match="line 2 names a figure"):
        ngspice.figures(f"ok = 1\n{line}\n")


# ngspice

def deck(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / "check.sp"
    path.write_text("runner check\nv1 a 0 pulse(0 1 1n 0.1n 0.1n 1n 5n)\nr1 a 0 1k\n"
                    ".control\ntran 10p 12n\n" + body + ".endc\n.end\n")
    return path


def test_ngspice_returns_the_log_of_a_clean_run(tmp_path):
    path = deck(tmp_path, "meas tran up when v(a)=0.5 rise=1\nlet up_ns = up*1e9\n"
                          "echo \"up_ns = $&up_ns\"\n")
    text = ngspice.run(path, tmp_path)
    assert ngspice.figures(text)[-1][0] == "up_ns"
    assert ngspice.figures(text)[-1][1] == pytest.approx(1.05, abs=0.01)
    assert (tmp_path / "run.log").read_text() == text


def test_ngspice_passes_each_define_to_the_deck(tmp_path):
    body = "if $part eq 1\n  echo \"part = 1\"\nelse\n  echo \"part = 0\"\nend\n"
    for value in (1, 0):
        path = deck(tmp_path, body)
        text = ngspice.run(path, tmp_path, defines=[f"part={value}"])
        assert ngspice.figures(text) == [("part", float(value))]


def test_ngspice_fails_on_a_deck_whose_variable_is_not_defined(tmp_path):
    path = deck(tmp_path, "if $part eq 1\n  echo \"part = 1\"\nend\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.run(path, tmp_path)


def test_main_refuses_a_define_without_a_value(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run.main(["lockdet", "--define", "window"])
    assert stop.value.code not in (0, None)


def test_ngspice_fails_on_a_failed_measure(tmp_path):
    # a fourth rising edge would come after the end of the run
    path = deck(tmp_path, "meas tran up when v(a)=0.5 rise=4\necho \"done = 1\"\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.run(path, tmp_path)


def test_ngspice_fails_on_an_unknown_node(tmp_path):
    path = deck(tmp_path, "meas tran up when v(nowhere)=0.5 rise=1\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.run(path, tmp_path)


def fake_ngspice(tmp_path, monkeypatch, output, code):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    path = tmp_path / "check.sp"
    path.write_text("runner check\n.end\n")
    return path


def test_ngspice_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    path = fake_ngspice(tmp_path, monkeypatch, "result = 1", 3)
    with pytest.raises(RuntimeError, match="exit 3"):
        ngspice.run(path, tmp_path)


@pytest.mark.parametrize("line", [
    "Error: measure  up  when(WHEN) : out of interval",
    " meas tran up when v(a)=0.5 rise=5 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "run simulation(s) aborted",
    "preset settling check failed: vctrl still outside 2% of vinit at 40 ns",
    "Error: no such vector v(nowhere)",
    "/tmp/run/dll_ctrl.vvp: Unable to open input file.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 20/0.",
])
def test_ngspice_fails_on_a_fatal_line_with_a_clean_exit(tmp_path, monkeypatch, line):
    path = fake_ngspice(tmp_path, monkeypatch, line, 0)
    with pytest.raises(RuntimeError, match="exit 0"):
        ngspice.run(path, tmp_path)


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed",
                                  "Note: Simulation executed from .control section"])
def test_ngspice_passes_a_harmless_warning(tmp_path, monkeypatch, line):
    path = fake_ngspice(tmp_path, monkeypatch, line, 0)
    assert line in ngspice.run(path, tmp_path)


def test_ngspice_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    path = tmp_path / "check.sp"
    path.write_text("runner check\n.end\n")
    with pytest.raises(FileNotFoundError):
        ngspice.run(path, tmp_path)


# main

def run_main(tmp_path, monkeypatch, capsys, log):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "og.sp").write_text("og testbench\n.end\n")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    monkeypatch.setattr(ngspice, "prepare", lambda folder, entry: folder.mkdir(parents=True))
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, defines=(): log)
    run.main(["og", "--corner", "slow"])
    return capsys.readouterr().out


def test_main_prints_the_figures_of_the_log(tmp_path, monkeypatch, capsys):
    out = run_main(tmp_path, monkeypatch, capsys, LOG)
    assert out.splitlines() == ["rise_in = 2.56127e-08", "asym_ps = -4.28", "runt_count = 0",
                                "pulses_per_window_min = 19", "edge_early_ps = -26.7197",
                                "fraction = 0.5", "whole = 3", "large = 1500"]
    assert (tmp_path / "build" / "bench" / "og" / "slow").is_dir()


@pytest.mark.parametrize("log, message", [("Circuit: og testbench\n", "no 'name = number' line"),
                                          ("runt_count = nan\n", "holds no number")])
def test_main_fails_without_a_readable_figure(tmp_path, monkeypatch, capsys, log, message):
    with pytest.raises(SystemExit, match=message):
        run_main(tmp_path, monkeypatch, capsys, log)
