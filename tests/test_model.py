import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import miller, model
from meas.data import BenchDataError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(5, 9, 201)
ELEMENTS = {"gm1": 10e-3, "g1": 0.2e-3, "c1": 2e-12, "cc": 3e-12, "rz": 200.0, "cf": 0.5e-12,
            "gm2": 60e-3, "g2": 2e-3, "c2": 1e-12}


def y_of(elements):
    return miller.element_twoport([elements[name] for name in miller.ELEMENTS], FREQUENCY)


def write_twoport(path, y11, y12, y21, y22):
    """Two runs in the bench's format: inputs driven with the outputs loaded, then outputs driven."""
    columns = []
    runs = []
    for v_in, v_out in ((0.5 + 0j, -0.2 + 0.1j), (0.01 + 0j, 0.5 + 0j)):
        v_in = np.full(FREQUENCY.shape, v_in)
        v_out = np.full(FREQUENCY.shape, v_out)
        i_in = y11 * v_in + y12 * v_out
        i_out = y21 * v_in + y22 * v_out
        # half-circuit values back to pins; the output ammeters read current out of the pins
        runs.append([v_in, -v_in, v_out, -v_out, i_in, -i_in, -i_out, i_out])
    rows = []
    for run in runs:
        columns = []
        for vector in run:
            columns += [FREQUENCY, vector.real, vector.imag]
        rows.append(np.column_stack(columns))
    np.savetxt(path, np.vstack(rows))


def test_twoport_reads_back_known_parameters(tmp_path):
    y21, y22 = y_of(ELEMENTS)
    y11 = 2j * np.pi * FREQUENCY * 1e-12
    y12 = np.full(FREQUENCY.shape, -1e-6 + 0j)
    write_twoport(tmp_path / "twoport.txt", y11, y12, y21, y22)
    frequency, y = miller.measured_twoport(tmp_path / "twoport.txt")
    for name, known in (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22)):
        assert np.allclose(y[name], known, rtol=1e-6), name
    assert miller.input_capacitance(frequency, y["y11"]) == pytest.approx(1e-12, rel=1e-6)


