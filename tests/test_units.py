# ==============================================================================
# test_units.py: SPICE numbers
# ==============================================================================

import pytest

from frafuse.units import spice_number


@pytest.mark.parametrize("text, expected", [
    ("4.5e-15", 4.5e-15), ("4.5f", 4.5e-15), ("0.0045p", 4.5e-15), ("4.5fF", 4.5e-15),
    ("2m", 2e-3), ("2meg", 2e6), ("2MEG", 2e6), ("-3k", -3e3), (".5u", 0.5e-6), ("1e3", 1e3),
])
def test_scales(text, expected):
    assert spice_number(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "f", "4.5e-1x5", "1.2.3", "4,5", "{x}"])
def test_garbled_fails(text):
    with pytest.raises(ValueError, match="not a SPICE number"):
        spice_number(text)
