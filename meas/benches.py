import os
import re
from pathlib import Path

import numpy as np

from . import figures
from .data import BenchDataError, read_ac, read_tran

BRANCHES = ("tia", "chf", "rej")
STEP_AT_S = 100e-9  # where benches/step.sp starts the 0.4 mA step
TONE_A = 100e-6  # the 1 MHz tone of benches/blocker.sp
TONE_WINDOW = (0.5e-6, 1.5e-6)  # benches/blocker.sp
IM3_WINDOW = (0.4e-6, 0.5e-6)  # benches/im3.sp
IM3_WINDOW_WIDE = (0.25e-6, 0.3e-6)  # benches/im3_wide.sp
SOURCE = (2e3, 2e-12)  # the benches' source, across the inputs


def _show(name, value):
    print(f"{name} = {value:.6g}")


def ac(folder, low=False):
    if low:
        frequency, vectors = read_ac(folder / "ac_low.txt", ("vout", "vin"))
    else:
        frequency, vectors = read_ac(folder / "ac.txt", ("vout", "vin", *BRANCHES))
    transimpedance, impedance = vectors["vout"], vectors["vin"]
    _show("tz_1mhz_dbohm", figures.db(figures.at(frequency, transimpedance, 1e6)))
    _show("bw_mhz", figures.bandwidth(frequency, transimpedance) / 1e6)
    if low:
        _show("rejection_12m5_db", figures.rejection_db(frequency, transimpedance, 12.5e6))
        return
    _show("rejection_50mhz_db", figures.rejection_db(frequency, transimpedance, 50e6))
    worst, where = figures.largest(frequency, figures.without_shunt(frequency, impedance, *SOURCE), 40e6, 200e6)
    _show("zin_max_ohm", worst)
    _show("zin_max_freq_mhz", where / 1e6)
    for name, admittance in branch_admittances(frequency, vectors, (40e6, 50e6, 90e6, 200e6)).items():
        _show(f"g_{name}_ms", admittance.real * 1e3)
        _show(f"b_{name}_ms", admittance.imag * 1e3)


def ac_wide(folder):
    frequency, vectors = read_ac(folder / "ac_wide.txt", ("vout", "vin", *BRANCHES))
    transimpedance, impedance = vectors["vout"], vectors["vin"]
    _show("tz_1mhz_dbohm", figures.db(figures.at(frequency, transimpedance, 1e6)))
    _show("bw_mhz", figures.bandwidth(frequency, transimpedance) / 1e6)
    _show("rejection_100mhz_db", figures.rejection_db(frequency, transimpedance, 100e6))
    worst, where = figures.largest(frequency, figures.without_shunt(frequency, impedance, *SOURCE), 80e6, 400e6)
    _show("zin_max_ohm", worst)
    _show("zin_max_freq_mhz", where / 1e6)
    for name, admittance in branch_admittances(frequency, vectors, (100e6, 200e6)).items():
        _show(f"g_{name}_ms", admittance.real * 1e3)
        _show(f"b_{name}_ms", admittance.imag * 1e3)


def branch_admittances(frequency, vectors, points):
    """Each branch's admittance a side at the virtual ground, keyed BRANCH_FMHZ."""
    admittances = {}
    for point in points:
        side = figures.at(frequency, vectors["vin"], point) / 2
        for branch in BRANCHES:
            admittances[f"{branch}_{point / 1e6:.0f}mhz"] = figures.at(frequency, vectors[branch], point) / side
    return admittances


TRIM_CODES = 16
TRIM_RANGES = (("", "10 MHz"), ("_low", "low"), ("_wide", "20 MHz"))  # in the order of benches/trim.sp


def trim(folder):
    """Band edge at every trim code in every range, and how far the code moves it."""
    frequency, vectors = read_ac(folder / "trim.txt", ("vout",), sweeps=len(TRIM_RANGES) * TRIM_CODES)
    for level, (suffix, name) in enumerate(TRIM_RANGES):
        edges = [figures.bandwidth(frequency, vectors["vout"][level * TRIM_CODES + code]) for code in range(TRIM_CODES)]
        for code, edge in enumerate(edges):
            _show(f"bw{suffix}_code{code}_mhz", edge / 1e6)
        if np.any(np.diff(edges) >= 0):
            raise BenchDataError(f"the band edge in the {name} range does not fall at every code step")
        _show(f"trim_span{suffix}", edges[0] / edges[-1])


