"""Draws the datasheet curves into doc/ from the run folders of one signoff run and the blocker-sweep files."""
import argparse
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import figures  # noqa: E402
from meas.benches import settle_ns  # noqa: E402  (1 % settling after the step, as bench step reads it)
from meas.data import BenchDataError, read_ac, read_columns, read_tran  # noqa: E402
from meas.sweep import HEADER as SWEEP_HEADER  # noqa: E402  (the header that meas.sweep writes)

WIDTH_IN = 6.4
DPI = 90
SAMPLE = re.compile(r".+_sample_\d+")
STARTUP = ("vdd", "outp", "outn", "vcm", "sump", "sumn", "rfbp", "rfbn", "idd", "itia", "irej")
RANGES = (("ac", "ac.txt", ("vout", "vin", "tia", "chf", "rej"), "10 MHz range", "tab:blue"),
          ("ac_wide", "ac_wide.txt", ("vout", "vin", "tia", "chf", "rej"), "20 MHz range", "tab:green"),
          ("ac_low", "ac_low.txt", ("vout", "vin"), "2.5 MHz range", "tab:orange"))
STEPS = (("step.txt", "10 MHz range", "tab:blue"), ("step_low.txt", "2.5 MHz range", "tab:orange"))
HOT_C = 85.0
STARTUP_CORNERS = ("tt", "ss_cold_highrc")

# BLOCKER SWEEPS
LEVEL_SWEEP_MHZ = 50.0  # the blocker frequency of every "level" row
FREQUENCY_SWEEP_MA = 5.0  # the blocker level of every "frequency" row
MODEL_SWEEPS = (("blocker_sweep_tt.csv", "tt", "tab:blue"), ("blocker_sweep_ss_hot_lowrc.csv", "ss_hot_lowrc", "tab:red"))
TRANSISTOR_SWEEP = "blocker_transistors_tt.csv"


class SweepFileError(Exception):
    pass


