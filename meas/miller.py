"""Two-stage Miller amplifier from its elements: the two-port of its differential half, and its fit."""
import numpy as np

from .data import BenchDataError, read_ac

# Element order of a parameter vector; every element is positive and is fitted on a log scale.
ELEMENTS = ("gm1", "g1", "c1", "cc", "rz", "cf", "gm2", "g2", "c2")
TWOPORT_VECTORS = ("vip", "vin", "vop", "von", "iip", "iin", "iop", "ion")

FIT_BAND = (20e6, 100e6)
FIT_SPAN = (100e3, 500e6)
OUTSIDE_WEIGHT = 0.3


def measured_twoport(path):
    """Frequency and the half-circuit Y parameters of an amplifier from the two runs of its two-port bench.

    Run 1 drives the inputs and run 2 the outputs. The pin ammeters read the current from the
    outer node into each input and out of each output pin.
    """
    frequency, vectors = read_ac(path, TWOPORT_VECTORS, sweeps=2)
    v_in = (vectors["vip"] - vectors["vin"]) / 2
    v_out = (vectors["vop"] - vectors["von"]) / 2
    i_in = (vectors["iip"] - vectors["iin"]) / 2
    i_out = -(vectors["iop"] - vectors["ion"]) / 2
    det = v_in[0] * v_out[1] - v_in[1] * v_out[0]
    if np.any(np.abs(det) < 1e-12 * np.abs(v_in[0] * v_out[1])):
        raise BenchDataError(f"{path}: the two runs do not excite the ports independently")
    y = {
        "y11": (i_in[0] * v_out[1] - i_in[1] * v_out[0]) / det,
        "y12": (v_in[0] * i_in[1] - v_in[1] * i_in[0]) / det,
        "y21": (i_out[0] * v_out[1] - i_out[1] * v_out[0]) / det,
        "y22": (v_in[0] * i_out[1] - v_in[1] * i_out[0]) / det,
    }
    return frequency, y


def element_twoport(elements, frequency):
    """Y21 and Y22 of the half circuit.

    Stage 1 drives node x, Rz in series with Cc and the direct capacitance Cf join x to the
    output, and stage 2 inverts x.
    """
    e = dict(zip(ELEMENTS, elements))
    s = 2j * np.pi * np.asarray(frequency)
    compensation = 1 / (e["rz"] + 1 / (s * e["cc"])) + s * e["cf"]
    node_x = e["g1"] + s * e["c1"] + compensation
    y21 = -e["gm1"] * (e["gm2"] - compensation) / node_x
    y22 = e["g2"] + s * e["c2"] + compensation + (e["gm2"] - compensation) * compensation / node_x
    return y21, y22


def input_capacitance(frequency, y11):
    """Capacitance of each input from Im Y11, least squares over the fit band."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if not np.any(band):
        raise BenchDataError("the two-port run does not reach the fit band")
    omega = 2 * np.pi * frequency[band]
    return float(np.sum(omega * y11[band].imag) / np.sum(omega**2))


def weights(frequency):
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    return np.where(inside, 1.0, OUTSIDE_WEIGHT)


def _residual(log_free, names, fixed, frequency, y21, y22, weight):
    elements = dict(fixed, **dict(zip(names, np.exp(log_free))))
    model21, model22 = element_twoport([elements[name] for name in ELEMENTS], frequency)
    parts = [(model21 - y21) / np.abs(y21), (model22 - y22) / np.abs(y22)]
    complex_residual = np.concatenate(parts) * np.concatenate([weight, weight])
    return np.concatenate([complex_residual.real, complex_residual.imag])


def fit_elements(frequency, y21, y22, guess, fixed, iterations=200):
    """Levenberg-Marquardt fit of the elements in guess to Y21 and Y22, weighting the fit band.

    Returns all elements and the largest relative errors of Y21 and Y22 in the fit band.
    """
    names = [name for name in ELEMENTS if name not in fixed]
    if sorted(names) != sorted(guess):
        raise ValueError(f"the guess must give exactly the free elements {names}")
    span = (frequency >= FIT_SPAN[0]) & (frequency <= FIT_SPAN[1])
    frequency, y21, y22 = frequency[span], y21[span], y22[span]
    weight = weights(frequency)
    x = np.log(np.array([guess[name] for name in names], dtype=float))
    data = (names, fixed, frequency, y21, y22, weight)
    residual = _residual(x, *data)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((residual.size, x.size))
        for index in range(x.size):
            step = np.zeros_like(x)
            step[index] = 1e-6
            jacobian[:, index] = (_residual(x + step, *data) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e10:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + np.clip(delta, -2, 2)
            trial_residual = _residual(trial, *data)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                x, residual, damping, improved = trial, trial_residual, damping / 3, True
                break
            damping *= 4
        if not improved:
            break
        settled = cost - trial_cost < 1e-12 * cost
        cost = trial_cost
        if settled:
            break
    elements = dict(fixed, **dict(zip(names, np.exp(x))))
    elements = {name: float(elements[name]) for name in ELEMENTS}
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    model21, model22 = element_twoport(list(elements.values()), frequency)
    error21 = float(np.max(np.abs(model21[band] - y21[band]) / np.abs(y21[band])))
    error22 = float(np.max(np.abs(model22[band] - y22[band]) / np.abs(y22[band])))
    return elements, error21, error22
