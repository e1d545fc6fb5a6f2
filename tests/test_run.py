"""Tests of the block testbench runner's deck copy under signoff."""

import pytest

from jingle_ramp import corners, run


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
    copy = run.signoff_deck(deck, folder, netlist).read_text().splitlines()
    assert copy.count(f".include {netlist}") == 1
    assert ".include ../spice/og.spice" not in copy
    assert ".include ../spice/saw.spice" not in copy
    assert f".include {corners.ROOT / 'spice' / 'refgen.spice'}" in copy
    assert copy[:2] == ["og testbench", ".include header.spice"]


def test_signoff_deck_refuses_a_deck_without_the_cells(tmp_path):
    deck = write(tmp_path / "x.sp", "x\n.include ../spice/refgen.spice\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt og a b\n.ends\n")
    with pytest.raises(RuntimeError):
        run.signoff_deck(deck, tmp_path, netlist)


def test_signoff_deck_fails_on_a_missing_netlist(tmp_path):
    deck = write(tmp_path / "x.sp", "x\n.include ../spice/og.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        run.signoff_deck(deck, tmp_path, tmp_path / "none.spice")