# RUN FOLDERS
def corner_names(config):
    """The corner names of a signoff configuration and of the files that it includes, in their order."""
    names, pending, seen = [], [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise BenchDataError(f"the configuration {path} is missing")
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        with open(path, "rb") as stream:
            try:
                table = tomllib.load(stream)
            except tomllib.TOMLDecodeError as error:
                raise BenchDataError(f"{path} is not TOML: {error}") from None
        included = table.get("include", [])
        # Paths in a configuration are relative to the project's root.
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for corner in table.get("corner", []):
            if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
                raise BenchDataError(f"{path} has a [[corner]] without a name")
            if corner["name"] in names:
                raise BenchDataError(f"{path} names corner {corner['name']} twice")
            names.append(corner["name"])
    if not names:
        raise BenchDataError(f"{config} and its included files name no corner")
    return names


def base_corner(name, corners):
    """The corner that a run folder's name starts from: the name itself, or the longest corner before '_'."""
    if name in corners:
        return name
    found = [corner for corner in corners if name.startswith(corner + "_")]
    return max(found, key=len) if found else None


def point_label(name, corners, temperature=None):
    """A run folder's name for a legend: the corner, or the corner and its changed conditions."""
    base = base_corner(name, corners)
    if base is None:
        raise BenchDataError(f"run folder {name} starts with no corner of the configuration")
    if name == base:
        return name
    rest = name[len(base) + 1:]
    if temperature is not None and re.fullmatch(r"temp_-?[\d.]+", rest) and float(rest[5:]) == temperature:
        return f"{base} at {temperature:g} C"
    return f"{base}, {rest}"


def run_temperature(folder):
    """The temperature that a run simulated, from the .temp card of its run.sp."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchDataError(f"{path} has {len(found)} .temp cards, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchDataError(f"{path}: the .temp card reads {found[0]!r}, not a number") from None


def core_kind(folder):
    """How the run simulated the rejamp core: 'extracted by Magic' (or another extractor), or 'schematic'.

    signoff writes an extracted cell into cells.spice under the line '* rejamp, extracted by ...'.
    """
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = re.findall(r"(?m)^\* rejamp, (extracted by .+?)\s*$", text)
    if len(found) > 1:
        raise BenchDataError(f"{path} holds {len(found)} extracted rejamp cells")
    if found:
        return found[0]
    if not re.search(r"(?im)^\.subckt\s+rejamp\s", text):
        raise BenchDataError(f"{path} holds no rejamp cell")
    return "schematic"


def core_words(kinds):
    """The words for a title, from the core_kind of every run folder that a figure read."""
    kinds = set(kinds)
    if len(kinds) != 1:
        raise BenchDataError(f"the run folders mix rejamp cores ({', '.join(sorted(kinds))}), so one title can't name them")
    return "rejamp from its schematic" if kinds == {"schematic"} else "extracted rejamp core"


class Runs:
    """The <bench>/<point>/ run folders of one signoff run, with a record of those read."""

    def __init__(self, folder, corners):
        self.folder, self.corners = Path(folder), list(corners)
        if not self.folder.is_dir():
            raise BenchDataError(f"the runs folder {self.folder} is missing")
        self.read, self.core_note = [], ""

    def run(self, bench, name):
        folder = self.folder / bench / name
        if not folder.is_dir():
            raise BenchDataError(f"{folder} is missing: bench {bench} did not run at {name}")
        if folder not in self.read:
            self.read.append(folder)
        return folder

    def corners_of(self, bench):
        """The corners at which the bench has a run folder: tt, then the others in the configuration's order."""
        if not (self.folder / bench).is_dir():
            raise BenchDataError(f"{self.folder / bench} is missing: bench {bench} did not run")
        return sorted((name for name in self.corners if (self.folder / bench / name).is_dir()), key=lambda name: name != "tt")

    def points_of(self, bench):
        """Every run folder of the bench but the mismatch samples: corners first, then changed conditions."""
        names = sorted(path.name for path in (self.folder / bench).iterdir() if path.is_dir() and not SAMPLE.fullmatch(path.name))
        strays = [name for name in names if base_corner(name, self.corners) is None]
        if strays:
            raise BenchDataError(f"{self.folder / bench} holds run folders of no configured corner: {', '.join(strays)}")
        return self.corners_of(bench) + [name for name in names if name not in self.corners]

    def title_core(self):
        """The title's words for the rejamp core, which every folder read must share."""
        kinds = [core_kind(folder) for folder in self.read]
        self.core_note = f"rejamp core in cells.spice of all {len(kinds)} folders: {', '.join(sorted(set(kinds)))}"
        return core_words(kinds)


def extremes(values):
    """The names of the lowest and the highest value; the first in order wins a tie."""
    if not values:
        raise BenchDataError("there is nothing to choose the extremes from")
    names = list(values)
    return min(names, key=lambda name: values[name]), max(names, key=lambda name: values[name])


def hertz(value):
    """A frequency with its prefix, as 10 kHz or 2.5 MHz."""
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:.3g} Hz"


def read_noise_density(path):
    """Frequency and input-referred noise density (A/sqrt(Hz)) of `wrdata noise_density.txt inoise_spectrum`."""
    table = read_columns(path, 2)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise BenchDataError(f"{path}: the frequencies do not rise")
    if np.any(density <= 0):
        raise BenchDataError(f"{path}: a noise density is not positive")
    return frequency, density


