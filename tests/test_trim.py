"""The trim bench's figures and the code map fitted from them."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from meas import benches
from meas.data import BenchDataError

from test_benches import printed, write_ac

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "trim_map.py"
_spec = importlib.util.spec_from_file_location("trim_map", SCRIPT)
trim_map = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_map)

FREQUENCY = np.logspace(5, 8, 121)


def write_sweeps(path, edges):
    """One appended sweep a code, each a single pole at its band edge."""
    with open(path, "w") as file:
        for edge in edges:
            response = 1000 / (1 + 1j * FREQUENCY / edge)
            np.savetxt(file, np.column_stack([FREQUENCY, response.real, response.imag]))


HIGH = 13e6 * 0.97 ** np.arange(16)
LOW = 3.5e6 * 0.96 ** np.arange(16)
WIDE = 30e6 * 0.975 ** np.arange(16)


def test_trim_reads_every_code_and_the_span_of_each_range(tmp_path, capsys):
    write_sweeps(tmp_path / "trim.txt", [*HIGH, *LOW, *WIDE])
    benches.trim(tmp_path)
    found = printed(capsys)
    assert found["bw_code0_mhz"] == pytest.approx(13.0, rel=0.003)
    assert found["bw_code15_mhz"] == pytest.approx(13 * 0.97 ** 15, rel=0.003)
    assert found["bw_low_code7_mhz"] == pytest.approx(3.5 * 0.96 ** 7, rel=0.003)
    assert found["bw_wide_code0_mhz"] == pytest.approx(30.0, rel=0.003)
    assert found["bw_wide_code9_mhz"] == pytest.approx(30 * 0.975 ** 9, rel=0.003)
    assert found["trim_span"] == pytest.approx(0.97 ** -15, rel=0.005)
    assert found["trim_span_low"] == pytest.approx(0.96 ** -15, rel=0.005)
    assert found["trim_span_wide"] == pytest.approx(0.975 ** -15, rel=0.005)


@pytest.mark.parametrize("stuck", [3, 12])
@pytest.mark.parametrize("where, name", [(1, "low range"), (2, "20 MHz range")])
def test_trim_fails_where_a_code_step_does_not_lower_the_edge(tmp_path, stuck, where, name):
    ranges = [list(HIGH), list(LOW), list(WIDE)]
    ranges[where][stuck] = ranges[where][stuck - 1]
    write_sweeps(tmp_path / "trim.txt", [edge for edges in ranges for edge in edges])
    with pytest.raises(BenchDataError, match=name):
        benches.trim(tmp_path)


@pytest.mark.parametrize("kept", [1, 2])
def test_trim_refuses_a_run_with_a_range_missing(tmp_path, kept):
    write_sweeps(tmp_path / "trim.txt", [*HIGH, *LOW, *WIDE][:16 * kept])
    with pytest.raises(BenchDataError, match="sweeps"):
        benches.trim(tmp_path)


def test_trim_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchDataError):
        benches.trim(tmp_path)


# A filter whose band edge goes as 1 / (RC)^1.3 and falls 3 % a code, on a replica of 22 ns
STEP = 0.97
POWER = 1.3


def write_corner(folder, tau_ns, order=("run.log", "post.log")):
    folder.mkdir(parents=True)
    lines = {"run.log": [f"replica_tau_ns = {tau_ns}", "trim_code = 7", "some other line"], "post.log": []}
    for suffix, untrimmed in (("", 13.0), ("_low", 3.3), ("_wide", 26.0)):
        for code in range(16):
            edge = untrimmed * (22.0 / tau_ns) ** POWER * STEP ** code
            lines["post.log"].append(f"bw{suffix}_code{code}_mhz = {edge:.6f}")
    for name in order:
        (folder / name).write_text("\n".join(lines[name]) + "\n")


def expected_map(target, untrimmed, nominal_tau):
    """centre and slope of the ideal code: untrimmed (22/tau)^POWER STEP^code = target."""
    centre = math.log(target / (untrimmed * (22.0 / nominal_tau) ** POWER)) / math.log(STEP)
    slope = POWER / -math.log(STEP)
    return centre, slope


@pytest.mark.parametrize("taus", [(22.0, 19.5, 25.0, 21.0), (25.0, 22.0, 19.5, 23.5)])
def test_map_fit_recovers_the_known_law(tmp_path, capsys, taus):
    for name, tau in zip(("tt", "ss_cold_lowrc", "ff_cold_highrc", "ss_hot_lowrc"), taus):
        write_corner(tmp_path / name, tau)
    trim_map.main(["--runs", str(tmp_path)])
    text = capsys.readouterr().out
    for suffix, untrimmed, (low, high) in (("", 13.0, (8, 13)), ("_low", 3.3, (2, 3.3)), ("_wide", 26.0, (16, 26))):
        centre, slope = expected_map(math.sqrt(low * high), untrimmed, taus[0])
        line = next(line for line in text.splitlines() if f"map_centre{suffix} =" in line)
        fitted = dict(part.split(" = ") for part in line.split(": ")[1].split(", "))
        assert float(fitted[f"map_centre{suffix}"]) == pytest.approx(centre, abs=0.1)
        assert float(fitted[f"map_slope{suffix}"]) == pytest.approx(slope, rel=0.02)


def test_map_fit_pins_the_centre_at_the_typical_replica(tmp_path):
    for name, tau in (("tt", 22.0), ("ss_cold_lowrc", 19.5), ("ff_cold_highrc", 25.0)):
        write_corner(tmp_path / name, tau)
    found = {name: trim_map.figures_of(tmp_path / name) for name in ("tt", "ss_cold_lowrc", "ff_cold_highrc")}
    taus = [found[name]["replica_tau_ns"] for name in found]
    ideal = [trim_map.ideal_code(trim_map.edges(found[name], "", name), math.sqrt(8 * 13)) for name in found]
    centre, slope = trim_map.fit(taus, ideal, 22.0)
    for tau, best in zip(taus, ideal):
        assert abs(trim_map.applied(centre, slope, 22.0, tau) - best) <= 0.5 + 0.05


def test_map_fit_refuses_a_missing_log(tmp_path):
    for name in ("tt", "ss_cold_lowrc", "ff_cold_highrc"):
        write_corner(tmp_path / name, 22.0)
    (tmp_path / "ss_cold_lowrc" / "post.log").unlink()
    with pytest.raises(trim_map.MapError, match="missing"):
        trim_map.main(["--runs", str(tmp_path)])


@pytest.mark.parametrize("damage", ["bw_code5_mhz = fast", "bw_low_code15_mhz = nan"])
def test_map_fit_refuses_a_garbled_figure(tmp_path, damage):
    for name in ("tt", "ss_cold_lowrc", "ff_cold_highrc"):
        write_corner(tmp_path / name, 22.0)
    with open(tmp_path / "tt" / "post.log", "a") as file:
        file.write(damage + "\n")
    with pytest.raises(trim_map.MapError):
        trim_map.main(["--runs", str(tmp_path)])


@pytest.mark.parametrize("missing", ["bw_low_code9_mhz", "bw_wide_code4_mhz"])
def test_map_fit_refuses_a_corner_short_of_a_code(tmp_path, missing):
    for name, tau in (("tt", 22.0), ("ss_cold_lowrc", 19.5), ("ff_cold_highrc", 25.0)):
        write_corner(tmp_path / name, tau)
    log = tmp_path / "ff_cold_highrc" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(missing + " ")))
    with pytest.raises(trim_map.MapError, match=missing):
        trim_map.main(["--runs", str(tmp_path)])


@pytest.mark.parametrize("code", [-2.5, 17.0])
def test_ideal_code_reaches_past_either_end_of_the_trim(code):
    edges = 20.0 * STEP ** np.arange(16)
    assert trim_map.ideal_code(edges, 20.0 * STEP ** code) == pytest.approx(code, abs=1e-6)


@pytest.mark.parametrize("code", [-6.5, 21.5])
def test_ideal_code_refuses_a_target_far_past_the_trim(code):
    with pytest.raises(trim_map.MapError, match="no code reaches"):
        trim_map.ideal_code(20.0 * STEP ** np.arange(16), 20.0 * STEP ** code)


def test_map_fit_refuses_a_target_that_no_code_reaches(tmp_path):
    for name, tau in (("tt", 22.0), ("ss_cold_lowrc", 10.0), ("ff_cold_highrc", 25.0)):
        write_corner(tmp_path / name, tau)
    with pytest.raises(trim_map.MapError, match="no code reaches"):
        trim_map.main(["--runs", str(tmp_path)])


def test_map_fit_refuses_corners_whose_replica_does_not_spread(tmp_path):
    for name in ("tt", "ss_cold_lowrc", "ff_cold_highrc"):
        write_corner(tmp_path / name, 22.0)
    with pytest.raises(trim_map.MapError, match="spreads less"):
        trim_map.main(["--runs", str(tmp_path)])


def test_map_fit_refuses_a_run_without_the_typical_corner(tmp_path):
    for name in ("ss_cold_lowrc", "ff_cold_highrc", "ss_hot_lowrc"):
        write_corner(tmp_path / name, 22.0)
    with pytest.raises(trim_map.MapError, match="typical"):
        trim_map.main(["--runs", str(tmp_path)])
