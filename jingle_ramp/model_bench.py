"""Model bench: python3 -m jingle_ramp.model_bench [--corner NAME].

Characterises the blocks at the corner, fits the model, and closes the control logic around it
in Icarus under cocotb at 200 and 400 MHz. Under signoff the corner and the run folder come
from its environment.
"""

import argparse
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import decks, fit, loop, params
from sim import corners
from tb import runner

ROOT = corners.ROOT
FREQUENCIES = (200e6, 400e6)
EXTREMES = (-40.0, 125.0)
TREE_POINTS = 45
# a flip never back within 30 ps counts as 240 cycles, four times the recovery limit, so that it
# fails its row however soon the next flip came
NEVER_RECOVERED = 240


def drift_params(base, base_ramp, ramp, temperature, corner):
    """The corner's parameters with the ramp, its references and the comparator's delay taken
    from a ramp deck run at another temperature; the clipping stays the corner's."""
    figures, cycles = ramp
    values, sources = fit.ramp_parameters(figures, cycles, clipping=False)
    text = f"; {fit.corner_text(corner, temperature)}"
    sources = {name: source + text for name, source in sources.items()}

    # the rise comparator's delay on the ramps that fire in both runs
    delays = {(c["key"], c["index"]): c["comp_delay"] for c in base_ramp[1] if "comp_delay" in c}
    pairs = [(c["comp_delay"], delays[c["key"], c["index"]]) for c in cycles
             if "comp_delay" in c and (c["key"], c["index"]) in delays]
    if not pairs:
        raise fit.FitError(f"ramp deck at {temperature:g} C: no ramp fires in both runs")
    ratio = sum(new for new, _ in pairs) / sum(old for _, old in pairs)
    codes = sorted({c["code"] for c in cycles if "comp_delay" in c})
    merged = dict(base.values)
    merged.update(values)
    merged_sources = dict(base.sources)
    merged_sources.update(sources)
    for name in ("comp_delay", "comp_fire_lead"):
        merged[name] = base.values[name] * ratio
        merged_sources[name] = (f"{base.sources[name]}, scaled by the rise comparator's delay "
                                f"at codes {codes} in benches/model/ramp.sp at {temperature:g} C "
                                f"over that at the corner ({ratio:.3f})")
    return merged, merged_sources


def bandwidth(p, fref, code, band):
    """Smallest and largest f_ref/f_bw over tree delays from 0 to 2.2 T, both polarities."""
    period = 1 / fref
    found = []
    for index in range(TREE_POINTS):
        tree = 2.2 * period * index / (TREE_POINTS - 1)
        for inverted in (False, True):
            best = None
            for step in range(401):
                vctrl = p.vl + (p.vh - p.vl) * step / 400
                line = loop.line_delay(p, fref, code, band, vctrl, inverted)
                if line is None:
                    continue
                miss = (line + tree + period / 2) % period - period / 2
                if best is None or abs(miss) < abs(best[2]):
                    best = (vctrl, line, miss)
            if best is None or abs(best[2]) > period / 400 * 2:
                continue
            vctrl, line, _ = best
            gain = loop.loop_gain(p, code, band, vctrl)
            cycles = loop.latency(p, fref, line, tree)
            found.append((loop.bandwidth_divisor(gain, cycles), gain, cycles, tree))
    if not found:
        raise RuntimeError(f"no locked point in the window at {fref / 1e6:g} MHz")
    return found


def run_logic(folder, params_path, cold_path, hot_path, fref):
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    env = {"MODEL_PARAMS": str(params_path), "MODEL_PARAMS_COLD": str(cold_path),
           "MODEL_PARAMS_HOT": str(hot_path), "MODEL_FREF": repr(fref),
           "MODEL_RESULTS": str(results)}
    tests, failed, _ = runner.run("tb.scenarios", folder, env=env)
    if failed:
        raise RuntimeError(f"{failed} of {tests} model runs crashed, see {folder / 'cocotb.log'}")
    if not results.is_file():
        raise RuntimeError(f"the model runs wrote no results, see {folder}")
    found = json.loads(results.read_text())
    for key in ("lock", "sweeps", "drift"):
        if key not in found or "runs" not in found[key]:
            raise RuntimeError(f"the model runs wrote no {key} results, see {folder}")
    return found