def noise_total(path):
    """The total input-referred noise (A rms) that the noise bench's `print all > noise_totals.txt` wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    found = re.findall(r"(?m)^\s*inoise_total\s+=\s+(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchDataError(f"{path} gives the total input noise {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchDataError(f"{path}: the total input noise reads {found[0]!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchDataError(f"{path}: the total input noise is {value}")
    return value


# BLOCKER SWEEP FILES
@dataclass
class Sweep:
    """One blocker-sweep file: the run named by its first comment, and its rows as dictionaries."""

    path: Path
    run: str
    rows: list

    def points(self, sweep):
        """x (blocker mA or MHz), gain (dBOhm) and zin (Ohm) of one sweep, by rising x; failed rows hold nan."""
        rows = sorted((row for row in self.rows if row["sweep"] == sweep), key=lambda row: row["x"])
        return (np.array([row["x"] for row in rows]), np.array([row["gain"] for row in rows]),
                np.array([row["zin"] for row in rows]), np.array([row["status"] == "failed" for row in rows], dtype=bool))

    def summary(self):
        counts = [f"{sum(row['sweep'] == sweep for row in self.rows)} {sweep}" for sweep in ("level", "frequency")]
        failed = sum(row["status"] == "failed" for row in self.rows)
        return f"{', '.join(counts)} rows, {failed} failed"


def _number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise SweepFileError(f"{where}: {what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SweepFileError(f"{where}: {what} is {text!r}, not a finite number")
    return value


def read_sweep(path):
    """A blocker-sweep CSV file, checked line by line; anything but the format below raises SweepFileError.

    '#' comment lines, the first of which names the run; then the header line SWEEP_HEADER; then one
    or more rows. sweep is 'level' (blocker mA at LEVEL_SWEEP_MHZ) or 'frequency' (blocker MHz at
    FREQUENCY_SWEEP_MA); status is 'ok', with both numbers, or 'failed', with both left empty.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepFileError(f"{path} is missing")
    lines = path.read_text().splitlines()
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    if not comments:
        raise SweepFileError(f"{path}:1 should be a '#' comment that names the run")
    run = lines[0][1:].strip()
    if not run:
        raise SweepFileError(f"{path}:1 is an empty comment, so it names no run")
    if comments == len(lines) or lines[comments] != SWEEP_HEADER:
        found = lines[comments] if comments < len(lines) else "the end of the file"
        raise SweepFileError(f"{path}:{comments + 1} should be the header {SWEEP_HEADER!r}, not {found!r}")
    rows, seen = [], set()
    for number, line in enumerate(lines[comments + 1:], comments + 2):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("#"):
            raise SweepFileError(f"{where} is blank or a comment, which may only come before the header")
        fields = line.split(",")
        if len(fields) != 6:
            raise SweepFileError(f"{where} has {len(fields)} fields, not 6: {line[:60]!r}")
        sweep, level, frequency, gain, zin, status = fields
        if sweep not in ("level", "frequency"):
            raise SweepFileError(f"{where}: sweep is {sweep!r}, not 'level' or 'frequency'")
        if status not in ("ok", "failed"):
            raise SweepFileError(f"{where}: status is {status!r}, not 'ok' or 'failed'")
        level, frequency = _number(level, where, "blocker_ma"), _number(frequency, where, "blocker_mhz")
        if level <= 0 or frequency <= 0:
            raise SweepFileError(f"{where}: the blocker's level and frequency must be positive")
        if sweep == "level" and not math.isclose(frequency, LEVEL_SWEEP_MHZ, rel_tol=1e-9):
            raise SweepFileError(f"{where}: a level row lies at {frequency:g} MHz, not {LEVEL_SWEEP_MHZ:g} MHz")
        if sweep == "frequency" and not math.isclose(level, FREQUENCY_SWEEP_MA, rel_tol=1e-9):
            raise SweepFileError(f"{where}: a frequency row lies at {level:g} mA, not {FREQUENCY_SWEEP_MA:g} mA")
        if status == "failed":
            if gain or zin:
                raise SweepFileError(f"{where}: a failed row must leave gain_1mhz_dbohm and zin_ohm empty")
            gain = zin = math.nan
        else:
            gain, zin = _number(gain, where, "gain_1mhz_dbohm"), _number(zin, where, "zin_ohm")
            if zin <= 0:
                raise SweepFileError(f"{where}: zin_ohm is {zin:g}, not positive")
        x = level if sweep == "level" else frequency
        if (sweep, x) in seen:
            raise SweepFileError(f"{where} repeats the {sweep} point {x:g}")
        seen.add((sweep, x))
        rows.append({"sweep": sweep, "x": x, "gain": gain, "zin": zin, "status": status})
    if not rows:
        raise SweepFileError(f"{path} holds a header but no rows")
    return Sweep(path, run, rows)


# DRAWING
def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return matplotlib, plt


def _save(figure, path, sources, rect=(0, 0, 1, 1)):
    matplotlib, plt = _pyplot()
    figure.tight_layout(rect=rect)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": f"scripts/plots.py (Matplotlib {matplotlib.__version__})",
        "Description": "Generated by scripts/plots.py from the run folders or files named in Source.",
        "Source": " ".join(str(source) for source in sources)})
    plt.close(figure)


def _report(path, lines, runs=None):
    print(f"{path}:")
    for line in lines + ([runs.core_note] if runs else []):
        print(f"  {line}")


