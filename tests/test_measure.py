"""Bench measurement tests"""

import math

import numpy as np
import pytest

from benches import measure


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_table_columns(tmp_path):
    path = tmp_path / "data.dat"
    write_table(path, ["time", "v(a)", "v(b)"], [[0, 1, 2], [1, 2, 3], [5, 6, 7]])
    time, columns = measure.read_table(path, ["v(b)", "V(A)"])
    assert list(time) == [0, 1, 2]
    assert list(columns["v(b)"]) == [5, 6, 7]
    assert list(columns["V(A)"]) == [1, 2, 3]


def test_read_table_refuses_missing_and_garbled(tmp_path):
    path = tmp_path / "data.dat"
    write_table(path, ["time", "v(a)"], [[0, 1], [1, 2]])
    with pytest.raises(KeyError):
        measure.read_table(path, ["v(b)"])
    path.write_text("time v(a)\n0 1\n1 oops\n")
    with pytest.raises(ValueError):
        measure.read_table(path, ["v(a)"])
    path.write_text("")
    with pytest.raises(ValueError):
        measure.read_table(path, ["v(a)"])
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "none.dat", ["v(a)"])


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 10001)
    value = np.sin(2 * np.pi * 5e6 * time)
    up = measure.crossings(time, value, 0.0, rising=True)
    down = measure.crossings(time, value, 0.0, rising=False)
    assert np.allclose(np.diff(up), 200e-9, rtol=1e-4)
    assert down[0] == pytest.approx(100e-9, rel=1e-3)


def test_logic_level_refuses_mid_rail():
    assert list(measure.logic_level([0.1, 1.1], 1.2)) == [0, 1]
    with pytest.raises(ValueError):
        measure.logic_level([0.6], 1.2)


def test_sample_outside_record_fails():
    with pytest.raises(ValueError):
        measure.sample_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_power_of_two_sources_in_both_orders():
    time = np.linspace(0, 1e-6, 101)
    supply = np.full(101, 1.2)
    drawn = np.full(101, -1e-3)
    reference = np.full(101, 0.8)
    returned = np.full(101, 0.25e-3)
    one = measure.average_power(time, [supply, reference], [drawn, returned], 0, 1e-6)
    two = measure.average_power(time, [reference, supply], [returned, drawn], 0, 1e-6)
    assert one == pytest.approx(1.2e-3 - 0.2e-3)
    assert two == pytest.approx(one)
    with pytest.raises(ValueError):
        measure.average_power(time, [supply], [], 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, [supply], [drawn], 1e-6, 0)


def test_power_follows_a_pulse():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, -2e-3, 0.0)
    assert measure.average_power(time, [np.full(2001, 1.0)], [current], 0, 2e-6) == pytest.approx(1e-3, rel=1e-3)


def test_worst_error_keeps_sign_in_both_orders():
    assert measure.worst_error([1.0, -3.0], [0, 0]) == (-3.0, 1)
    assert measure.worst_error([-3.0, 1.0], [0, 0]) == (-3.0, 0)
    assert measure.worst_error([2.0, 0.5], [0.5, 2.5]) == (-2.0, 1)
    with pytest.raises(ValueError):
        measure.worst_error([], [])
    with pytest.raises(ValueError):
        measure.worst_error([float("nan")], [0])


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_settling_error_of_an_exponential(step):
    tau = 2e-9
    time = np.linspace(0, 30e-9, 30001)
    value = 0.6 + step * (1 - np.exp(-time / tau))
    error = measure.settling_error_pct(time, value, 0.0, 7 * tau, 0.6 + step, step)
    assert error == pytest.approx(100 * math.exp(-7), rel=1e-3)
    late = measure.settling_error_pct(time, value, 0.0, 14 * tau, 0.6 + step, step)
    assert late < error / 100


def two_pole_loop(gain, first, second, frequency):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def reference_margin(gain, first, second, hold=None):
    frequency = np.logspace(0, 12, 400001)
    loop = two_pole_loop(gain, first, second, frequency)
    if hold:
        loop = loop * high_pass(hold, frequency)
    k = np.nonzero(np.abs(loop) >= 1)[0][-1]
    return 180 + math.degrees(np.unwrap(np.angle(loop))[k])


def high_pass(corner, frequency):
    s = 2j * np.pi * frequency
    return s / (s + 2 * np.pi * corner)


@pytest.mark.parametrize("second", [50e6, 200e6])
def test_phase_margin_of_two_poles(second):
    frequency = np.logspace(2, 11, 901)
    loop = two_pole_loop(1000, 1e5, second, frequency)
    margin = measure.phase_margin_deg(frequency, loop)
    assert margin == pytest.approx(reference_margin(1000, 1e5, second), abs=0.5)


def test_phase_margin_with_a_bias_hold():
    frequency = np.logspace(2, 11, 901)
    loop = two_pole_loop(1000, 1e5, 50e6, frequency) * high_pass(1e6, frequency)
    assert abs(loop[0]) < 1
    margin = measure.phase_margin_deg(frequency, loop)
    assert margin == pytest.approx(reference_margin(1000, 1e5, 50e6, hold=1e6), abs=0.5)


def test_phase_margin_refuses_no_crossing():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(frequency, np.full(41, 10.0 + 0j))
    with pytest.raises(ValueError):
        measure.phase_margin_deg(frequency, np.full(41, 0.5 + 0j))


def test_swing_of_a_flat_top_gain():
    output = np.linspace(0.2, 1.0, 801)
    gain = np.where(np.abs(output - 0.6) <= 0.2, 300.0, 30.0)
    assert measure.swing_vpp(output, gain) == pytest.approx(0.4, abs=0.002)
    narrow = np.where(np.abs(output - 0.6) <= 0.1, 300.0, 30.0)
    assert measure.swing_vpp(output, narrow) == pytest.approx(0.2, abs=0.002)
    with pytest.raises(ValueError):
        measure.swing_vpp(output[::-1], gain)


def test_device_count_through_the_hierarchy(tmp_path):
    from benches import device_count
    path = tmp_path / "cells.sp"
    path.write_text("* cells\n"
                    ".subckt inv a y vdd vss\n"
                    "xn y a vss vss sg13_lv_nmos w=1u l=0.13u\n"
                    "xp y a vdd vdd sg13_lv_pmos w=2u\n+ l=0.13u m=2\n"
                    "xc y vss cap_cmim w=5u l=5u\n"
                    ".ends\n"
                    ".subckt top a y vdd vss\n"
                    "x1 a b vdd vss inv\nx2 b y vdd vss inv m=3 ; a comment\n"
                    ".ends\n")
    cells = device_count.read_cells([str(path)])
    assert device_count.count(cells, "inv") == 3
    assert device_count.count(cells, "top") == 12
    with pytest.raises(KeyError):
        device_count.count(cells, "missing")