def worst(values, cap):
    """Largest value, with a run that never settled counted as cap."""
    return max(cap if value is None else value for value in values)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Ledger:
    """CPU time of the bench's parts, this process and its finished children together."""

    def __init__(self):
        self.parts = {}
        self.mark = cpu_seconds()

    def close(self, name):
        now = cpu_seconds()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.mark
        self.mark = now

    def text(self):
        parts = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in self.parts.items())
        return f"{parts}; {sum(self.parts.values()):.0f} s in all"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    entry = corners.corner_from_env() or corners.corner(args.corner)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(args.folder or ROOT / "build" / "model" / "bench" / entry.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.time()
    ledger = Ledger()

    try:
        # characterisation at the corner and the fit
        if os.environ.get("SIGNOFF_DIR"):
            command = f"bench model of signoff/dll.toml under signoff, {entry.name} corner"
        else:
            command = f"python -m jingle_ramp.model_bench --corner {entry.name}"
        generator = f"jingle_ramp/model_bench.py ({command})"
        corner_params, results = fit.fit_corner(folder, args.corner, generator)
        corner = results["corner"]
        values, sources = corner_params.values, corner_params.sources
        header = fit.params_header(fit.corner_text(corner), generator)
        ledger.close("characterisation decks and fit")

        # S2: ramp decks at the temperature extremes other than the corner's own
        extremes, runners = {}, {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {}
            for temperature in EXTREMES:
                if temperature == corner.temp:
                    extremes[temperature] = (values, sources)
                else:
                    runners[temperature] = decks.Runner(folder / f"ramp_{temperature:g}",
                                                        args.corner, temperature)
                    jobs[temperature] = pool.submit(fit.characterise_ramp, runners[temperature],
                                                    clipping=False)
            for temperature, job in jobs.items():
                extremes[temperature] = drift_params(corner_params, results["ramp"],
                                                     job.result(), temperature, corner)
        paths = {}
        for temperature, (merged, merged_sources) in extremes.items():
            path = folder / f"params_{temperature:g}.toml"
            fit.write_params(path, merged, merged_sources,
                             header + [f"with the ramp deck run at {temperature:g} C"])
            paths[temperature] = path
        ledger.close("S2 ramp decks")

        # the logic around the model
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {fref: pool.submit(run_logic, folder / f"logic_{fref / 1e6:g}",
                                      folder / "params.toml", paths[EXTREMES[0]],
                                      paths[EXTREMES[1]], fref) for fref in FREQUENCIES}
            runs = {fref: job.result() for fref, job in jobs.items()}
        ledger.close("logic runs")

        lines = report(corner_params, results, runs)
        ledger.close("bandwidth")
    except (fit.FitError, decks.DeckError, params.ParamError, RuntimeError, OSError) as error:
        sys.exit(f"model bench failed: {error}")

    decks_cpu = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in results["cpu"].items())
    s2_cpu = ", ".join(f"{temperature:g} C {runner.cpu:.0f} s"
                       for temperature, runner in runners.items())
    print(f"# corner {corner.name}: cpu {ledger.text()}; {time.time() - begun:.0f} s wall")
    print(f"# ngspice cpu of each deck: {decks_cpu}; S2 ramp decks {s2_cpu or 'none'}")
    for line in lines:
        print(line)


def report(p, results, runs):
    """The bench's figures and comment lines, from the fitted parameters and the runs."""
    lines = []
    code = results["pump"]["code"]
    lines.append(f"# loop gain g = {loop.loop_gain(p, code, 0, p.vinit):.4f} at code {code}, "
                 f"high band, and vinit")
    for fref in FREQUENCIES:
        tag = f"{fref / 1e6:g}"
        found = runs[fref]

        cap = found["lock"]["cap"]
        lock = [run["cycles"] for run in found["lock"]["runs"]]
        if len(lock) != 64:
            raise RuntimeError(f"{len(lock)} lock runs at {tag} MHz, 64 expected")
        unlocked = sum(1 for value in lock if value is None)
        codes = sorted({(run["code"], run["band"]) for run in found["lock"]["runs"]})
        lines.append(f"# {tag} MHz: searched (code, band) {codes}; {unlocked} of {len(lock)} "
                     f"lock runs not locked within 30 ps at the end of {cap} cycles")
        lines.append(f"lock_cycles_{tag} = {worst(lock, cap)}")

        try:
            sweeps = found["sweeps"]["runs"]
            recoveries = [flip["recovery"] for sweep in sweeps for flip in sweep["recoveries"]]
        except (KeyError, TypeError) as error:
            raise RuntimeError(f"garbled tree sweep results at {tag} MHz: {error!r}") from error
        if not recoveries:
            raise RuntimeError(f"no Select flip in the tree sweeps at {tag} MHz")
        for value in recoveries:
            if value is not None and (type(value) is not int or value < 0):
                raise RuntimeError(f"flip recovery {value!r} at {tag} MHz is not a cycle count")
        never = sum(1 for value in recoveries if value is None)
        lines.append(f"# {tag} MHz: {len(recoveries)} flips in the tree sweeps, {never} never back "
                     f"within 30 ps before the next flip or the end, each counted as "
                     f"{NEVER_RECOVERED} cycles")
        lines.append(f"flip_never_recovered_{tag} = {never}")
        lines.append(f"flip_recovery_cycles_{tag} = {worst(recoveries, NEVER_RECOVERED)}")

        code, band = max(((run["code"], run["band"]) for run in found["lock"]["runs"]),
                         key=lambda pair: sum(1 for run in found["lock"]["runs"]
                                              if (run["code"], run["band"]) == pair))
        points = bandwidth(p, fref, code, band)
        divisors = [point[0] for point in points]
        gains = [point[1] for point in points]
        latencies = sorted({point[2] for point in points})
        lines.append(f"# {tag} MHz bandwidth at code {code}, band {band}: g {min(gains):.4f} to "
                     f"{max(gains):.4f}, latency {latencies} cycles over {len(points)} locked "
                     f"points")
        lines.append(f"bw_divisor_low_{tag} = {min(divisors):.4g}")
        lines.append(f"bw_divisor_high_{tag} = {max(divisors):.4g}")

        for sweep in sweeps:
            way = "up" if sweep["direction"] > 0 else "down"
            lines.append(f"sweep_{way}_flips_{tag} = {sweep['flips']}")
            lines.append(f"sweep_{way}_missing_edges_{tag} = {sweep['missing_edges']}")
            worst_error = sweep["final_worst"]
            lines.append(f"sweep_{way}_final_error_ps_{tag} = "
                         f"{math.nan if worst_error is None else worst_error * 1e12:.4g}")
        for case in ("cold_to_hot", "hot_to_cold"):
            cases = [item for item in found["drift"]["runs"] if item["case"] == case]
            if not cases:
                raise RuntimeError(f"no S2 {case} run at {tag} MHz")
            locked = sum(item["locked"] for item in cases)
            errors = [item["final_worst"] for item in cases if item["final_worst"] is not None]
            lines.append(f"s2_{case}_locked_{tag} = {locked}")
            lines.append(f"s2_{case}_runs_{tag} = {len(cases)}")
            lines.append(f"s2_{case}_flips_{tag} = {sum(item['flips'] for item in cases)}")
            lines.append(f"s2_{case}_misses_{tag} = {sum(item['misses'] for item in cases)}")
            lines.append(f"s2_{case}_missing_edges_{tag} = "
                         f"{sum(item['missing_edges'] for item in cases)}")
            worst_error = max(errors) * 1e12 if errors else math.nan
            lines.append(f"s2_{case}_final_error_ps_{tag} = {worst_error:.4g}")
    return lines


if __name__ == "__main__":
    main()
