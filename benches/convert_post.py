"""Convert bench figures"""

import collections
import csv
import os
import re
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from benches import measure  # noqa: E402
from model import correction  # noqa: E402

DECK = os.path.join(ROOT, "benches", "convert.sp")
VREF_LSB = 512
FULL_SCALE_V = 0.8
STAGES = 6
CALIBRATED_STAGES = 3
PIPELINE_PERIODS = 4
READ_LEAD = 0.5e-9
CM_WINDOW_V = 0.020
SETTLED_SAMPLES = 4
LEVEL_TOLERANCE_V = FULL_SCALE_V / 128
RESIDUE_TOLERANCE = 0.1
ASSIST_TOLERANCE = 1 / 16
ASSIST_OFFSET_V = 0.005
HANDOVER_PERIODS = 1
SOURCES = [("v(vdd)", "i(vvdd)"), ("v(refp_src)", "i(vvrefp)"), ("v(refn_src)", "i(vvrefn)"),
           ("v(cm_src)", "i(vvcm)"), ("v(clk_src)", "i(vclk)"), ("v(inp_src)", "i(vinp)"),
           ("v(inn_src)", "i(vinn)"), ("v(cal1_src)", "i(vcal1)"), ("v(cal2_src)", "i(vcal2)"),
           ("v(cal3_src)", "i(vcal3)"), ("v(lvl0_src)", "i(vlvl0)"), ("v(lvl1_src)", "i(vlvl1)"),
           ("v(pn_src)", "i(vpn)")]
DECISIONS = [f"v(q{side}{k})" for k in range(1, STAGES + 1) for side in ("h", "l")]
FLASH = [f"v(f{j})" for j in range(15)]
CONTROLS = ["v(cal1)", "v(cal2)", "v(cal3)", "v(lvl0)", "v(lvl1)", "v(pn)"]
RESIDUES = [f"v(xadc.r{k}{side})" for k in range(1, STAGES + 1) for side in ("p", "n")]
LEVEL_BUS = ["v(xadc.vlp)", "v(xadc.vln)"]
COLUMNS = sorted(set(["v(clk)", "v(vdd)", "v(vrefp)", "v(vrefn)", "v(vcm)", "v(inp_src)", "v(inn_src)"]
                     + CONTROLS + DECISIONS + FLASH + RESIDUES + LEVEL_BUS
                     + [name for pair in SOURCES for name in pair]))

Calibration = collections.namedtuple(
    "Calibration", "sample stage level_index sign level calibrated assisted backend error_lsb failures")