def noise(folder):
    path = folder / "noise_totals.txt"
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    found, whole = {}, None
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*inoise_total(?:_(\S+))?\s+=\s+(\S+)\s*", line)
        if match and match[1]:
            found[match[1]] = float(match[2])
        elif match:
            whole = float(match[2])
    # A device's total comes with its parts (name_flicker, name_idid and so on), whose units differ.
    totals = {name: value for name, value in found.items()
              if not any(name[:index] in found for index, letter in enumerate(name) if letter == "_")}
    if whole is None or not totals:
        raise BenchDataError(f"{path} lacks the total input noise or the share of each device")
    summed = sum(value ** 2 for value in totals.values())
    if abs(summed - whole ** 2) > 0.02 * whole ** 2:
        raise BenchDataError(f"the devices' shares add to {summed ** 0.5 * 1e9:.1f} nA, not the total {whole * 1e9:.1f} nA")
    for rank, (device, value) in enumerate(sorted(totals.items(), key=lambda item: -item[1])[:6], 1):
        print(f"noise contributor {rank}: {device} {value * 1e9:.1f} nA rms, {100 * value ** 2 / whole ** 2:.1f}% of the power")


def im3(folder, tones=(50e6, 90e6), window=IM3_WINDOW):
    """The product at 2 f1 - f2, referred to the input through the AC transimpedance there."""
    product_hz = 2 * tones[0] - tones[1]
    frequency, response = read_ac(folder / "im3_ac.txt", ("vout",))
    time, waves = read_tran(folder / "im3_tran.txt", ("vout", "vin"))
    gain = abs(figures.at(frequency, response["vout"], product_hz))
    product, _ = figures.tone(time, waves["vout"], product_hz, *window)
    _show(f"im_{product_hz / 1e6:.0f}mhz_ua", product / gain * 1e6)
    _show(f"im_out_{product_hz / 1e6:.0f}mhz_mv", product * 1e3)
    for tone in tones:
        swing, _ = figures.tone(time, waves["vin"], tone, *window)
        _show(f"swing_{tone / 1e6:.0f}mhz_mv", swing * 1e3)


def tone_gain_dbohm(time, vout, window=TONE_WINDOW):
    """Gain of the 1 MHz tone of benches/blocker.sp, over the window that its time step divides evenly."""
    wanted, _ = figures.tone(time, vout, 1e6, *window)
    return figures.db(wanted / TONE_A)


def function(folder, blocker_hz=50e6, window=TONE_WINDOW):
    # blocker.txt holds vin beside vout, for the input impedance of the blocker sweeps.
    time, waves = read_tran(folder / "blocker.txt", ("vout", "vin"))
    blocker, _ = figures.tone(time, waves["vout"], blocker_hz, *window)
    gain = tone_gain_dbohm(time, waves["vout"], window)
    _show("tone_dbohm", gain)
    _show("blocker_rejection_db", gain - figures.db(blocker / 1e-3))


def loops(folder):
    names = [f"{loop}_{quantity}{side}" for loop in ("tia", "rej") for quantity in "anig" for side in "pn"]
    sweep, vectors = read_ac(folder / "loops.txt", names, sweeps=24)
    margins = {}
    for level in (0, 1, 2):
        for number, (loop, sign) in enumerate((("tia", -1), ("tia", 1), ("rej", -1), ("rej", 1))):
            voltage_run = 8 * level + 2 * number
            current_run = voltage_run + 1

            def half(name, run):
                return (vectors[f"{loop}_{name}p"][run] + sign * vectors[f"{loop}_{name}n"][run]) / 2

            # The ammeter's current runs from the network into the amplifier.
            gain = figures.loop_gain(half("a", voltage_run), half("n", voltage_run), -half("i", current_run))
            where, margin = figures.worst_margin(sweep, gain)
            name = loop + ("_cm" if sign > 0 else "")
            margins[name, level] = margin
            suffix = ("", "_low", "_wide")[level]
            _show(f"{name}{suffix}_fc_mhz", where / 1e6)
            _show(f"{name}{suffix}_pm_deg", margin)
            if sign < 0:
                loaded = figures.loaded_gain(half("a", voltage_run), half("n", voltage_run), -half("i", voltage_run),
                                             half("g", voltage_run), half("n", current_run))
                _show(f"{loop}{suffix}_ugf_mhz", figures.unity_frequency(sweep, loaded) / 1e6)
    _show("pm_low_deg", min(margin for (name, level), margin in margins.items() if level == 1))
    _show("pm_wide_deg", min(margin for (name, level), margin in margins.items() if level == 2))


