"""Converter record tests on synthetic waveforms"""

import numpy as np
import pytest

from benches import convert_post
from tests.test_correction import ideal_pipeline

VDD = 1.2
PERIODS = 14


def synthetic_record(path, vin, calibrated=None, drop=None):
    """Write a convert.dat whose decisions come from an ideal pipeline, read at the bench's edges."""
    time = np.arange(0, 5e-9 + 50e-9 * PERIODS, 0.2e-9)
    rising = 5e-9 + 50e-9 * np.arange(PERIODS)
    falling = rising + 25e-9
    columns = {name: np.zeros(time.size) for name in convert_post.COLUMNS}
    columns["v(clk)"] = np.where(((time - 5e-9) % 50e-9 < 25e-9) & (time >= 5e-9), VDD, 0.0)
    columns["v(vdd)"][:] = VDD
    columns["v(vrefp)"][:] = 0.8
    columns["v(vrefn)"][:] = 0.4
    columns["v(inp_src)"][:] = 0.6
    columns["v(inn_src)"][:] = 0.6
    decisions, flash = ideal_pipeline(np.array(vin) / 0.4)
    for sample, value in enumerate(vin):
        hold = (time >= falling[sample] - 30e-9) & (time < falling[sample] + 20e-9)
        columns["v(inp_src)"][hold] = 0.6 + value / 2
        columns["v(inn_src)"][hold] = 0.6 - value / 2
        for stage in range(1, 7):
            if stage % 2:
                when = rising[sample + 1 + (stage - 1) // 2]
            else:
                when = falling[sample + stage // 2]
            window = (time > when - 20e-9) & (time < when + 20e-9)
            d = decisions[sample, stage - 1]
            columns[f"v(qh{stage})"][window] = VDD * (d == 1)
            columns[f"v(ql{stage})"][window] = VDD * (d >= 0)
        window = (time > rising[sample + 4] - 20e-9) & (time < rising[sample + 4] + 20e-9)
        for j in range(15):
            columns[f"v(f{j})"][window] = VDD * (flash[sample] > j)
    if calibrated:
        columns[f"v(cal{calibrated})"][:] = VDD
    columns["i(vvdd)"][:] = -1e-3
    names = ["time"] + [name for name in convert_post.COLUMNS if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        table = np.column_stack([time] + [columns[name] for name in names[1:]])
        np.savetxt(handle, table, fmt="%.6e")
    return convert_post.Record(path)


def test_normal_conversions_match_the_input(tmp_path):
    vin = [-0.35, -0.101, 0.0, 0.0987, 0.2, 0.33, 0.39, -0.2]
    record = synthetic_record(tmp_path / "convert.dat", vin)
    errors = [record.normal_error(sample) for sample in range(len(vin))]
    assert max(abs(e) for e in errors) <= 1.0
    assert record.mode(2) == 0
    assert record.power(1, 5) == pytest.approx(1.2e-3, rel=1e-3)


def test_swapped_input_is_caught(tmp_path):
    vin = [0.2, -0.2, 0.3]
    record = synthetic_record(tmp_path / "convert.dat", vin)
    differential = record.columns["v(inp_src)"] - record.columns["v(inn_src)"]
    record.columns["v(inp_src)"] = record.columns["v(inp_src)"] - differential
    record.columns["v(inn_src)"] = record.columns["v(inn_src)"] + differential
    assert abs(record.normal_error(0)) > 200


def test_calibration_mode_detected(tmp_path):
    record = synthetic_record(tmp_path / "convert.dat", [0.0] * 4, calibrated=2)
    assert record.mode(1) == 2


def test_missing_column_fails(tmp_path):
    with pytest.raises(KeyError):
        synthetic_record(tmp_path / "convert.dat", [0.1, 0.2], drop="v(qh3)")
