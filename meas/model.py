"""Fits both macromodels at the corner and holds the model filter against the transistors."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import figures, miller
from .benches import branch_admittances, tone_gain_dbohm as tone_gain
from .data import BenchDataError, read_ac, read_tran

# The compensation elements are the drawn ones. Left free, they trade against the first-stage
# node's conductance and capacitance, and the fit wanders to elements no circuit has.
AMPLIFIERS = {
    "tia_opamp": {
        "short": "tia",
        "module": "tia_opamp_macro",
        "twoport": "benches/tia_twoport.sp",
        "limits": "benches/tia_limits.sp",
        "swing": "benches/tia_swing.sp",
        "stage_nodes": ("stage1n", "stage1p"),
        "fixed": {"cc": 3e-12, "rz": 200.0},
        "guess": {"gm1": 10e-3, "g1": 0.3e-3, "c1": 5e-12, "cf": 0.2e-12, "gm2": 90e-3, "g2": 2e-3, "c2": 5e-12},
    },
    "rejamp": {
        "short": "rej",
        "module": "rejamp_macro",
        "twoport": "benches/rejamp_twoport.sp",
        "limits": "benches/rejamp_limits.sp",
        "swing": "benches/rejamp_swing.sp",
        "stage_nodes": ("drive_p", "drive_n"),
        "fixed": {"cc": 1.6e-12, "rz": 400.0},
        "guess": {"gm1": 5e-3, "g1": 0.1e-3, "c1": 4e-12, "cf": 0.2e-12, "gm2": 100e-3, "g2": 2e-3, "c2": 5e-12},
    },
}
UNITS = {"gm1": (1e3, "ms"), "g1": (1e6, "us"), "c1": (1e12, "pf"), "cc": (1e12, "pf"), "rz": (1, "ohm"),
         "cf": (1e12, "pf"), "gm2": (1e3, "ms"), "g2": (1e6, "us"), "c2": (1e12, "pf"), "cin": (1e12, "pf"),
         "isrc1": (1e6, "ua"), "isnk1": (1e6, "ua"), "isrc2": (1e3, "ma"), "isnk2": (1e3, "ma"),
         "headroom_vdd": (1e3, "mv"), "headroom_vss": (1e3, "mv"), "soft_vdd": (1e3, "mv"), "soft_vss": (1e3, "mv")}
AC_VECTORS = ("vout", "vin", "tia", "chf", "rej")
POINTS = (40e6, 50e6, 90e6)

# RAIL LIMIT
# The pull ramps of the swing decks, without their first 5 ns and their release. In the first window outp
# sits on vdd and outn on vss, in the second the other way round.
SWING_VECTORS = ("vdd", "outp", "outn", "vcm", "ioutp", "ioutn")
SWING_WINDOWS = ((55e-9, 89e-9), (145e-9, 179e-9))
SHARE_RANGE = (-0.5, 0.8)
SHARE_SPAN = 0.1
SETTLED_SLOPE = 10e6
LARGEST_RESIDUAL = 10e-3
SCHEMATIC_CELLS = ("cells/bias.sp", "cells/range_driver.sp")


def _show(name, value):
    print(f"{name} = {value:.6g}")


# SIMULATION

def compose(bench, includes, folder, params=None, macromodels=False):
    """A deck of the bench under its own title, reading the corner header and the given netlists.

    The macromodels have no inner nodes, and ngspice stops at a node set on a missing node,
    so with them the amplifiers' node sets are left out.
    """
    lines = []
    for line in Path(bench).read_text().splitlines():
        if macromodels and line.split()[:2] == [".include", "benches/nodeset.inc"]:
            inner = re.compile(r"xdut\.xcore\.x(tia|rej)\.")
            lines += [kept for kept in Path("benches/nodeset.inc").read_text().splitlines() if not inner.search(kept)]
        else:
            lines.append(line)
    if lines[-1].strip().lower() != ".end":
        raise BenchDataError(f"{bench} does not close with .end")
    # A later .param wins, so the run's own values go last.
    deck = [lines[0], *(f".include {Path(path).resolve()}" for path in includes), *lines[1:-1]]
    deck += [f".param {name}={value}" for name, value in (params or {}).items()]
    deck.append(".end")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def simulate(folder, output):
    """Runs the deck in its folder; a failed run or a missing output stops the bench."""
    for stale in folder.glob("*.txt"):
        stale.unlink()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    # ngspice only warns of a model parameter that the compiled model lacks, and runs on without it.
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "unrecognized parameter" in line]
    if result.returncode != 0 or failed or not (folder / output).is_file():
        detail = failed[0].strip() if failed else f"exit {result.returncode}"
        raise BenchDataError(f"ngspice in {folder} failed ({detail})")
    return folder / output


# NETLISTS

def subcircuit(lines, name):
    """First and last line of the named subcircuit, or None."""
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for last in range(first + 1, len(lines)):
                words = lines[last].split()
                if words and words[0].lower() == ".ends":
                    return first, last
            raise BenchDataError(f"the subcircuit {name} has no .ends")
    return None


def without_cells(text, names):
    """The netlist with the named subcircuits taken out."""
    lines = text.splitlines()
    for name in names:
        span = subcircuit(lines, name)
        if span:
            del lines[span[0]:span[1] + 1]
    return "\n".join(lines) + "\n"


def ports(text, name):
    lines = text.splitlines()
    span = subcircuit(lines, name)
    if not span:
        raise BenchDataError(f"the netlist holds no subcircuit {name}")
    return lines[span[0]].split()[2:]


def probe_copy(text, name, nodes):
    """A copy of one amplifier, NAME_probe, with the given inner nodes on two more pins."""
    lines = text.splitlines()
    first, last = subcircuit(lines, name) or (None, None)
    body = lines[first + 1:last] if first is not None else []
    if not body or any(not re.search(rf"\b{node}\b", " ".join(body)) for node in nodes):
        raise BenchDataError(f"the netlist of {name} has no nodes {' '.join(nodes)} to bring out")
    header = " ".join([".subckt", f"{name}_probe", *ports(text, name), *nodes])
    return "\n".join([header, *body, f".ends {name}_probe"]) + "\n"


def macromodel(name, pins, elements):
    card = " ".join(f"{key}={value:.6g}" for key, value in elements.items())
    return "\n".join([
        f".subckt {name} {' '.join(pins)}",
        f"N{name} {' '.join(pins)} {name}_fitted",
        f".model {name}_fitted {AMPLIFIERS[name]['module']} {card}",
        f".ends {name}",
    ])


# FIT

def characterise(name, header, netlist, folder):
    """Elements of one amplifier from its two-port runs at this corner."""
    amplifier = AMPLIFIERS[name]
    run = folder / f"{amplifier['short']}_twoport"
    compose(amplifier["twoport"], [header, netlist], run)
    frequency, y = miller.measured_twoport(simulate(run, "twoport.txt"))
    fixed = amplifier["fixed"]
    elements, error21, error22 = miller.fit_elements(frequency, y["y21"], y["y22"], amplifier["guess"], fixed)
    elements["cin"] = miller.input_capacitance(frequency, y["y11"])

    run = folder / f"{amplifier['short']}_limits"
    run.mkdir(parents=True, exist_ok=True)
    probe = run / "probe.spice"
    probe.write_text(probe_copy(netlist.read_text(), name, amplifier["stage_nodes"]))
    compose(amplifier["limits"], [header, probe], run)
    limits = stage_limits(simulate(run, "limits.txt"))

    run = folder / f"{amplifier['short']}_swing"
    compose(amplifier["swing"], [header, netlist], run)
    rails = rail_limits(simulate(run, "swing.txt"), elements["g2"], limits["isrc2"], limits["isnk2"])

    # The fitted gm1 is an effective value, and the first-stage current in the model is not the
    # drawn stage's. Its limits are scaled so that the model's first stage runs out at the same
    # input swing as the transistors'. The output current is a port current and keeps its limits.
    gm1_drawn = limits.pop("gm1_drawn")
    _show(f"{amplifier['short']}_gm1_drawn_ms", gm1_drawn * 1e3)
    scale = elements["gm1"] / gm1_drawn
    elements.update(limits)
    elements["isrc1"] *= scale
    elements["isnk1"] *= scale
    elements.update(rails)
    return elements, error21, error22


def stage_limits(path):
    """Source and sink limits of both stages from the held-node run.

    Each ammeter reads the current that a stage sends into its held node: the first stage's
    while the inputs are overdriven each way (10 to 90 ns), the output stage's while its
    first-stage node is moved each way (110 to 190 ns), and the first stage's again under a
    20 mV input step (200 to 240 ns), which gives its transconductance gm1_drawn. Each figure is
    the mean of both halves.
    """
    time, currents = read_tran(path, ("stagep", "stagen", "outp", "outn"))

    def at(name, moment):
        return float(np.interp(moment, time, currents[name]))

    # A positive input pulls stagep and pushes stagen. A falling stagep pushes into outp.
    first_push = (at("stagep", 89e-9) + at("stagen", 49e-9)) / 2
    first_pull = -(at("stagep", 49e-9) + at("stagen", 89e-9)) / 2
    second_push = (at("outp", 149e-9) + at("outn", 189e-9)) / 2
    second_pull = -(at("outp", 189e-9) + at("outn", 149e-9)) / 2
    gm1_drawn = (at("stagen", 239e-9) - at("stagep", 239e-9)) / 2 / 0.01
    limits = {"isrc1": first_push, "isnk1": first_pull, "isrc2": second_push, "isnk2": second_pull, "gm1_drawn": gm1_drawn}
    for key, value in limits.items():
        if not value > 0:
            raise BenchDataError(f"{path}: the stage current {key} is {value:g} A, so the stage does not respond")
    return limits


def room_over_soft(share):
    """Inverse of the model's room function: (room - headroom) / soft at which a device gives this share of its current."""
    share = np.asarray(share, dtype=float)
    if np.any(np.abs(share) >= 1):
        raise BenchDataError("a device share of 1 or more has no room")
    return share / (1 - share**4) ** 0.25