class Record:
    """One converter run: waveforms, clock edges and the reference.

    Sample n is taken by stage 1 in the clock-high phase that starts at the
    n-th rising edge. Each later stage works half a period after the one
    before it, so every phase of sample n starts on the edge a whole number
    of half periods after that rising edge.
    """

    def __init__(self, path):
        self.time, self.columns = measure.read_table(path, COLUMNS)
        self.vdd = float(np.median(self.columns["v(vdd)"]))
        clock = self.columns["v(clk)"]
        self.rising = measure.crossings(self.time, clock, self.vdd / 2, rising=True)
        if self.rising.size < PIPELINE_PERIODS + 2:
            raise ValueError(f"{path}: only {self.rising.size} rising clock edges")
        falling = measure.crossings(self.time, clock, self.vdd / 2, rising=False)
        self.falling = falling[falling > self.rising[0]]
        self.period = float(np.median(np.diff(self.rising)))
        clocked = self.time >= self.rising[0]
        self.reference = float(np.median(self.columns["v(vrefp)"][clocked] - self.columns["v(vrefn)"][clocked]))
        self.samples = len(self.rising) - PIPELINE_PERIODS

    def edge(self, sample, halves):
        """The clock edge a number of half periods after the rising edge of sample."""
        if halves % 2:
            return self.falling[sample + halves // 2]
        return self.rising[sample + halves // 2]

    def sampling_start(self, sample, stage):
        return self.edge(sample, stage - 1)

    def amplification_start(self, sample, stage):
        return self.edge(sample, stage)

    def amplification_end(self, sample, stage):
        return self.edge(sample, stage + 1)

    def reading(self, sample, stage):
        """Where a stage output is read, just before the edge that ends its amplification."""
        return self.amplification_end(sample, stage) - READ_LEAD

    def at(self, name, when):
        return measure.sample_at(self.time, self.columns[name], when)

    def level(self, name, when):
        return measure.logic_level(self.at(name, when), self.vdd)

    def steady(self, name, start, stop):
        """The logic level that name holds over [start, stop], or None if it moves."""
        inside = (self.time > start) & (self.time < stop)
        values = np.concatenate([self.at(name, [start, stop]), self.columns[name][inside]])
        if np.all(values < 0.3 * self.vdd):
            return 0
        if np.all(values > 0.7 * self.vdd):
            return 1
        return None

    def residue(self, stage, when):
        return self.at(f"v(xadc.r{stage}p)", when) - self.at(f"v(xadc.r{stage}n)", when)

    def common_mode(self, stage, when):
        return (self.at(f"v(xadc.r{stage}p)", when) + self.at(f"v(xadc.r{stage}n)", when)) / 2

    def decisions(self, sample):
        """D(1..6) and the flash count, each read half a period after its strobe."""
        decisions = []
        for stage in range(1, STAGES + 1):
            when = self.amplification_end(sample, stage)
            high = self.level(f"v(qh{stage})", when)
            low = self.level(f"v(ql{stage})", when)
            decisions.append(int(correction.stage_decision(high, low)[0]))
        when = self.edge(sample, STAGES + 2)
        thermometer = [int(self.level(name, when)[0]) for name in FLASH]
        return decisions, int(correction.flash_count(thermometer))

    def mode(self, sample):
        """The stage calibrated in this sample, 0 for none, None when a control moves under it.

        cal(i) acts on stage i from its sampling phase and on the assisting stage
        i + 1 until the end of its amplification, so each bit need only hold over
        that window. The window starts HANDOVER_PERIODS early, because the
        samples that a hand-over cuts leave over-range residues behind, and the
        stages take a period to recover from them.
        """
        states = []
        for stage in range(1, CALIBRATED_STAGES + 1):
            start = max(self.sampling_start(sample, stage) - HANDOVER_PERIODS * self.period, self.time[0])
            state = self.steady(f"v(cal{stage})", start, self.amplification_end(sample, stage + 1))
            if state is None:
                return None
            states.append(state)
        if sum(states) > 1:
            raise ValueError(f"sample {sample}: more than one stage under calibration")
        return states.index(1) + 1 if any(states) else 0

    def normal_error(self, sample):
        """Uncalibrated code against the ideal transfer, in LSB, with the input at the sampling edge."""
        decisions, flash = self.decisions(sample)
        differential = self.columns["v(inp_src)"] - self.columns["v(inn_src)"]
        vin = measure.sample_at(self.time, differential, self.amplification_start(sample, 1))[0]
        code = int(correction.output_code(np.array([decisions]), np.array([flash]))[0])
        error = ((code - 2048) / 2048 - vin / self.reference) * VREF_LSB
        print(f"sample {sample}: normal, vin {vin * 1e3:+.2f} mV, D {decisions}, F {flash}, "
              f"code {code}, error {error:+.2f} LSB")
        return error

    def calibration(self, sample, stage):
        """Level, sign, residues and backend of one sample with stage under calibration.

        The calibrated stage must deliver -pn T. The assisting stage subtracts T
        with its whole sampling capacitor, so its residue must be twice the sum
        of its input and pn T, which leaves only the calibrated stage's error.
        The backend after the assisting stage must reconstruct that residue
        within its own resolution.
        """
        latch = self.amplification_start(sample, stage)
        index = int(self.level("v(lvl0)", latch)[0]) + 2 * int(self.level("v(lvl1)", latch)[0])
        sign = 1 if self.level("v(pn)", latch)[0] else -1
        expected = (index + 1) / 4 * self.reference
        assist = stage + 1
        ends = [self.reading(sample, stage), self.reading(sample, assist)]
        bus = self.at(LEVEL_BUS[0], ends) - self.at(LEVEL_BUS[1], ends)
        level = float(np.mean(bus))
        calibrated = self.residue(stage, ends[0])[0]
        assisted = self.residue(assist, ends[1])[0]
        decisions, flash = self.decisions(sample)
        backend = correction.backend_input(np.array([decisions]), np.array([flash]), stage + 2)[0] * self.reference
        step = correction.backend_step(stage + 2) * self.reference
        deviation = correction.calibration_estimate(np.array([decisions]), np.array([flash]), stage)[0]
        error = deviation * VREF_LSB / 2 ** (stage - 1)

        failures = []
        if np.any(np.abs(bus - expected) > LEVEL_TOLERANCE_V):
            failures.append(f"sample {sample}: level bus {bus[0] * 1e3:.1f} and {bus[1] * 1e3:.1f} mV "
                            f"for lvl {index}, expected {expected * 1e3:.1f} mV")
        if abs(calibrated + sign * level) > RESIDUE_TOLERANCE * level:
            failures.append(f"sample {sample}: stage {stage} residue {calibrated * 1e3:+.1f} mV, "
                            f"expected {-sign * level * 1e3:+.1f} mV for pn {sign:+d}")
        expected_assist = 2 * (calibrated + sign * level)
        if abs(assisted - expected_assist) > ASSIST_TOLERANCE * level + ASSIST_OFFSET_V:
            failures.append(f"sample {sample}: assisting stage {assist} residue {assisted * 1e3:+.1f} mV "
                            f"does not cancel the level, expected {expected_assist * 1e3:+.1f} mV")
        if abs(backend - assisted) > step:
            failures.append(f"sample {sample}: backend reads {backend * 1e3:+.2f} mV against a stage {assist} "
                            f"residue of {assisted * 1e3:+.2f} mV, more than one step of {step * 1e3:.3f} mV")
        print(f"sample {sample}: cal{stage}, lvl {index}, pn {sign:+d}, bus {level * 1e3:.1f} mV, "
              f"stage {stage} {calibrated * 1e3:+.1f} mV, stage {assist} {assisted * 1e3:+.2f} mV, "
              f"backend {backend * 1e3:+.2f} mV, D {decisions}, F {flash}, y - r {error:+.2f} LSB")
        return Calibration(sample, stage, index, sign, level, calibrated, assisted, backend, error, failures)

    def common_modes(self, samples):
        """Output common mode at the end of amplification, one row a sample, one column a stage."""
        return np.array([[self.common_mode(stage, self.reading(sample, stage))[0]
                          for stage in range(1, STAGES + 1)] for sample in samples])

    def common_mode_error(self, samples):
        """Largest output common-mode error against vcm at the end of amplification, with its sample and stage."""
        if not samples:
            raise ValueError("no samples for the common-mode error")
        reference = np.array([[self.at("v(vcm)", self.reading(sample, stage))[0]
                               for stage in range(1, STAGES + 1)] for sample in samples])
        error, index = measure.worst_error(self.common_modes(samples).ravel(), reference.ravel())
        return error, samples[index // STAGES], index % STAGES + 1

    def power(self, first, last):
        """Mean power of the bench sources from the rising edge of sample first to that of last."""
        voltages = [self.columns[v] for v, _ in SOURCES]
        currents = [self.columns[i] for _, i in SOURCES]
        return measure.average_power(self.time, voltages, currents, self.rising[first], self.rising[last])


def warmup_conversions(common):
    """Conversions to discard so that every later one has each stage settled.

    common holds the output common mode at the end of amplification, one row a
    sample from the first clock edge and one column a stage. A stage is settled
    within CM_WINDOW_V of the mean of its last SETTLED_SAMPLES readings.
    """
    common = np.asarray(common, dtype=float)
    if common.ndim != 2 or common.shape[0] < SETTLED_SAMPLES:
        raise ValueError("too few samples to find the settled common mode")
    if not np.all(np.isfinite(common)):
        raise ValueError("non-finite common mode")
    settled = common[-SETTLED_SAMPLES:].mean(axis=0)
    outside = np.nonzero(np.any(np.abs(common - settled) > CM_WINDOW_V, axis=1))[0]
    return (int(outside[-1]) + 1 if outside.size else 0), settled


def check_warmup(record, lead_in, label):
    """Measured warm-up and the failures it causes against the lead-in.

    Only the normal conversions from the first clock edge up to the first
    calibration sample are read, so that a hand-over does not pass for
    start-up.
    """
    normal = 0
    while normal < record.samples and record.mode(normal) == 0:
        normal += 1
    count, settled = warmup_conversions(record.common_modes(range(normal)))
    print(f"{label}: settled output common mode " + " ".join(f"{value * 1e3:.1f}" for value in settled)
          + f" mV in stages 1 to 6, from the first {normal} conversions")
    print(f"{label}: warm-up of {count} conversions against a lead-in of {lead_in}")
    if count > lead_in:
        return count, [f"warm-up of {count} conversions is longer than the lead-in of {lead_in}"]
    return count, []


def gain_error(levels, residues):
    """Gain error and offset of a calibrated stage from its assisted residues.

    The assisted residue is r = 2 alpha (pn T) + c. Levels of both signs are
    needed, because with one sign an offset c passes for a gain error.
    """
    levels = np.asarray(levels, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if levels.size != residues.size:
        raise ValueError("one residue a level is needed")
    if not (np.any(levels > 0) and np.any(levels < 0)):
        raise ValueError("levels of both signs are needed")
    slope, offset = np.polyfit(levels, residues, 1)
    return slope / 2, offset


def deck_parameters(path):
    """Plain numbers set by .param lines of a deck, by lower-case name."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?=\s|$)", line, re.I):
                    values[name.lower()] = float(value)
    return values


def cpu_per_conversion(path, record):
    """Transient CPU seconds a clock period, from ngspice's times at the first clock edge and at the end."""
    with open(path) as handle:
        times = [float(value) for value in re.findall(r"Transient analysis time\s*=\s*(\S+)", handle.read())]
    if len(times) != 2 or not times[1] > times[0]:
        raise ValueError(f"{path}: expected the transient time at the first clock edge and at the end")
    periods = (record.time[-1] - record.rising[0]) / record.period
    print(f"cpu: {times[0]:.1f} s to the first clock edge, {times[1] - times[0]:.1f} s over {periods:.1f} periods")
    return (times[1] - times[0]) / periods


def write_calibrations(path, calibrations):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "stage", "lvl", "pn", "level_mv", "calibrated_mv", "assisted_mv",
                         "backend_mv", "y_minus_r_lsb"])
        for item in calibrations:
            writer.writerow([item.sample, item.stage, item.level_index, item.sign, f"{item.level * 1e3:.3f}",
                             f"{item.calibrated * 1e3:.3f}", f"{item.assisted * 1e3:.3f}",
                             f"{item.backend * 1e3:.3f}", f"{item.error_lsb:.3f}"])


def main(folder, deck=DECK):
    parameters = deck_parameters(deck)
    if "lead_in" not in parameters:
        raise SystemExit(f"convert: {deck} sets no lead_in")
    lead_in = int(parameters["lead_in"])
    record = Record(os.path.join(folder, "convert.dat"))
    print(f"convert: {len(record.rising)} clock periods, vdd {record.vdd:.3f} V, "
          f"reference {record.reference * 1e3:.2f} mV")

    # measure the warm-up
    warmup, failures = check_warmup(record, lead_in, "convert")

    # convert every sample after the lead-in
    errors, counted, normal, calibrations = [], [], [], []
    for sample in range(lead_in, record.samples):
        mode = record.mode(sample)
        if mode is None:
            print(f"sample {sample}: skipped, a calibration control changes under it")
            continue
        counted.append(sample)
        if mode == 0:
            errors.append(record.normal_error(sample))
            normal.append(sample)
        else:
            calibration = record.calibration(sample, mode)
            failures += calibration.failures
            errors.append(calibration.error_lsb)
            calibrations.append(calibration)
    print(f"convert: {len(normal)} normal samples")
    if not normal:
        failures.append("no normal conversions")

    # fit each calibrated stage's gain error
    gains = {}
    for stage in range(CALIBRATED_STAGES, 0, -1):
        items = [item for item in calibrations if item.stage == stage]
        print(f"convert: {len(items)} cal{stage} samples")
        try:
            alpha, offset = gain_error([item.sign * item.level for item in items],
                                       [item.assisted for item in items])
        except ValueError as error:
            failures.append(f"cal{stage}: {error}")
            continue
        print(f"cal{stage}: gain error {alpha * 100:.3f} %, offset {offset * 1e3:+.2f} mV at the assisting stage")
        gains[stage] = alpha
    write_calibrations(os.path.join(folder, "calibration.csv"), calibrations)

    # read the common mode, power and CPU time
    cm_error, cm_sample, cm_stage = record.common_mode_error(counted)
    print(f"convert: worst output common mode {cm_error * 1e3:+.1f} mV from vcm, sample {cm_sample}, stage {cm_stage}")
    cpu = cpu_per_conversion(os.path.join(folder, "convert_cpu.txt"), record)

    if failures:
        for failure in failures:
            print(f"convert: FAILED {failure}")
        raise SystemExit(f"convert: {len(failures)} checks failed")

    worst, index = measure.worst_error(errors, np.zeros(len(errors)))
    print(f"convert: worst error at sample {counted[index]}")
    print(f"warmup_conversions = {warmup}")
    print(f"cm_error_mv = {abs(cm_error) * 1e3:.2f}")
    print(f"max_error_lsb = {abs(worst):.3f}")
    print(f"cal_residue_lsb = {max(abs(item.error_lsb) for item in calibrations if item.stage == 1):.3f}")
    for stage in sorted(gains):
        print(f"cal{stage}_gain_error_pct = {gains[stage] * 100:.3f}")
    print(f"power_mw = {record.power(normal[0], normal[-1] + 1) * 1e3:.4f}")
    print(f"conversion_cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
