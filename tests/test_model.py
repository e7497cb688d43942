import os
import re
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
Vdd vdd 0 1.2
Vinp inp 0 dc 0.55 ac {{run==1 ? 0.5 : 0}}
Vinn inn 0 dc 0.55 ac {{run==1 ? 0.5 : 0}} 180
Voutp outp 0 dc 0.55 ac {{run==2 ? 0.5 : 0}}
Voutn outn 0 dc 0.55 ac {{run==2 ? 0.5 : 0}} 180
Xdut inp inn outp outn outp outn vcm vcm vcm 0 vcm 0 vdd 0 tia_opamp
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


PORTS = {
    "tia_opamp": ["inp", "inn", "outp", "outn", "sensep", "sensen", "vcm", "ibias1", "ibias2", "sel", "sel_b", "wide", "vdd", "vss"],
    "rejamp": ["inp", "inn", "outp", "outn", "sensep", "sensen", "vcm", "ibias1", "ibias2", "wide", "vdd", "vss"],
}


def run_model(folder, name, elements, deck):
    """Compiles one macromodel, writes its card with the given elements and runs the deck; returns ngspice's output."""
    for tool in ("openvaf", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    osdi = folder / f"{name}.osdi"
    done = subprocess.run(["openvaf", str(ROOT / f"models/{name}.va"), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    netlist = folder / "model.spice"
    netlist.write_text(model.macromodel(name, PORTS[name], elements) + "\n")
    (folder / "run.sp").write_text(deck.format(netlist=netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and "unrecognized" not in done.stdout, done.stdout[-2000:]
    return done.stdout


def test_compiled_macromodel_follows_its_equations(tmp_path):
    # A sharp rail limit leaves the outputs at VCM with the whole stage current.
    sharp = {"headroom_vdd": 0, "soft_vdd": 1e-3, "headroom_vss": 0, "soft_vss": 1e-3}
    run_model(tmp_path, "tia_opamp", dict(ELEMENTS, cin=1e-12, **sharp), MODEL_DECK)
    frequency, y = miller.measured_twoport(tmp_path / "twoport.txt")
    y21, y22 = miller.element_twoport([ELEMENTS[name] for name in miller.ELEMENTS], frequency)
    assert np.allclose(y["y21"], y21, rtol=1e-3)
    assert np.allclose(y["y22"], y22, rtol=1e-3)
    assert miller.input_capacitance(frequency, y["y11"]) == pytest.approx(1e-12, rel=1e-3)


# RAIL LIMIT

RAILS = {"headroom_vdd": 30e-3, "soft_vdd": 150e-3, "headroom_vss": -10e-3, "soft_vss": 80e-3}
SWING = {"g2": 2e-3, "isrc2": 20e-3, "isnk2": 15e-3, "vdd": 1.2, "vcm": 0.55}


def write_swing(path, rails=RAILS, spread=0.0, slew=False):
    """A swing run whose outputs follow the model's rail limit exactly in both windows.

    Each output is offset from the fitted room by +spread on outp and -spread on outn, which
    the mean of both outputs must remove.
    """
    time = np.arange(0, 190.05e-9, 0.1e-9)
    waves = {"vdd": np.full(time.shape, SWING["vdd"]), "vcm": np.full(time.shape, SWING["vcm"])}
    for side in ("outp", "outn"):
        waves[side] = np.full(time.shape, SWING["vcm"])
        waves[f"i{side}"] = np.zeros(time.shape)
    for (start, stop), (high, low) in zip(((50e-9, 90e-9), (140e-9, 180e-9)), (("outp", "outn"), ("outn", "outp"))):
        ramp = (time >= start) & (time <= stop)
        share = 0.05 + 0.55 * (time[ramp] - start) / (stop - start)
        for rail, side in (("vdd", high), ("vss", low)):
            offset = spread if side == "outp" else -spread
            room = rails[f"headroom_{rail}"] + offset + rails[f"soft_{rail}"] * model.room_over_soft(share)
            if rail == "vdd":
                output = SWING["vdd"] - room
                current = share * SWING["isrc2"] - SWING["g2"] * (output - SWING["vcm"])
            else:
                output = room
                current = -share * SWING["isnk2"] - SWING["g2"] * (output - SWING["vcm"])
            if slew:
                output = output + 0.03 * np.sin(2 * np.pi * 100e6 * time[ramp])
            waves[side][ramp] = output
            waves[f"i{side}"][ramp] = current
    np.savetxt(path, np.column_stack([column for name in model.SWING_VECTORS for column in (time, waves[name])]))


def fit_swing(path):
    return model.rail_limits(path, SWING["g2"], SWING["isrc2"], SWING["isnk2"])


def model_room(room, soft):
    """The room function of the Verilog-A models."""
    x = room / soft
    return x / (1 + x**4) ** 0.25


def test_room_over_soft_inverts_the_model_room():
    share = np.linspace(-0.9, 0.9, 37)
    assert np.allclose(model_room(model.room_over_soft(share), 1), share, atol=1e-12)
    assert model.room_over_soft(0.5) == pytest.approx(0.5 / (1 - 0.0625) ** 0.25)
    with pytest.raises(BenchDataError):
        model.room_over_soft([0.2, 1.0])


def test_rail_limits_read_back_known_parameters(tmp_path):
    write_swing(tmp_path / "swing.txt")
    fitted = fit_swing(tmp_path / "swing.txt")
    assert set(fitted) == set(RAILS)
    for name, known in RAILS.items():
        assert fitted[name] == pytest.approx(known, abs=0.2e-3), name


def test_rail_limits_take_the_mean_of_both_outputs_in_either_order(tmp_path):
    for spread in (4e-3, -4e-3):
        write_swing(tmp_path / "swing.txt", spread=spread)
        fitted = fit_swing(tmp_path / "swing.txt")
        for name, known in RAILS.items():
            assert fitted[name] == pytest.approx(known, abs=0.2e-3), (spread, name)


def test_rail_limits_keep_each_rail_apart(tmp_path):
    swapped = {"headroom_vdd": RAILS["headroom_vss"], "soft_vdd": RAILS["soft_vss"],
               "headroom_vss": RAILS["headroom_vdd"], "soft_vss": RAILS["soft_vdd"]}
    write_swing(tmp_path / "swing.txt", rails=swapped)
    fitted = fit_swing(tmp_path / "swing.txt")
    for name, known in swapped.items():
        assert fitted[name] == pytest.approx(known, abs=0.2e-3), name


def test_rail_limits_of_a_slewing_output_fail(tmp_path):
    write_swing(tmp_path / "swing.txt", slew=True)
    with pytest.raises(BenchDataError):
        fit_swing(tmp_path / "swing.txt")


def test_rail_limits_of_an_output_that_never_moves_fail(tmp_path):
    time = np.arange(0, 190.05e-9, 0.1e-9)
    flat = {"vdd": 1.2, "outp": 1.19, "outn": 0.01, "vcm": 0.55, "ioutp": 0, "ioutn": 0}
    np.savetxt(tmp_path / "swing.txt",
               np.column_stack([column for name in model.SWING_VECTORS for column in (time, np.full(time.shape, flat[name]))]))
    with pytest.raises(BenchDataError):
        fit_swing(tmp_path / "swing.txt")


def test_rail_limits_of_a_missing_or_garbled_run_fail(tmp_path):
    with pytest.raises(BenchDataError):
        fit_swing(tmp_path / "missing.txt")
    write_swing(tmp_path / "swing.txt")
    lines = (tmp_path / "swing.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:300]) + "\n")
    with pytest.raises(BenchDataError):
        fit_swing(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join([*lines[:600], "1e-7 nan " + lines[600], *lines[601:]]) + "\n")
    with pytest.raises(BenchDataError):
        fit_swing(tmp_path / "garbled.txt")
    columns = [" ".join(line.split()[:-2]) for line in lines]
    (tmp_path / "columns.txt").write_text("\n".join(columns) + "\n")
    with pytest.raises(BenchDataError):
        fit_swing(tmp_path / "columns.txt")


def shifted_swing(source, target, shifts):
    table = np.loadtxt(source)
    for name, shift in shifts.items():
        table[:, 2 * model.SWING_VECTORS.index(name) + 1] += shift
    np.savetxt(target, table)


def test_swing_error_takes_the_worse_output_in_either_order(tmp_path):
    write_swing(tmp_path / "transistors.txt")
    for shifts in ({"outp": 3e-3, "outn": -5e-3}, {"outp": -5e-3, "outn": 3e-3}):
        shifted_swing(tmp_path / "transistors.txt", tmp_path / "model.txt", shifts)
        assert model.swing_error(tmp_path / "transistors.txt", tmp_path / "model.txt") == pytest.approx(5e-3, rel=1e-6)


def test_swing_error_counts_only_the_fit_windows(tmp_path):
    write_swing(tmp_path / "transistors.txt")
    table = np.loadtxt(tmp_path / "transistors.txt")
    table[table[:, 0] < 20e-9, 2 * model.SWING_VECTORS.index("outp") + 1] += 0.5
    np.savetxt(tmp_path / "model.txt", table)
    assert model.swing_error(tmp_path / "transistors.txt", tmp_path / "model.txt") == pytest.approx(0, abs=1e-9)
    with pytest.raises(BenchDataError):
        model.swing_error(tmp_path / "transistors.txt", tmp_path / "missing.txt")


CLIP_DECK = """Macromodel overdriven into resistors
.include {{netlist}}
Vvcm vcm 0 0.55
Vdd vdd 0 1.2
Vinp inp 0 0.65
Vinn inn 0 0.45
Vfarp farp 0 {farp}
Vfarn farn 0 {farn}
Rloadp outp farp {load}
Rloadn outn farn {load}
Xdut inp inn outp outn outp outn vcm vcm vcm {extra}vdd 0 {name}
.control
op
print v(outp) v(outn)
.endc
.end
"""
# The common-mode hold is weakened so that it does not fight the overdriven stage, whose
# outputs then settle where the rail limit alone puts them.
CLIP_RAILS = {"headroom_vdd": 50e-3, "soft_vdd": 100e-3, "headroom_vss": 80e-3, "soft_vss": 150e-3,
              "isrc2": 19e-3, "isnk2": 16e-3, "g2": 2e-3, "gcm": 1e-4}


def clipped_outputs(folder, name, load, farp, farn):
    extra = "vcm vcm 0 " if name == "tia_opamp" else "0 "
    deck = CLIP_DECK.format(load=load, farp=farp, farn=farn, extra=extra, name=name)
    text = run_model(folder, name, dict(CLIP_RAILS), deck)
    levels = dict(re.findall(r"^v\((out[pn])\)\s*=\s*(\S+)", text, re.MULTILINE))
    assert set(levels) == {"outp", "outn"}, text[-2000:]
    return float(levels["outp"]), float(levels["outn"])


def expected_level(rail, load, far):
    """Where an overdriven output settles on its rail limit into a resistor to far, from the model's equation."""
    if rail == "vdd":
        def excess(v):
            return CLIP_RAILS["isrc2"] * model_room(1.2 - v - CLIP_RAILS["headroom_vdd"], CLIP_RAILS["soft_vdd"]) \
                - CLIP_RAILS["g2"] * (v - 0.55) - (v - far) / load
        low, high = 0.55, 3.0
    else:
        def excess(v):
            return -CLIP_RAILS["isnk2"] * model_room(v - CLIP_RAILS["headroom_vss"], CLIP_RAILS["soft_vss"]) \
                - CLIP_RAILS["g2"] * (v - 0.55) - (v - far) / load
        low, high = -2.0, 0.55
    for _ in range(100):
        middle = (low + high) / 2
        if (excess(middle) > 0) == (excess(low) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("name", ["tia_opamp", "rejamp"])
def test_compiled_model_settles_on_its_rail_limits(tmp_path, name):
    # Without the limit, 19 mA into 100 Ohm would put outp near 2.1 V.
    outp, outn = clipped_outputs(tmp_path, name, 100, 0.55, 0.55)
    assert outp == pytest.approx(expected_level("vdd", 100, 0.55), abs=2e-3)
    assert outn == pytest.approx(expected_level("vss", 100, 0.55), abs=2e-3)
    assert 1.2 - 0.3 < outp < 1.2 and 0 < outn < 0.3


@pytest.mark.parametrize("name", ["tia_opamp", "rejamp"])
def test_compiled_model_stays_inside_its_rails_when_pulled_beyond(tmp_path, name):
    outp, outn = clipped_outputs(tmp_path, name, 1e3, 2.0, -0.8)
    assert outp == pytest.approx(expected_level("vdd", 1e3, 2.0), abs=2e-3)
    assert outn == pytest.approx(expected_level("vss", 1e3, -0.8), abs=2e-3)
    assert 1.2 - 0.3 < outp < 1.2 and 0 < outn < 0.3


NODE_DECK = """Macromodel first stage overdriven
.include {netlist}
Vvcm vcm 0 0.55
Vdd vdd 0 1.2
Vinp inp 0 {inp}
Vinn inn 0 {inn}
Voutp outp 0 0.55
Voutn outn 0 0.55
Xdut inp inn outp outn outp outn vcm vcm vcm vcm vcm 0 vdd 0 tia_opamp
.control
op
print v(n.xdut.ntia_opamp#stage1p) v(n.xdut.ntia_opamp#stage1n)
.endc
.end
"""
NODE_ELEMENTS = {"gm1": 20e-3, "g1": 0.25e-3, "isrc1": 1e-3, "isnk1": 0.6e-3, "gm2": 40e-3, "isrc2": 20e-3, "isnk2": 10e-3}


def expected_node(current):
    """Where a first-stage node settles for a given stage current, from the model's node equation."""
    reach = 3 * (NODE_ELEMENTS["isnk2"] if current > 0 else NODE_ELEMENTS["isrc2"]) / NODE_ELEMENTS["gm2"]
    limit = NODE_ELEMENTS["isrc1"] if current > 0 else NODE_ELEMENTS["isnk1"]
    low, high = sorted((0.0, current / NODE_ELEMENTS["g1"]))
    for _ in range(100):
        middle = (low + high) / 2
        if NODE_ELEMENTS["g1"] * middle + limit * (middle / reach) ** 9 - current > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_compiled_model_holds_its_first_stage_nodes(tmp_path, step):
    deck = NODE_DECK.format(netlist="{netlist}", inp=0.55 + step / 2, inn=0.55 - step / 2)
    text = run_model(tmp_path, "tia_opamp", dict(NODE_ELEMENTS), deck)
    levels = dict(re.findall(r"^v\(n\.xdut\.ntia_opamp#(stage1[pn])\)\s*=\s*(\S+)", text, re.MULTILINE))
    assert set(levels) == {"stage1p", "stage1n"}, text[-2000:]
    # Each node takes the stage current that the model's first stage gives it.
    def stage_current(drive):
        limit = NODE_ELEMENTS["isrc1"] if drive >= 0 else NODE_ELEMENTS["isnk1"]
        return drive / (1 + (drive / limit) ** 4) ** 0.25

    for node, sign in (("stage1p", -1), ("stage1n", 1)):
        current = stage_current(sign * NODE_ELEMENTS["gm1"] * step / 2)
        assert float(levels[node]) == pytest.approx(expected_node(current), abs=1e-3), node
    # Unbounded, the pushed node would sit at isrc1 / g1, 4 V.
    assert max(abs(float(value)) for value in levels.values()) < 3 * NODE_ELEMENTS["isrc2"] / NODE_ELEMENTS["gm2"] * 1.01
