import numpy as np
import pytest

from meas import figures
from meas.data import BenchDataError

FREQUENCY = np.logspace(5, 9, 401)


def single_pole(corner):
    return 1 / (1 + 1j * FREQUENCY / corner)


def test_at_reads_a_pole_between_points():
    value = figures.at(FREQUENCY, 1000 * single_pole(10e6), 12.5e6)
    expected = 1000 / (1 + 1j * 1.25)
    assert abs(value) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(value) == pytest.approx(np.angle(expected), abs=2e-3)


def test_at_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(BenchDataError):
        figures.at(FREQUENCY, single_pole(10e6), 2e9)


def test_bandwidth_of_a_single_pole():
    # Against the 100 kHz gain the -3 dB point of a 10 MHz pole lies at 9.9995 MHz.
    reference = abs(1 / (1 + 1j * 0.01))
    exact = 10e6 * np.sqrt(1 / (reference ** 2 * 10 ** (-0.3)) - 1)
    assert figures.bandwidth(FREQUENCY, single_pole(10e6)) == pytest.approx(exact, rel=2e-3)
    assert figures.bandwidth(FREQUENCY, single_pole(5e6)) == pytest.approx(exact / 2, rel=2e-3)


def test_bandwidth_is_taken_against_the_passband_not_the_1mhz_gain():
    # A 2 MHz pole lies 0.96 dB below its passband at 1 MHz. Its -3 dB point is 2.0 MHz, and
    # against the 1 MHz gain it would read 2.45 MHz.
    response = single_pole(2e6)
    assert figures.db(figures.at(FREQUENCY, response, 100e3)) - figures.db(figures.at(FREQUENCY, response, 1e6)) == pytest.approx(0.96, abs=0.01)
    assert figures.bandwidth(FREQUENCY, response) == pytest.approx(2e6 * np.sqrt((1 + 0.05 ** 2) / 10 ** (-0.3) - 1), rel=2e-3)
    assert figures.bandwidth(FREQUENCY, response) < 2.05e6


def test_without_shunt_takes_the_source_out():
    own = 10 + 2j * np.pi * FREQUENCY * 5e-9
    measured = 1 / (1 / own + 1 / 2e3 + 2j * np.pi * FREQUENCY * 2e-12)
    assert np.allclose(figures.without_shunt(FREQUENCY, measured, 2e3, 2e-12), own, rtol=1e-9)
    for resistance, capacitance in ((1e3, 2e-12), (2e3, 4e-12), (2e3, 0.0)):
        assert abs(figures.without_shunt(FREQUENCY, measured, resistance, capacitance)[-1] - own[-1]) > 0.01 * abs(own[-1])


def test_bandwidth_takes_the_first_fall_past_a_peak():
    peaked = single_pole(10e6) * (1 + 0.5 * np.exp(-((np.log10(FREQUENCY) - 6.5) / 0.1) ** 2))
    assert figures.bandwidth(FREQUENCY, peaked) > 9e6


def test_bandwidth_fails_when_the_response_never_falls():
    with pytest.raises(BenchDataError):
        figures.bandwidth(FREQUENCY, np.ones_like(FREQUENCY) + 0j)


def test_rejection_is_positive_for_a_falling_response():
    response = single_pole(10e6) ** 2
    expected = 20 * np.log10(abs(1 + 5j) ** 2 / abs(1 + 0.1j) ** 2)
    assert figures.rejection_db(FREQUENCY, response, 50e6) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("heights", [(30.0, 12.0), (12.0, 30.0)])
def test_largest_finds_the_higher_peak_in_either_order(heights):
    bumps = [(height, centre) for height, centre in zip(heights, (50e6, 150e6))]
    values = 1 + sum(height * np.exp(-((np.log10(FREQUENCY) - np.log10(centre)) / 0.05) ** 2) for height, centre in bumps)
    worst, where = figures.largest(FREQUENCY, values + 0j, 40e6, 200e6)
    expected = max(bumps)
    assert worst == pytest.approx(1 + expected[0], rel=0.02)
    assert where == pytest.approx(expected[1], rel=0.03)


def test_largest_counts_the_band_edges():
    worst, where = figures.largest(FREQUENCY, 1000 * single_pole(1e6), 40e6, 200e6)
    assert where == 40e6
    assert worst == pytest.approx(1000 / abs(1 + 40j), rel=1e-3)


def uniform(stop=1.4e-6, step=0.1e-9):
    return np.arange(0, stop + step / 2, step)


def test_tone_reads_amplitude_and_phase():
    time = uniform()
    wave = 0.2 + 3e-3 * np.sin(2 * np.pi * 10e6 * time) + 0.5 * np.cos(2 * np.pi * 50e6 * time) + 0.4 * np.sin(2 * np.pi * 90e6 * time)
    amplitude, phase = figures.tone(time, wave, 10e6, 0.4e-6, 1.4e-6)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-3)
    amplitude, phase = figures.tone(time, wave, 50e6, 0.4e-6, 1.4e-6)
    assert amplitude == pytest.approx(0.5, rel=1e-4)
    assert phase == pytest.approx(0, abs=1e-4)


