import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import benches, figures
from meas.data import BenchDataError, read_ac

from test_figures import FREQUENCY, injections, two_pole_loop

CASES = Path(__file__).parent / "cases"


def printed(capsys):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in capsys.readouterr().out.splitlines() if "=" in line)}


def write_ac(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def test_a_plain_kilohm_reads_60_dbohm_and_1000_ohm(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "convention.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "convention.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    frequency, vectors = read_ac(tmp_path / "convention.txt", ("vout", "vin"))
    assert figures.db(figures.at(frequency, vectors["vout"], 1e6)) == pytest.approx(60.0, abs=0.001)
    assert np.angle(figures.at(frequency, vectors["vout"], 1e6)) == pytest.approx(0, abs=1e-6)
    assert figures.largest(frequency, vectors["vin"], 40e6, 200e6)[0] == pytest.approx(1000, abs=0.01)


def test_ac_figures_of_a_known_filter(tmp_path, capsys):
    frequency = np.logspace(5, 9, 401)
    transimpedance = 1000 / (1 + 1j * frequency / 10e6) ** 2
    side = 5 + 2j * np.pi * frequency * 1e-9
    # The bench reads the filter in parallel with its 2 kOhm and 2 pF source.
    measured = 1 / (1 / (2 * side) + 1 / 2e3 + 2j * np.pi * frequency * 2e-12)
    branches = [np.full(frequency.shape, share, dtype=complex) for share in (0.5, 0.3, 0.2)]
    write_ac(tmp_path / "ac.txt", frequency, [transimpedance, measured, *branches])
    benches.ac(tmp_path)
    found = printed(capsys)
    assert found["tz_1mhz_dbohm"] == pytest.approx(60 - 20 * np.log10(1.01), abs=0.005)
    assert found["rejection_50mhz_db"] == pytest.approx(20 * np.log10(26 / 1.01), abs=0.01)
    assert found["zin_max_ohm"] == pytest.approx(2 * abs(5 + 2j * np.pi * 200e6 * 1e-9), rel=1e-3)
    assert found["zin_max_freq_mhz"] == pytest.approx(200)
    at_40mhz = np.argmin(abs(frequency - 40e6))
    assert found["g_tia_40mhz_ms"] == pytest.approx(1e3 * 0.5 * 2 * (1 / measured[at_40mhz]).real, rel=0.02)
    assert 6 < found["bw_mhz"] < 7


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1e6 nan 0 1e6 0 0\n2e6 1 0 2e6 0 0\n", "1e6 1 0 1e6 x 0\n2e6 1 0 2e6 1 0\n"])
def test_ac_low_refuses_a_missing_short_or_garbled_file(tmp_path, text):
    if text:
        (tmp_path / "ac_low.txt").write_text(text)
    with pytest.raises(BenchDataError):
        benches.ac(tmp_path, low=True)


@pytest.mark.parametrize("size", [0.4, -0.4])
def test_step_settling_on_either_edge(tmp_path, capsys, size):
    for name, tau in (("step.txt", 20e-9), ("step_low.txt", 80e-9)):
        time = np.linspace(0, 2.1e-6, 4201)
        wave = 0.01 + np.where(time < 100e-9, 0, size * (1 - np.exp(-(time - 100e-9) / tau)))
        np.savetxt(tmp_path / name, np.column_stack([time, wave]))
    benches.step(tmp_path)
    found = printed(capsys)
    assert found["settle_ns"] == pytest.approx(20 * np.log(100), rel=0.02)
    assert found["settle_low_ns"] == pytest.approx(80 * np.log(100), rel=0.02)
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.01)


AMPLIFIER = 1000 / (1 + 1j * FREQUENCY / 1e6)


def write_loops(path, margins_by_run):
    """Eight probe sweeps a range for loops with second poles placed to give the listed margins."""
    columns = []
    for runs in margins_by_run:
        for second_pole, sign in runs:
            loop = two_pole_loop(1000, 1e6, second_pole)
            amplifier, network, current = injections(loop, 20.0, 1e-3 + 2j * np.pi * FREQUENCY * 10e-12)
            other = np.zeros_like(FREQUENCY)
            for run in ("voltage", "current"):
                if run == "voltage":
                    half = {"a": amplifier, "n": network, "i": np.zeros_like(FREQUENCY), "g": amplifier / AMPLIFIER}
                else:
                    half = {"a": np.zeros_like(FREQUENCY), "n": np.zeros_like(FREQUENCY), "i": -current, "g": np.ones_like(FREQUENCY)}
                # Differential runs put the n side in antiphase, common-mode runs in phase.
                sides = [half[name] * factor for name in ("a", "n", "i", "g") for factor in (1, sign)]
                columns.append(sides)
    rows = []
    for index, sides in enumerate(columns):
        loop_number = (index % 8) // 4
        vectors = sides + [other] * 8 if loop_number == 0 else [other] * 8 + sides
        block = []
        for vector in vectors:
            block += [FREQUENCY, np.real(vector), np.imag(vector)]
        rows.append(np.column_stack(block))
    np.savetxt(path, np.vstack(rows))


NORMAL = [(300e6, -1), (400e6, 1), (200e6, -1), (500e6, 1)]
LOW = [(100e6, -1), (300e6, 1), (250e6, -1), (600e6, 1)]
WIDE = [(450e6, -1), (350e6, 1), (700e6, -1), (550e6, 1)]


def margin(pole):
    return figures.worst_margin(FREQUENCY, two_pole_loop(1000, 1e6, pole))[1]


@pytest.mark.parametrize("low_poles", [(100e6, 300e6), (300e6, 100e6)])
def test_loops_reads_each_margin_and_the_worst_low_range_one(tmp_path, capsys, low_poles):
    low = [(low_poles[0], -1), (low_poles[1], 1), (250e6, -1), (600e6, 1)]
    write_loops(tmp_path / "loops.txt", [NORMAL, low, WIDE])
    benches.loops(tmp_path)
    found = printed(capsys)
    for name, (pole, _) in zip(("tia", "tia_cm", "rej", "rej_cm"), NORMAL):
        assert found[f"{name}_pm_deg"] == pytest.approx(margin(pole), abs=0.01)
    assert found["tia_ugf_mhz"] == pytest.approx(1000, rel=0.01)
    assert found["rej_low_ugf_mhz"] == pytest.approx(1000, rel=0.01)
    assert found["pm_low_deg"] == pytest.approx(margin(100e6), abs=0.01)
    assert found["tia_low_pm_deg" if low_poles[0] < low_poles[1] else "tia_cm_low_pm_deg"] == pytest.approx(margin(100e6), abs=0.01)


# The worst wide margin sits in each loop in turn, with the others in a different order each time.
@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2), (2, 0, 3, 1)])
def test_loops_reads_the_worst_wide_range_margin(tmp_path, capsys, order):
    poles = [(450e6, 700e6, 550e6, 150e6)[index] for index in order]
    wide = [(pole, sign) for pole, (_, sign) in zip(poles, WIDE)]
    write_loops(tmp_path / "loops.txt", [NORMAL, LOW, wide])
    benches.loops(tmp_path)
    found = printed(capsys)
    for name, pole in zip(("tia", "tia_cm", "rej", "rej_cm"), poles):
        assert found[f"{name}_wide_pm_deg"] == pytest.approx(margin(pole), abs=0.01)
    assert found["pm_wide_deg"] == pytest.approx(margin(150e6), abs=0.01)
    assert found["pm_low_deg"] == pytest.approx(margin(100e6), abs=0.01)
    assert found["tia_wide_ugf_mhz"] == pytest.approx(1000, rel=0.01)


