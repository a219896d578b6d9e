"""Tests of the delay measurement"""

import math
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[1] / "tools")]

import dtc  # noqa: E402
import waves  # noqa: E402


# Edges

def test_crossing_of_a_ramp_is_interpolated():
    time = [0.0, 1e-9, 2e-9]
    volts = [0.0, 0.0, 1.8]
    assert dtc.crossings(time, volts, 0.9, True) == pytest.approx([1.5e-9])
    assert dtc.crossings(time, volts, 0.9, False) == []


def test_falling_edge_is_not_taken_for_a_rising_one():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    volts = [1.8, 0.0, 0.0, 1.8]
    assert dtc.crossings(time, volts, 0.9, False) == pytest.approx([0.5e-9])
    assert dtc.crossings(time, volts, 0.9, True) == pytest.approx([2.5e-9])


def test_known_delays_are_measured():
    delays = [1.0e-9, 2.0e-9, 1.5e-9]
    time, ref, out = waves.run(delays)
    found = dtc.periods(time, ref, out, waves.VDD)
    assert [period.delay for period in found] == pytest.approx(delays, abs=1e-13)
    assert all(dtc.edge_faults(period) == "" for period in found)


def test_missing_extra_and_late_edges_are_faults():
    time, ref, out = waves.run([1e-9, None, 6e-9, 1e-9], extra=[(38e-9, 39e-9)])
    found = dtc.periods(time, ref, out, waves.VDD)
    assert [dtc.edge_faults(period) for period in found] == ["", "missing", "after the reference fell", "extra"]
    assert math.isnan(found[1].delay)


def test_reference_without_periods_fails():
    with pytest.raises(dtc.MeasureError):
        dtc.periods([0.0, 1e-9], [0.0, 0.0], [0.0, 0.0], 1.8)


# Sweeps

def test_reversals_count_falls_in_code_order():
    assert dtc.reversals([1.0, 2.0, 3.0]) == 0
    assert dtc.reversals([1.0, 3.0, 2.0]) == 1
    assert dtc.reversals([3.0, 2.0, 1.0]) == 2


def test_coarse_steps_come_from_codes_sixteen_apart():
    delays = {0: 0.0, 4: 1.0, 16: 40.0, 32: 85.0, 36: 90.0}
    assert dtc.coarse_steps(delays) == [40.0, 45.0]


def test_dnl_of_a_known_interval():
    delays = [0.0, 1.0, 2.5, 3.0, 4.0]
    assert dtc.dnl_lsb(delays) == pytest.approx([0.0, 0.5, -0.5, 0.0])
    assert dtc.worst(dtc.dnl_lsb(delays)) in (0.5, -0.5)


def test_worst_keeps_sign_in_both_orders():
    assert dtc.worst([0.2, -0.7, 0.5]) == -0.7
    assert dtc.worst([0.5, -0.7, 0.2]) == -0.7
    assert dtc.worst([0.7, -0.2]) == 0.7
    assert dtc.worst([-0.2, 0.7]) == 0.7


def test_dnl_of_a_falling_interval_fails():
    with pytest.raises(dtc.MeasureError):
        dtc.dnl_lsb([3.0, 2.0, 1.0])


def test_endpoint_inl_of_a_bowed_line():
    delays = [0.0, 48.0, 80.0]
    assert dtc.endpoint_inl_lsb(delays, 16) == pytest.approx([0.0, 8 * 16 / 40, 0.0])


def test_code_inl_is_taken_against_the_line_through_the_end_codes():
    delays = {0: 0.0, 64: 64.0 + 5.0, 128: 128.0, 255: 255.0}
    inl = dtc.code_inl_lsb(delays, 0, 255)
    assert inl[64] == pytest.approx(5.0) and inl[0] == 0 and inl[255] == pytest.approx(0)
    delays = {0: 0.0, 64: 2 * 64.0 - 6.0, 255: 2 * 255.0}
    assert dtc.code_inl_lsb(delays, 0, 255)[64] == pytest.approx(-3.0)


@pytest.mark.parametrize("delays", [{0: 0.0, 16: 16.0}, {0: 5.0, 16: 4.0, 255: 1.0}])
def test_code_inl_without_rising_end_codes_fails(delays):
    with pytest.raises(dtc.MeasureError):
        dtc.code_inl_lsb(delays, 0, 255)


# Waveform files

def test_wrdata_columns_are_read(tmp_path):
    path = tmp_path / "run.txt"
    waves.write(path, [0.0, 1e-9], {"v(ref)": [0.0, 1.8], "v(out)": [0.1, 0.2]})
    columns = dtc.read_wrdata(path, ["v(ref)", "v(out)"])
    assert columns["v(out)"] == pytest.approx([0.1, 0.2])


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(dtc.MeasureError):
        dtc.read_wrdata(tmp_path / "absent.txt", ["v(ref)"])


def test_garbled_wrdata_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 x\n")
    with pytest.raises(dtc.MeasureError, match="not a number"):
        dtc.read_wrdata(path, ["v(ref)"])


def test_missing_wrdata_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 1\n")
    with pytest.raises(dtc.MeasureError, match="no column"):
        dtc.read_wrdata(path, ["v(out)"])


# Ramps

def test_transition_of_a_falling_ramp():
    time = [0.0, 1e-9, 1.5e-9, 2e-9]
    volts = [1.8, 1.8, 0.9, 0.0]
    span, falling = dtc.transition(time, volts, 0.0, 2e-9, 1.8, 0.1, 0.9)
    assert falling
    assert span == pytest.approx(0.8e-9)


def test_transition_of_a_rising_ramp():
    time = [0.0, 1e-9, 3e-9]
    volts = [0.0, 0.0, 1.8]
    span, falling = dtc.transition(time, volts, 0.0, 3e-9, 1.8, 0.3, 0.7)
    assert not falling
    assert span == pytest.approx(0.8e-9)


def test_transition_outside_its_window_fails():
    with pytest.raises(dtc.MeasureError):
        dtc.transition([0.0, 1e-9, 2e-9], [1.8, 1.8, 1.8], 0.0, 2e-9, 1.8, 0.1, 0.9)


# Supply

def test_integral_of_a_ramp_cut_between_samples():
    time = [0.0, 1e-9, 3e-9, 4e-9]
    values = [0.0, 1.0, 3.0, 3.0]
    assert dtc.integral(time, values, 0.5e-9, 3.5e-9) == pytest.approx((0.375 + 4.0 + 1.5) * 1e-9)


def test_integral_inside_one_sample_step():
    time = [0.0, 2e-9]
    values = [2.0, 4.0]
    assert dtc.integral(time, values, 0.5e-9, 1.5e-9) == pytest.approx(3.0e-9)


def test_integral_past_the_samples_fails():
    with pytest.raises(dtc.MeasureError, match="no samples"):
        dtc.integral([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9)
