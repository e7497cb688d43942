import numpy as np
import pytest

from meas import benches
from meas.data import BenchDataError

STEP = 2e-9
END = 27e-6


def printed(capsys):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in capsys.readouterr().out.splitlines() if "=" in line)}


def write_run(path, gains, taus, kick=20e-3):
    """A 1 MHz output whose gain changes at each range change, with an exponential kick after it."""
    time = np.arange(0, END + STEP / 2, STEP)
    changes = [0.0] + [moment for moment, _ in benches.RANGE_CHANGES]
    vout = np.zeros_like(time)
    for index, start in enumerate(changes):
        inside = time >= start
        amplitude = benches.TONE_A * 10 ** (gains[index] / 20)
        vout[inside] = amplitude * np.sin(2 * np.pi * 1e6 * time[inside])
        if index:
            vout[inside] += kick * np.exp(-(time[inside] - start) / taus[index - 1])
    np.savetxt(path / "range_switch.txt", np.column_stack([time, vout, time, 0.2 * vout]))


def test_range_switch_reads_each_gain_and_recovery(tmp_path, capsys):
    gains = [60.0, 59.8, 59.5, 60.0, 59.5, 59.8, 60.0]
    taus = [0.1e-6, 0.2e-6, 0.3e-6, 0.1e-6, 0.2e-6, 0.1e-6]
    write_run(tmp_path, gains, taus)
    benches.range_switch(tmp_path)
    figures = printed(capsys)
    for index, name in enumerate(["main", "wide", "low", "main", "low", "wide", "main"]):
        assert figures[f"gain_{index}_{name}_dbohm"] == pytest.approx(gains[index], abs=0.01)
    # A 20 mV kick decays into 2 mV after tau ln 10.
    assert figures["recovery_3_main_us"] == pytest.approx(0.3 * np.log(10), abs=0.01)
    assert figures["recovery_worst_us"] == pytest.approx(0.3 * np.log(10), abs=0.01)


@pytest.mark.parametrize("slow", [0, 5])
def test_range_switch_takes_the_slowest_change_wherever_it_lies(tmp_path, capsys, slow):
    taus = [0.1e-6] * 6
    taus[slow] = 0.4e-6
    write_run(tmp_path, [60.0] * 7, taus)
    benches.range_switch(tmp_path)
    assert printed(capsys)["recovery_worst_us"] == pytest.approx(0.4 * np.log(10), abs=0.01)


def test_range_switch_fails_when_the_output_never_rejoins_its_tone(tmp_path):
    write_run(tmp_path, [60.0] * 7, [0.1e-6, 0.1e-6, 20e-6, 0.1e-6, 0.1e-6, 0.1e-6], kick=100e-3)
    with pytest.raises(BenchDataError, match="not rejoined"):
        benches.range_switch(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_range_switch_refuses_a_missing_or_garbled_run(tmp_path, damage):
    if damage == "garbled":
        (tmp_path / "range_switch.txt").write_text("0 0.1 0 0.0\n1e-9 nan 1e-9 0.0\n")
    with pytest.raises(BenchDataError):
        benches.range_switch(tmp_path)