def response(runs, out):
    """Transimpedance and input impedance of both ranges: tt, and the corners of lowest and highest bandwidth."""
    _, plt = _pyplot()
    figure, (gain, impedance) = plt.subplots(2, 1, figsize=(WIDTH_IN, 6.0), sharex=True)
    lines = []
    for bench, name, vectors, label, colour in RANGES:
        corners = runs.corners_of(bench)
        if "tt" not in corners:
            raise BenchDataError(f"bench {bench} has no run at tt in {runs.folder}")
        curves, bandwidths = {}, {}
        for corner in corners:
            frequency, values = read_ac(runs.run(bench, corner) / name, vectors)
            curves[corner] = frequency, values
            bandwidths[corner] = figures.bandwidth(frequency, values["vout"])
            lines.append(f"read {runs.folder / bench / corner / name}: -3 dB at {bandwidths[corner] / 1e6:.3f} MHz")
        lowest, highest = extremes(bandwidths)
        drawn = [("tt", "", 1.8, "-")]
        if lowest != "tt":
            drawn.append((lowest, "lowest", 1.0, "--"))
        if highest not in ("tt", lowest):
            drawn.append((highest, "highest", 1.0, ":"))
        for corner, role, width, style in drawn:
            frequency, values = curves[corner]
            legend = f"{label}, {corner}: {bandwidths[corner] / 1e6:.2f} MHz" + f" ({role} -3 dB)" * bool(role)
            gain.semilogx(frequency, figures.db(values["vout"]), color=colour, linewidth=width, linestyle=style, label=legend)
            impedance.semilogx(frequency, np.abs(values["vin"]), color=colour, linewidth=width, linestyle=style)
        lines.append(f"drew {label}: {', '.join(corner + f' ({role})' * bool(role) for corner, role, _, _ in drawn)}")
    gain.axhline(60, color="grey", linewidth=0.5)
    gain.set_ylim(0, 66)
    gain.set_ylabel("transimpedance (dBOhm)")
    gain.legend(fontsize=7, loc="lower left")
    gain.grid(True, which="both", linewidth=0.3)
    impedance.axhline(20, color="grey", linewidth=0.5)
    impedance.axvspan(40e6, 200e6, color="grey", alpha=0.1)
    impedance.axvspan(200e6, 400e6, color="tab:green", alpha=0.05)
    impedance.set_ylabel("differential input impedance (Ohm)")
    impedance.set_xlabel("frequency (Hz)")
    impedance.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Ardvane at tt and at the corners of lowest and highest bandwidth\n{runs.title_core()}, benches ac, ac_wide and ac_low",
                    fontsize=10)
    path = out / "response.png"
    _save(figure, path, runs.read)
    _report(path, lines, runs)


def noise(runs, out):
    """Input-referred noise density at tt, and at the 85 C run of the highest total."""
    _, plt = _pyplot()
    points = runs.points_of("noise")
    if "tt" not in points:
        raise BenchDataError(f"bench noise has no run at tt in {runs.folder}")
    hot, lines = {}, []
    for name in points:
        folder = runs.run("noise", name)
        temperature = run_temperature(folder)
        if temperature != HOT_C:
            lines.append(f"read {folder / 'run.sp'}: at {temperature:g} C")
            continue
        hot[name] = noise_total(folder / "noise_totals.txt")
        lines.append(f"read {folder / 'noise_totals.txt'}: at {temperature:g} C, {hot[name] * 1e9:.1f} nA rms")
    drawn = [("tt", 1.8, "-", "tab:blue")]
    if hot:
        drawn.append((extremes(hot)[1], 1.0, "--", "tab:red"))
    else:
        lines.append(f"no noise run lies at {HOT_C:g} C, so only tt is drawn")
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.6))
    for name, width, style, colour in drawn:
        folder = runs.run("noise", name)
        frequency, density = read_noise_density(folder / "noise_density.txt")
        total = noise_total(folder / "noise_totals.txt")
        temperature = run_temperature(folder)
        label = point_label(name, runs.corners, temperature) + f", {temperature:g} C" * (name in runs.corners)
        # ngspice integrates the total over the sweep that the density file holds.
        label += f": {total * 1e9:.0f} nA rms, {hertz(frequency[0])} to {hertz(frequency[-1])}"
        axis.loglog(frequency, density * 1e12, color=colour, linewidth=width, linestyle=style, label=label)
        lines.append(f"drew {folder / 'noise_density.txt'} ({total * 1e9:.1f} nA rms in noise_totals.txt)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise current (pA/sqrt(Hz))")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Ardvane input-referred noise current, 10 MHz range\n{runs.title_core()}, bench noise", fontsize=10)
    path = out / "noise.png"
    _save(figure, path, runs.read)
    _report(path, lines, runs)


