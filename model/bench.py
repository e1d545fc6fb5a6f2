"""Model bench: python3 -m model.bench [--corner NAME].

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

from jingle_ramp import corners

from . import decks, fit, loop, params

ROOT = corners.ROOT
FREQUENCIES = (200e6, 400e6)
EXTREMES = (-40.0, 125.0)
TREE_POINTS = 45


def write_params(path, values, sources, header):
    path.write_text(params.dump(values, sources, header))
    return params.load(path)


def drift_params(base, base_ramp, ramp, temperature, corner):
    """The corner's parameters with the ramp, its references and the comparator's delay taken
    from a ramp deck run at another temperature."""
    figures, cycles, band = ramp
    values, sources = fit.ramp_parameters(figures, cycles, band)
    text = f"; {fit.corner_text(corner, temperature)}"
    sources = {name: source + text for name, source in sources.items()}

    def delay_at_24(found):
        return sum(c["comp_delay"] for c in found[1] if c["code"] == 24 and c["index"] >= 1)

    ratio = delay_at_24(ramp) / delay_at_24(base_ramp)
    merged = dict(base.values)
    merged.update(values)
    merged_sources = dict(base.sources)
    merged_sources.update(sources)
    for name in ("comp_delay", "comp_fire_lead"):
        merged[name] = base.values[name] * ratio
        merged_sources[name] = (f"{base.sources[name]}, scaled by the rise comparator's delay "
                                f"at code 24 in benches/model/ramp.sp at {temperature:g} C over "
                                f"that at the corner ({ratio:.3f})")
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
    from tb import runner

    results = folder / "results.json"
    if results.exists():
        results.unlink()
    env = {"MODEL_PARAMS": str(params_path), "MODEL_PARAMS_COLD": str(cold_path),
           "MODEL_PARAMS_HOT": str(hot_path), "MODEL_FREF": repr(fref),
           "MODEL_RESULTS": str(results)}
    tests, failed, _ = runner.run("model.scenarios", folder, env=env)
    if failed:
        raise RuntimeError(f"{failed} of {tests} model runs crashed, see {folder / 'cocotb.log'}")
    found = json.loads(results.read_text())
    for key in ("lock", "flips", "sweeps", "drift"):
        if key not in found:
            raise RuntimeError(f"the model runs wrote no {key} results, see {folder}")
    return found


def worst(values, cap):
    """Largest value, with a run that never settled counted as its run's length."""
    return max(cap if value is None else value for value in values)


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
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    try:
        # characterisation and fit at the corner
        results = fit.characterise(folder / "fit", args.corner)
        figures, cycles, band = results["ramp"]
        corner = results["corner"]
        values, sources = fit.assemble((figures, cycles), results["delay"], results["pump"],
                                       results["lockdet"], band, results["pump_band_port"],
                                       fit.corner_text(corner))
        header = [f"loop model parameters, {fit.corner_text(corner)}",
                  "generated by model/bench.py from the decks in benches/model",
                  f"(python -m model.bench --corner {corner.name}); do not edit by hand"]
        corner_params = write_params(folder / "params.toml", values, sources, header)

        # S2: ramp decks at both temperature extremes
        extremes = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {}
            for temperature in EXTREMES:
                if temperature == corner.temp:
                    extremes[temperature] = (values, sources)
                else:
                    runner = decks.Runner(folder / f"ramp_{temperature:g}", args.corner,
                                          temperature)
                    jobs[temperature] = pool.submit(fit.characterise_ramp, runner)
            for temperature, job in jobs.items():
                extremes[temperature] = drift_params(corner_params, results["ramp"],
                                                     job.result(), temperature, corner)
        paths = {}
        for temperature, (merged, merged_sources) in extremes.items():
            path = folder / f"params_{temperature:g}.toml"
            write_params(path, merged, merged_sources,
                         header + [f"with the ramp deck run at {temperature:g} C"])
            paths[temperature] = path
        ngspice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before

        # the logic around the model
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {fref: pool.submit(run_logic, folder / f"logic_{fref / 1e6:g}",
                                      folder / "params.toml", paths[EXTREMES[0]],
                                      paths[EXTREMES[1]], fref) for fref in FREQUENCIES}
            runs = {fref: job.result() for fref, job in jobs.items()}
    except (fit.FitError, decks.DeckError, params.ParamError, RuntimeError, OSError) as error:
        sys.exit(f"model bench failed: {error}")

    print(f"# corner {corner.name}, ngspice cpu {ngspice_cpu:.0f} s for the characterisation, "
          f"{time.time() - begun:.0f} s wall in all")
    print(f"# loop gain g = {loop.loop_gain(corner_params, results['delay']['code'], 0, corner_params.vinit):.4f} "
          f"at code {results['delay']['code']} and vinit")
    for fref in FREQUENCIES:
        tag = f"{fref / 1e6:g}"
        found = runs[fref]
        period_cap = 4 * 110
        lock = [run["cycles"] for run in found["lock"]]
        unlocked = sum(1 for value in lock if value is None)
        codes = sorted({(run["code"], run["band"]) for run in found["lock"]})
        print(f"# {tag} MHz: searched codes (code, band) {codes}; {unlocked} of {len(lock)} "
              f"lock runs unlocked at the end of {period_cap} cycles")
        print(f"model.lock_cycles_{tag} = {worst(lock, period_cap)}")

        flips = [run["recovery"] for run in found["flips"]]
        if not flips:
            sys.exit(f"model bench failed: no phase step flipped Select at {tag} MHz")
        print(f"# {tag} MHz: {len(flips)} flips from phase steps, "
              f"{sum(1 for value in flips if value is None)} never settled within 240 cycles")
        print(f"model.flip_recovery_cycles_{tag} = {worst(flips, 240)}")

        code, band = max(((run["code"], run["band"]) for run in found["lock"]),
                         key=lambda pair: sum(1 for run in found["lock"]
                                              if (run["code"], run["band"]) == pair))
        points = bandwidth(corner_params, fref, code, band)
        divisors = [point[0] for point in points]
        gains = [point[1] for point in points]
        latencies = sorted({point[2] for point in points})
        print(f"# {tag} MHz bandwidth at code {code}, band {band}: g {min(gains):.4f} to "
              f"{max(gains):.4f}, latency {latencies} cycles over {len(points)} locked points")
        print(f"model.bw_divisor_low_{tag} = {min(divisors):.4g}")
        print(f"model.bw_divisor_high_{tag} = {max(divisors):.4g}")

        for sweep in found["sweeps"]:
            way = "up" if sweep["direction"] > 0 else "down"
            print(f"model.sweep_{way}_flips_{tag} = {sweep['flips']}")
            print(f"model.sweep_{way}_missing_edges_{tag} = {sweep['missing_edges']}")
            worst_error = sweep["final_worst"]
            print(f"model.sweep_{way}_final_error_ps_{tag} = "
                  f"{math.nan if worst_error is None else worst_error * 1e12:.4g}")
        for case in ("cold_to_hot", "hot_to_cold"):
            cases = [item for item in found["drift"] if item["case"] == case]
            locked = sum(item["locked"] for item in cases)
            errors = [item["final_worst"] for item in cases if item["final_worst"] is not None]
            print(f"model.s2_{case}_locked_{tag} = {locked}")
            print(f"model.s2_{case}_runs_{tag} = {len(cases)}")
            print(f"model.s2_{case}_flips_{tag} = {sum(item['flips'] for item in cases)}")
            print(f"model.s2_{case}_misses_{tag} = {sum(item['misses'] for item in cases)}")
            print(f"model.s2_{case}_missing_edges_{tag} = "
                  f"{sum(item['missing_edges'] for item in cases)}")
            worst_error = max(errors) * 1e12 if errors else math.nan
            print(f"model.s2_{case}_final_error_ps_{tag} = {worst_error:.4g}")


if __name__ == "__main__":
    main()
