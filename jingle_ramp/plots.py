"""Figures for the documentation, from the files a testbench run leaves in its folder.

python3 -m jingle_ramp.plots lock|transient RUN_FOLDER OUT.png --title TITLE
python3 -m jingle_ramp.plots tuning RUN_FOLDER... OUT.png --title TITLE
"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sim import measure  # noqa: E402


def stamp(figure, folder, source):
    figure.text(0.01, 0.005, f"made by jingle_ramp/plots.py from {source} in {folder}",
                fontsize=6, color="0.4")


def lock(folder, out, title):
    errors = np.loadtxt(folder / "errors.txt", ndmin=2)
    table = measure.read_table(folder / "loop.dat", ["ctrl"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(30, color="0.6", linewidth=0.8)
    top.axhline(-30, color="0.6", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot(table["time"] * 1e9, table["ctrl"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    stamp(figure, folder, "errors.txt and loop.dat")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=110)


def transient(folder, out, title):
    """The loop bench's runs: the model's settling run, then the transistors' lock, phase step
    and relock beside the model's run of the same step."""
    settling = np.loadtxt(folder / "settling_errors.txt", ndmin=1)
    errors = np.loadtxt(folder / "errors.txt", ndmin=2)
    modelled = np.loadtxt(folder / "model_errors.txt", ndmin=1)
    table = measure.read_table(folder / "loop.dat", ["ctrl"])
    if settling.size == 0 or errors.shape[0] == 0 or modelled.size == 0:
        raise ValueError(f"{folder} holds an empty run")
    figure, (first, second, third) = plt.subplots(3, 1, figsize=(6.4, 6.4))
    first.plot(np.arange(settling.size), settling * 1e12, ".-", markersize=3)
    first.set_title("run 1: fitted model with the logic, from the detector's arming (model)",
                    fontsize=8)
    first.set_xlabel("reference cycle", fontsize=8)
    second.plot(np.arange(errors.shape[0]), errors[:, 1] * 1e12, ".-", markersize=3,
                label="transistors (schematic)")
    second.plot(np.arange(modelled.size), modelled * 1e12, "-", linewidth=0.9,
                label="fitted model, same start and step")
    second.set_title("run 2: transistors from run 1's state, 250 ps step of ck_ref", fontsize=8)
    second.set_xlabel("reference cycle after arming", fontsize=8)
    second.legend(fontsize=7)
    for axis in (first, second):
        axis.set_ylabel("phase error (ps)")
        axis.axhline(0, color="0.6", linewidth=0.6)
    third.plot(table["time"] * 1e9, table["ctrl"], linewidth=0.8)
    third.set_ylabel("vctrl (V)")
    third.set_xlabel("time (ns), run 2", fontsize=8)
    for axis in (first, second, third):
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    stamp(figure, folder, "settling_errors.txt, errors.txt, model_errors.txt and loop.dat")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=100)


def tuning_points(folder):
    """Working steps of a delay-line run, {polarity: (vctrl, delay)}, from its tuning.txt. A
    polarity without working steps is left out."""
    path = Path(folder) / "tuning.txt"
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["select", "vctrl_v", "delay_s"]:
        raise ValueError(f"{path} has no header line")
    curves = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("high", "low"):
            raise ValueError(f"{path}: unreadable line {line!r}")
        curves.setdefault(fields[0], []).append((float(fields[1]), float(fields[2])))
    if not curves:
        raise ValueError(f"{path} holds no points")
    for name, points in curves.items():
        if len(points) < 2:
            raise ValueError(f"{path} holds fewer than two points for Select {name}")
    return {name: np.array(points).T for name, points in curves.items()}


def tuning(folders, out, title):
    """Delay against vctrl in both polarities, one colour a run."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for number, folder in enumerate(folders):
        curves = tuning_points(folder)
        colour = f"C{number}"
        for name, style in (("high", "o-"), ("low", "s--")):
            if name not in curves:
                axis.plot([], [], style, color=colour,
                          label=f"{Path(folder).name}, Select {name}: no working step")
                continue
            control, delay = curves[name]
            axis.plot(control, delay * 1e9, style, color=colour, markersize=3,
                      label=f"{Path(folder).name}, Select {name}")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("delay ck_ref to dll_out (ns)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    axis.set_title(title, fontsize=8)
    stamp(figure, ", ".join(str(folder) for folder in folders), "tuning.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "transient", "tuning"])
    parser.add_argument("folder", type=Path, nargs="+", help="run folders; tuning takes several")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    if args.kind == "tuning":
        tuning(args.folder, args.out, args.title)
    elif len(args.folder) != 1:
        raise SystemExit(f"{args.kind} takes one run folder")
    else:
        {"lock": lock, "transient": transient}[args.kind](args.folder[0], args.out, args.title)


if __name__ == "__main__":
    main()