def step_size(time, output, name="the step run"):
    """How far the output moves from just before the step to the end of the run."""
    before = output[time < STEP_AT_S]
    if not before.size:
        raise BenchDataError(f"{name} starts after the step")
    size = output[-1] - before[-1]
    if abs(size) < 1e-3:
        raise BenchDataError(f"{name}: the output moved by {size * 1e3:.3f} mV, so the step did not pass")
    return size


def settle_ns(time, output, name="the step run"):
    """1 % settling after the step, in ns."""
    size = step_size(time, output, name)
    return figures.settle_time(time, output, STEP_AT_S, 0.01 * abs(size)) * 1e9


def step(folder):
    for name, suffix in (("step.txt", ""), ("step_low.txt", "_low")):
        time, waves = read_tran(folder / name, ("vout",))
        output = waves["vout"]
        size = step_size(time, output, name)
        _show(f"settle{suffix}_ns", settle_ns(time, output, name))
        _show(f"overshoot{suffix}_pct", max(0.0, float(np.max((output[time > STEP_AT_S] - output[-1]) / size)) * 100))


STARTUP = ("vdd", "outp", "outn", "vcm", "sump", "sumn", "rejp", "rejn", "idd", "itia", "irej")


def _settled(time, waves, since):
    """Time from since until the outputs hold their levels and every amplifier node sits near VCM."""
    vcm = waves["vcm"][-1]
    for name in ("outp", "outn", "sump", "sumn", "rejp", "rejn"):
        level = waves[name][-1]
        if abs(level - vcm) > 0.05:
            raise BenchDataError(f"{name} ends at {level:.3f} V, more than 50 mV from VCM ({vcm:.3f} V)")
    latest = max(figures.settle_time(time, waves[name], since, 0.005) for name in ("outp", "outn"))
    near = max(figures.settle_time(time, waves[name], since, 0.05, vcm) for name in ("sump", "sumn", "rejp", "rejn"))
    return max(latest, near)


def _excursions(time, waves):
    """Rail-to-rail swings of the rejamp outputs, the larger count of the two outputs.

    A swing is a crossing from within 10% of vdd of one rail to within 10% of the other, counted
    once vdd holds its final value.
    """
    supply = waves["vdd"]
    final = supply[-1]
    if final <= 0.5:
        raise BenchDataError(f"vdd ends at {final:.3f} V, so the supply never came up")
    away = np.nonzero(np.abs(supply - final) > 1e-3 * final)[0]
    start = away[-1] + 1 if away.size else 0
    if time[-1] - time[start] < 1e-6:
        raise BenchDataError("vdd reaches its final value less than 1 us before the run ends")
    counts = []
    for name in ("rejp", "rejn"):
        level = waves[name][start:] / supply[start:]
        rails = np.where(level < 0.1, -1, np.where(level > 0.9, 1, 0))
        rails = rails[rails != 0]
        counts.append(int(np.count_nonzero(np.diff(rails))))
    return max(counts)


def _power(time, waves, suffix=""):
    """Supply power over the last microsecond, whole and split by amplifier."""
    late = time > time[-1] - 1e-6
    supply = np.mean(waves["vdd"][late])
    # The supply's current flows into its positive node; the ammeters' flows on into each amplifier.
    total = -np.mean(waves["idd"][late]) * supply * 1e3
    tia, rej = (np.mean(waves[name][late]) * supply * 1e3 for name in ("itia", "irej"))
    _show(f"power{suffix}_mw", total)
    _show(f"power_tia{suffix}_mw", tia)
    _show(f"power_rej{suffix}_mw", rej)
    _show(f"power_rest{suffix}_mw", total - tia - rej)


