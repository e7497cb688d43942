"""Blocker sweeps on the macromodel filter, or the 5 mA point on the transistors, from a model bench run."""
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
        return [("level", 5, 50)]
    return [("level", level, 50) for level in LEVELS_MA] + [("frequency", 5, mhz) for mhz in FREQUENCIES_MHZ]


def measure(run, netlist, folder, level_ma, blocker_mhz, macromodels):
    """1 MHz gain and input impedance at the blocker frequency; the impedance includes the source, as in bench ac."""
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
    netlist = run / ("cells.spice" if options.transistors else "model_cells.spice")
    if not netlist.is_file():
        raise SystemExit(f"error: {netlist} is missing; run the model bench at {options.corner} into {root} first")
    # ngspice finds the kit's compiled devices and the macromodels through the run's start-up file.
    os.environ["SPICE_USERINIT_DIR"] = str(root / "spice")
    macromodels = not options.transistors
    points_dir = root / "sweep" / options.corner / ("transistors" if options.transistors else "model")

    def one(case):
        level, mhz = case
        folder = points_dir / f"{level:g}ma_{mhz:g}mhz"
        try:
            return measure(run, netlist, folder, level, mhz, macromodels), None
        except BenchDataError as error:
            return None, str(error)

    # The 5 mA, 50 MHz point belongs to both sweeps and runs once.
    jobs = [("quiet", 0, 50)] + points(options.transistors)
    cases = list(dict.fromkeys((level, mhz) for _, level, mhz in jobs))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcome = dict(zip(cases, pool.map(one, cases)))
    results = [(job, *outcome[job[1:]]) for job in jobs]

    quiet = results[0]
    source = "transistors, rejamp as extracted" if options.transistors else "macromodels"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [f"# {options.run_name}; python3 -m meas.sweep at commit {commit or 'unknown'}",
             f"# corner {options.corner}, {source}, 100 uA tone at 1 MHz, 10 MHz range",
             "# zin_ohm is the differential input voltage at the blocker frequency over the blocker current, source included"]
    if quiet[2]:
        lines.append(f"# quiet run failed: {quiet[2]}")
    else:
        lines.append(f"# quiet 1 MHz gain {quiet[1][0]:.3f} dBOhm")
    rows = [HEADER]
    for (sweep, level, mhz), values, error in results[1:]:
        if error:
            lines.append(f"# failed at {level:g} mA, {mhz:g} MHz: {error}")
            rows.append(f"{sweep},{level:g},{mhz:g},,,failed")
        else:
            rows.append(f"{sweep},{level:g},{mhz:g},{values[0]:.4f},{values[1]:.4f},ok")
    Path(options.csv).write_text("\n".join(lines + rows) + "\n")
    print("\n".join(lines + rows))
    if quiet[2] or any(error for _, _, error in results[1:]):
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
