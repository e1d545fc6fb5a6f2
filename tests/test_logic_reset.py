"""Tests of the control logic's reset test."""

import pytest

from tb import reset_test

RESET_LINE = "            code <= TRIAL_CODE;\n"


def test_the_logic_leaves_no_output_unknown(tmp_path):
    assert reset_test.run(folder=tmp_path) == 0


def test_a_register_without_reset_is_counted(tmp_path):
    text = reset_test.RTL.read_text()
    assert text.count(RESET_LINE) == 1
    broken = tmp_path / "dll_ctrl.sv"
    broken.write_text(text.replace(RESET_LINE, ""))
    # code keeps its unknown power-up value through reset, and code_chg follows it
    assert reset_test.run(broken, tmp_path / "run") == 6


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(tmp_path / "none.sv", tmp_path)


def test_a_garbled_design_fails(tmp_path):
    garbled = tmp_path / "dll_ctrl.sv"
    garbled.write_text(reset_test.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(garbled, tmp_path)


def test_the_command_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        reset_test.main(["--folder", str(tmp_path)])
    assert stop.value.code not in (0, None)
    assert "reset_unknown_outputs" not in capsys.readouterr().out


def test_a_watchdog_bit_without_reset_is_counted(tmp_path):
    line = "            watchdog <= 1'b0;\n"
    text = reset_test.RTL.read_text()
    assert text.count(line) == 1
    broken = tmp_path / "dll_ctrl.sv"
    broken.write_text(text.replace(line, ""))
    # status bit 5 keeps its unknown power-up value, since nothing sets it in the run
    assert reset_test.run(broken, tmp_path / "run") == 1
