# ==============================================================================
# test_trip.py: trip resistances from the trip bench's record
# ==============================================================================

import math

import numpy as np
import pytest

from frafuse.measure import MeasureError
from frafuse.trip import READS, RECORD_NAMES, trips

CASES = "tests/cases/trip"
VDD = 1.8
FIRST = 140e-9
PERIOD = 20e-9


def case_reads(name="reads_tt.txt"):
    reads = []
    with open(f"{CASES}/{name}") as stream:
        for line in stream:
            if line.startswith("#") or not line.strip():
                continue
            mode, fuse, decision, differential = line.split()
            reads.append({"mode": mode, "fuse": float(fuse), "blown": decision == "blown",
                          "differential": float(differential) * 1e-3})
    return reads


def write_record(path, reads, skip=None, data_level=None):
    """A record on a 0.1 ns grid with one strobe per read, in the deck's
    columns: the fuse and the selects hold from 7 ns after the previous strobe,
    data holds the decision from 1 ns after its strobe."""
    time = np.arange(0, FIRST + len(reads) * PERIOD, 0.1e-9)
    columns = {name: np.zeros_like(time) for name in RECORD_NAMES}
    selects = {"normal": "normal", "intact": "low", "blown": "high"}
    for number, read in enumerate(reads):
        start = FIRST + number * PERIOD
        held = (time >= start - PERIOD + 7e-9) if number else (time >= 0)
        held &= time < start + 7e-9
        for mode, column in selects.items():
            columns[column][held] = VDD if read["mode"] == mode else 0.0
        columns["fuse"][held] = read["fuse"]
        columns["bl"][held] = 0.3 + read["differential"]
        columns["ref"][held] = 0.3
        if number != skip:
            columns["strobe"][(time >= start) & (time < start + 10e-9)] = VDD
        decided = (time >= start + 1e-9) & (time < start + PERIOD + 1e-9)
        columns["data"][decided] = VDD if read["blown"] else 0.0
    if data_level is not None:
        number, value = data_level
        start = FIRST + number * PERIOD
        columns["data"][(time >= start + 1e-9) & (time < start + PERIOD + 1e-9)] = value
    table = np.column_stack([time] + [columns[name] for name in RECORD_NAMES])
    np.savetxt(path, table, header=" ".join(["time"] + RECORD_NAMES), comments="")
    return path


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    figures = trips(write_record(tmp_path / "trip_record.txt", case_reads()), VDD)
    assert figures["trip_normal_kohm"] == pytest.approx(math.sqrt(2379.3 * 2381.2) / 1e3, rel=1e-6)
    assert figures["trip_intact_kohm"] == pytest.approx(math.sqrt(996.9 * 997.7) / 1e3, rel=1e-6)
    assert figures["trip_blown_kohm"] == pytest.approx(math.sqrt(3439.7 * 3442.4) / 1e3, rel=1e-6)
    assert figures["intact_ratio"] == pytest.approx(figures["trip_intact_kohm"] / figures["trip_normal_kohm"])
    assert figures["blown_ratio"] == pytest.approx(figures["trip_blown_kohm"] / figures["trip_normal_kohm"])
    assert figures["trip_bracket_pct"] == pytest.approx(100 * (997.7 / 996.9 - 1), rel=1e-6)
    assert figures["margin_data_errors"] == 0
    assert figures["normal_check_differential_mv"] == pytest.approx(93.53)
    assert figures["intact_margin_differential_mv"] == pytest.approx(31.36)
    assert figures["blown_margin_differential_mv"] == pytest.approx(69.93)


def test_wrong_check_read_counts(tmp_path):
    reads = case_reads()
    reads[READS + READS - 2]["blown"] = True
    reads[READS + READS - 2]["differential"] = 0.004
    figures = trips(write_record(tmp_path / "trip_record.txt", reads), VDD)
    assert figures["margin_data_errors"] == 1
    assert figures["intact_margin_differential_mv"] == pytest.approx(-4.0)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_swapped_sign(tmp_path):
    reads = case_reads()
    for read in reads:
        read["blown"] = not read["blown"]
    with pytest.raises(MeasureError, match="not monotonic"):
        trips(write_record(tmp_path / "trip_record.txt", reads), VDD)


def test_missing_strobe(tmp_path):
    with pytest.raises(MeasureError, match=f"{3 * READS - 1} strobes"):
        trips(write_record(tmp_path / "trip_record.txt", case_reads(), skip=5), VDD)


def test_undecided_latch(tmp_path):
    path = write_record(tmp_path / "trip_record.txt", case_reads(), data_level=(10, 0.9))
    with pytest.raises(MeasureError, match="neither low nor high"):
        trips(path, VDD)


def test_trip_outside_range(tmp_path):
    reads = case_reads()
    for read in reads[:READS - 2]:
        read["blown"] = True
    with pytest.raises(MeasureError, match="every normal bisection read is blown"):
        trips(write_record(tmp_path / "trip_record.txt", reads), VDD)


def test_modes_out_of_order(tmp_path):
    reads = case_reads()
    for read in reads[:READS]:
        read["mode"] = "blown"
    with pytest.raises(MeasureError, match="read 0 .* is in the blown mode"):
        trips(write_record(tmp_path / "trip_record.txt", reads), VDD)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        trips(tmp_path / "trip_record.txt", VDD)
