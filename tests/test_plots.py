"""The helpers of scripts/plots.py: run folders, choices and the blocker-sweep files, and one drawn figure."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.data import BenchDataError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

HEADER = "sweep,blocker_ma,blocker_mhz,gain_1mhz_dbohm,zin_ohm,status"
GOOD = ["# a model run at tt", "# second comment", HEADER,
        "level,0.5,50,60.0,8.5,ok", "level,10,50,,,failed", "level,2,50,59.9,9.0,ok",
        "frequency,5,200,59.5,7.0,ok", "frequency,5,20,59.7,7.5,ok"]


def write(folder, lines, name="blocker_sweep_tt.csv"):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_good_sweep_file_reads_in_order_with_failures_as_nan(tmp_path):
    sweep = plots.read_sweep(write(tmp_path, GOOD))
    assert sweep.run == "a model run at tt"
    x, gain, zin, failed = sweep.points("level")
    assert list(x) == [0.5, 2, 10]
    assert list(failed) == [False, False, True]
    assert np.isnan(gain[2]) and np.isnan(zin[2]) and gain[1] == 59.9
    x, _, _, failed = sweep.points("frequency")
    assert list(x) == [20, 200] and not failed.any()
    assert sweep.summary() == "3 level, 2 frequency rows, 1 failed"


@pytest.mark.parametrize("lines", [
    [],
    [HEADER, "level,1,50,60,8,ok"],                                  # no comment names the run
    ["#", HEADER, "level,1,50,60,8,ok"],                             # an empty first comment
    ["# run", "level,1,50,60,8,ok"],                                 # no header
    ["# run", HEADER.replace("zin_ohm", "zin"), "level,1,50,60,8,ok"],
    ["# run", HEADER],                                               # no rows
    ["# run", HEADER, "level,1,50,60,8,ok", ""],                     # a blank line
    ["# run", HEADER, "level,1,50,60,8,ok", "# late comment"],
    ["# run", HEADER, "level,1,50,60,8"],                            # five fields
    ["# run", HEADER, "level,1,50,60,8,ok,extra"],
    ["# run", HEADER, "levels,1,50,60,8,ok"],
    ["# run", HEADER, "level,1,50,60,8,OK"],
    ["# run", HEADER, "level,1,50,60,8, ok"],
    ["# run", HEADER, "level,1,50,,,ok"],                            # ok without numbers
    ["# run", HEADER, "level,1,50,60,8,failed"],                     # failed with numbers
    ["# run", HEADER, "level,1,50,,8,failed"],
    ["# run", HEADER, "level,1,40,60,8,ok"],                         # a level row off 50 MHz
    ["# run", HEADER, "frequency,4,50,60,8,ok"],                     # a frequency row off 5 mA
    ["# run", HEADER, "level,one,50,60,8,ok"],
    ["# run", HEADER, "level,1,50,nan,8,ok"],
    ["# run", HEADER, "level,1,50,60,inf,ok"],
    ["# run", HEADER, "level,1,50,60,0,ok"],
    ["# run", HEADER, "level,0,50,60,8,ok"],
    ["# run", HEADER, "level,1,50,60,8,ok", "level,1.0,50,60,8,ok"],  # a repeated point
])
def test_a_malformed_sweep_file_raises(tmp_path, lines):
    with pytest.raises(plots.SweepFileError):
        plots.read_sweep(write(tmp_path, lines))


def test_a_missing_sweep_file_raises(tmp_path):
    with pytest.raises(plots.SweepFileError):
        plots.read_sweep(tmp_path / "blocker_sweep_tt.csv")


def test_blocker_refuses_a_missing_or_malformed_sweep_file(tmp_path):
    write(tmp_path, GOOD)
    write(tmp_path, GOOD, "blocker_sweep_ss_hot_lowrc.csv")
    with pytest.raises(plots.SweepFileError):
        plots.blocker(tmp_path, tmp_path)
    write(tmp_path, ["# run", HEADER, "level,1,50,60,8,maybe"], "blocker_transistors_tt.csv")
    with pytest.raises(plots.SweepFileError):
        plots.blocker(tmp_path, tmp_path)
    assert not (tmp_path / "blocker.png").exists()


def test_corner_names_follow_the_includes(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_hot"\n')
    config = tmp_path / "design.toml"
    config.write_text(f'include = "{limits}"\n\n[[corner]]\nname = "ff_cold"\n')
    assert plots.corner_names(config) == ["ff_cold", "tt", "ss_hot"]
    config.write_text(f'include = "{limits}"\n\n[[corner]]\nname = "tt"\n')
    with pytest.raises(BenchDataError):
        plots.corner_names(config)
    with pytest.raises(BenchDataError):
        plots.corner_names(tmp_path / "none.toml")


@pytest.mark.parametrize("name, label", [
    ("tt", "tt"), ("tt_temp_85", "tt at 85 C"), ("ss_hot_temp_85", "ss_hot at 85 C"), ("ss_vdd_1.0", "ss, vdd_1.0")])
def test_point_label(name, label):
    assert plots.point_label(name, ["tt", "ss", "ss_hot"], 85.0) == label


def test_point_label_refuses_a_folder_of_no_corner():
    with pytest.raises(BenchDataError):
        plots.point_label("xx_temp_85", ["tt"], 85.0)


def make_run(folder, temperature=27, core="* rejamp, extracted by Magic"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.option seed=1\n.temp {temperature}\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(f"* The cells of bench x\n{core}\n.subckt rejamp a b\n.ends rejamp\n")
    return folder


def test_runs_tell_corners_from_samples_and_changed_conditions(tmp_path):
    for name in ("tt", "tt_sample_3", "tt_temp_85", "ss_hot", "ss_hot_sample_12"):
        make_run(tmp_path / "noise" / name)
    runs = plots.Runs(tmp_path, ["ss_hot", "ff", "tt"])
    assert runs.corners_of("noise") == ["tt", "ss_hot"]
    assert runs.points_of("noise") == ["tt", "ss_hot", "tt_temp_85"]
    assert runs.read == []
    runs.run("noise", "tt")
    runs.run("noise", "tt")
    assert runs.read == [tmp_path / "noise" / "tt"]
    with pytest.raises(BenchDataError):
        runs.run("noise", "ff")
    with pytest.raises(BenchDataError):
        runs.corners_of("step")
    make_run(tmp_path / "noise" / "xx")
    with pytest.raises(BenchDataError):
        runs.points_of("noise")


def test_run_temperature_and_core(tmp_path):
    extracted = make_run(tmp_path / "a", temperature=85)
    schematic = make_run(tmp_path / "b", core="* rejamp")
    assert plots.run_temperature(extracted) == 85.0
    assert plots.core_kind(extracted) == "extracted by Magic"
    assert plots.core_kind(schematic) == "schematic"
    assert plots.core_words(["extracted by Magic"] * 2) == "extracted rejamp core"
    assert plots.core_words(["schematic"]) == "rejamp from its schematic"
    with pytest.raises(BenchDataError):
        plots.core_words(["schematic", "extracted by Magic"])
    (tmp_path / "b" / "run.sp").write_text(".temp 27\n.temp 85\n")
    with pytest.raises(BenchDataError):
        plots.run_temperature(schematic)
    (tmp_path / "b" / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(BenchDataError):
        plots.core_kind(schematic)


def test_extremes_keep_the_first_of_a_tie():
    assert plots.extremes({"tt": 10.0, "a": 8.0, "b": 13.0, "c": 8.0}) == ("a", "b")
    assert plots.extremes({"tt": 1.0, "x": 2.0, "y": 2.0}) == ("tt", "x")
    with pytest.raises(BenchDataError):
        plots.extremes({})


def test_noise_files(tmp_path):
    totals = tmp_path / "noise_totals.txt"
    totals.write_text("in_rms_na = 1.65e+02\ninoise_total = 1.65e-07\ninoise_total_n.x.m1 = 1e-8\n")
    assert plots.noise_total(totals) == pytest.approx(1.65e-7)
    totals.write_text("in_rms_na = 1.65e+02\n")
    with pytest.raises(BenchDataError):
        plots.noise_total(totals)
    density = tmp_path / "noise_density.txt"
    density.write_text(" 1.0e+04  4.0e-11 \n 2.0e+04  3.0e-11 \n")
    frequency, values = plots.read_noise_density(density)
    assert list(frequency) == [1e4, 2e4] and values[1] == 3e-11
    density.write_text(" 2.0e+04  4.0e-11 \n 1.0e+04  3.0e-11 \n")
    with pytest.raises(BenchDataError):
        plots.read_noise_density(density)


@pytest.mark.parametrize("value, text", [(1e4, "10 kHz"), (1e7, "10 MHz"), (2.5e6, "2.5 MHz"), (50, "50 Hz"), (1.2e9, "1.2 GHz")])
def test_hertz(value, text):
    assert plots.hertz(value) == text


def test_settle_ns_of_a_first_order_step():
    time = np.arange(0, 700e-9, 0.5e-9)
    output = np.where(time < 100e-9, 0.0, 0.4 * (1 - np.exp(-(time - 100e-9) / 20e-9)))
    assert plots.settle_ns(time, output) == pytest.approx(20 * np.log(100), abs=1.0)
    with pytest.raises(BenchDataError):
        plots.settle_ns(time, np.zeros_like(time))


def test_blocker_draws_a_small_png(tmp_path):
    write(tmp_path, GOOD)
    write(tmp_path, GOOD, "blocker_sweep_ss_hot_lowrc.csv")
    write(tmp_path, ["# transistors", HEADER, "level,1,50,59.9,8.8,ok"], "blocker_transistors_tt.csv")
    plots.blocker(tmp_path, tmp_path)
    width = int.from_bytes((tmp_path / "blocker.png").read_bytes()[16:20], "big")
    assert width == round(plots.WIDTH_IN * plots.DPI)
