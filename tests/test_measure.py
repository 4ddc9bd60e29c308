"""Waveform measurement tests"""

import numpy as np
import pytest

from benches import measure


def ramp_file(tmp_path, text):
    path = tmp_path / "wave.data"
    path.write_text(text)
    return path


# Build a clean trapezoid, rising at 1 ns and falling at 3 ns
def trapezoid():
    time = np.array([0, 1e-9, 1.2e-9, 3e-9, 3.4e-9, 5e-9])
    values = np.array([0, 0, 1.8, 1.8, 0, 0])
    return time, values


def test_cross_rise_and_fall_at_known_times():
    time, values = trapezoid()
    assert measure.cross(time, values, 0.9, "rise") == pytest.approx(1.1e-9, rel=1e-6)
    assert measure.cross(time, values, 0.9, "fall") == pytest.approx(3.2e-9, rel=1e-6)


def test_cross_counts_after_a_time():
    time = np.linspace(0, 10e-9, 1001)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    first = measure.cross(time, values, 0.9, "fall", after=0.0)
    later = measure.cross(time, values, 0.9, "fall", after=3e-9)
    assert first == pytest.approx(1e-9, abs=2e-12)
    assert later == pytest.approx(3e-9, abs=2e-12)
    assert measure.cross(time, values, 0.9, "fall", after=3.5e-9) == pytest.approx(5e-9, abs=2e-12)
    assert measure.cross(time, values, 0.9, "fall", n=2) == pytest.approx(3e-9, abs=2e-12)


def test_cross_missing_edge_fails():
    time, values = trapezoid()
    with pytest.raises(measure.MeasureError):
        measure.cross(time, values, 0.9, "rise", after=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.cross(time, values, 0.9, "up")


def test_span_is_greatest_minus_least_either_way():
    time = np.array([0, 1, 2, 3, 4.0])
    droop = np.array([1.8, 1.8, 1.75, 1.76, 1.8])
    lift = np.array([1.8, 1.8, 1.85, 1.84, 1.8])
    assert measure.span(time, droop, 0.5, 3.5) == pytest.approx(0.05)
    assert measure.span(time, lift, 0.5, 3.5) == pytest.approx(0.05)
    assert measure.span(time, droop, 2.0, 3.0) == pytest.approx(0.01)


def test_change_of_a_cumulative_charge():
    time = np.array([0, 1, 2, 3.0])
    charge = np.array([0, 1e-12, 3e-12, 6e-12])
    assert measure.change(time, charge, 1, 3) == pytest.approx(5e-12)
    assert measure.change(time, charge, 0.5, 2.5) == pytest.approx(4.5e-12 - 0.5e-12)


def test_value_outside_run_fails():
    time, values = trapezoid()
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, values, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.span(time, values, 2e-9, 1e-9)


def test_levels_and_bus():
    time = np.array([0, 1.0])
    high, low, middle = np.full(2, 1.75), np.full(2, 0.05), np.full(2, 0.9)
    assert measure.level(time, high, 0.5, 1.8) == 1
    assert measure.level(time, low, 0.5, 1.8) == 0
    assert measure.level(time, middle, 0.5, 1.8) is None
    assert measure.bus(time, [high, low, high, low], 0.5, 1.8) == 5
    assert measure.bus(time, [low, high, low, high], 0.5, 1.8) == 10
    assert measure.bus(time, [low, middle], 0.5, 1.8) is None


def test_read_ngspice_table(tmp_path):
    path = ramp_file(tmp_path, " time v(xrow.ml) i(vdd)\n 0 1.8 -1e-6\n 1e-9 1.7 -2e-6\n")
    data = measure.read(path)
    assert list(data) == ["time", "xrow.ml", "i(vdd)"]
    assert measure.column(data, "XROW.ML")[1] == pytest.approx(1.7)
    with pytest.raises(measure.MeasureError):
        measure.column(data, "xrow.pn")


@pytest.mark.parametrize("text", [
    "",
    "v(a) v(b)\n0 1\n",
    " time v(a)\n",
    " time v(a)\n0 1\n1e-9\n",
    " time v(a)\n0 1\n1e-9 abc\n",
    " time v(a)\n0 1\n1e-9 nan\n",
    " time v(a)\n1e-9 1\n0 1\n",
])
def test_read_garbled_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read(ramp_file(tmp_path, text))


def test_read_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read(tmp_path / "absent.data")
