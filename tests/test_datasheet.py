# ==============================================================================
# test_datasheet.py: readers and measurements of make datasheet
# ==============================================================================

import shutil

import numpy as np
import pytest

from frafuse import datasheet
from frafuse.center import ROOT
from frafuse.datasheet import DatasheetError, Run, Value, parse_where

CASES = ROOT / "tests" / "cases" / "datasheet"

# offset_mv of the three latch samples, written as run logs by the fixture
# because the project ignores *.log files
OFFSETS = {1: "1", 2: "2", 3: "6"}


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    for sample, offset in OFFSETS.items():
        log = folder / "spec" / "latch_offset" / f"tt_sample_{sample}" / "run.log"
        log.write_text(f"offset_low_mv = 40\noffset_high_mv = -38\noffset_mv = {offset}\ndecision_ns = 0.85\n")
    return folder


@pytest.fixture
def configuration():
    return datasheet.read_configuration(CASES / "macro.toml", CASES)


def figures(folder, configuration, pending=None):
    run = Run(folder, configuration)
    pending = datasheet.read_pending(CASES / "pending") if pending is None else pending
    return run, {figure.row.name: figure for figure in run.figures(pending)}


def value(corner, number, text=None):
    return Value("row", parse_where(text or corner), number, "mV", "schematic")


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_where_forms():
    assert parse_where("ss").corner == "ss"

    hot = parse_where("ss temp=85")
    assert hot.condition("temp") == "85" and hot.folder == "ss_temp_85" and hot.describe() == "ss, 85 C"

    pattern = parse_where("tt pattern=1.0")
    assert pattern.folder == "tt_pattern_1.0" and pattern.describe() == "tt, pattern 1"

    sample = parse_where("ff sample 12")
    assert sample.sample == 12 and sample.folder == "ff_sample_12"

    statistic = parse_where("tt, sigma of 30 samples")
    assert statistic.corner == "tt" and statistic.statistic == "sigma of 30 samples"


@pytest.mark.parametrize("text", ["", "ss temp", "ss =85", "tt, best of 30 samples", "tt sample"])
def test_where_garbled_fails(text):
    with pytest.raises(DatasheetError):
        parse_where(text)


# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

def test_worst_of_a_lower_bound_is_the_least_in_either_order():
    ss, ff = value("ss", 101.8), value("ff", 83.6)
    assert datasheet.worst([ss, ff], 50, None) is ff
    assert datasheet.worst([ff, ss], 50, None) is ff

    ss, ff = value("ss", 83.6), value("ff", 101.8)
    assert datasheet.worst([ss, ff], 50, None) is ss
    assert datasheet.worst([ff, ss], 50, None) is ss


def test_worst_of_an_upper_bound_is_the_greatest_in_either_order():
    cold, hot = value("ss", 1.31, "ss temp=-20"), value("ss", 1.18, "ss temp=85")
    assert datasheet.worst([cold, hot], None, 15) is cold
    assert datasheet.worst([hot, cold], None, 15) is cold


def test_worst_of_a_band_is_the_nearest_edge():
    low, high = value("ss", 1.2), value("ff", 1.85)
    assert datasheet.worst([low, high], 1.0, 2.0) is high
    assert datasheet.worst([high, low], 1.0, 2.0) is high


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], 50, None)


@pytest.mark.parametrize("text, bounds", [
    ("at least 50", (50.0, None)),
    ("at most 0.5", (None, 0.5)),
    ("at least -1 and at most 2e-3", (-1.0, 0.002)),
])
def test_limits(text, bounds):
    assert datasheet.parse_limit(text) == bounds


def test_limit_garbled_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_limit("below 50")


# ------------------------------------------------------------------------------
# A small run with known answers
# ------------------------------------------------------------------------------

def test_rows_of_a_run(run_folder, configuration):
    run, found = figures(run_folder, configuration)

    differential = found["sense_differential"]
    assert differential.worst.value == pytest.approx(83.5785)
    assert differential.worst.where.corner == "ff"
    assert differential.typical.value == pytest.approx(93.5455)
    assert differential.netlist == "extracted core"
    assert differential.status == "met"

    settling = found["sense_settling"]
    assert settling.worst.value == pytest.approx(1.30988)
    assert settling.worst.where.describe() == "ss, -20 C"
    assert settling.typical is None

    hold = found["reset_hold"]
    assert hold.worst.value == pytest.approx(59.6138)
    assert hold.netlist == "schematic"

    errors = found["column_mismatch_read"]
    assert len(errors.values) == 3 and errors.worst.where.sample == 1

    assert found["sequencer_bench_failures"].netlist == "RTL and model"

    model = found["model_settling_agreement"]
    assert model.worst is None and model.pending == "the model of the read path is not built yet"
    assert model.status == "not built (pending)"