def test_twoport_of_one_run_or_no_file_fails(tmp_path):
    y21, y22 = y_of(ELEMENTS)
    write_twoport(tmp_path / "twoport.txt", y21 * 0, y21 * 0, y21, y22)
    lines = (tmp_path / "twoport.txt").read_text().splitlines()
    (tmp_path / "one.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(BenchDataError):
        miller.measured_twoport(tmp_path / "one.txt")
    with pytest.raises(BenchDataError):
        miller.measured_twoport(tmp_path / "missing.txt")


def test_fit_finds_the_elements_from_a_poor_guess():
    y21, y22 = y_of(ELEMENTS)
    fixed = {"cc": ELEMENTS["cc"], "rz": ELEMENTS["rz"]}
    guess = {name: value * (1.6 if index % 2 else 0.6) for index, (name, value) in enumerate(ELEMENTS.items()) if name not in fixed}
    elements, error21, error22 = miller.fit_elements(FREQUENCY, y21, y22, guess, fixed)
    assert error21 < 1e-4 and error22 < 1e-4
    for name in ("gm1", "gm2", "g2", "cf"):
        assert elements[name] == pytest.approx(ELEMENTS[name], rel=1e-3), name


def test_miller_output_admittance_follows_the_second_stage():
    # Above the compensation corner Y22 tends to gm2 Cc / (Cc + C1) plus g2, so doubling gm2 must show.
    doubled = dict(ELEMENTS, gm2=2 * ELEMENTS["gm2"])
    at = np.argmin(abs(FREQUENCY - 50e6))
    plain, twice = y_of(ELEMENTS)[1][at], y_of(doubled)[1][at]
    expected = ELEMENTS["gm2"] * ELEMENTS["cc"] / (ELEMENTS["cc"] + ELEMENTS["c1"])
    assert (twice - plain).real == pytest.approx(expected, rel=0.15)


def write_limits(path, stagep, stagen, outp, outn):
    time = np.linspace(0, 240e-9, 2401)
    columns = []
    phases = ((10e-9, 50e-9), (51e-9, 90e-9), (111e-9, 150e-9), (151e-9, 190e-9), (201e-9, 240e-9))
    for values in (stagep, stagen, outp, outn):
        wave = np.zeros_like(time)
        for (start, stop), value in zip(phases, values):
            wave[(time > start) & (time <= stop)] = value
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_stage_limits_take_each_half_in_its_phase(tmp_path):
    write_limits(tmp_path / "limits.txt", (-100e-6, 400e-6, 0, 0, -48e-6), (420e-6, -110e-6, 0, 0, 52e-6),
                 (0, 0, 20e-3, -10e-3, 0), (0, 0, -12e-3, 18e-3, 0))
    limits = model.stage_limits(tmp_path / "limits.txt")
    assert limits["isrc1"] == pytest.approx(410e-6)
    assert limits["isnk1"] == pytest.approx(105e-6)
    assert limits["isrc2"] == pytest.approx(19e-3)
    assert limits["isnk2"] == pytest.approx(11e-3)
    assert limits["gm1_drawn"] == pytest.approx(5e-3)


def test_stage_limits_of_a_dead_stage_fail(tmp_path):
    write_limits(tmp_path / "limits.txt", (-100e-6, 400e-6, 0, 0, -48e-6), (420e-6, -110e-6, 0, 0, 52e-6), (0, 0, 0, 0, 0), (0, 0, 0, 0, 0))
    with pytest.raises(BenchDataError):
        model.stage_limits(tmp_path / "limits.txt")


NETLIST = """* cells
.subckt rejamp inp inn outp outn vdd vss
X0 drive_p inp vss vss sg13_lv_nmos w=1u l=1u
X1 drive_n inn vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt tia_opamp inp inn outp outn vdd vss
X0 stage1n inp vss vss sg13_lv_nmos w=1u l=1u
.ends tia_opamp
.subckt bias iref vdd vss
R1 iref vss 1k
.ends bias
"""


def test_netlist_loses_only_the_amplifiers():
    kept = model.without_cells(NETLIST, ("rejamp", "tia_opamp"))
    assert ".subckt bias" in kept and "rejamp" not in kept and "tia_opamp" not in kept
    assert model.ports(NETLIST, "tia_opamp") == ["inp", "inn", "outp", "outn", "vdd", "vss"]
    with pytest.raises(BenchDataError):
        model.ports(kept, "rejamp")


def test_probe_copy_brings_out_inner_nodes_or_fails():
    copy = model.probe_copy(NETLIST, "rejamp", ("drive_p", "drive_n"))
    assert copy.splitlines()[0] == ".subckt rejamp_probe inp inn outp outn vdd vss drive_p drive_n"
    assert copy.splitlines()[-1] == ".ends rejamp_probe"
    with pytest.raises(BenchDataError):
        model.probe_copy(NETLIST, "tia_opamp", ("stage1n", "stage1p"))


MODEL_DECK = """Macromodel two-port
.include {netlist}
.param run=1
Vvcm vcm 0 0.55
Vinp inp 0 dc 0.55 ac {{run==1 ? 0.5 : 0}}
Vinn inn 0 dc 0.55 ac {{run==1 ? 0.5 : 0}} 180
Voutp outp 0 dc 0.55 ac {{run==2 ? 0.5 : 0}}
Voutn outn 0 dc 0.55 ac {{run==2 ? 0.5 : 0}} 180
Xdut inp inn outp outn outp outn vcm vcm vcm 0 vcm vcm 0 tia_opamp
.control
set appendwrite
foreach step 1 2
  alterparam run=$step
  reset
  ac dec 20 1meg 1g
  let iip = -i(vinp)
  let iin = -i(vinn)
  wrdata twoport.txt v(inp) v(inn) v(outp) v(outn) iip iin i(voutp) i(voutn)
end
.endc
.end
"""


def test_compiled_macromodel_follows_its_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    osdi = tmp_path / "tia_opamp.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "models/tia_opamp.va"), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    netlist = tmp_path / "model.spice"
    ports = ["inp", "inn", "outp", "outn", "sensep", "sensen", "vcm", "ibias1", "ibias2", "sel", "sel_b", "vdd", "vss"]
    netlist.write_text(model.macromodel("tia_opamp", ports, dict(ELEMENTS, cin=1e-12)) + "\n")
    (tmp_path / "run.sp").write_text(MODEL_DECK.format(netlist=netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0 and "unrecognized" not in done.stdout, done.stdout[-2000:]
    frequency, y = miller.measured_twoport(tmp_path / "twoport.txt")
    y21, y22 = miller.element_twoport([ELEMENTS[name] for name in miller.ELEMENTS], frequency)
    assert np.allclose(y["y21"], y21, rtol=1e-3)
    assert np.allclose(y["y22"], y22, rtol=1e-3)
    assert miller.input_capacitance(frequency, y["y11"]) == pytest.approx(1e-12, rel=1e-3)