def rail_limits(path, g2, isrc2, isnk2):
    """Headroom and softness at each rail from the swing run.

    While the inputs are overdriven, an output's device gives the pin current plus what the
    model's own g2 draws towards vcm, as a share of the stage limit. The model makes the room
    to the rail linear in room_over_soft(share), with the headroom as its intercept and the
    softness as its slope. Each output is fitted on its own, and each figure is the mean of
    both outputs.
    """
    time, waves = read_tran(path, SWING_VECTORS)
    fits = {"vdd": [], "vss": []}
    for (start, stop), (high, low) in zip(SWING_WINDOWS, (("outp", "outn"), ("outn", "outp"))):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 20:
            raise BenchDataError(f"{path} holds too few points from {start * 1e9:g} to {stop * 1e9:g} ns")
        for rail, side in (("vdd", high), ("vss", low)):
            output = waves[side][window]
            if np.max(np.abs(np.gradient(output, time[window]))) > SETTLED_SLOPE:
                raise BenchDataError(f"{path}: {side} still slews from {start * 1e9:g} to {stop * 1e9:g} ns")
            drawn = waves[f"i{side}"][window] + g2 * (output - waves["vcm"][window])
            if rail == "vdd":
                room, share = waves["vdd"][window] - output, drawn / isrc2
            else:
                room, share = output, -drawn / isnk2
            kept = (share > SHARE_RANGE[0]) & (share < SHARE_RANGE[1])
            if np.count_nonzero(kept) < 20 or np.ptp(share[kept]) < SHARE_SPAN:
                raise BenchDataError(f"{path}: {side} on {rail} does not move along its device's current")
            x = room_over_soft(share[kept])
            soft, headroom = np.polyfit(x, room[kept], 1)
            residual = np.max(np.abs(room[kept] - headroom - soft * x))
            if not soft > 0 or residual > LARGEST_RESIDUAL:
                raise BenchDataError(f"{path}: no rail limit fits {side} on {rail} "
                                     f"(softness {soft * 1e3:.3g} mV, residual {residual * 1e3:.3g} mV)")
            fits[rail].append((headroom, soft))

    fitted = {}
    for rail, pair in fits.items():
        fitted[f"headroom_{rail}"] = float(np.mean([headroom for headroom, _ in pair]))
        fitted[f"soft_{rail}"] = float(np.mean([soft for _, soft in pair]))
    return fitted