def test_locked_rows_come_first(configuration):
    names = [row.name for row in configuration.rows]
    assert names.index("model_settling_agreement") < names.index("reset_hold")
    assert [row.locked for row in configuration.rows] == sorted((row.locked for row in configuration.rows),
                                                                reverse=True)


def test_row_without_figure_or_pending_fails(run_folder, configuration):
    with pytest.raises(DatasheetError, match="model_settling_agreement has no figure"):
        figures(run_folder, configuration, pending=[])


def test_wildcard_pending_covers_a_row():
    pending = [("mac*:spec:model_*", "not built")]
    assert datasheet.pending_reason(pending, "macro", "model_settling_agreement") == "not built"
    assert datasheet.pending_reason(pending, "macro", "reset_hold") is None
    assert datasheet.pending_reason([("model", "not built")], "macro", "model") is None


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_values_and_table_that_disagree_fail(run_folder, configuration):
    rewrite(run_folder / "spec" / "values.csv", "sense_differential,ff,83.5785", "sense_differential,ff,41.79")
    with pytest.raises(DatasheetError, match="sense_differential"):
        figures(run_folder, configuration)


def test_limit_of_the_wrong_sense_fails(run_folder, configuration):
    rewrite(run_folder / "spec" / "table.md", "| at least 50 | 83.579", "| at most 50 | 83.579")
    with pytest.raises(DatasheetError, match="limited by"):
        figures(run_folder, configuration)


def test_tie_takes_the_tables_conditions(run_folder, configuration):
    rewrite(run_folder / "spec" / "values.csv", "reset_hold,ss,76.0249", "reset_hold,ss,59.6138")
    rewrite(run_folder / "spec" / "table.md", "| 59.614 | ns | ff | 59.614 | 76.025 |", "| 59.614 | ns | ss | 59.614 | 68.304 |")
    _, found = figures(run_folder, configuration)
    assert found["reset_hold"].worst.where.corner == "ss"


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(run_folder, configuration, name):
    (run_folder / "spec" / name).unlink()
    with pytest.raises(DatasheetError, match=f"no .* {run_folder / 'spec' / name}"):
        Run(run_folder, configuration)


