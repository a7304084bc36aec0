# ==============================================================================
# test_units.py: SPICE numbers
# ==============================================================================

import pytest

from frafuse.units import read_sizes, spice_number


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


def test_sizes_evaluate_in_order(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text(".param read_current = 4.35199e-05\n.param leg_width = {24*read_current/50e-6}\n")
    assert read_sizes(path) == {"read_current": pytest.approx(4.35199e-05), "leg_width": pytest.approx(20.889552)}


@pytest.mark.parametrize("text, message", [
    (".param width = 4.5.5\n", "not a SPICE number"),
    (".param width = {height*2}\n", "unknown parameter 'height'"),
    (".param width = {__import__('os')}\n", "unsupported expression"),
    ("* no parameters\n", "no .param lines"),
])
def test_garbled_sizes_fail(tmp_path, text, message):
    path = tmp_path / "sizes.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_sizes(path)