def swing_error(transistors, macromodel):
    """Largest difference of either output between two swing runs over the fit windows."""
    time, measured = read_tran(transistors, SWING_VECTORS)
    model_time, modelled = read_tran(macromodel, SWING_VECTORS)
    window = np.zeros(time.shape, dtype=bool)
    for start, stop in SWING_WINDOWS:
        window |= (time >= start) & (time <= stop)
    return max(float(np.max(np.abs(np.interp(time[window], model_time, modelled[side]) - measured[side][window])))
               for side in ("outp", "outn"))


# FILTER

def filter_ac(header, netlist, folder, macromodels=False):
    compose("benches/ac.sp", [header, netlist, *SCHEMATIC_CELLS], folder, macromodels=macromodels)
    return read_ac(simulate(folder, "ac.txt"), AC_VECTORS)


def tone_gain_dbohm(header, netlist, folder, blocker_ma, blocker_mhz=50, macromodels=True):
    compose("benches/blocker.sp", [header, netlist, *SCHEMATIC_CELLS], folder,
            {"blocker_ma": blocker_ma, "blocker_mhz": blocker_mhz, "blocker_points": 100}, macromodels)
    time, waves = read_tran(simulate(folder, "blocker.txt"), ("vout", "vin"))
    return tone_gain(time, waves["vout"]), time, waves


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()

    # AMPLIFIERS ALONE
    models = [without_cells(text, AMPLIFIERS)]
    for name, amplifier in AMPLIFIERS.items():
        elements, error21, error22 = characterise(name, header, netlist, folder)
        _show(f"{amplifier['short']}_y21_error_pct", 100 * error21)
        _show(f"{amplifier['short']}_y22_error_pct", 100 * error22)
        for key, value in elements.items():
            scale, unit = UNITS[key]
            _show(f"{amplifier['short']}_{key}_{unit}", value * scale)
        models.append(macromodel(name, ports(text, name), elements))
    model_netlist = folder / "model_cells.spice"
    model_netlist.write_text("* macromodels in place of tia_opamp and rejamp\n" + "\n".join(models) + "\n")

    # FILTER, TRANSISTORS AND MODEL
    frequency, transistors = filter_ac(header, netlist, folder / "transistors_ac")
    model_frequency, model = filter_ac(header, model_netlist, folder / "model_ac", macromodels=True)
    tz_transistors = figures.db(figures.at(frequency, transistors["vout"], 50e6))
    tz_model = figures.db(figures.at(model_frequency, model["vout"], 50e6))
    _show("tz_50mhz_transistors_dbohm", tz_transistors)
    _show("tz_50mhz_model_dbohm", tz_model)
    _show("tz_50mhz_error_db", abs(tz_model - tz_transistors))
    _show("tz_1mhz_model_dbohm", figures.db(figures.at(model_frequency, model["vout"], 1e6)))
    for source, (points, vectors) in (("transistors", (frequency, transistors)), ("model", (model_frequency, model))):
        for key, admittance in branch_admittances(points, vectors, POINTS).items():
            _show(f"g_{key}_{source}_ms", admittance.real * 1e3)
            _show(f"b_{key}_{source}_ms", admittance.imag * 1e3)
    _show("rejection_50mhz_db", figures.rejection_db(model_frequency, model["vout"], 50e6))

    # SWING, TRANSISTORS AND MODEL
    for amplifier in AMPLIFIERS.values():
        run = folder / f"{amplifier['short']}_swing_model"
        compose(amplifier["swing"], [header, model_netlist], run, macromodels=True)
        _show(f"{amplifier['short']}_swing_error_mv",
              1e3 * swing_error(folder / f"{amplifier['short']}_swing" / "swing.txt", simulate(run, "swing.txt")))

    # COMPRESSION ON THE MODEL
    quiet, _, _ = tone_gain_dbohm(header, model_netlist, folder / "model_quiet", 0)
    loaded, _, _ = tone_gain_dbohm(header, model_netlist, folder / "model_blocker", 5)
    _show("tone_quiet_dbohm", quiet)
    _show("tone_blocker_dbohm", loaded)
    _show("compression_db", quiet - loaded)


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, KeyError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
