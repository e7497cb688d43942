"""Writes the datasheet's tables from one signoff run: every row at every corner, and the model bench's figures."""
import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def load_config(path):
    """Rows and corners of a configuration and the files it includes, in their order."""
    config = tomllib.loads(Path(path).read_text())
    included = config.get("include")
    rows, corners = [], []
    for name in ([included] if isinstance(included, str) else included or []):
        more_rows, more_corners = load_config(name)
        rows += more_rows
        corners += more_corners
    return rows + config.get("spec", []), corners + [corner["name"] for corner in config.get("corner", [])]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f">= {row['min']:g}{unit}"
    else:
        text = f"<= {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def source_text(row, runs):
    """Where a row's figure comes from, read off the netlists that its runs simulated.

    signoff's values.csv calls every row of a mixed netlist schematic, so the cells file of each
    run is read instead.
    """
    if row["figure"].startswith("model."):
        return "model"
    folders = sorted((runs / row["figure"].split(".")[0]).glob("*/cells.spice"))
    if not folders:
        raise SystemExit(f"error: no run of {row['figure']} under {runs}")
    extracted = ["* rejamp, extracted by Magic" in path.read_text() for path in folders]
    if all(extracted):
        return "extracted rejamp"
    if not any(extracted):
        return "schematic"
    raise SystemExit(f"error: the runs of {row['figure']} mix extracted and schematic netlists")


def printed(path):
    """The figures that a bench printed as "name = number"."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    if not figures:
        raise SystemExit(f"error: {path} holds no figures")
    return figures


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


RAIL_LIMIT_TEXT = """
Each output of both macromodels carries a smooth rail limit. The output stage's current is split
into a push and a pull part, and each part is scaled by the share of its current that the output
device can give with the room left to its own rail, x / (1 + x^4)^(1/4) with
x = (room - headroom) / soft. The share grows linearly near the rail, as a device in triode does,
reaches the full current well away from it, and turns negative past the rail, so the device then
holds the output back. Each first-stage node stops at three times the swing that turns the output
stage fully on. Unbounded, it would wind up to isrc1 / g1, about 10 V in rejamp, while an output
sits on a rail, and recover far later than the transistors.

The bench model fits headroom and soft from a swing run of each amplifier in its own feedback
network with its real load (``benches/tia_swing.sp`` and ``benches/rejamp_swing.sp``). The inputs
are overdriven both ways, so one output sits on each rail, and a current ramp of up to 8 mA then
draws each output away from its rail. The device's share is the pin current plus g2 times the
output's distance from VCM, over the stage's source or sink limit. The room is then a straight
line in the inverse of the share function, with soft as its slope and headroom as its intercept.
Each output is fitted on its own and the two are averaged. The fit fails when an output still
slews, covers less than a tenth of its device's current, or leaves a residual above 10 mV. The
swing error is the largest difference of either output between the transistors' swing run and
the model's over the fit windows. In rejamp it comes from the output rising onto vdd with Cfb
as its load, which the model brings there later than the transistors do.