def startup(folder):
    time, waves = read_tran(folder / "startup.txt", STARTUP)
    _show("settle_us", _settled(time, waves, 0.0) * 1e6)
    _show("rej_excursions", _excursions(time, waves))
    _power(time, waves)
    _show("vcm_v", waves["vcm"][-1])
    _show("rej_in_cm_v", (waves["sump"][-1] + waves["sumn"][-1]) / 2)
    _show("rej_out_cm_v", (waves["rejp"][-1] + waves["rejn"][-1]) / 2)
    _show("out_cm_v", (waves["outp"][-1] + waves["outn"][-1]) / 2)
    time, waves = read_tran(folder / "startup_slow.txt", STARTUP)
    _show("settle_slow_us", _settled(time, waves, 100e-6) * 1e6)
    _show("rej_excursions_slow", _excursions(time, waves))
    time, waves = read_tran(folder / "startup_late.txt", STARTUP)
    _show("settle_late_iref_us", _settled(time, waves, 3.1e-6) * 1e6)
    _show("rej_excursions_late", _excursions(time, waves))
    time, waves = read_tran(folder / "startup_wide.txt", STARTUP)
    _show("settle_wide_us", _settled(time, waves, 0.0) * 1e6)
    _show("rej_excursions_wide", _excursions(time, waves))
    _power(time, waves, "_wide")


# The range sequence of benches/range_switch.sp: the moment of each change and the range after it.
RANGE_CHANGES = ((3e-6, "wide"), (7e-6, "low"), (11e-6, "main"), (15e-6, "low"), (19e-6, "wide"), (23e-6, "main"))
RECOVERY_V = 2e-3  # 2 % of the tone at the outputs


def range_switch(folder):
    """Tone gain at the end of each range and the time the output takes to rejoin its tone after each change.

    The tone of each range is read over the last microsecond before the next change, with its
    offset, and the recovery is the time after the change until the output stays within
    RECOVERY_V of that tone.
    """
    time, waves = read_tran(folder / "range_switch.txt", ("vout", "vcm_out"))
    moments = [change for change, _ in RANGE_CHANGES] + [time[-1]]
    ranges = ["main"] + [name for _, name in RANGE_CHANGES]
    worst = 0.0
    for index, name in enumerate(ranges):
        start = moments[index - 1] if index else 0.0
        stop = moments[index]
        window = (stop - 1e-6, stop)
        amplitude, phase = figures.tone(time, waves["vout"], 1e6, *window)
        inside = (time >= window[0]) & (time < window[1])
        offset = float(np.mean(waves["vout"][inside]))
        _show(f"gain_{index}_{name}_dbohm", figures.db(amplitude / TONE_A))
        if not index:
            continue
        span = (time >= start) & (time < stop)
        residual = waves["vout"][span] - offset - amplitude * np.cos(2 * np.pi * 1e6 * time[span] + phase)
        try:
            recovery = figures.settle_time(time[span], residual, start, RECOVERY_V, final=0.0)
        except BenchDataError:
            recovery = stop - start
        if recovery > stop - start - 1e-6:
            raise BenchDataError(f"the output has not rejoined its tone {recovery * 1e6:.2f} us after the change at {start * 1e6:g} us")
        worst = max(worst, recovery)
        _show(f"recovery_{index}_{name}_us", recovery * 1e6)
        _show(f"cm_peak_{index}_{name}_mv", float(np.max(np.abs(waves["vcm_out"][span]))) * 1e3)
    _show("recovery_worst_us", worst * 1e6)


BENCHES = {"ac": ac, "ac_low": lambda folder: ac(folder, low=True), "ac_wide": ac_wide, "noise": noise, "im3": im3,
           "im3_wide": lambda folder: im3(folder, (100e6, 180e6), IM3_WINDOW_WIDE), "function": function,
           "function_wide": lambda folder: function(folder, 100e6), "loops": loops, "step": step,
           "startup": startup, "trim": trim, "range_switch": range_switch}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m meas {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, so there is no run folder to read")
    try:
        BENCHES[argv[0]](Path(folder))
    except BenchDataError as error:
        raise SystemExit(f"error: {argv[0]}: {error}") from None