@pytest.mark.parametrize("ranges", [2, 3])
def test_loops_refuses_a_short_file(tmp_path, ranges):
    write_loops(tmp_path / "loops.txt", [NORMAL, LOW, WIDE][:ranges])
    if ranges == 3:
        text = (tmp_path / "loops.txt").read_text().splitlines()
        (tmp_path / "loops.txt").write_text("\n".join(text[: len(text) // 2]))
    with pytest.raises(BenchDataError, match="sweeps"):
        benches.loops(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_loops_refuses_a_missing_or_garbled_file(tmp_path, damage):
    write_loops(tmp_path / "loops.txt", [NORMAL, LOW, WIDE])
    path = tmp_path / "loops.txt"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        words = lines[-100].split()
        lines[-100] = " ".join([words[0], "nan", *words[2:]])
        path.write_text("\n".join(lines))
    with pytest.raises(BenchDataError):
        benches.loops(tmp_path)


STARTUP_RUNS = ("startup.txt", "startup_slow.txt", "startup_late.txt", "startup_wide.txt")


def write_startup(path, rejamp_end, tau=0.3e-6, current=8e-3):
    time = np.linspace(0, 10e-6, 2001)
    ramp = np.clip(time / 1e-6, 0, 1)
    vcm = 0.556 * ramp
    settle = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau)
    outputs = vcm * settle
    rejamp = vcm * settle + (rejamp_end - 0.556) * settle
    supply = -current * ramp
    table = [time, 1.2 * ramp, time, outputs, time, outputs, time, vcm, time, rejamp, time, rejamp, time, rejamp, time, rejamp,
             time, supply, time, -0.4 * supply, time, -0.5 * supply]
    np.savetxt(path, np.column_stack(table))


def write_runs(folder, rejamp_end=0.556):
    for name in STARTUP_RUNS:
        if name == "startup_wide.txt":
            write_startup(folder / name, rejamp_end, tau=0.5e-6, current=9e-3)
        else:
            write_startup(folder / name, rejamp_end)


def test_startup_settles_and_splits_power(tmp_path, capsys):
    write_runs(tmp_path)
    benches.startup(tmp_path)
    found = printed(capsys)
    assert found["power_mw"] == pytest.approx(9.6, rel=1e-3)
    assert found["power_tia_mw"] == pytest.approx(3.84, rel=1e-3)
    assert found["power_rest_mw"] == pytest.approx(0.96, rel=1e-3)
    assert found["settle_us"] == pytest.approx(1 + 0.3 * np.log(0.556 / 0.005), rel=0.02)
    assert found["power_wide_mw"] == pytest.approx(10.8, rel=1e-3)
    assert found["power_rej_wide_mw"] == pytest.approx(5.4, rel=1e-3)
    assert found["settle_wide_us"] == pytest.approx(1 + 0.5 * np.log(0.556 / 0.005), rel=0.02)
    for suffix in ("", "_slow", "_late", "_wide"):
        assert found[f"rej_excursions{suffix}"] == 0


@pytest.mark.parametrize("latched", ["startup.txt", "startup_wide.txt"])
def test_startup_fails_with_the_rejamp_latched(tmp_path, latched):
    write_runs(tmp_path)
    write_startup(tmp_path / latched, 0.05)
    with pytest.raises(BenchDataError, match="from VCM"):
        benches.startup(tmp_path)


def write_swings(path, rejamp_p, rejamp_n):
    """A settled start-up whose rejamp outputs follow the given (time, volts) corners."""
    write_startup(path, 0.556)
    table = np.loadtxt(path)
    time = table[:, 0]
    table[:, 13] = np.interp(time, *zip(*rejamp_p))
    table[:, 15] = np.interp(time, *zip(*rejamp_n))
    np.savetxt(path, table)


# One swing to vdd during the ramp, five rail to rail after it, and two that stop short of a rail.
FIVE = [(0, 0), (0.5e-6, 0.59), (0.6e-6, 0.01), (1.2e-6, 0.01), (1.3e-6, 1.18), (1.6e-6, 1.19), (1.7e-6, 0.02),
        (2.0e-6, 0.02), (2.1e-6, 1.17), (2.4e-6, 1.17), (2.5e-6, 0.6), (2.7e-6, 1.15), (2.8e-6, 0.03), (3.1e-6, 0.2),
        (3.2e-6, 0.03), (3.5e-6, 1.17), (3.8e-6, 0.556), (10e-6, 0.556)]
ONE = [(0, 0), (1.5e-6, 0.01), (1.7e-6, 1.19), (2.0e-6, 0.556), (10e-6, 0.556)]


@pytest.mark.parametrize("rejamp_p, rejamp_n", [(FIVE, ONE), (ONE, FIVE)])
def test_startup_counts_the_worse_output_after_the_ramp(tmp_path, capsys, rejamp_p, rejamp_n):
    write_runs(tmp_path)
    write_swings(tmp_path / "startup_slow.txt", rejamp_p, rejamp_n)
    write_swings(tmp_path / "startup_late.txt", ONE, ONE)
    write_swings(tmp_path / "startup_wide.txt", rejamp_n, rejamp_p)
    benches.startup(tmp_path)
    found = printed(capsys)
    assert found["rej_excursions"] == 0
    assert found["rej_excursions_slow"] == 5
    assert found["rej_excursions_late"] == 1
    assert found["rej_excursions_wide"] == 5


@pytest.mark.parametrize("run", ["startup_late.txt", "startup_wide.txt"])
def test_startup_refuses_a_supply_that_never_rises(tmp_path, run):
    write_runs(tmp_path)
    table = np.loadtxt(tmp_path / run)
    table[:, 1] = 0
    np.savetxt(tmp_path / run, table)
    with pytest.raises(BenchDataError, match="vdd"):
        benches.startup(tmp_path)


@pytest.mark.parametrize("run", ["startup_slow.txt", "startup_wide.txt"])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_startup_refuses_a_missing_or_garbled_run(tmp_path, damage, run):
    write_runs(tmp_path)
    path = tmp_path / run
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " x", 1)
        path.write_text("\n".join(lines))
    with pytest.raises(BenchDataError, match=run):
        benches.startup(tmp_path)


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        benches.main(["ac"])


def test_main_reports_a_missing_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="missing"):
        benches.main(["function"])


def noise_totals(transistor, resistor, other):
    whole = np.sqrt(transistor ** 2 + resistor ** 2 + other ** 2)
    return "\n".join([
        f"inoise_total = {whole:.10e}",
        f"inoise_total_n.xdut.xcore.xtia.xm1.nsg13_lv_nmos = {transistor:.10e}",
        "inoise_total_n.xdut.xcore.xtia.xm1.nsg13_lv_nmos_idid = 5.0000000000e-04",
        "inoise_total_n.xdut.xcore.xtia.xm1.nsg13_lv_nmos_flicker = 4.0000000000e-08",
        f"inoise_total_n.xdut.xcore.xrtiap.nr1 = {resistor:.10e}",
        "inoise_total_n.xdut.xcore.xrtiap.nr1_body thermal noise = 1.0000000000e-05",
        f"inoise_total_n.xdut.xcore.xrej.xm5.nsg13_lv_pmos = {other:.10e}", ""])


@pytest.mark.parametrize("transistor, resistor", [(2e-7, 1e-7), (1e-7, 2e-7)])
def test_noise_ranks_devices_by_their_own_totals(tmp_path, capsys, transistor, resistor):
    (tmp_path / "noise_totals.txt").write_text(noise_totals(transistor, resistor, 0.5e-7))
    benches.noise(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    expected = sorted([(transistor, "n.xdut.xcore.xtia.xm1.nsg13_lv_nmos"), (resistor, "n.xdut.xcore.xrtiap.nr1"),
                       (0.5e-7, "n.xdut.xcore.xrej.xm5.nsg13_lv_pmos")], reverse=True)
    assert [line.split()[3] for line in lines] == [name for _, name in expected]
    assert [float(line.split()[4]) for line in lines] == pytest.approx([value * 1e9 for value, _ in expected], rel=1e-3)


DECKS = Path(__file__).resolve().parent.parent / "benches"


def noise_band_deck(deck):
    """A plain 1 kOhm read by the noise sweep of benches/noise.sp, under the parameters of the given deck."""
    body = (DECKS / "noise.sp").read_text().splitlines()
    kept = [line for line in body if line.startswith((".param", ".csparam", "noise "))]
    if deck != "noise.sp":
        kept += [line for line in (DECKS / deck).read_text().splitlines() if line.startswith(".param")]
    sweep = [line for line in kept if line.startswith("noise ")]
    assert len(sweep) == 1, f"benches/noise.sp holds {len(sweep)} noise sweeps"
    return "\n".join(["Noise band of a plain 1 kOhm", *[line for line in kept if line not in sweep],
                      "Iin inn inp dc 0 ac 1", "Rplain inp inn 1k", "Vtop inp outp 0", "Vbottom inn outn 0",
                      "Rreference inn 0 1meg noisy=0", ".control", sweep[0], "setplot noise2", "print inoise_total",
                      ".endc", ".end", ""])


# 4 k T / R of 1 kOhm at 27 C, integrated flat from 10 kHz to each deck's stop
@pytest.mark.parametrize("deck, stop_hz", [("noise.sp", 10e6), ("noise_wide.sp", 20e6)])
def test_each_noise_deck_integrates_to_its_band_edge(tmp_path, deck, stop_hz):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "band.sp").write_text(noise_band_deck(deck))
    done = subprocess.run(["ngspice", "-b", "band.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    totals = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.strip().startswith("inoise_total")]
    assert len(totals) == 1, done.stdout
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 / 1e3 * (stop_hz - 10e3))
    assert totals[0] == pytest.approx(expected, rel=3e-4)


def test_noise_refuses_shares_that_miss_the_total(tmp_path):
    (tmp_path / "noise_totals.txt").write_text(noise_totals(2e-7, 1e-7, 0.5e-7).replace("xrej.xm5.nsg13_lv_pmos = 5", "xrej.xm5.nsg13_lv_pmos = 9"))
    with pytest.raises(BenchDataError):
        benches.noise(tmp_path)


# TONE BENCHES
# Each synthetic output holds junk before its window and, in the window, decoys on other bins
# of the same grid, so that a wrong window or a wrong bin reads a different answer.
IM3_CASES = {
    "im3": ((50e6, 90e6), 10e6, 0.5e-6, 0.4e-6, (40e6, 130e6)),
    "im3_wide": ((100e6, 180e6), 20e6, 0.3e-6, 0.25e-6, (80e6, 260e6)),
}


def write_im3(folder, case, product_v, swings_v, end=None):
    tones, product_hz, stop, start, decoys = IM3_CASES[case]
    frequency = np.logspace(6, 8, 101)
    write_ac(folder / "im3_ac.txt", frequency, [1000 / (1 + 1j * frequency / (2 * product_hz))])
    time = np.arange(round((end or stop) / 0.1e-9) + 1) * 0.1e-9
    junk = np.where(time < start, 0.3, 0.0)
    vout = junk + product_v * np.cos(2 * np.pi * product_hz * time + 0.7)
    vout += sum(0.5 * np.sin(2 * np.pi * tone * time) for tone in tones)
    vout += sum(10 * product_v * np.sin(2 * np.pi * decoy * time) for decoy in decoys)
    vin = junk + sum(swing * np.sin(2 * np.pi * tone * time) for swing, tone in zip(swings_v, tones))
    vin += 0.02 * np.sin(2 * np.pi * product_hz * time)
    np.savetxt(folder / "im3_tran.txt", np.column_stack([time, vout, time, vin]))


@pytest.mark.parametrize("case", IM3_CASES)
@pytest.mark.parametrize("swings_v", [(9e-3, 4e-3), (4e-3, 9e-3)])
def test_im3_refers_the_product_to_the_input(tmp_path, capsys, case, swings_v):
    tones, product_hz = IM3_CASES[case][:2]
    write_im3(tmp_path, case, 0.2e-3, swings_v)
    benches.BENCHES[case](tmp_path)
    found = printed(capsys)
    name = f"{product_hz / 1e6:.0f}mhz"
    # The response is a single pole at twice the product's frequency.
    assert found[f"im_{name}_ua"] == pytest.approx(0.2e-3 * np.sqrt(1.25) / 1000 * 1e6, rel=0.01)
    assert found[f"im_out_{name}_mv"] == pytest.approx(0.2, rel=0.01)
    for swing, tone in zip(swings_v, tones):
        assert found[f"swing_{tone / 1e6:.0f}mhz_mv"] == pytest.approx(swing * 1e3, rel=0.01)


@pytest.mark.parametrize("case", IM3_CASES)
@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_im3_refuses_a_missing_garbled_or_short_run(tmp_path, case, damage):
    stop, start = IM3_CASES[case][2:4]
    write_im3(tmp_path, case, 0.2e-3, (9e-3, 4e-3), end=start + 0.8 * (stop - start) if damage == "short" else None)
    if damage == "missing":
        (tmp_path / "im3_ac.txt").unlink()
    elif damage == "garbled":
        lines = (tmp_path / "im3_tran.txt").read_text().splitlines()
        lines[-10] = lines[-10].replace(" ", " 1.0.3 ", 1)
        (tmp_path / "im3_tran.txt").write_text("\n".join(lines))
    with pytest.raises(BenchDataError):
        benches.BENCHES[case](tmp_path)


FUNCTION_CASES = {"function": (50e6, 100e6, 1.5e-6, 0.5e-6), "function_wide": (100e6, 50e6, 1.5e-6, 0.5e-6)}


def write_blocker(path, case, tone_v, blocker_v, end=None):
    blocker_hz, decoy_hz, stop, start = FUNCTION_CASES[case]
    time = np.arange(round((end or stop) / 0.2e-9) + 1) * 0.2e-9
    vout = np.where(time < start, 0.4, 0.0) + tone_v * np.sin(2 * np.pi * 1e6 * time - 0.3)
    vout += blocker_v * np.sin(2 * np.pi * blocker_hz * time) + 4 * blocker_v * np.cos(2 * np.pi * decoy_hz * time)
    vin = 8e-3 * np.sin(2 * np.pi * blocker_hz * time)
    np.savetxt(path, np.column_stack([time, vout, time, vin]))


@pytest.mark.parametrize("case", FUNCTION_CASES)
def test_function_reads_the_tone_and_the_blocker_on_its_own_window(tmp_path, capsys, case):
    write_blocker(tmp_path / "blocker.txt", case, 0.099, 0.063)
    benches.BENCHES[case](tmp_path)
    found = printed(capsys)
    assert found["tone_dbohm"] == pytest.approx(20 * np.log10(990), abs=0.01)
    assert found["blocker_rejection_db"] == pytest.approx(20 * np.log10(990) - 20 * np.log10(63), abs=0.05)


@pytest.mark.parametrize("case", FUNCTION_CASES)
@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_function_refuses_a_missing_garbled_or_short_run(tmp_path, case, damage):
    stop = FUNCTION_CASES[case][2]
    path = tmp_path / "blocker.txt"
    write_blocker(path, case, 0.099, 0.063, end=stop - 0.2e-6 if damage == "short" else None)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].split()[0]
        path.write_text("\n".join(lines))
    with pytest.raises(BenchDataError):
        benches.BENCHES[case](tmp_path)