def step(runs, out):
    """The 0.4 mA step of both ranges at tt, and at the corner that settles slowest in each range."""
    _, plt = _pyplot()
    corners = runs.corners_of("step")
    if "tt" not in corners:
        raise BenchDataError(f"bench step has no run at tt in {runs.folder}")
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.4))
    lines = []
    for name, label, colour in STEPS:
        waves, settling = {}, {}
        for corner in corners:
            time, vectors = read_tran(runs.run("step", corner) / name, ("vout",))
            waves[corner] = time, vectors["vout"]
            settling[corner] = settle_ns(time, vectors["vout"], runs.run("step", corner) / name)
            lines.append(f"read {runs.folder / 'step' / corner / name}: settles to 1 % in {settling[corner]:.1f} ns")
        slowest = extremes(settling)[1]
        drawn = [("tt", "", 1.8, "-")] + [(slowest, "slowest", 0.9, "--")] * (slowest != "tt")
        for corner, role, width, style in drawn:
            time, output = waves[corner]
            legend = f"{label}, {corner}: 1 % in {settling[corner]:.0f} ns" + f" ({role})" * bool(role)
            axis.plot(time * 1e9, output * 1e3, color=colour, linewidth=width, linestyle=style, label=legend)
        lines.append(f"drew {label}: tt" + f", {slowest} (slowest)" * (slowest != "tt"))
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Ardvane 0.4 mA input step at tt and at the slowest corner\n{runs.title_core()}, bench step", fontsize=10)
    path = out / "step.png"
    _save(figure, path, runs.read)
    _report(path, lines, runs)


def startup(runs, out):
    """The 1 us supply ramp at tt and ss_cold_highrc: supply, outputs, rejamp outputs and supply current."""
    _, plt = _pyplot()
    figure, (outputs, rejamp, current) = plt.subplots(3, 1, figsize=(WIDTH_IN, 7.0), sharex=True)
    lines = []
    for corner, style, width in zip(STARTUP_CORNERS, ("-", "--"), (1.4, 1.0)):
        path = runs.run("startup", corner) / "startup.txt"
        time, waves = read_tran(path, STARTUP)
        moment = time * 1e6
        for axis, names in ((outputs, ("vdd", "outp", "outn")), (rejamp, ("vdd", "rfbp", "rfbn"))):
            # The two sides of a pair often lie on one another, so the second is drawn thinner on top.
            for name, colour, scale in zip(names, ("grey", "tab:blue", "tab:orange"), (1.0, 2.0, 0.8)):
                axis.plot(moment, waves[name], color=colour, linestyle=style, linewidth=width * scale,
                          label=f"{name}, {corner}" if name != "vdd" or axis is outputs else None)
        # The supply's current flows into its positive node, so the current drawn is -i(vdd).
        current.plot(moment, -waves["idd"] * 1e3, color="tab:green", linestyle=style, linewidth=width, label=corner)
        lines.append(f"drew {path}: supply current {-np.mean(waves['idd'][time > time[-1] - 1e-6]) * 1e3:.2f} mA over the last 1 us")
    outputs.set_ylabel("vdd, outp, outn (V)")
    rejamp.set_ylabel("rejamp rfbp, rfbn (V)")
    current.set_ylabel("supply current (mA)")
    current.set_xlabel("time (us)")
    for axis in (outputs, rejamp, current):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, ncol=2 if axis is not current else 1, loc="lower right" if axis is not current else "upper right")
    figure.suptitle(f"Ardvane start-up on a 1 us supply ramp\n{runs.title_core()}, bench startup", fontsize=10)
    path = out / "startup.png"
    _save(figure, path, runs.read)
    _report(path, lines, runs)


