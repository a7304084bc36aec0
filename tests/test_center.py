# ==============================================================================
# test_center.py: margins, parameter mapping and kept simulators
# ==============================================================================

import math

import numpy as np
import pytest

from frafuse import center, kit, polytope, spice
from frafuse.center import PARAMETERS, margins, normalised, physical

CASES = center.ROOT / "tests" / "cases"
VALUES = {"read_current": 30e-6, "ref_resistance": 2650, "select_width": 1.5, "pair_width": 6.0}
GOOD = {"differential_mv": 75.0, "settling_ns": 3.0, "mirror_start_ns": 20.0, "bitline_max_v": 0.3,
        "data_errors": 0.0, "column_energy_nj": 0.4}


def figures(**changes):
    return {"tt": GOOD | changes, "ss": dict(GOOD)}


# ------------------------------------------------------------------------------
# Parameter mapping
# ------------------------------------------------------------------------------

def test_mapping_ends_and_round_trip():
    assert physical([0, 0, 0, 0]) == {name: low for name, low, _ in PARAMETERS}
    assert physical([1, 1, 1, 1]) == pytest.approx({name: high for name, _, high in PARAMETERS})
    x = np.array([0.5, 0.55, 0.2857, 0.5556])
    assert normalised(physical(x)) == pytest.approx(x)
    assert physical(x)["read_current"] == pytest.approx(30e-6)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_margins_known_values():
    found = margins(VALUES, figures())
    assert found["differential@tt"] == pytest.approx(0.5)
    assert found["mirror_start@tt"] == pytest.approx(0.5)
    assert found["sense_level@tt"] == pytest.approx(0.25)
    assert found["settling@ss"] == pytest.approx(0.8)
    assert found["energy@tt"] == pytest.approx(0.5)
    assert "settling@tt" not in found
    assert found["offset"] == pytest.approx(1 - center.offset_sigma_mv(6.0) / 8)


def test_margins_sign_follows_the_limit():
    assert margins(VALUES, figures(differential_mv=25.0))["differential@tt"] == pytest.approx(-0.5)
    assert margins(VALUES, figures(differential_mv=-10.0))["differential@tt"] < -1
    assert margins(VALUES, figures(settling_ns=30.0))["settling@ss"] == pytest.approx(0.8)
    assert margins(VALUES, figures(mirror_start_ns=80.0))["mirror_start@tt"] == pytest.approx(-1)


def test_margins_worst_condition_in_either_order():
    low, high = GOOD | {"differential_mv": 60.0}, GOOD | {"differential_mv": 90.0}
    for order in (("tt", "ss"), ("ss", "tt")):
        table = dict(zip(order, (low, high)))
        found = margins(VALUES, table)
        worst = min((name for name in found if name.startswith("differential")), key=found.get)
        assert worst == f"differential@{order[0]}"


def test_margins_wrong_bit_is_infeasible():
    assert margins(VALUES, figures(data_errors=1.0))["data@tt"] < 0


@pytest.mark.parametrize("broken", [{"differential_mv": math.nan}, {"settling_ns": None}])
def test_margins_missing_figure_fails(broken):
    table = {"ss": GOOD | broken}
    with pytest.raises(polytope.MissingResult):
        margins(VALUES, table)


def test_offset_budget_follows_pelgrom():
    assert center.offset_sigma_mv(8.0) == pytest.approx(center.offset_sigma_mv(2.0) / 2)


# ------------------------------------------------------------------------------
# Committed record
# ------------------------------------------------------------------------------

def test_rebuild_matches_committed_sizes(tmp_path):
    rebuilt = tmp_path / "sizes.spice"
    center.rebuild(center.ROOT / "netlist/sizes_record.json", rebuilt)
    assert rebuilt.read_text() == (center.ROOT / "netlist/sizes.spice").read_text()


def test_rebuild_of_garbled_record_fails(tmp_path):
    record = tmp_path / "record.json"
    record.write_text('{"planes": [')
    with pytest.raises(ValueError):
        center.rebuild(record, tmp_path / "sizes.spice")


# ------------------------------------------------------------------------------
# Kit and kept simulators
# ------------------------------------------------------------------------------

def test_unknown_process_fails():
    with pytest.raises(ValueError):
        kit.model_lines("nokit")


def test_split_control_joins_continuations():
    netlist, before, analysis, after = spice.split_control(spice.flatten(CASES / "spice/divider.sp"))
    assert before == ["save v(middle) v(supply)"]
    assert analysis == "tran 1n 20n"
    assert after[-1].startswith("echo")
    assert not any(line.startswith(".control") for line in netlist)


def test_deck_without_analysis_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.split_control(spice.flatten(deck))


def test_kept_simulator_gives_fresh_figures(tmp_path):
    simulator = spice.KeptSimulator(CASES / "spice/divider.sp", kit.CONDITIONS[0], [], tmp_path, ["top", "bottom"])
    try:
        first = simulator.run({"top": 1e3, "bottom": 1e3})["middle_mv"]
        second = simulator.run({"top": 3e3, "bottom": 1e3})["middle_mv"]
    finally:
        simulator.close()
    assert first == pytest.approx(0.5, rel=1e-3)
    assert second == pytest.approx(0.25, rel=1e-3)


def test_kept_simulator_refuses_a_parameter_the_deck_lacks(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.KeptSimulator(CASES / "spice/divider.sp", kit.CONDITIONS[0], [], tmp_path, ["top", "missing"])


def test_kept_simulator_refuses_a_stale_run(tmp_path):
    simulator = spice.KeptSimulator(CASES / "spice/divider.sp", kit.CONDITIONS[0], [], tmp_path, ["top", "bottom"])
    send = simulator._command
    try:
        simulator.run({"top": 1e3, "bottom": 1e3})
        # a process that takes no new values, as after a refused alterparam
        simulator._command = lambda commands: send([line for line in commands if not line.startswith("alterparam")])
        with pytest.raises(spice.SimulationError, match="stale"):
            simulator.run({"top": 3e3, "bottom": 1e3})
    finally:
        simulator.close()