The 5 mA blocker at 20 MHz asks the TIA for more swing than the rails allow, and there the model
now compresses the 1 MHz gain as the transistors do, by somewhat less (table below). The first
stage keeps its limit function with no third-order term, since neither the limit run nor the
swing run holds a moderate drive to fit one from. With the rail limit and the bounded
first-stage nodes, the model's input impedance under the 5 mA, 50 MHz blocker comes within 3% of
the transistors', where the earlier model overstated it by 20%.
"""


def model_tables(runs, corners, run_name):
    """Agreement and stretch figures at each corner, then the branches and elements at tt."""
    figures = {corner: printed(runs / corner / "command.log") for corner in corners}
    lines = [f".. Generated by scripts/datasheet_table.py from {run_name}. Do not edit.", ""]
    header = ["corner", "tz 50 MHz, transistors (dBOhm)", "tz 50 MHz, model (dBOhm)", "error (dB)",
              "rejection, model (dB)", "compression, model (dB)", "two-port error, TIA / rejamp (%)",
              "swing error, TIA / rejamp (mV)"]
    rows = []
    for corner in corners:
        f = figures[corner]
        rows.append([corner, f"{f['tz_50mhz_transistors_dbohm']:.2f}", f"{f['tz_50mhz_model_dbohm']:.2f}",
                     f"{f['tz_50mhz_error_db']:.2f}", f"{f['rejection_50mhz_db']:.1f}", f"{f['compression_db']:.4f}",
                     f"{max(f['tia_y21_error_pct'], f['tia_y22_error_pct']):.1f} / {max(f['rej_y21_error_pct'], f['rej_y22_error_pct']):.1f}",
                     f"{f['tia_swing_error_mv']:.0f} / {f['rej_swing_error_mv']:.0f}"])
    lines += list_table(header, rows)
    lines += ["", *RAIL_LIMIT_TEXT.strip().splitlines(), "", "Rail limits at each corner (mV):", ""]
    rails = ("headroom_vdd", "soft_vdd", "headroom_vss", "soft_vss")
    rows = [[corner, *(f"{figures[corner][f'{amplifier}_{name}_mv']:.1f}" for amplifier in ("tia", "rej") for name in rails)]
            for corner in corners]
    lines += list_table(["corner", *(f"{label} {name}" for label in ("tia_opamp", "rejamp") for name in rails)], rows)
    lines += ["", "Branch admittances a side at tt (conductance + j susceptance, mS):", ""]
    typical = figures["tt"]
    rows = []
    for branch, label in (("tia", "TIA"), ("chf", "Chf"), ("rej", "rejection path")):
        for source in ("transistors", "model"):
            cells = [f"{typical[f'g_{branch}_{mhz}mhz_{source}_ms']:.1f} {'+' if typical[f'b_{branch}_{mhz}mhz_{source}_ms'] >= 0 else '-'} "
                     f"j{abs(typical[f'b_{branch}_{mhz}mhz_{source}_ms']):.1f}" for mhz in (40, 50, 90)]
            rows.append([f"{label}, {source}", *cells])
    lines += list_table(["branch", "40 MHz", "50 MHz", "90 MHz"], rows)
    lines += ["", "Fitted elements at tt:", ""]
    names = (("gm1", "ms", "mS"), ("gm1_drawn", "ms", "mS"), ("g1", "us", "uS"), ("c1", "pf", "pF"), ("cc", "pf", "pF"),
             ("rz", "ohm", "Ohm"), ("cf", "pf", "pF"), ("gm2", "ms", "mS"), ("g2", "us", "uS"), ("c2", "pf", "pF"),
             ("cin", "pf", "pF"), ("isrc1", "ua", "uA"), ("isnk1", "ua", "uA"), ("isrc2", "ma", "mA"), ("isnk2", "ma", "mA"))
    rows = [[f"{name} ({unit})", f"{typical[f'tia_{name}_{key}']:.4g}", f"{typical[f'rej_{name}_{key}']:.4g}"] for name, key, unit in names]
    lines += list_table(["element", "tia_opamp", "rejamp"], rows)
    return lines


BLOCKER_MODEL = re.compile(r"# model at the same point, (?:quiet|([0-9.]+) mA, ([0-9.]+) MHz): ([-0-9.]+) dBOhm(?:, ([0-9.]+) Ohm)?$")
BLOCKER_QUIET = re.compile(r"# quiet 1 MHz gain ([-0-9.]+) dBOhm$")


def blocker_points(path):
    """The transistor blocker points beside the model's, from the file of make blocker-transistors."""
    lines = Path(path).read_text().splitlines()
    quiet = [BLOCKER_QUIET.match(line) for line in lines]
    quiet = [float(match[1]) for match in quiet if match]
    model = {}
    for line in lines:
        match = BLOCKER_MODEL.match(line)
        if match:
            key = (float(match[1]), float(match[2])) if match[1] else (0.0, 0.0)
            model[key] = (float(match[3]), float(match[4]) if match[4] else None)
    measured = {}
    for record in csv.DictReader(line for line in lines if not line.startswith("#")):
        if record["status"] == "ok":
            measured[(float(record["blocker_ma"]), float(record["blocker_mhz"]))] = (float(record["gain_1mhz_dbohm"]),
                                                                                   float(record["zin_ohm"]))
    if len(quiet) != 1 or (0.0, 0.0) not in model:
        raise SystemExit(f"error: {path} holds no quiet gain of both the transistors and the model")
    points = sorted(key for key in measured if key in model)
    if not points:
        raise SystemExit(f"error: {path} holds no point run on both the transistors and the model")
    rows = [["quiet", f"{quiet[0]:.3f}", f"{model[(0.0, 0.0)][0]:.3f}", "", "", "", ""]]
    for level, mhz in points:
        (gain, zin), (model_gain, model_zin) = measured[(level, mhz)], model[(level, mhz)]
        rows.append([f"{level:g} mA at {mhz:g} MHz", f"{gain:.3f}", f"{model_gain:.3f}", f"{quiet[0] - gain:.3f}",
                     f"{model[(0.0, 0.0)][0] - model_gain:.3f}", f"{zin:.2f}", f"{model_zin:.2f}"])
    header = ["blocker", "1 MHz gain, transistors (dBOhm)", "1 MHz gain, model (dBOhm)", "compression, transistors (dB)",
              "compression, model (dB)", "input impedance, transistors (Ohm)", "input impedance, model (Ohm)"]
    return ["", f"Blocker points at tt from {Path(path).name}:", ""] + list_table(header, rows)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("--config", default="signoff/ardvane.toml")
    parser.add_argument("--pending", default="signoff/pending", help="rows listed here as NAME:spec:ROW may hold no value")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--out", help="where the table of every row goes")
    parser.add_argument("--model-out", help="where the model bench's tables go")
    parser.add_argument("--model-runs", help="a folder of <corner>/command.log of the model bench, in place of the whole run's")
    parser.add_argument("--blocker", help="the file of make blocker-transistors, whose points go under the model's tables")
    options = parser.parse_args(argv)

    rows, corners = load_config(options.config)
    if options.out:
        if not options.values:
            raise SystemExit("error: the table of every row needs --values")
        rows_table(options, rows, corners)
    if options.model_out:
        if options.model_runs:
            runs = Path(options.model_runs)
        elif options.values:
            runs = Path(options.values).parent / "model"
        else:
            raise SystemExit("error: the model's tables need --model-runs or --values")
        model = model_tables(runs, corners, options.run_name)
        if options.blocker:
            model += blocker_points(options.blocker)
        Path(options.model_out).write_text("\n".join(model) + "\n")


