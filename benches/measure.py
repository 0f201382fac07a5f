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


# Stage benches: loops, clock phases, swing, start-up and device stress

def read_complex_table(path, names):
    """Read an ngspice wrdata file of complex AC vectors.

    wrdata writes each complex vector as two columns under the same name, the
    real part first. Returns the frequency column and a dict of complex arrays.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    lower = [name.lower() for name in header]
    columns = {}
    for name in names:
        key = name.lower()
        if key not in lower:
            raise KeyError(f"{path}: no column {name}")
        index = lower.index(key)
        if index + 1 >= len(lower) or lower[index + 1] != key:
            raise ValueError(f"{path}: {name} is not a complex vector")
        columns[name] = data[:, index] + 1j * data[:, index + 1]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data[:, 0], columns


def middlebrook_loop(sent, returned, current_returned, injected):
    """Loop gain at a break from a voltage and a current injection.

    sent and returned are the voltages on the two sides of the series source
    (the side that drives the loop and the side that the loop drives back).
    current_returned is the current through that source towards the returning
    side while the injected current flows into the node. Both ratios are
    combined as (Tv Ti - 1) / (Tv + Ti + 2), which removes the loading of the
    break.
    """
    voltage_ratio = -np.asarray(returned) / np.asarray(sent)
    current_returned = np.asarray(current_returned)
    current_ratio = current_returned / (injected - current_returned)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def two_node_loop(a_from_a, b_from_a, a_from_b, b_from_b):
    """Loop gain through two nodes from a current injected at each in turn.

    x_from_y is the voltage at node x with the current injected at node y.
    With Z the two-node impedance matrix, T = -Z12 Z21 / (Z11 Z22), which
    equals the return ratio of a loop broken at either node where the path
    between the nodes is one-way.
    """
    return -(np.asarray(a_from_b) * np.asarray(b_from_a)) / (np.asarray(a_from_a) * np.asarray(b_from_b))


def loop_figures(frequency, loop):
    """Phase margin (deg), unity-gain frequency (Hz) and low-frequency gain (dB) of a loop.

    Returns None where the loop gain stays below unity. A loop whose phase at
    the lowest frequency is more than 90 degrees from zero is positive feedback
    or wrongly broken, and raises. The margin is 180 degrees plus the phase at
    the last downward unity crossing, with that phase taken in (-360, 0], so it
    does not depend on how the phase turned on the way there (a loop whose
    phase turns back through 180 degrees above unity has poles of its own in the
    right half plane). A negative margin remains negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if not np.all(np.isfinite(loop)):
        raise ValueError("non-finite loop gain")
    if np.max(np.abs(loop)) < 1:
        return None
    if abs(math.degrees(np.angle(loop[0]))) > 90:
        raise ValueError("loop phase at the lowest frequency is more than 90 degrees from zero")
    magnitude = np.abs(loop)
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if down.size == 0:
        raise ValueError("loop gain never crosses unity going down")
    k = down[-1]
    f0, f1 = math.log(frequency[k]), math.log(frequency[k + 1])
    m0, m1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    crossing = f0 - m0 * (f1 - f0) / (m1 - m0)
    first = math.degrees(np.angle(loop[k]))
    step = math.degrees(np.angle(loop[k + 1] / loop[k]))
    at = first + step * (crossing - f0) / (f1 - f0)
    at = at % 360.0 - 360.0 if at % 360.0 else 0.0
    return 180.0 + at, math.exp(crossing), 20 * math.log10(magnitude[0])


def phase_reversals(frequency, loop):
    """Frequencies below the last unity crossing where a loop above unity gain passes 180 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    last = down[-1] if down.size else frequency.size - 1
    phase = np.angle(loop)
    passes = np.nonzero((np.abs(np.diff(phase)) > np.pi) & (magnitude[:-1] >= 1))[0]
    return frequency[passes[passes < last]]


def high_phases(time, phase, vdd):
    """Start and end of every complete high interval of a clock phase."""
    rises = crossings(time, phase, vdd / 2, rising=True)
    falls = crossings(time, phase, vdd / 2, rising=False)
    starts, ends = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            starts.append(rise)
            ends.append(later[0])
    return np.array(starts), np.array(ends)


def phase_end_reads(starts, ends, early_falls, margin):
    """Read time at the end of each phase: the early phase's fall inside it, less margin."""
    reads = []
    for start, end in zip(starts, ends):
        inside = early_falls[(early_falls > start) & (early_falls <= end)]
        if inside.size == 0:
            raise ValueError(f"no early-phase fall in the phase at {start * 1e9:.2f} ns")
        reads.append(inside[-1] - margin)
    return np.array(reads)


def convergence_factor(deviations, floor, minimum=3):
    """Factor r of a decay d[k+1] = r d[k], by least squares over the leading run above floor."""
    deviations = np.asarray(deviations, dtype=float)
    if not np.all(np.isfinite(deviations)):
        raise ValueError("non-finite deviation")
    above = np.abs(deviations) > floor
    count = int(np.argmin(above)) if not np.all(above) else deviations.size
    if count < max(minimum, 2):
        raise ValueError(f"only {count} deviations above {floor:g}, need {max(minimum, 2)}")
    used = deviations[:count]
    return float(np.sum(used[:-1] * used[1:]) / np.sum(used[:-1] ** 2))