def blocker(sweeps, out):
    """1 MHz gain and input impedance beside a blocker: the model's sweeps as lines, the transistor run as markers."""
    names = [name for name, _, _ in MODEL_SWEEPS] + [TRANSISTOR_SWEEP]
    path = out / "blocker.png"
    read = {name: read_sweep(sweeps / name) for name in names}
    models = [(read[name], corner, colour) for name, corner, colour in MODEL_SWEEPS]
    transistors = read[TRANSISTOR_SWEEP]
    lines = [f"read {sweeps / name}: {sweep.summary()}" for name, sweep in read.items()]
    matplotlib, plt = _pyplot()
    figure, panels = plt.subplots(2, 1, figsize=(WIDTH_IN, 7.2))
    legend = {}
    for axis, sweep, xlabel, scale in ((panels[0], "level", f"blocker level at {LEVEL_SWEEP_MHZ:g} MHz (mA peak)", "linear"),
                                       (panels[1], "frequency", f"blocker frequency at {FREQUENCY_SWEEP_MA:g} mA peak (MHz)", "log")):
        impedance = axis.twinx()
        drawn = []
        for model, corner, colour in models:
            x, gain, zin, failed = model.points(sweep)
            # A failed row holds nan, so the lines break there; an x on the axis marks it.
            drawn += axis.plot(x, gain, color=colour, linewidth=1.4, label=f"1 MHz gain, model at {corner}")
            drawn += impedance.plot(x, zin, color=colour, linewidth=1.0, linestyle="--", label=f"input impedance, model at {corner}")
            if failed.any():
                drawn += axis.plot(x[failed], np.zeros(failed.sum()), "x", color=colour, markersize=7, clip_on=False,
                                   transform=axis.get_xaxis_transform(), label=f"failed run, model at {corner}")
        x, gain, zin, failed = transistors.points(sweep)
        if (~failed).any():
            drawn += axis.plot(x[~failed], gain[~failed], "o", color="black", markersize=6, label="1 MHz gain, transistors at tt")
            drawn += impedance.plot(x[~failed], zin[~failed], "D", color="black", markerfacecolor="none", markersize=6,
                                    label="input impedance, transistors at tt")
        if failed.any():
            drawn += axis.plot(x[failed], np.zeros(failed.sum()), "x", color="black", markersize=7, clip_on=False,
                               transform=axis.get_xaxis_transform(), label="failed run, transistors at tt")
        if not drawn:
            axis.text(0.5, 0.5, f"the files hold no {sweep} rows", transform=axis.transAxes, ha="center")
        legend.update((line.get_label(), line) for line in drawn)
        axis.set_xscale(scale)
        if scale == "log":
            axis.set_xticks([20, 30, 50, 100, 200])
            axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
            axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_xlabel(xlabel)
        axis.set_ylabel("1 MHz gain (dBOhm), solid")
        impedance.set_ylabel("input impedance (Ohm), dashed")
        axis.grid(True, which="both", linewidth=0.3)
    figure.legend(list(legend.values()), list(legend), loc="lower center", ncol=2, fontsize=7)
    named = [f"{corner} model: {model.run}" for model, corner, _ in models] + [f"transistors: {transistors.run}"]
    title = "Ardvane 1 MHz gain beside a blocker, model as lines, transistors as markers\n"
    figure.suptitle(title + "\n".join(textwrap.shorten(text, 110) for text in named), fontsize=8)
    bottom = (0.2 + 0.15 * math.ceil(len(legend) / 2)) / 7.2
    _save(figure, path, [sweeps / name for name in names], rect=(0, bottom, 1, 1))
    _report(path, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/ardvane/spec"), help="the folder of <bench>/<corner>/ runs")
    parser.add_argument("--sweeps", type=Path, default=Path("doc"), help="the folder of the blocker-sweep CSV files")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="where the PNG files go")
    parser.add_argument("--config", type=Path, default=Path("signoff/ardvane.toml"), help="the configuration that names the corners")
    args = parser.parse_args(argv)
    if not args.out.is_dir():
        raise SystemExit(f"error: the output folder {args.out} is missing")
    try:
        _pyplot()
    except ImportError as error:
        raise SystemExit(f"error: the figures need matplotlib, which this Python lacks ({error})") from None
    try:
        corners = corner_names(args.config)
        Runs(args.runs, corners)
    except BenchDataError as error:
        raise SystemExit(f"error: {error}") from None
    failed = []
    for draw in (response, noise, step, startup):
        try:
            draw(Runs(args.runs, corners), args.out)
        except BenchDataError as error:
            failed.append(draw.__name__)
            print(f"{args.out / (draw.__name__ + '.png')}: not drawn: {error}", file=sys.stderr)
    try:
        blocker(args.sweeps, args.out)
    except SweepFileError as error:
        failed.append("blocker")
        print(f"{args.out / 'blocker.png'}: not drawn: {error}", file=sys.stderr)
    if failed:
        raise SystemExit(f"error: {', '.join(failed)} not drawn")


if __name__ == "__main__":
    main()
