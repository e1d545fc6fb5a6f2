import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dll.limits.toml"

PASSIVE_SECTION = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
MOS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


# crossings run once outside CI, beside the three locked corners
CROSSINGS = [
    Corner("slow_cold", "ss", 1.14, -40, "wcs", "wcs", "wcs"),
    Corner("fast_hot_low", "ff", 1.14, 125, "bcs", "bcs", "bcs"),
    Corner("slow_passive_fast", "ss", 1.14, 125, "bcs", "bcs", "bcs"),
    Corner("fast_passive_slow", "ff", 1.26, -40, "wcs", "wcs", "wcs"),
]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def locked_corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    corners = []
    for entry in table["corner"]:
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"]), entry.get("res", "typ"),
                              entry.get("cap", "typ"), entry.get("hbt", "typ")))
    return corners


def corner(name):
    for entry in locked_corners() + CROSSINGS:
        if entry.name == name:
            return entry
    raise KeyError(f"unknown corner {name!r}")


def corner_from_env():
    """The corner that signoff sets for a command bench."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return None
    return Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_RES", "typ"),
                  os.environ.get("SIGNOFF_CAP", "typ"), os.environ.get("SIGNOFF_HBT", "typ"))


def header_text(entry, seed=1):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {entry.name}",
        f".lib {models}/cornerMOSlv.lib {MOS_SECTION[entry.process]}",
        f".lib {models}/cornerMOShv.lib {MOS_SECTION[entry.process]}",
        f".lib {models}/cornerRES.lib res_{PASSIVE_SECTION[entry.res]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVE_SECTION[entry.cap]}",
        f".lib {models}/cornerHBT.lib hbt_{PASSIVE_SECTION[entry.hbt]}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if entry.process not in ('ss', 'ff') else entry.process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {entry.temp:g}",
        f".param vdd={entry.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def stdcell_netlist():
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise RuntimeError(f"kit standard cells missing: {path}")
    return path


def spiceinit_text():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {osdi}/{name}.osdi")
    return "\n".join(lines) + "\n"
