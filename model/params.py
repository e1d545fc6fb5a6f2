"""Loop model parameters, read from a TOML file of named values with units.

Each parameter is a table with a value, its unit and the run or equation that gave it:

    [slope_per_code_high]
    value = 8.1e6
    unit = "V/s"
    source = "benches/model ramp deck, codes 16 to 31 at 400 MHz, least squares"

A missing parameter, a unit other than the one listed here, or a value that is not a finite
number stops the load with ParamError naming the parameter. Nothing is defaulted.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ParamError(ValueError):
    def __init__(self, name, message):
        super().__init__(f"parameter {name}: {message}")
        self.name = name


# name, unit, meaning
SCHEMA = [
    # supply and references
    ("vdd", "V", "supply"),
    ("vl", "V", "lower window threshold"),
    ("vinit", "V", "preset level of vctrl"),
    ("vh", "V", "upper window threshold"),
    ("vref_amp", "V", "amp comparator threshold"),

    # clock path
    ("ck_int_delay", "s", "ck_ref rising edge to ck_int rising edge, Select high"),
    ("ck_int_delay_inverted", "s", "ck_ref falling edge to ck_int rising edge, Select low"),
    ("pd_input_delay", "s", "ck_ref to the detector's reference input"),
    ("pd_fb_skew", "s", "feedback input delay less reference input delay at the detector"),
    ("logic_output_delay", "s", "logic clock edge to the logic's outputs at the IP"),

    # ramp
    ("release_delay", "s", "ck_int rising edge to the release of the ramp (reset dead time)"),
    ("reset_onset", "s", "ck_int rising edge to the start of the reset that ends the ramp"),
    ("ramp_start", "V", "ramp level at its release"),
    ("slope_per_code_high", "V/s", "ramp slope per code unit, high band"),
    ("slope_offset_high", "V/s", "slope at code 0, high band"),
    ("slope_per_code_low", "V/s", "ramp slope per code unit, low band"),
    ("slope_offset_low", "V/s", "slope at code 0, low band"),
    ("ramp_knee", "V", "level where the ramp leaves its straight line"),
    ("ramp_ceiling", "V", "level that the clipped ramp approaches"),

    # timing comparators (rise and amp share the cell and its bias)
    ("comp_offset", "V", "input offset, positive when the comparator fires late"),
    ("comp_delay", "s", "delay past the offset-corrected crossing at the reference slope and level"),
    ("comp_reference_slope", "V/s", "input slope at which comp_delay holds"),
    ("comp_reference_level", "V", "crossing level at which comp_delay holds"),
    ("comp_delay_per_volt", "s/V", "change of the delay with the crossing level"),
    ("comp_delay_slope_exponent", "1", "delay scales as (reference slope / slope) to this power"),
    ("comp_fire_lead", "s", "latest crossing before the reset onset that still gives an edge"),
    ("comp_recovery", "s", "earliest crossing after the release that still gives an edge"),
    ("memory_first", "1", "move of the first ramp after a changed cycle, per second of change"),
    ("memory_second", "1", "move of the second ramp after a changed cycle, per second of change"),

    # window comparators
    ("window_delay", "s", "vctrl crossing to max or min at the pump's slew"),
    ("window_offset_high", "V", "max trips at vh plus this"),
    ("window_offset_low", "V", "min trips at vl less this"),

    # output generator
    ("og_delay", "s", "rise comparator output to dll_out rising edge"),

    # hit detector
    ("hit_sample_delay", "s", "ck_int rising edge to hit and miss for the ramp that it ends"),

    # detector and pump
    ("pd_reset_overlap", "s", "width of the up and dn pulses at zero phase error"),
    ("pump_up_rate_per_code", "V/s", "vctrl slew per code unit while up is on, high band"),
    ("pump_dn_rate_per_code", "V/s", "vctrl slew per code unit while dn is on, high band"),
    ("pump_up_dead", "s", "up pulse width that moves no charge"),
    ("pump_dn_dead", "s", "dn pulse width that moves no charge"),
    ("pump_low_band_ratio", "1", "pump current in the low band over the high band"),
    ("preset_time_constant", "s", "time constant of vctrl towards vinit during a preset"),

    # lock detector
    ("lock_edge_early", "s", "ck_fb offset above which a set early flag clears"),
    ("lock_edge_late", "s", "ck_fb offset below which a set late flag clears"),
    ("lock_edge_early_set", "s", "ck_fb offset below which a clear early flag sets"),
    ("lock_edge_late_set", "s", "ck_fb offset above which a clear late flag sets"),
]

UNITS = {name: unit for name, unit, _ in SCHEMA}


@dataclass(frozen=True)
class Params:
    values: dict
    sources: dict = field(default_factory=dict)
    path: str = ""

    def __post_init__(self):
        # plain attributes: the plant reads them on every event
        for name, value in self.values.items():
            if name not in ("values", "sources", "path"):
                object.__setattr__(self, name, value)

    def __getattr__(self, name):
        values = object.__getattribute__(self, "values")
        if name in values:
            return values[name]
        raise AttributeError(name)

    def replace(self, **changes):
        unknown = set(changes) - set(UNITS)
        if unknown:
            raise ParamError(sorted(unknown)[0], "not a model parameter")
        values = dict(self.values)
        values.update(changes)
        return Params(values, dict(self.sources), self.path)


def parse(table, where="parameters"):
    values, sources = {}, {}
    for name, unit, _ in SCHEMA:
        if name not in table:
            raise ParamError(name, f"missing from {where}")
        entry = table[name]
        if not isinstance(entry, dict):
            raise ParamError(name, "must be a table with value, unit and source")
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamError(name, f"value {value!r} is not a number")
        if not math.isfinite(value):
            raise ParamError(name, f"value {value!r} is not finite")
        if entry.get("unit") != unit:
            raise ParamError(name, f"unit {entry.get('unit')!r}, expected {unit!r}")
        source = entry.get("source")
        if not isinstance(source, str) or not source.strip():
            raise ParamError(name, "no source")
        values[name] = float(value)
        sources[name] = source
    return values, sources


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError("(file)", f"cannot read {path}: {error}") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamError("(file)", f"{path} is not valid TOML: {error}") from error
    values, sources = parse(table, str(path))
    return Params(values, sources, str(path))


def dump(values, sources, header_lines=()):
    """TOML text for a parameter set, in schema order."""
    lines = [f"# {line}" if line else "#" for line in header_lines]
    for name, unit, meaning in SCHEMA:
        if name not in values:
            raise ParamError(name, "no value to write")
        if not math.isfinite(values[name]):
            raise ParamError(name, f"value {values[name]!r} is not finite")
        source = sources.get(name, "").replace('"', "'")
        if not source:
            raise ParamError(name, "no source to write")
        lines += ["", f"# {meaning}", f"[{name}]", f"value = {values[name]:.6g}",
                  f'unit = "{unit}"', f'source = "{source}"']
    return "\n".join(lines) + "\n"
