import re
from pathlib import Path

import pytest

from model import params

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def text_without(name):
    lines = (CASES / "model_params.toml").read_text().splitlines()
    start = lines.index(f"[{name}]")
    return "\n".join(lines[:start] + lines[start + 4:]) + "\n"


def test_case_file_loads_every_parameter():
    loaded = params.load(CASES / "model_params.toml")
    assert set(loaded.values) == set(params.UNITS)
    assert loaded.comp_delay == pytest.approx(200e-12)


def test_missing_parameter_is_named(tmp_path):
    path = tmp_path / "missing.toml"
    path.write_text(text_without("pump_dn_dead"))
    with pytest.raises(params.ParamError, match="pump_dn_dead") as caught:
        params.load(path)
    assert caught.value.name == "pump_dn_dead"


@pytest.mark.parametrize("name", ["memory_first", "memory_second"])
def test_missing_memory_coefficient_is_named(tmp_path, name):
    path = tmp_path / "missing.toml"
    path.write_text(text_without(name))
    with pytest.raises(params.ParamError, match=name):
        params.load(path)
    text = (CASES / "model_params.toml").read_text()
    path.write_text(text.replace(f'[{name}]\nvalue = 0.0\nunit = "1"',
                                 f'[{name}]\nvalue = "-0.19"\nunit = "1"'))
    with pytest.raises(params.ParamError, match=f"{name}: value"):
        params.load(path)


def test_garbled_value_is_named():
    with pytest.raises(params.ParamError, match="window_delay") as caught:
        params.load(CASES / "model_params_garbled.toml")
    assert caught.value.name == "window_delay"


def test_wrong_unit_is_named(tmp_path):
    text = (CASES / "model_params.toml").read_text()
    path = tmp_path / "unit.toml"
    path.write_text(text.replace('[og_delay]\nvalue = 3e-10\nunit = "s"',
                                 '[og_delay]\nvalue = 3e-10\nunit = "ps"'))
    with pytest.raises(params.ParamError, match="og_delay"):
        params.load(path)


def test_not_finite_and_not_toml(tmp_path):
    text = (CASES / "model_params.toml").read_text()
    path = tmp_path / "nan.toml"
    path.write_text(text.replace("[vh]\nvalue = 0.48", "[vh]\nvalue = nan"))
    with pytest.raises(params.ParamError, match="vh"):
        params.load(path)
    path.write_text("vh = [")
    with pytest.raises(params.ParamError, match="TOML"):
        params.load(path)
    with pytest.raises(params.ParamError, match="cannot read"):
        params.load(tmp_path / "absent.toml")


def test_dump_reads_back(tmp_path):
    loaded = params.load(CASES / "model_params.toml")
    path = tmp_path / "again.toml"
    path.write_text(params.dump(loaded.values, loaded.sources, ["again"]))
    assert params.load(path).values == loaded.values


def test_dump_refuses_a_parameter_without_source():
    loaded = params.load(CASES / "model_params.toml")
    sources = dict(loaded.sources, vl="")
    with pytest.raises(params.ParamError, match="vl"):
        params.dump(loaded.values, sources)


def test_typical_plant_is_the_generated_fit():
    path = ROOT / "model" / "params" / "typical.toml"
    lines = path.read_text().splitlines()
    recipe = (ROOT / "Makefile").read_text().split("\nmodel-params:")[1].split("\n\n")[0]
    header = re.findall(r"'(# [^']*)'", recipe)
    assert len(header) == 3 and lines[:3] == header
    assert "make model-params" in lines[0] and "do not edit by hand" in lines[0]
    loaded = params.load(path)
    assert set(loaded.values) == set(params.UNITS)
    assert all("typical corner (tt, 1.2 V, 25 C" in source for source in loaded.sources.values())
