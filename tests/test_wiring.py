# ==============================================================================
# test_wiring.py: wire capacitance of the bitline and reference node
# ==============================================================================

import pytest

from frafuse import wiring
from frafuse.center import ROOT

COLUMN = ROOT / "tests" / "cases" / "wiring" / "column.spice"


def lines(text=None):
    return (text if text is not None else COLUMN.read_text()).split("\n")


def test_known_column():
    totals = wiring.net_capacitance(lines(), "sense_column", ["bl", "ref"])
    assert totals["bl"] == pytest.approx(4.85)
    assert totals["ref"] == pytest.approx(4.25)


def test_printed_figures(capsys):
    wiring.main(["--cells", str(COLUMN)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["bitline_wire_ff"]) == pytest.approx(4.85)
    assert float(printed["wire_mismatch_ff"]) == pytest.approx(0.6)


def test_other_subcircuit_left_out():
    totals = wiring.net_capacitance(lines(), "other", ["bl"])
    assert totals["bl"] == pytest.approx(1000.0)


@pytest.mark.parametrize("text", ["4.5e-15", "4.5f", "0.0045p"])
def test_units(text):
    assert wiring.value(text) == pytest.approx(4.5e-15)


def test_missing_net_fails():
    with pytest.raises(ValueError, match="no net probe"):
        wiring.net_capacitance(lines(), "sense_column", ["bl", "probe"])


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        wiring.net_capacitance(lines(), "sense_latch", ["bl"])


def test_garbled_value_fails():
    text = COLUMN.read_text().replace("4.5e-15", "4.5e-1x5")
    with pytest.raises(ValueError, match="not a capacitance"):
        wiring.net_capacitance(lines(text), "sense_column", ["bl"])