def pending_rows(path, name):
    """Rows that the pending list holds open under NAME:spec:ROW."""
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(f"{name}:spec:"):
            rows.add(key.split(":", 2)[2])
    return rows


def rows_table(options, rows, corners):
    runs = Path(options.values).parent
    values = defaultdict(dict)
    with open(options.values, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])

    pending = pending_rows(options.pending, Path(options.config).stem)
    table = []
    missing = []
    for row in rows:
        found = values.get(row["name"])
        if not found and row["name"] in pending:
            table.append([row["name"], limit_text(row), *("" for corner in corners), "pending, not built"])
            continue
        if not found:
            missing.append(row["name"])
            continue
        cells = []
        for corner in corners:
            samples = [value for where, value in found.items() if where.startswith(f"{corner} sample ")]
            if samples:
                cells.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)")
            elif corner in found:
                cells.append(f"{found[corner]:.4g}")
            else:
                others = [f"{value:.4g} ({where[len(corner) + 1:]})" for where, value in found.items()
                          if where.startswith(f"{corner} ") and " sample " not in where]
                cells.append(", ".join(others) if others else "")
        table.append([row["name"], limit_text(row), *cells, source_text(row, runs)])
    if missing:
        raise SystemExit(f"error: {options.values} holds no value of the rows {', '.join(missing)}")
    lines = [f".. Generated by scripts/datasheet_table.py from {options.run_name}. Do not edit.", ""]
    lines += list_table(["row", "limit", *corners, "source"], table)
    Path(options.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