@pytest.mark.parametrize("old, new, message", [
    ("reset_hold,tt,68.3036,ns,schematic", "reset_hold,tt,68.3036,ns", "4 fields"),
    ("reset_hold,tt,68.3036", "reset_hold,tt,void", "not a number"),
    ("reset_hold,tt,68.3036", "reset_hold,tt,nan", "not a finite number"),
    ("68.3036,ns,schematic", "68.3036,ns,drawn", "unknown netlist"),
    ("reset_hold,tt,", "reset_hold,tt temp,", "unreadable conditions"),
    ("row,where,value", "row,place,value", "first line"),
])
def test_garbled_values_fail(run_folder, configuration, old, new, message):
    rewrite(run_folder / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        Run(run_folder, configuration)


def test_empty_values_fail(run_folder, configuration):
    (run_folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no figure"):
        Run(run_folder, configuration)


@pytest.mark.parametrize("old, new, message", [
    ("| 83.579 | mV | ff |", "| 83.579 | mV |", "cells"),
    ("| 83.579 | mV |", "| 83,579 | mV |", "not a number"),
    ("| 0 | checks | tt | 0 | 0 | met |", "|  | checks | tt | 0 | 0 | met |", "no worst figure"),
    ("| Row | Limit |", "| Name | Limit |", "header"),
])
def test_garbled_table_fails(run_folder, configuration, old, new, message):
    rewrite(run_folder / "spec" / "table.md", old, new)
    with pytest.raises(DatasheetError, match=message):
        Run(run_folder, configuration)


def test_row_unknown_to_the_configuration_fails(run_folder, configuration):
    with open(run_folder / "spec" / "values.csv", "a") as stream:
        stream.write("leg_flatness,tt,0.23,%,schematic\n")
    with pytest.raises(DatasheetError, match="leg_flatness"):
        Run(run_folder, configuration)


def test_pending_line_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("model   not built\nsequencer_flow\n")
    with pytest.raises(DatasheetError, match="line 2"):
        datasheet.read_pending(pending)


# ------------------------------------------------------------------------------
# Mismatch samples from the run logs
# ------------------------------------------------------------------------------

def test_offset_samples(run_folder, configuration):
    run = Run(run_folder, configuration)
    samples = datasheet.sample_figures(run, "latch_offset", "tt", "offset_mv", 3)
    assert list(samples) == [1.0, 2.0, 6.0]
    assert np.mean(samples) == pytest.approx(3.0)
    assert datasheet.sigma(samples) == pytest.approx(7 ** 0.5)


def test_missing_sample_fails(run_folder, configuration):
    shutil.rmtree(run_folder / "spec" / "latch_offset" / "tt_sample_2")
    run = Run(run_folder, configuration)
    with pytest.raises(DatasheetError, match="expected 1 to 3"):
        datasheet.sample_figures(run, "latch_offset", "tt", "offset_mv", 3)


def test_void_sample_fails(run_folder, configuration):
    log = run_folder / "spec" / "latch_offset" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 6", "offset_mv = void"))
    run = Run(run_folder, configuration)
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.sample_figures(run, "latch_offset", "tt", "offset_mv", 3)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_wake_events():
    waves = datasheet.read_waveforms(CASES / "wake_waveforms.txt", datasheet.WAKE_TRACES)
    vdd, release, events = datasheet.wake_events(waves)
    found = dict(events)
    assert vdd == pytest.approx(1.8)
    assert release == pytest.approx(10.5e-9)
    assert found["vvdd within 10% of vdd"] == pytest.approx(9.5)
    assert found["rst_n released"] == pytest.approx(14.0)
    assert found["precharge low (cycle 1)"] == pytest.approx(20.0)
    assert found["row[0] selected"] == pytest.approx(21.0)
    assert found["row[1] selected"] == pytest.approx(26.0)
    assert found["strobe of row 0"] == pytest.approx(22.0)
    assert found["strobe of row 3"] == pytest.approx(40.0)
    assert found["load[2] high"] == pytest.approx(36.0)
    assert found["ready high"] == pytest.approx(46.0)


def test_wake_without_ready_fails(tmp_path):
    lines = (CASES / "wake_waveforms.txt").read_text().splitlines()
    flat = [line.rsplit(None, 1)[0] + " 0" if index else line for index, line in enumerate(lines)]
    path = tmp_path / "wake_waveforms.txt"
    path.write_text("\n".join(flat) + "\n")
    waves = datasheet.read_waveforms(path, datasheet.WAKE_TRACES)
    with pytest.raises(DatasheetError, match="ready rises 0 times"):
        datasheet.wake_events(waves)


def test_waveform_without_a_vector_fails():
    with pytest.raises(DatasheetError, match="no vector bl"):
        datasheet.read_waveforms(CASES / "wake_waveforms.txt", ["bl"])


def test_garbled_waveform_fails(tmp_path):
    lines = (CASES / "wake_waveforms.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(None, 1)[0]]) + "\n")
    with pytest.raises(DatasheetError, match="line 6"):
        datasheet.read_waveforms(path, ["pd"])
    with pytest.raises(DatasheetError, match="no waveform file"):
        datasheet.read_waveforms(tmp_path / "absent.txt", ["pd"])


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def test_sizes_reads_plain_parameters(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text(".param read_current   = 4.35199e-05\n.param leg_width = {24*read_current/50e-6}\n")
    assert datasheet.sizes(path) == {"read_current": pytest.approx(4.35199e-05)}


def test_sizes_against_the_record(tmp_path):
    sizes = tmp_path / "sizes.spice"
    record = tmp_path / "record.json"
    record.write_text('{"parameters": [{"name": "read_current", "low": 1e-05, "high": 5e-05}], "centre": [0.75],'
                      ' "planes": [{"added": true}, {"added": false}], "iterations": 2, "evaluations": 40,'
                      ' "seconds": 600}')
    sizes.write_text(".param read_current = 4e-05\n")
    text = "\n".join(datasheet.sizing_section(None, sizes, record))
    assert "| read_current | 10 to 50 uA | 0.750 | 40 uA |" in text
    assert "with 1 planes added" in text

    sizes.write_text(".param read_current = 2e-05\n")
    with pytest.raises(DatasheetError, match="record's centre gives 4e-05"):
        datasheet.sizing_section(None, sizes, record)


# ------------------------------------------------------------------------------
# Netlists and inputs of a run
# ------------------------------------------------------------------------------

def test_command_bench_names_its_blocks(run_folder, configuration):
    rewrite(run_folder / "spec" / "values.csv", "0.0,checks,configured", "0.0,checks,schematic")
    folder = run_folder / "spec" / "sequencer_bench" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench sequencer_bench\n* sense_latch, extracted by Magic\n")
    _, found = figures(run_folder, configuration)
    assert found["sequencer_bench_failures"].netlist == "RTL and model, blocks extracted core"


def test_bench_without_cells_fails(run_folder, configuration):
    (run_folder / "spec" / "header" / "ss" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice"):
        figures(run_folder, configuration)


def test_changed_input_is_found(run_folder, configuration, tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.end\n")
    digest = datasheet.hashlib.sha256(b"title\n.end\n").hexdigest()
    (run_folder / "report.json").write_text(
        '{"verdict": "PASS", "inputs": {"bench.sp": "%s", "netlist.spice": "%s"}}' % (digest, digest))
    run = Run(run_folder, configuration)
    assert run.verdict == "PASS"
    assert run.check_inputs(tmp_path) == ["netlist.spice"]

    (tmp_path / "bench.sp").write_text("title\n.end\n\n")
    assert run.check_inputs(tmp_path) == ["bench.sp", "netlist.spice"]


README = """# block

```
 a --> b
```

## 2 Ports

Text.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| pd | input | power-down |

## 3 Use
"""


def test_readme_diagram_and_ports():
    assert datasheet.block_diagram(README) == " a --> b"
    assert datasheet.ports_table(README) == [["vdd", "supply", "1.62 to 1.98 V"], ["pd", "input", "power-down"]]
    with pytest.raises(DatasheetError, match="Ports"):
        datasheet.ports_table(README.replace("## 2 Ports", "## 2 Pins"))


# ------------------------------------------------------------------------------
# Model parameters and flow slack
# ------------------------------------------------------------------------------

def test_model_parameter_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("parameter LEG_CURRENT = 4.4e-05\nparameter LEG_CURRENT_SPREAD = 2e-06\n"
                   "leg_current_ua = 44\n")
    assert datasheet.logged_parameter(log, "LEG_CURRENT") == pytest.approx(4.4e-5)
    assert datasheet.logged_parameter(log, "LEG_CURRENT_SPREAD") == pytest.approx(2e-6)


@pytest.mark.parametrize("text, message", [
    ("leg_current_ua = 44\n", "0 lines print parameter LEG_CURRENT"),
    ("parameter LEG_CURRENT = 4e-5\nparameter LEG_CURRENT = 5e-5\n", "2 lines print parameter LEG_CURRENT"),
    ("parameter LEG_CURRENT = void\n", "not a number"),
    ("parameter LEG_CURRENT = nan\n", "not finite"),
])
def test_model_parameter_missing_or_garbled_fails(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.logged_parameter(log, "LEG_CURRENT")


def test_flow_slacks_keep_corner_and_check(tmp_path):
    log = tmp_path / "final_timing.log"
    log.write_text("slack slow setup 3.9\nslack slow hold 0.44\nslack fast setup 5.1\nslack fast hold 0.16\n")
    assert datasheet.flow_slacks(log) == {("slow", "setup"): 3.9, ("slow", "hold"): 0.44,
                                          ("fast", "setup"): 5.1, ("fast", "hold"): 0.16}


@pytest.mark.parametrize("text, message", [
    ("slack slow setup 3.9\nslack slow hold 0.44\nslack fast setup 5.1\n", "no fast hold slack"),
    ("slack slow setup 3.9\nslack slow hold x\nslack fast setup 5.1\nslack fast hold 0.16\n", "not a number"),
])
def test_flow_slacks_missing_or_garbled_fails(tmp_path, text, message):
    log = tmp_path / "final_timing.log"
    log.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.flow_slacks(log)