def test_tone_needs_a_coherent_even_window():
    time = uniform()
    wave = np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(BenchDataError):
        figures.tone(time, wave, 10e6, 0.4e-6, 1.35e-6)
    with pytest.raises(BenchDataError):
        figures.tone(time, wave, 10e6, 0.4e-6, 1.5e-6)
    uneven = np.sort(np.concatenate([time, [0.7e-6 + 0.03e-9]]))
    with pytest.raises(BenchDataError):
        figures.tone(uneven, np.sin(2 * np.pi * 10e6 * uneven), 10e6, 0.4e-6, 1.4e-6)


def two_pole_loop(dc_gain, first, second):
    return dc_gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def injections(loop, amplifier_impedance, network_admittance):
    """What the two probe runs read for a loop -A H / (1 + Z Y) with a unilateral amplifier."""
    forward = -loop * (1 + amplifier_impedance * network_admittance)
    ratio = forward - amplifier_impedance * network_admittance
    net_v = 1 / (1 - ratio)
    current_run_net_v = amplifier_impedance / (1 - ratio)
    return ratio * net_v, net_v, network_admittance * current_run_net_v - 1


def test_loaded_gain_recovers_the_amplifier_into_its_network():
    gain = 1000 / (1 + 1j * FREQUENCY / 1e6)
    feedback = 0.1 / (1 + 1j * FREQUENCY / 50e6)
    impedance, admittance = 50.0 + 2j * np.pi * FREQUENCY * 1e-9, 1 / 500 + 2j * np.pi * FREQUENCY * 40e-12
    loop = gain * feedback / (1 + impedance * admittance)
    amplifier, network, current = injections(loop, impedance, admittance)
    voltage_run_current = admittance * network
    current_run_net_v = impedance / (1 - amplifier / network)
    found = figures.loaded_gain(amplifier, network, voltage_run_current, -feedback * network, current_run_net_v)
    assert np.allclose(found, gain / (1 + impedance * admittance), rtol=1e-9)


def test_loop_gain_recovers_a_loaded_loop():
    loop = two_pole_loop(1000, 1e6, 300e6)
    impedance, admittance = 50.0 + 2j * np.pi * FREQUENCY * 1e-9, 1 / 500 + 2j * np.pi * FREQUENCY * 40e-12
    found = figures.loop_gain(*injections(loop, impedance, admittance))
    assert np.allclose(found, loop, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    loop = two_pole_loop(1000, 1e6, 300e6)
    crossing = np.sqrt(-(1e6 ** 2 + 300e6 ** 2) / 2 + np.sqrt((1e6 ** 2 + 300e6 ** 2) ** 2 / 4 + 1e6 ** 2 * 300e6 ** 2 * (1000 ** 2 - 1)))
    expected = 180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / 300e6))
    where, margin = figures.worst_margin(FREQUENCY, loop)
    assert where == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("late_phase", [-60.0, -170.0])
def test_worst_margin_takes_the_lowest_of_several_crossings(late_phase):
    decades = np.log10(FREQUENCY)
    magnitude = np.interp(decades, [5, 7, 7.3, 7.6, 8, 9], [40, -5, 5, 5, -20, -60])
    phase = np.interp(decades, [5, 6.7, 8, 9], [-10, -130 if late_phase > -90 else -40, late_phase, late_phase])
    loop = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    crossings = figures.phase_margins(FREQUENCY, loop)
    assert len(crossings) == 3
    margins = [margin for _, margin in crossings]
    assert margins == sorted(margins, reverse=late_phase < -90)
    assert figures.worst_margin(FREQUENCY, loop)[1] == pytest.approx(min(margins))


def test_worst_margin_refuses_positive_feedback_and_open_loops():
    with pytest.raises(BenchDataError):
        figures.worst_margin(FREQUENCY, -two_pole_loop(1000, 1e6, 300e6))
    with pytest.raises(BenchDataError):
        figures.worst_margin(FREQUENCY, two_pole_loop(0.5, 1e6, 300e6))


@pytest.mark.parametrize("size", [0.4, -0.4])
def test_settle_time_of_an_exponential_step_either_way(size):
    time = np.linspace(0, 1e-6, 20001)
    wave = np.where(time < 100e-9, 0.0, size * (1 - np.exp(-(time - 100e-9) / 20e-9)))
    settled = figures.settle_time(time, wave, 100e-9, 0.01 * abs(size), final=size)
    assert settled == pytest.approx(20e-9 * np.log(100), rel=0.01)


def test_settle_time_fails_while_still_moving():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BenchDataError):
        figures.settle_time(time, np.cos(2 * np.pi * 5e6 * time), 0, 0.01, final=0)


def test_unity_frequency_of_a_single_pole_amplifier():
    assert figures.unity_frequency(FREQUENCY, 500 / (1 + 1j * FREQUENCY / 1e6)) == pytest.approx(500e6, rel=0.01)
    with pytest.raises(BenchDataError):
        figures.unity_frequency(FREQUENCY, 1e6 / (1 + 1j * FREQUENCY / 1e6))
    with pytest.raises(BenchDataError):
        figures.unity_frequency(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))
    decades = np.log10(FREQUENCY)
    rising_again = 10 ** (np.interp(decades, [5, 8, 8.5, 9], [40, -10, 10, 10]) / 20) + 0j
    assert figures.unity_frequency(FREQUENCY, rising_again) == pytest.approx(10 ** 7.4, rel=0.01)
