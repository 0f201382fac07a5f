"""Bench measurements"""

import math

import numpy as np


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and a dict of the named columns; a missing file,
    column or number raises, so a bench that wrote nothing fails.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    lower = [name.lower() for name in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    columns = {}
    for name in names:
        key = name.lower()
        if key not in lower:
            raise KeyError(f"{path}: no column {name}")
        columns[name] = data[:, lower.index(key)]
    return data[:, 0], columns


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, when):
    """Linear interpolation of value at the given times; outside the record raises."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError("sample time outside the record")
    return np.interp(when, time, value)


def logic_level(value, vdd):
    """0/1 from a voltage, refusing levels that are neither."""
    value = np.asarray(value, dtype=float)
    low = value < 0.3 * vdd
    high = value > 0.7 * vdd
    if not np.all(low | high):
        raise ValueError("logic level between 30% and 70% of vdd")
    return high.astype(int)


def average_power(time, voltages, currents, start, stop):
    """Mean power delivered by bench sources over [start, stop], in watts.

    Each source delivers -v*i, with ngspice's branch current flowing into the
    positive terminal.
    """
    if len(voltages) != len(currents) or not voltages:
        raise ValueError("need one voltage and one current for each source")
    if not start < stop:
        raise ValueError("empty power window")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise ValueError("power window holds fewer than two points")
    window = time[mask]
    total = np.zeros(window.size)
    for voltage, current in zip(voltages, currents):
        total -= np.asarray(voltage)[mask] * np.asarray(current)[mask]
    energy = np.sum((total[1:] + total[:-1]) * np.diff(window)) / 2
    return float(energy / (window[-1] - window[0]))


def worst_error(measured, ideal):
    """The error of largest magnitude, signed, and its index."""
    error = np.asarray(measured, dtype=float) - np.asarray(ideal, dtype=float)
    if error.size == 0:
        raise ValueError("no samples to compare")
    if not np.all(np.isfinite(error)):
        raise ValueError("non-finite sample")
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), index


def settling_error_pct(time, value, start, window, final, step):
    """Error of value at start + window against final, as % of the step size."""
    if step == 0:
        raise ValueError("zero step")
    at = sample_at(time, value, start + window)[0]
    return 100.0 * abs(at - final) / abs(step)


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain T(f) at its last downward unity crossing.

    loop_gain is complex, with the phase of a stable negative-feedback loop
    starting near 0 (or near +90 degrees where a bias hold opens the loop at
    low frequency). The phase is unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if down.size == 0:
        raise ValueError("loop gain never crosses unity going down")
    k = down[-1] + 1
    f0, f1 = math.log(frequency[k - 1]), math.log(frequency[k])
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    crossing = f0 + (0 - m0) * (f1 - f0) / (m1 - m0)
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = np.interp(crossing, np.log(frequency), phase)
    return 180.0 + math.degrees(phase_at)


def swing_vpp(output, gain, drop_db=6.0):
    """Width of the output range around the gain peak where gain stays within drop_db of it."""
    output = np.asarray(output, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if output.size < 3 or np.any(np.diff(output) <= 0):
        raise ValueError("output must rise monotonically")
    peak = int(np.argmax(gain))
    floor = gain[peak] * 10 ** (-drop_db / 20)
    low = peak
    while low > 0 and gain[low - 1] >= floor:
        low -= 1
    high = peak
    while high < gain.size - 1 and gain[high + 1] >= floor:
        high += 1
    return float(output[high] - output[low])
