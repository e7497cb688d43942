import numpy as np

from .data import BenchDataError


def db(value):
    return 20 * np.log10(np.abs(value))


def at(frequency, values, where):
    """A complex response at one frequency, interpolated in dB and phase against log frequency."""
    if not frequency[0] <= where <= frequency[-1]:
        raise BenchDataError(f"{where:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    axis = np.log10(frequency)
    magnitude = np.interp(np.log10(where), axis, db(values))
    phase = np.interp(np.log10(where), axis, np.unwrap(np.angle(values)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def bandwidth(frequency, response, reference=100e3, drop_db=3.0):
    """The first frequency above the reference where the response falls drop_db below its value there.

    The reference is the passband, well below the band edge. At 1 MHz the low range already
    lies on its slope, and a band edge taken there reads 20 to 35% high.
    """
    level = db(at(frequency, response, reference)) - drop_db
    above = frequency > reference
    points, gains = np.concatenate([[reference], frequency[above]]), np.concatenate([[level + drop_db], db(response[above])])
    below = np.nonzero(gains < level)[0]
    if not below.size:
        raise BenchDataError(f"the response never falls {drop_db:g} dB below its {reference:g} Hz value within the sweep")
    index = below[0]
    share = (gains[index - 1] - level) / (gains[index - 1] - gains[index])
    return 10 ** (np.log10(points[index - 1]) + share * (np.log10(points[index]) - np.log10(points[index - 1])))


def rejection_db(frequency, response, stop, reference=1e6):
    return float(db(at(frequency, response, reference)) - db(at(frequency, response, stop)))


def without_shunt(frequency, impedance, resistance, capacitance):
    """An impedance with a parallel resistance and capacitance taken out of it."""
    return 1 / (1 / impedance - 1 / resistance - 2j * np.pi * frequency * capacitance)


def largest(frequency, values, low, high):
    """The largest magnitude between two frequencies, ends included, and where it lies."""
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    magnitudes = np.concatenate([[abs(at(frequency, values, low))], np.abs(values[inside]), [abs(at(frequency, values, high))]])
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), float(points[index])


def tone(time, signal, frequency, start, stop):
    """Peak amplitude and phase of one tone over a window that holds a whole number of its periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise BenchDataError(f"the window of {stop - start:g} s holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise BenchDataError(f"the window {start:g} to {stop:g} s lies outside the run")
    steps = np.diff(time)
    if np.ptp(steps) > 1e-3 * np.mean(steps):
        raise BenchDataError("the samples are not evenly spaced; linearize the vectors before writing them")
    inside = (time >= start - 1e-3 * steps[0]) & (time < stop - 1e-3 * steps[0])
    if inside.sum() < 8 * round(periods):
        raise BenchDataError(f"the window holds too few samples for {frequency:g} Hz")
    samples, moments = signal[inside], time[inside]
    value = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * moments))
    return float(abs(value)), float(np.angle(value))


def loop_gain(amp_side_v, net_side_v, amp_current_i, injected_i=1.0):
    """Loop gain from two injections at a break between an amplifier output and its network.

    The first run drives a series voltage (network side minus amplifier side) and reads both sides.
    The second run injects injected_i into the network side and reads the current that the amplifier
    side then sends into the network. Middlebrook's combination of the two ratios holds for a
    bilateral loop, so the amplifier's output impedance and the network's load both count.
    """
    voltage_ratio = -amp_side_v / net_side_v
    current_ratio = -amp_current_i / (amp_current_i + injected_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loaded_gain(amp_side_v, net_side_v, amp_current_v, input_v, current_run_net_v):
    """An amplifier's gain into its real network, from the same two injections as loop_gain.

    The first run gives the amplifier's input voltage (input_v) and the current that it sends
    into the network (amp_current_v); the second gives the network side's voltage. With the
    network's admittance and the amplifier's output impedance known, the open-circuit gain is
    loaded by the network alone.
    """
    ratio = amp_side_v / net_side_v
    admittance = amp_current_v / net_side_v
    impedance = current_run_net_v * (1 - ratio)
    return (ratio + impedance * admittance) / (1 + impedance * admittance) * net_side_v / input_v


def _unity_crossing(frequency, magnitude, index):
    """Share of the step from point index to the next at which a dB magnitude crosses 0, and its frequency."""
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return share, float(10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])))


def phase_margins(frequency, gain):
    """Each unity crossing of the loop gain, as (frequency, phase margin in degrees)."""
    magnitude = db(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    crossings = []
    above = magnitude > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share, where = _unity_crossing(frequency, magnitude, index)
        crossings.append((where, float(180 + phase[index] + share * (phase[index + 1] - phase[index]))))
    return crossings


def unity_frequency(frequency, gain):
    """The lowest frequency at which a gain falls through unity."""
    magnitude = db(gain)
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if magnitude[0] <= 0 or not falls.size:
        raise BenchDataError("the gain does not fall through unity within the sweep")
    return _unity_crossing(frequency, magnitude, falls[0])[1]


def worst_margin(frequency, gain):
    crossings = phase_margins(frequency, gain)
    if db(gain[0]) <= 0:
        raise BenchDataError("the loop gain is below unity at the lowest frequency, so the loop is not closed")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise BenchDataError("the loop feeds back positively at the lowest frequency")
    if not crossings:
        raise BenchDataError("the loop gain never crosses unity within the sweep")
    return min(crossings, key=lambda crossing: crossing[1])


def settle_time(time, signal, start, tolerance, final=None):
    """Time from start until the signal last enters a band of plus and minus tolerance around its final value."""
    final = signal[-1] if final is None else final
    after = time >= start
    outside = np.nonzero(np.abs(signal[after] - final) > tolerance)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    moments = time[after]
    if last == len(moments) - 1:
        raise BenchDataError("the signal is still outside its band at the end of the run")
    return float(moments[last + 1] - start)
