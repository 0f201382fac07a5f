"""Convert bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402
from model import correction  # noqa: E402

VREF_LSB = 512
FIRST_SAMPLE = 3
PIPELINE_PERIODS = 4
EXPECTED = {0: 12, 3: 3, 2: 3, 1: 8}
POWER_SAMPLES = (3, 15)
SOURCES = [("v(vdd)", "i(vvdd)"), ("v(refp_src)", "i(vvrefp)"), ("v(refn_src)", "i(vvrefn)"),
           ("v(cm_src)", "i(vvcm)"), ("v(clk_src)", "i(vclk)"), ("v(inp_src)", "i(vinp)"),
           ("v(inn_src)", "i(vinn)"), ("v(cal1_src)", "i(vcal1)"), ("v(cal2_src)", "i(vcal2)"),
           ("v(cal3_src)", "i(vcal3)"), ("v(lvl0_src)", "i(vlvl0)"), ("v(lvl1_src)", "i(vlvl1)"),
           ("v(pn_src)", "i(vpn)")]
DECISIONS = [f"v(q{side}{k})" for k in range(1, 7) for side in ("h", "l")]
FLASH = [f"v(f{j})" for j in range(15)]
CONTROLS = ["v(cal1)", "v(cal2)", "v(cal3)", "v(lvl0)", "v(lvl1)", "v(pn)"]
COLUMNS = sorted(set(["v(clk)", "v(vdd)", "v(vrefp)", "v(vrefn)", "v(inp_src)", "v(inn_src)"]
                     + CONTROLS + DECISIONS + FLASH + [name for pair in SOURCES for name in pair]))


class Record:
    """One converter run: waveforms, clock edges and the reference."""

    def __init__(self, path):
        self.time, self.columns = measure.read_table(path, COLUMNS)
        self.vdd = float(np.median(self.columns["v(vdd)"]))
        clock = self.columns["v(clk)"]
        self.rising = measure.crossings(self.time, clock, self.vdd / 2, rising=True)
        falling = measure.crossings(self.time, clock, self.vdd / 2, rising=False)
        self.falling = falling[falling > self.rising[0]]
        self.reference = float(np.mean(self.columns["v(vrefp)"] - self.columns["v(vrefn)"]))
        self.samples = len(self.rising) - PIPELINE_PERIODS

    def level(self, name, when):
        return measure.logic_level(measure.sample_at(self.time, self.columns[name], when), self.vdd)

    def decisions(self, sample):
        """D(1..6) and the flash count, each read half a period after its strobe."""
        decisions = []
        for stage in range(1, 7):
            if stage % 2:
                when = self.rising[sample + 1 + (stage - 1) // 2]
            else:
                when = self.falling[sample + stage // 2]
            high = self.level(f"v(qh{stage})", when)
            low = self.level(f"v(ql{stage})", when)
            decisions.append(int(correction.stage_decision(high, low)[0]))
        when = self.rising[sample + PIPELINE_PERIODS]
        thermometer = [int(self.level(name, when)[0]) for name in FLASH]
        return decisions, int(correction.flash_count(thermometer))

    def mode(self, sample):
        """The stage calibrated for this sample, 0 for none, None if a control changes under it.

        A sample in calibration of stage i needs steady controls from stage i's
        sampling phase to the flash strobe; a normal one from stage 1's.
        """
        end = self.rising[sample + PIPELINE_PERIODS]
        states = [int(self.level(name, end)[0]) for name in ("v(cal1)", "v(cal2)", "v(cal3)")]
        if sum(states) > 1:
            raise ValueError(f"sample {sample}: more than one stage under calibration")
        mode = states.index(1) + 1 if any(states) else 0
        start = self.rising[sample] + max(mode - 1, 0) * (self.falling[sample] - self.rising[sample])
        window = np.arange(start, end, 1e-9)
        for name, state in zip(("v(cal1)", "v(cal2)", "v(cal3)"), states):
            if np.any(self.level(name, window) != state):
                return None
        return mode

    def normal_error(self, sample):
        """Uncalibrated code against the ideal transfer, in LSB, with the input at the sampling edge."""
        decisions, flash = self.decisions(sample)
        differential = self.columns["v(inp_src)"] - self.columns["v(inn_src)"]
        vin = measure.sample_at(self.time, differential, self.falling[sample])[0]
        code = int(correction.output_code(np.array([decisions]), np.array([flash]))[0])
        error = ((code - 2048) / 2048 - vin / self.reference) * VREF_LSB
        print(f"sample {sample}: normal, vin {vin * 1e3:+.2f} mV, D {decisions}, F {flash}, "
              f"code {code}, error {error:+.2f} LSB")
        return error

    def calibration_error(self, sample, stage):
        """y - r of a calibrated stage, referred to the converter input, in LSB."""
        decisions, flash = self.decisions(sample)
        latch = {1: self.falling[sample], 2: self.rising[sample + 1], 3: self.falling[sample + 1]}[stage]
        level = int(self.level("v(lvl0)", latch)[0]) + 2 * int(self.level("v(lvl1)", latch)[0])
        sign = 1 if self.level("v(pn)", latch)[0] else -1
        size = (4 * level + 4) / 16
        deviation = correction.calibration_estimate(np.array([decisions]), np.array([flash]), stage)[0]
        error = deviation * VREF_LSB / 2 ** (stage - 1)
        print(f"sample {sample}: cal{stage}, T {size:.2f} Vref, pn {sign:+d}, D {decisions}, F {flash}, "
              f"y - r {error:+.2f} LSB")
        return error

    def power(self, first, last):
        voltages = [self.columns[v] for v, _ in SOURCES]
        currents = [self.columns[i] for _, i in SOURCES]
        return measure.average_power(self.time, voltages, currents, self.rising[first], self.rising[last])


def main(path):
    record = Record(path)
    print(f"convert: {len(record.rising)} clock periods, vdd {record.vdd:.3f} V, "
          f"reference {record.reference * 1e3:.2f} mV")
    counts = {mode: 0 for mode in EXPECTED}
    errors = []
    residues = []
    for sample in range(FIRST_SAMPLE, record.samples):
        mode = record.mode(sample)
        if mode is None:
            continue
        if mode == 0:
            error = record.normal_error(sample)
        else:
            error = record.calibration_error(sample, mode)
            if mode == 1:
                residues.append(abs(error))
        counts[mode] += 1
        errors.append(error)

    for mode, expected in EXPECTED.items():
        label = "normal" if mode == 0 else f"cal{mode}"
        print(f"convert: {counts[mode]} {label} samples")
        if counts[mode] != expected:
            raise SystemExit(f"convert: expected {expected} {label} samples, found {counts[mode]}")

    worst, _ = measure.worst_error(errors, np.zeros(len(errors)))
    print(f"max_error_lsb = {abs(worst):.3f}")
    print(f"cal_residue_lsb = {max(residues):.3f}")
    print(f"power_mw = {record.power(*POWER_SAMPLES) * 1e3:.4f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    main(os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "convert.dat"))
