# ==============================================================================
# test_measure.py: waveform measurements
# ==============================================================================

import math

import numpy as np
import pytest

from frafuse.measure import (MeasureError, crossing, crossings, error_pct, fall_time, read_waveform,
                             rise_time, settling_time, start_time_constant)

CASES = "tests/cases/measure"


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_paired_columns():
    wave = read_waveform(f"{CASES}/paired.txt", ["bitline", "reference"])
    assert list(wave["time"]) == [0.0, 1e-9, 2e-9]
    assert list(wave["bitline"]) == [0.1, 0.2, 0.3]
    assert list(wave["reference"]) == [0.5, 0.4, 0.3]


def test_single_scale_with_names():
    wave = read_waveform(f"{CASES}/single_scale.txt", ["bitline", "reference"])
    assert list(wave["bitline"]) == [0.1, 0.2, 0.3]
    assert list(wave["reference"]) == [0.5, 0.4, 0.3]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no waveform file"),
    ("short_row.txt", "columns, expected"),
    ("not_number.txt", "not a number"),
    ("time_backwards.txt", "time does not increase"),
    ("one_sample.txt", "fewer than two samples"),
    ("five_columns.txt", "5 columns for 2 vectors"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_waveform(f"{CASES}/{name}", ["bitline", "reference"])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 10e-9, 1001)


def test_crossing_directions():
    ramp = np.interp(TIME, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert crossing(TIME, ramp, 0.9) == pytest.approx(2.5e-9)
    assert crossing(TIME, ramp, 0.9, rising=False) == pytest.approx(6.5e-9)
    assert crossing(TIME, ramp, 0.9, rising=False, after=2.5e-9) == pytest.approx(6.5e-9)
    with pytest.raises(MeasureError, match="after 4e-09"):
        crossing(TIME, ramp, 0.9, after=4e-9)


def test_crossings_counts_every_edge():
    strobes = np.interp(TIME, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 5e-9, 5.1e-9, 6e-9, 6.1e-9, 10e-9],
                        [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    assert crossings(TIME, strobes, 0.9) == pytest.approx([1.05e-9, 5.05e-9])
    assert crossings(TIME, strobes, 0.9, rising=False) == pytest.approx([2.05e-9, 6.05e-9])


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIME, np.zeros_like(TIME), 0.9)


def test_rise_time_of_a_ramp():
    ramp = np.interp(TIME, [0, 1e-9, 2e-9, 10e-9], [0, 0, 1.8, 1.8])
    assert rise_time(TIME, ramp, 0.0, 1.8) == pytest.approx(0.8e-9, rel=1e-3)
    with pytest.raises(MeasureError, match="high above low"):
        rise_time(TIME, ramp, 1.8, 0.0)


def test_fall_time_after_a_rise():
    pulse = np.interp(TIME, [0, 1e-9, 2e-9, 5e-9, 5.4e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert fall_time(TIME, pulse, 0.0, 1.8, after=3e-9) == pytest.approx(0.32e-9, rel=1e-3)
    assert rise_time(TIME, pulse, 0.0, 1.8) == pytest.approx(0.8e-9, rel=1e-3)
    with pytest.raises(MeasureError, match="no falling crossing"):
        fall_time(TIME, pulse, 0.0, 1.8, after=6e-9)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

TAU = 0.4e-9


def exponential(step, start=1e-9):
    """A node that starts at 0 and settles to step from start with TAU."""
    return np.where(TIME < start, 0.0, step * (1 - np.exp(-(TIME - start) / TAU)))


def test_settling_known_answer():
    # within 5 mV of 0.2 V after tau ln(0.2 / 0.005)
    settled = settling_time(TIME, exponential(0.2), 1e-9, 9e-9, 0.2, 5e-3)
    assert settled == pytest.approx(TAU * math.log(40), rel=2e-3)


def test_settling_scales_with_the_time_constant():
    slow = np.where(TIME < 1e-9, 0.0, 0.2 * (1 - np.exp(-(TIME - 1e-9) / (2 * TAU))))
    assert settling_time(TIME, slow, 1e-9, 9e-9, 0.2, 5e-3) == pytest.approx(2 * TAU * math.log(40),
                                                                             rel=2e-3)


def test_settling_of_a_falling_step():
    falling = 0.2 - exponential(0.2)
    assert settling_time(TIME, falling, 1e-9, 9e-9, 0.0, 5e-3) == pytest.approx(TAU * math.log(40),
                                                                                rel=2e-3)


def test_settled_from_the_start():
    assert settling_time(TIME, np.full_like(TIME, 0.2), 1e-9, 9e-9, 0.2, 5e-3) == 0.0


def test_unsettled_fails():
    with pytest.raises(MeasureError, match="not within"):
        settling_time(TIME, exponential(0.2), 1e-9, 1.5e-9, 0.2, 5e-3)
    with pytest.raises(MeasureError, match="outside the waveform"):
        settling_time(TIME, exponential(0.2), 1e-9, 20e-9, 0.2, 5e-3)


def test_start_time_constant_known_answer():
    current = exponential(40e-6)
    tau, final = start_time_constant(TIME, current, 1e-9, 10e-9, 0.02)
    assert final == pytest.approx(40e-6, rel=1e-6)
    assert tau == pytest.approx(TAU, rel=2e-3)


def test_error_pct_both_orders():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert error_pct(1.0, 1.1) == pytest.approx(100 * 0.1 / 1.1)
    with pytest.raises(MeasureError, match="not positive"):
        error_pct(1.0, 0.0)
