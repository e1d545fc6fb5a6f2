"""Planted faults of the control logic, each applied to a copy of the RTL and run through the
logic testbench, which must count at least one failure."""

import re
import shutil
import subprocess

import pytest

from jingle_ramp import logic_bench

ROOT = logic_bench.ROOT
FAULTS = ROOT / "tests" / "faults"
HEADER = "This is a deliberate test bug"

# design review V1's five slips, and the hold-off fault that the sign-off plants
CAUGHT = ["logic_lock_first_sample", "logic_unlock_first_sample", "logic_flags_while_held",
          "logic_miss_while_held", "logic_config_unsynchronised", "select_holdoff"]

# slips that the testbench still misses, each with its reason; none at present
MISSED = {}


def planted(patch, folder):
    """A copy of the project's RTL with the patch applied; returns the design's path."""
    text = patch.read_text()
    assert text.startswith(HEADER), f"{patch.name} does not say that it is a deliberate test bug"
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}"
    design = folder / "rtl" / "dll_ctrl.sv"
    assert design.read_text() != (ROOT / "rtl" / "dll_ctrl.sv").read_text()
    return design


def counted(design, folder, capsys):
    logic_bench.main(["--rtl", str(design), "--folder", str(folder / "run")])
    out = capsys.readouterr().out
    found = re.findall(r"^failures = (\d+)$", out, re.MULTILINE)
    assert len(found) == 1, out
    return int(found[0]), out


def test_every_patch_of_the_logic_is_run():
    logic = [path.stem for path in FAULTS.glob("*.patch")
             if "+++ b/rtl/" in path.read_text()]
    assert sorted(logic) == sorted(CAUGHT + list(MISSED))


@pytest.mark.parametrize("name", CAUGHT + [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=reason))
    for name, reason in MISSED.items()])
def test_the_logic_bench_catches_the_fault(name, tmp_path, capsys):
    design = planted(FAULTS / f"{name}.patch", tmp_path)
    failures, out = counted(design, tmp_path, capsys)
    assert failures >= 1, out


def test_the_unchanged_design_counts_no_failure(tmp_path, capsys):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    failures, out = counted(tmp_path / "rtl" / "dll_ctrl.sv", tmp_path, capsys)
    assert failures == 0, out


def test_a_patch_that_does_not_apply_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text(f"{HEADER}, for this test.\n\n--- a/rtl/dll_ctrl.sv\n+++ b/rtl/dll_ctrl.sv\n"
                      "@@ -1,1 +1,1 @@\n-no such line\n+another\n")
    with pytest.raises(AssertionError):
        planted(broken, tmp_path / "copy")


def test_a_patch_without_its_header_fails(tmp_path):
    bare = tmp_path / "bare.patch"
    bare.write_text((FAULTS / "logic_lock_first_sample.patch").read_text().split("\n\n", 1)[1])
    with pytest.raises(AssertionError):
        planted(bare, tmp_path / "copy")


def test_the_bench_fails_without_its_design(tmp_path):
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--rtl", str(tmp_path / "none.sv"), "--folder", str(tmp_path)])
    assert stop.value.code not in (0, None)
