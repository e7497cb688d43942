"""Blocker sweeps on the macromodel filter, or the 5 mA points on the transistors beside the model, from a model bench run."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import figures
from .data import BenchDataError
from .benches import TONE_WINDOW
from .model import tone_gain_dbohm

LEVELS_MA = (0.5, 1, 2, 3, 5, 7, 10)
FREQUENCIES_MHZ = (20, 30, 50, 70, 100, 140, 200)
HEADER = "sweep,blocker_ma,blocker_mhz,gain_1mhz_dbohm,zin_ohm,status"


def points(transistors):
    if transistors:
        return [("level", 5, 50), ("frequency", 5, 20), ("frequency", 5, 50)]
    return [("level", level, 50) for level in LEVELS_MA] + [("frequency", 5, mhz) for mhz in FREQUENCIES_MHZ]


def measure(run, netlist, folder, level_ma, blocker_mhz, macromodels):
    """1 MHz gain and input impedance at the blocker frequency.

    The impedance is a ratio of tone amplitudes and keeps the source in parallel, which moves it
    by under 1 % from 20 to 200 MHz.
    """
    gain, time, waves = tone_gain_dbohm(run / "header.spice", netlist, folder, level_ma, blocker_mhz, macromodels)
    if level_ma == 0:
        return gain, None
    swing, _ = figures.tone(time, waves["vin"], blocker_mhz * 1e6, *TONE_WINDOW)
    return gain, swing / (level_ma * 1e-3)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", required=True, help="the --out folder of the model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--transistors", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-name", required=True, help="the command that made the model bench run")
    options = parser.parse_args(argv)

    root = Path(options.root).resolve()
    run = root / "spec" / "model" / options.corner
    netlists = {source: run / name for source, name in (("transistors", "cells.spice"), ("model", "model_cells.spice"))}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise SystemExit(f"error: {netlist} is missing; run the model bench at {options.corner} into {root} first")
    # ngspice finds the kit's compiled devices and the macromodels through the run's start-up file.
    os.environ["SPICE_USERINIT_DIR"] = str(root / "spice")
    source = "transistors" if options.transistors else "model"

    # The 5 mA, 50 MHz point belongs to both sweeps and runs once. The transistor points run
    # on the model too, so that both sit side by side in one file.
    jobs = [("quiet", 0, 50)] + points(options.transistors)
    cases = list(dict.fromkeys((level, mhz) for _, level, mhz in jobs))
    runs = [(source, case) for case in cases]
    if options.transistors:
        runs += [("model", case) for case in cases]

    def one(task):
        kind, (level, mhz) = task
        folder = root / "sweep" / options.corner / kind / f"{level:g}ma_{mhz:g}mhz"
        try:
            return measure(run, netlists[kind], folder, level, mhz, kind == "model"), None
        except BenchDataError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcome = dict(zip(runs, pool.map(one, runs)))
    results = [(job, *outcome[(source, job[1:])]) for job in jobs]

    quiet = results[0]
    described = "transistors, rejamp as extracted" if options.transistors else "macromodels"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [f"# {options.run_name}; python3 -m meas.sweep at commit {commit or 'unknown'}",
             f"# corner {options.corner}, {described}, 100 uA tone at 1 MHz, 10 MHz range",
             "# zin_ohm is the differential input voltage at the blocker frequency over the blocker current, source in parallel"]
    if quiet[2]:
        lines.append(f"# quiet run failed: {quiet[2]}")
    else:
        lines.append(f"# quiet 1 MHz gain {quiet[1][0]:.3f} dBOhm")
    failed = bool(quiet[2])
    if options.transistors:
        for level, mhz in cases:
            values, error = outcome[("model", (level, mhz))]
            failed |= bool(error)
            if error:
                lines.append(f"# model at the same point, {level:g} mA, {mhz:g} MHz: failed: {error}")
            elif level == 0:
                lines.append(f"# model at the same point, quiet: {values[0]:.3f} dBOhm")
            else:
                lines.append(f"# model at the same point, {level:g} mA, {mhz:g} MHz: {values[0]:.4f} dBOhm, {values[1]:.4f} Ohm")
    rows = [HEADER]
    for (sweep, level, mhz), values, error in results[1:]:
        if error:
            lines.append(f"# failed at {level:g} mA, {mhz:g} MHz: {error}")
            rows.append(f"{sweep},{level:g},{mhz:g},,,failed")
            failed = True
        else:
            rows.append(f"{sweep},{level:g},{mhz:g},{values[0]:.4f},{values[1]:.4f},ok")
    Path(options.csv).write_text("\n".join(lines + rows) + "\n")
    print("\n".join(lines + rows))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
