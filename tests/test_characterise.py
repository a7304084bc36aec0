# ==============================================================================
# test_characterise.py: model parameters and the read's settling
# ==============================================================================

import math

import numpy as np
import pytest

from frafuse.characterise import (FREQUENCY, SimulationError, coupling_capacitance,
                                  exponential_fit, need, node_capacitance, precharge_release,
                                  run_deck, select_threshold)
from frafuse.measure import MeasureError
from frafuse.model_bench import corner_package, read_settling

OMEGA = 2 * math.pi * FREQUENCY


# ------------------------------------------------------------------------------
# Node admittances
# ------------------------------------------------------------------------------

def impedance(resistance, capacitance):
    return 1 / (1 / resistance + 1j * OMEGA * capacitance)


@pytest.mark.parametrize("capacitance", [74e-15, 148e-15, 17e-15])
def test_node_capacitance_known_answer(capacitance):
    z = impedance(5.3e3, capacitance)
    found, conductance = node_capacitance(z.real, z.imag)
    assert found == pytest.approx(capacitance, rel=1e-9)
    assert conductance == pytest.approx(1 / 5.3e3, rel=1e-9)


def test_inductive_node_fails():
    z = impedance(5.3e3, 74e-15).conjugate()
    with pytest.raises(MeasureError, match="not capacitive"):
        node_capacitance(z.real, z.imag)
    with pytest.raises(MeasureError, match="zero node impedance"):
        node_capacitance(0.0, 0.0)


def test_coupling_known_answer_and_sign():
    node = impedance(5.3e3, 74e-15)
    current = 1j * OMEGA * 4.5e-15
    assert coupling_capacitance(current * node, node) == pytest.approx(4.5e-15, rel=1e-9)
    assert coupling_capacitance(-current * node, node) == pytest.approx(-4.5e-15, rel=1e-9)


# ------------------------------------------------------------------------------
# Select
# ------------------------------------------------------------------------------

def test_select_threshold_known_answer():
    # G = k (v_gs - 0.6): 300 ohm at 1.6 V of gate drive, 600 ohm at 1.1 V
    assert select_threshold(300.0, 1.6, 600.0, 1.1) == pytest.approx(0.6)
    assert select_threshold(300.0, 1.6, 400.0, 1.1) == pytest.approx(1.6 - 0.5 / 0.25)


def test_select_that_weakens_with_drive_fails():
    with pytest.raises(MeasureError, match="more gate drive"):
        select_threshold(600.0, 1.6, 300.0, 1.1)
    with pytest.raises(MeasureError, match="more gate drive"):
        select_threshold(300.0, 1.1, 600.0, 1.6)


def test_missing_figure_fails():
    assert need({"a": 1.0, "b": 2.0}, ["b", "a"], "nodes") == [2.0, 1.0]
    with pytest.raises(SimulationError, match="printed no c"):
        need({"a": 1.0}, ["a", "c"], "nodes")


# ------------------------------------------------------------------------------
# Precharge release
# ------------------------------------------------------------------------------

GRID = np.arange(0, 60e-9, 10e-12)


def released_leg(before, delay, kick, kick_time, settle_time, settled=40e-6):
    """Leg current of a release at 10 ns, in units of settled."""
    since = np.clip(GRID - 10e-9 - delay, 0, None)
    recovery = 1 + (kick - 1) * np.exp(-since / settle_time)
    lagged = recovery + (before - kick) * np.exp(-since / kick_time)
    return settled * np.where(GRID < 10e-9 + delay, before, lagged)


def test_decay_known_answer():
    time = np.linspace(2e-9, 8e-9, 1201)
    constants = np.arange(1e-9, 10e-9, 10e-12)
    assert exponential_fit(time, -0.05 * np.exp(-(time - 2e-9) / 4e-9), constants) == (
        pytest.approx(4e-9, abs=1e-12), pytest.approx(-0.05, rel=1e-6))
    assert exponential_fit(time, 0.02 * np.exp(-(time - 2e-9) / 7e-9), constants) == (
        pytest.approx(7e-9, abs=1e-12), pytest.approx(0.02, rel=1e-6))


@pytest.mark.parametrize("before, delay, kick, kick_time, settle_time, stop", [
    (1.02, 0.9e-9, 0.94, 0.25e-9, 5e-9, 50e-9),
    (0.97, 0.5e-9, 1.04, 0.2e-9, 3e-9, 40e-9),
], ids=["kick_down", "kick_up"])
def test_release_known_answer(before, delay, kick, kick_time, settle_time, stop):
    leg = released_leg(before=before, delay=delay, kick=kick, kick_time=kick_time, settle_time=settle_time)
    assert precharge_release(GRID, leg, 10e-9, stop) == (
        pytest.approx(before, abs=1e-4), pytest.approx(delay, abs=10e-12), pytest.approx(kick, abs=1e-3),
        pytest.approx(kick_time, abs=20e-12), pytest.approx(settle_time, rel=1e-2))


