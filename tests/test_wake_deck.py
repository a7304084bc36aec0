# ==============================================================================
# test_wake_deck.py: generated whole-macro decks
# ==============================================================================

import importlib.util
import re

import pytest

from frafuse.center import ROOT

CASES = ROOT / "tests" / "cases" / "wake_deck"

specification = importlib.util.spec_from_file_location("wake_deck", ROOT / "bench" / "wake_deck.py")
wake_deck = importlib.util.module_from_spec(specification)
specification.loader.exec_module(wake_deck)


def levels(lines):
    found = {}
    for line in lines:
        for node, level in re.findall(r"v\(([^)]+)\)=\{(\w+)\}", line):
            found[node] = level
    return found


# ------------------------------------------------------------------------------
# Unfavourable flop states
# ------------------------------------------------------------------------------

def test_flop_states_set_and_clear():
    found = levels(wake_deck.flop_states(CASES / "sequencer_flops.spice"))
    assert len(found) == 4 * len(wake_deck.UNFAVOURABLE)

    # ready (x49) held set, started (x47) held clear
    assert found["xmacro.xsequencer.x49.a_1283_21#"] == "0"
    assert found["xmacro.xsequencer.x49.a_1108_47#"] == "vdd"
    assert found["xmacro.xsequencer.x47.a_1283_21#"] == "vdd"
    assert found["xmacro.xsequencer.x47.a_1108_47#"] == "0"


def test_flop_states_missing_flop_fails(tmp_path):
    lines = (CASES / "sequencer_flops.spice").read_text().split("\n")
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in lines if not line.startswith("X49 ")))
    with pytest.raises(ValueError, match="22 of the 23"):
        wake_deck.flop_states(short)


def test_flop_states_unknown_output_fails(tmp_path):
    text = (CASES / "sequencer_flops.spice").read_text().replace(" ready sky130", " ready_early sky130")
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(text)
    with pytest.raises(ValueError, match="ready_early"):
        wake_deck.flop_states(renamed)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_states_deck_releases_at_once():
    text = wake_deck.deck("states", CASES / "sequencer_flops.spice")
    assert "Vpd_source pd_source 0 0" in text
    assert ".ic v(xmacro.rst_n)=0 v(xmacro.xheader.delay)=0" in text
    assert "let t_release = 0" in text


def test_read_deck_measures_power_down_after_the_read():
    text = wake_deck.deck("read")
    assert text.index('echo "bit_errors') < text.index("alterparam release_time = 1u") < text.index("pd_current_na =")
    assert ".ic " not in text


def test_open_deck_expects_every_bit_blown():
    text = wake_deck.deck("open")
    assert text.count(f" 0 {wake_deck.OPEN_FUSE}\n") == 64
    assert "pattern_used eq" not in text
    assert "mirror_start_ns" in text


def test_phase_deck_prints_the_release_phase():
    text = wake_deck.deck("phase")
    assert "save " in text and " v(clk)" in text.split("save ", 1)[1].split("\n", 1)[0]
    assert 'echo "release_phase_ns' in text


def test_ready_counts_after_the_last_load():
    text = wake_deck.deck("read")
    assert "(t_ready gt t_load3_rise) and (ready_end gt half) and (load3_end lt half)" in text


def test_every_deck_follows_the_macro_ports():
    text = (ROOT / "netlist" / "frafuse.spice").read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt frafuse (.*)$", text, re.M).group(1).split()
    for case in wake_deck.CASES:
        deck = wake_deck.deck(case, CASES / "sequencer_flops.spice")
        instance = re.search(r"^Xmacro (.*) frafuse$", deck, re.M).group(1).split()
        assert instance == ["vdd", "0"] + ports[2:], case


def test_margin_pins_follow_the_code():
    text = wake_deck.deck("read")
    assert ".param margin = 0" in text
    assert "Vmargin0_source margin0_source 0 {margin == 1 || margin == 3 ? vdd : 0}" in text
    assert "Vmargin1_source margin1_source 0 {margin >= 2 ? vdd : 0}" in text
    assert "Xmargin1_driver margin1_source 0 0 vhost vhost margin1 sky130_fd_sc_hd__buf_4" in text


# ------------------------------------------------------------------------------
# Margin case
# ------------------------------------------------------------------------------

def test_margin_fuses_cover_every_row_and_column():
    values = dict(re.findall(r"^Rfuse(\d+) fuse\d+ 0 (\S+)$", wake_deck.deck("margin"), re.M))
    everything = {resistance for _, resistance, _ in wake_deck.MARGIN_FUSES}
    for row in range(wake_deck.ROWS):
        assert {values[str(16 * row + column)] for column in range(16)} == everything
    for column in range(wake_deck.COLUMNS):
        assert {values[str(16 * row + column)] for row in range(4)} == everything


@pytest.mark.parametrize("mode, blown", [(0, {"2.9k", "5k"}), (1, {"1.7k", "2.9k", "5k"}), (2, {"5k"}),
                                         (3, {"2.9k", "5k"})])
def test_margin_expected_word(mode, blown):
    text = wake_deck.deck("margin")
    between = dict(re.findall(r"^\.param (fuse_between_\w+) += (\S+)$", text, re.M))
    values = dict(re.findall(r"^Rfuse(\d+) fuse\d+ 0 (\S+)$", text, re.M))
    expected = dict(re.findall(r"^let expected(\d+) = (.+)$", text, re.M))
    for bit, resistance in values.items():
        resistance = between.get(resistance.strip("{}"), resistance)
        flag = eval(re.sub(r"\(mode eq (\d)\)", lambda match: str(int(match.group(1)) == mode), expected[bit]))
        assert bool(flag) == (resistance in blown), (bit, resistance)


def test_margin_deck_prints_the_mode_and_words():
    text = wake_deck.deck("margin")
    assert "Vmargin   margin_level  0 {margin}" in text
    assert "pattern" not in text
    assert 'echo "margin_mode = $&mode"' in text
    assert text.count('echo "row ') == 8
    assert 'echo "sense_between_low_mv' in text and 'echo "sense_between_high_mv' in text
