# ==============================================================================
# test_model_trip.py: trip search of the read-path model
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from frafuse.characterise import SimulationError, balanced_latch_body
from frafuse.measure import MeasureError
from frafuse.model_bench import (COLUMNS, DECLARATION, PARAMETER_PACKAGE, ROWS, TRIP_BRACKET, corner_package,
                                 deck_body, narrowed, probes, transistor_trips, trip_search)

CASES = Path("tests/cases/model")


# ------------------------------------------------------------------------------
# Bracket of one run
# ------------------------------------------------------------------------------

def test_bracket_closes_on_the_change():
    assert narrowed([1e3, 2e3, 3e3, 4e3], [False, False, True, True], 500, 5e3) == (2e3, 3e3)
    assert narrowed([3e3, 1e3, 4e3, 2e3], [True, False, True, False], 500, 5e3) == (2e3, 3e3)


def test_bracket_keeps_its_ends_when_every_read_agrees():
    assert narrowed([1e3, 2e3], [True, True], 500, 5e3) == (500, 1e3)
    assert narrowed([1e3, 2e3], [False, False], 500, 5e3) == (2e3, 5e3)


def test_reads_that_change_twice_fail():
    with pytest.raises(MeasureError, match="change once"):
        narrowed([1e3, 2e3, 3e3], [False, True, False], 500, 5e3)


def test_probes_lie_inside_in_log_steps():
    found = probes(1e3, 2e3, 3)
    assert found == pytest.approx([1e3 * 2 ** (k / 4) for k in (1, 2, 3)])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def reader(row_trips, runs):
    """A column whose row r reads blown above row_trips[r]."""
    def read(resistances):
        runs.append(list(resistances))
        assert len(resistances) == ROWS * COLUMNS
        return [value > row_trips[index // COLUMNS] for index, value in enumerate(resistances)]
    return read


@pytest.mark.parametrize("trip", [612.0, 2634.5, 4017.0])
def test_search_finds_a_trip_to_well_under_one_percent(trip):
    runs = []
    found, width = trip_search(reader([trip] * ROWS, runs))
    assert len(runs) == 2
    assert width < 0.5
    assert abs(math.log(found / trip)) < math.log(1 + width / 100)
    assert found == pytest.approx(trip, rel=3e-3)


def test_rows_apart_widen_the_interval():
    trips = [2600.0, 2604.0, 2610.0, 2601.0]
    found, width = trip_search(reader(trips, []))
    assert 2600.0 < found < 2610.0
    assert width > 100 * (2610.0 / 2600.0 - 1)


@pytest.mark.parametrize("trip", [TRIP_BRACKET[0] / 2, TRIP_BRACKET[1] * 2])
def test_trip_outside_the_bracket_fails(trip):
    with pytest.raises(MeasureError, match="no trip between"):
        trip_search(reader([trip] * ROWS, []))


def test_first_run_spans_the_bracket():
    runs = []
    trip_search(reader([1500.0] * ROWS, runs))
    assert runs[0][0] == pytest.approx(TRIP_BRACKET[0])
    assert runs[0][-1] == pytest.approx(TRIP_BRACKET[1])
    assert np.all(np.diff(np.log(runs[0])) > 0)


# ------------------------------------------------------------------------------
# Transistor trip deck
# ------------------------------------------------------------------------------

def test_deck_body_drops_title_includes_and_end():
    body = deck_body(CASES / "trip.sp")
    assert "divider standing in" not in body
    assert ".include" not in body.lower()
    assert ".end\n" not in body + "\n" and ".endc" in body


def test_trip_deck_runs_and_its_record_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr("frafuse.model_bench.TRIP_DECK", CASES / "trip.sp")
    records = []

    def trips(record):
        records.append(Path(record))
        middle = float(Path(record).read_text().split()[-1])
        return {"trip_normal_kohm": middle, "trip_intact_kohm": middle, "trip_blown_kohm": middle}

    monkeypatch.setattr("frafuse.model_bench.trip_figures", trips)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    found = transistor_trips(tmp_path / "run", empty, empty)
    assert records == [tmp_path / "run" / "trip_record.txt"]
    assert found["trip_normal_kohm"] == pytest.approx(1 / 3, rel=1e-6)


# ------------------------------------------------------------------------------
# Latch flip point at a trip
# ------------------------------------------------------------------------------

def test_balanced_latch_sweep_puts_both_cases_behind_the_reference(tmp_path):
    text = balanced_latch_body(tmp_path).read_text()
    assert text.startswith(".csparam balanced_res = {ref_resistance}\n")
    assert text.count("alterparam fuse_res = $&balanced_res") == 2
    assert "alterparam fuse_res = 600" not in text and "alterparam fuse_res = 5300" not in text
    assert ".include" not in text.lower()


def test_latch_sweep_without_its_cases_fails(tmp_path, monkeypatch):
    sweep = tmp_path / "sweep.spice"
    sweep.write_text("alterparam fuse_res = 600\n")
    monkeypatch.setattr("frafuse.characterise.LATCH_SWEEP", sweep)
    with pytest.raises(SimulationError, match="fuse_res = 5300"):
        balanced_latch_body(tmp_path / "run")


# ------------------------------------------------------------------------------
# Integration step of the trip reads
# ------------------------------------------------------------------------------

def default_parameters():
    text = PARAMETER_PACKAGE.read_text()
    return {match.group(2): float(match.group(3)) for match in DECLARATION.finditer(text)}


def test_trip_step_replaces_the_package_step(tmp_path):
    text = corner_package(default_parameters(), tmp_path, 0.01).read_text()
    assert re.search(r"localparam real STEP_NS\s*=\s*0\.01;", text)
    assert "STEP_NS            = 0.002" not in text


def test_package_without_a_step_fails(tmp_path, monkeypatch):
    package = tmp_path / "read_path_parameters.sv"
    package.write_text(PARAMETER_PACKAGE.read_text().replace("localparam real STEP_NS", "localparam real STEP"))
    monkeypatch.setattr("frafuse.model_bench.PARAMETER_PACKAGE", package)
    with pytest.raises(SimulationError, match="no single STEP_NS"):
        corner_package(default_parameters(), tmp_path / "out", 0.01)