def test_release_without_kick_or_window_fails():
    with pytest.raises(MeasureError, match="does not move"):
        precharge_release(GRID, np.full_like(GRID, 40e-6), 10e-9, 50e-9)
    leg = released_leg(before=1.02, delay=0.9e-9, kick=0.94, kick_time=0.25e-9, settle_time=5e-9)
    with pytest.raises(MeasureError, match="window ends after"):
        precharge_release(GRID, leg, 10e-9, 17e-9)
    with pytest.raises(MeasureError, match="outside the waveform"):
        precharge_release(GRID, leg, 10e-9, 70e-9)


# ------------------------------------------------------------------------------
# Parameter package
# ------------------------------------------------------------------------------

PACKAGE = """package read_path_parameters;
  parameter real VDD         = 1.8;      // V
  parameter real LEG_CURRENT = 44.5e-6;  // A
  localparam real STEP_NS    = 0.002;
endpackage
"""


@pytest.fixture
def package(tmp_path, monkeypatch):
    path = tmp_path / "read_path_parameters.sv"
    path.write_text(PACKAGE)
    monkeypatch.setattr("frafuse.model_bench.PARAMETER_PACKAGE", path)
    return tmp_path / "run"


def test_package_takes_every_value(package):
    text = corner_package({"VDD": 1.62, "LEG_CURRENT": 4.3297e-05}, package).read_text()
    assert "parameter real VDD         = 1.62;      // V" in text
    assert "parameter real LEG_CURRENT = 4.3297e-05;  // A" in text
    assert "localparam real STEP_NS    = 0.002;" in text


@pytest.mark.parametrize("parameters, message", [
    ({"VDD": 1.62}, "no value of LEG_CURRENT"),
    ({"VDD": 1.62, "LEG_CURRENT": 4e-5, "LEG_CURENT": 4e-5}, "LEG_CURENT not in"),
])
def test_package_with_a_missing_or_unknown_value_fails(package, parameters, message):
    with pytest.raises(SimulationError, match=message):
        corner_package(parameters, package)


# A divider whose deck echoes its midpoint, and then one more line
DIVIDER = """v1 top 0 1.8
r1 top mid 1k
r2 mid 0 2k
.control
op
echo "mid_v = $&v(mid)"
{extra}
.endc
"""


def deck_figures(tmp_path, extra):
    body = tmp_path / "body.spice"
    body.write_text(DIVIDER.format(extra=extra))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    return run_deck("divider", body, tmp_path / "run", empty, empty)


def test_deck_figures_read(tmp_path):
    assert deck_figures(tmp_path, "")["mid_v"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("extra", ["echo \"nowhere_v = $&v(nowhere)\"", "echo \"width = wide\""])
def test_deck_error_or_garbled_figure_fails(tmp_path, extra):
    with pytest.raises(SimulationError):
        deck_figures(tmp_path, extra)


# ------------------------------------------------------------------------------
# Read settling
# ------------------------------------------------------------------------------

VDD = 1.8
STEP = 10e-12


def four_row_read(time_constants, levels=(-0.09, 0.12, -0.09, 0.12)):
    """Rows selected at 20, 60, 100 and 140 ns, each strobed 20 ns later, with the
    differential moving to each row's level with its own time constant."""
    time = np.arange(0, 190e-9, STEP)
    rows = []
    differential = np.zeros_like(time)
    level = 0.0
    for row, (tau, final) in enumerate(zip(time_constants, levels)):
        selected = 20e-9 + 40e-9 * row
        rows.append(np.where((time >= selected) & (time < selected + 40e-9), VDD, 0.0))
        moving = time >= selected
        differential[moving] = final + (level - final) * np.exp(-(time[moving] - selected) / tau)
        level = final
    strobe = np.zeros_like(time)
    for row in range(4):
        strobe[(time >= 40e-9 + 40e-9 * row) & (time < 50e-9 + 40e-9 * row)] = VDD
    wave = {"time": time, "bitline": differential, "reference": np.zeros_like(time),
            "strobe": strobe, "data": np.zeros_like(time)}
    for row in range(4):
        wave[f"row{row}"] = rows[row]
    return wave


def expected(tau, step):
    return tau * math.log(abs(step) / 5e-3)


def test_read_settling_known_answer():
    wave = four_row_read([0.1e-9, 0.4e-9, 0.1e-9, 0.2e-9])
    assert read_settling(wave, VDD) == pytest.approx(expected(0.4e-9, 0.21), rel=0.02)


def test_read_settling_takes_the_worst_row_in_either_place():
    early = read_settling(four_row_read([0.1e-9, 0.8e-9, 0.1e-9, 0.2e-9]), VDD)
    late = read_settling(four_row_read([0.1e-9, 0.2e-9, 0.1e-9, 0.8e-9]), VDD)
    assert early == pytest.approx(expected(0.8e-9, 0.21), rel=0.02)
    assert late == pytest.approx(expected(0.8e-9, 0.21), rel=0.02)


def test_read_without_strobes_fails():
    wave = four_row_read([0.1e-9] * 4)
    wave["strobe"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="no rising crossing"):
        read_settling(wave, VDD)