def _band_edge(gain, floor, inside, outside, level):
    fraction = (gain[inside] - floor) / (gain[inside] - gain[outside])
    return level[inside] + fraction * (level[outside] - level[inside])


def ota_swing(differential_input, positive, negative, drop_db=6.0):
    """Per-side swing around the common mode and peak gain of an amplifier read step by step.

    Each step gives the amplifier's differential input and both outputs at the
    end of an amplification phase. The incremental gain at an inner step is the
    centred difference of the differential output over that of the input. The
    band is the run of steps around the peak whose gain stays within drop_db of
    it, its edges interpolated between steps. The common mode is read where the
    differential output is zero. Each side swings twice its smaller excursion
    from that common mode inside the band, and the smaller side is returned with
    the peak gain and the common mode. The last value is True where the band
    reaches an end of the staircase, so the swing is only a lower bound.
    """
    vin = np.asarray(differential_input, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if not (vin.size == positive.size == negative.size) or vin.size < 5:
        raise ValueError("need at least five steps of input and both outputs")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise ValueError("non-finite sample")
    output = positive - negative
    order = np.argsort(output)
    vin, positive, negative, output = vin[order], positive[order], negative[order], output[order]
    if np.any(np.diff(output) <= 0):
        raise ValueError("two steps give the same differential output")
    if not output[0] < 0 < output[-1]:
        raise ValueError("the staircase does not cross zero differential output")
    step = vin[2:] - vin[:-2]
    if np.any(step == 0):
        raise ValueError("the amplifier input did not move between steps")
    gain = (output[2:] - output[:-2]) / step
    peak = int(np.argmax(np.abs(gain)))
    gain = gain * np.sign(gain[peak])
    inner_positive, inner_negative = positive[1:-1], negative[1:-1]
    floor = gain[peak] * 10 ** (-drop_db / 20)
    low = peak
    while low > 0 and gain[low - 1] >= floor:
        low -= 1
    high = peak
    while high < gain.size - 1 and gain[high + 1] >= floor:
        high += 1
    bounded = low == 0 or high == gain.size - 1
    edges = {}
    for name, level in (("positive", inner_positive), ("negative", inner_negative)):
        first = level[low] if low == 0 else _band_edge(gain, floor, low, low - 1, level)
        last = level[high] if high == gain.size - 1 else _band_edge(gain, floor, high, high + 1, level)
        edges[name] = (first, last)
    common = (np.interp(0.0, output, positive) + np.interp(0.0, output, negative)) / 2
    swings = []
    for first, last in edges.values():
        top, bottom = max(first, last), min(first, last)
        if not bottom <= common <= top:
            raise ValueError("the common mode lies outside the band")
        swings.append(2 * min(top - common, common - bottom))
    return float(min(swings)), float(gain[peak]), float(common), bool(bounded)


def startup_figures(time, common, residue, ideal, phase, vdd, early, settled_from, into):
    """Common mode early after start-up against its settled value, and the worst residue error.

    The common mode and residue are read `into` seconds after the start of each
    amplification phase. The early reading is in the first phase that starts
    after `early`; the settled value is the mean over every phase that starts
    after `settled_from` and ends inside the record. Returns the common-mode
    error (V), the early and settled common modes, the spread of the settled
    readings (V), and the worst residue error (V) over the early and settled
    phases against `ideal`.
    """
    starts, ends = high_phases(time, phase, vdd)
    starts = starts[starts + into <= time[-1]]
    after = starts[starts > early]
    if after.size == 0:
        raise ValueError(f"no amplification phase after {early * 1e6:.3f} us")
    settled = starts[starts > settled_from]
    if settled.size < 3:
        raise ValueError(f"fewer than three amplification phases after {settled_from * 1e6:.3f} us")
    if settled_from < after[0]:
        raise ValueError("the settled window begins before the early reading")
    reads = np.concatenate(([after[0]], settled)) + into
    commons = sample_at(time, common, reads)
    errors = sample_at(time, residue, reads) - sample_at(time, ideal, reads)
    if not np.all(np.isfinite(commons)) or not np.all(np.isfinite(errors)):
        raise ValueError("non-finite sample")
    final = float(np.mean(commons[1:]))
    spread = float(np.max(commons[1:]) - np.min(commons[1:]))
    return abs(commons[0] - final), float(commons[0]), final, spread, float(np.max(np.abs(errors)))


# Netlists and device stress

def _logical_lines(path, title):
    lines = []
    with open(path) as handle:
        text = handle.read().splitlines()
    if title and text:
        text = text[1:]
    control = False
    for raw in text:
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
            continue
        if lower.startswith(".endc"):
            control = False
            continue
        if control or not line or line.startswith("*"):
            continue
        for mark in (" $", ";", "\t$"):
            if mark in line:
                line = line[:line.index(mark)]
        line = line.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(paths, title_files=()):
    """Subcircuits and top-level instances of SPICE files.

    Returns {"cells": {name: (ports, instances)}, "top": instances}, where an
    instance is (name, nets, cell) for every X line, all in lower case. Files
    named in title_files start with a title line. Only X lines are kept, since
    the kit's devices are subcircuit instances.
    """
    cells, top = {}, []
    for path in paths:
        current = None
        for line in _logical_lines(path, path in title_files):
            words = [word for word in line.lower().split() if "=" not in word]
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                cells[current] = (words[2:], [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends outside a subcircuit")
                current = None
            elif words[0].startswith("x"):
                if len(words) < 3:
                    raise ValueError(f"{path}: short instance line {line}")
                instance = (words[0], words[1:-1], words[-1])
                (cells[current][1] if current else top).append(instance)
        if current is not None:
            raise ValueError(f"{path}: .subckt {current} has no .ends")
    return {"cells": cells, "top": top}


MOS_CELL = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _node(path, net, bindings):
    if net in bindings:
        return bindings[net]
    if net in ("0", "gnd"):
        return "0"
    return ".".join(path + [net])


def _bind(netlist, instance, path, bindings):
    name, nets, cell = instance
    if cell not in netlist["cells"]:
        raise KeyError(f"no subcircuit {cell} for {'.'.join(path + [name])}")
    ports = netlist["cells"][cell][0]
    if len(ports) != len(nets):
        raise ValueError(f"{'.'.join(path + [name])}: {len(nets)} nets for {len(ports)} ports of {cell}")
    return dict(zip(ports, (_node(path, net, bindings) for net in nets)))


def bootstrap_devices(netlist, instance, driver="switch_bootstrap"):
    """Every MOS of each bootstrap driver below an instance, and every MOS a driver's gate drives.

    The instance is a top-level name or a dotted path below one (xadc.xstage1).
    Returns {device path: (drain, gate, source)} with ngspice node names.
    """
    names = instance.split(".")
    found = [item for item in netlist["top"] if item[0] == names[0]]
    if len(found) != 1:
        raise KeyError(f"no single top-level instance {names[0]}")
    item, path, bindings = found[0], [], {}
    for name in names[1:]:
        if item[2] not in netlist["cells"]:
            raise KeyError(f"no subcircuit {item[2]} for {'.'.join(path + [item[0]])}")
        inner = _bind(netlist, item, path, bindings)
        children = [child for child in netlist["cells"][item[2]][1] if child[0] == name]
        if len(children) != 1:
            raise KeyError(f"no single instance {name} in {item[2]}")
        item, path, bindings = children[0], path + [item[0]], inner
    devices = {}

    def mos_terminals(cell_instances, path, bindings):
        for name, nets, cell in cell_instances:
            if cell in MOS_CELL:
                devices[".".join(path + [name])] = tuple(_node(path, net, bindings) for net in nets[:3])

    def walk(item, path, bindings):
        name, nets, cell = item
        if cell in MOS_CELL:
            return
        inner = _bind(netlist, item, path, bindings)
        here = path + [name]
        body = netlist["cells"][cell][1]
        for child in body:
            if child[2] != driver:
                continue
            child_bindings = _bind(netlist, child, here, inner)
            driver_path = here + [child[0]]
            driver_ports = netlist["cells"][driver][0]
            if "gate" not in driver_ports:
                raise ValueError(f"{driver} has no port named gate")
            gate = child[1][driver_ports.index("gate")]
            mos_terminals(netlist["cells"][driver][1], driver_path, child_bindings)
            driven = [device for device in body if device[2] in MOS_CELL and device[1][1] == gate]
            if not driven:
                raise ValueError(f"{'.'.join(driver_path)} drives no switch")
            mos_terminals(driven, here, inner)
        for child in body:
            if child[2] != driver and child[2] in netlist["cells"]:
                walk(child, here, inner)

    walk(item, path, bindings)
    if not devices:
        raise ValueError(f"no bootstrap driver below {instance}")
    return devices


def terminal_stress(devices, voltages):
    """Largest |Vgs|, |Vgd| or |Vds| over a record, for every device.

    voltages maps node names to arrays; node 0 is ground. Returns the worst
    (value, device, terminal pair) and a dict of each device's largest value.
    """
    def wave(node):
        if node == "0":
            return 0.0
        if node not in voltages:
            raise KeyError(f"no voltage for node {node}")
        return np.asarray(voltages[node], dtype=float)

    worst = (-1.0, None, None)
    each = {}
    for device, (drain, gate, source) in sorted(devices.items()):
        d, g, s = wave(drain), wave(gate), wave(source)
        largest = 0.0
        for pair, difference in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            value = float(np.max(np.abs(difference)))
            if not math.isfinite(value):
                raise ValueError(f"{device}: non-finite voltage")
            if value > largest:
                largest = value
            if value > worst[0]:
                worst = (value, device, pair)
        each[device] = largest
    return worst, each


def settled_from(errors, limit):
    """Index of the first value after which every value stays within limit."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite values")
    outside = np.nonzero(errors > limit)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError("the last value is outside the limit")
    return int(outside[-1] + 1) if outside.size else 0
