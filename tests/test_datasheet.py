# ==============================================================================
# test_datasheet.py: readers and measurements of make datasheet
# ==============================================================================

import itertools
import json
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from frafuse import datasheet
from frafuse.center import ROOT
from frafuse.datasheet import DatasheetError, Run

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


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# signoff's table, taken as printed
# ------------------------------------------------------------------------------

def test_rows_are_taken_as_printed(run_folder, configuration):
    run = Run(run_folder, configuration)
    differential = run.entry("sense_differential")
    assert (differential.limit, differential.worst, differential.unit, differential.where, differential.status) == \
        ("at least 50", "83.579", "mV", "ff", "met on the schematic")
    assert run.entry("sense_settling").where == "ss temp=-20"
    assert run.entry("latch_offset").where == "tt, sigma of 3 samples"
    assert run.entry("model_settling_agreement").worst == ""

    cells = datasheet.row_cells(run, "reset_hold")
    assert cells == ["reset_hold", "Power-down release to reset release", "at least 50", "59.614", "ns", "ff",
                     "schematic", "met on the schematic"]
    assert datasheet.row_cells(run, "model_settling_agreement")[3:] == \
        ["none", "%", "none", "not simulated", "not measured"]


def test_a_worse_figure_in_values_is_not_judged(run_folder, configuration):
    rewrite(run_folder / "spec" / "values.csv", "sense_differential,ff,83.5785", "sense_differential,ff,41.79")
    run = Run(run_folder, configuration)
    assert run.entry("sense_differential").worst == "83.579"
    assert run.figure("sense_differential", "ff") == pytest.approx(41.79)


def test_locked_rows_come_first(configuration):
    names = [row.name for row in configuration.rows]
    assert names.index("model_settling_agreement") < names.index("reset_hold")
    assert [row.locked for row in configuration.rows] == sorted((row.locked for row in configuration.rows),
                                                                reverse=True)


def test_netlist_of_each_row(run_folder, configuration):
    run = Run(run_folder, configuration)
    assert run.netlist("sense_differential") == "extracted core"
    assert run.netlist("latch_offset") == "extracted core"
    assert run.netlist("reset_hold") == "schematic"
    assert run.netlist("sequencer_bench_failures") == "RTL and model"

    rewrite(run_folder / "spec" / "table.md", "| ff | 83.579 | 101.82 | met on the schematic |",
            "| ff | 83.579 | 101.82 | met |")
    assert Run(run_folder, configuration).netlist("sense_differential") == "extracted"


def test_command_bench_names_its_blocks(run_folder, configuration):
    rewrite(run_folder / "spec" / "table.md", "|  | % |  |  |  | not measured |",
            "| 1.5 | % | tt | 1.5 | 1.5 | met on the schematic |")
    folder = run_folder / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench model\n* sense_column, extracted by Magic\n")
    assert Run(run_folder, configuration).netlist("model_settling_agreement") == "model, blocks extracted core"


def test_bench_without_cells_fails(run_folder, configuration):
    (run_folder / "spec" / "header" / "ss" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice"):
        Run(run_folder, configuration).netlist("reset_hold")


# ------------------------------------------------------------------------------
# Per-corner figures of values.csv
# ------------------------------------------------------------------------------

def test_figures_at_each_corner(run_folder, configuration):
    run = Run(run_folder, configuration)
    assert run.figures("reset_hold") == [("tt", 68.3036), ("ss", 76.0249), ("ff", 59.6138)]
    assert run.figure("sense_settling", "ss temp=85") == pytest.approx(1.18094)


def test_missing_or_doubled_figure_fails(run_folder, configuration):
    with open(run_folder / "spec" / "values.csv", "a") as stream:
        stream.write("reset_hold,ss,76.0249,ns,schematic\n")
    run = Run(run_folder, configuration)
    with pytest.raises(DatasheetError, match="2 figures of row reset_hold at 'ss'"):
        run.figure("reset_hold", "ss")
    with pytest.raises(DatasheetError, match="0 figures of row reset_hold at 'sf'"):
        run.figure("reset_hold", "sf")
    with pytest.raises(DatasheetError, match="no figure of row model_settling_agreement"):
        run.figures("model_settling_agreement")


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(run_folder, configuration, name):
    (run_folder / "spec" / name).unlink()
    with pytest.raises(DatasheetError, match=f"no .* {run_folder / 'spec' / name}"):
        Run(run_folder, configuration)


def test_missing_row_fails(run_folder, configuration):
    path = run_folder / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "Power-down release" not in line))
    with pytest.raises(DatasheetError, match="has no row 'Power-down release to reset release'"):
        Run(run_folder, configuration)


def test_row_unknown_to_the_configuration_fails(run_folder, configuration):
    with open(run_folder / "spec" / "table.md", "a") as stream:
        stream.write("| Leg current change | at most 1 | 0.23 | % | tt | 0.23 | 0.23 | met |\n")
    with pytest.raises(DatasheetError, match="lacks: 'Leg current change'"):
        Run(run_folder, configuration)


@pytest.mark.parametrize("old, new, message", [
    ("reset_hold,tt,68.3036,ns,schematic", "reset_hold,tt,68.3036,ns", "4 fields"),
    ("reset_hold,tt,68.3036", "reset_hold,tt,void", "not a finite number"),
    ("reset_hold,tt,68.3036", "reset_hold,tt,nan", "not a finite number"),
    ("row,where,value", "row,place,value", "first line"),
])
def test_garbled_values_fail(run_folder, configuration, old, new, message):
    rewrite(run_folder / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        Run(run_folder, configuration)


@pytest.mark.parametrize("old, new, message", [
    ("| 83.579 | mV | ff |", "| 83.579 | mV |", "cells"),
    ("| 83.579 | mV |", "| 83,579 | mV |", "not a number"),
    ("| 0 | checks | tt | 0 | 0 | met |", "|  | checks | tt | 0 | 0 | met |", "no worst figure"),
    ("| 0 | checks | tt | 0 | 0 | met |", "| 0 | checks | tt | 0 | 0 | fine |", "unknown status"),
    ("| Row | Limit |", "| Name | Limit |", "header"),
])
def test_garbled_table_fails(run_folder, configuration, old, new, message):
    rewrite(run_folder / "spec" / "table.md", old, new)
    with pytest.raises(DatasheetError, match=message):
        Run(run_folder, configuration)


def test_pending_line_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("model   not built\nsequencer_flow\n")
    with pytest.raises(DatasheetError, match="line 2"):
        datasheet.read_pending(pending)


def test_changed_input_is_found(run_folder, configuration, tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.end\n")
    digest = datasheet.hashlib.sha256(b"title\n.end\n").hexdigest()
    (run_folder / "report.json").write_text(
        '{"verdict": "PASS", "inputs": {"bench.sp": "%s", "netlist.spice": "%s"}}' % (digest, digest))
    run = Run(run_folder, configuration)
    assert run.kind == "signoff run"
    assert run.changed_inputs(tmp_path) == ["netlist.spice"]

    (tmp_path / "bench.sp").write_text("title\n.end\n\n")
    assert run.changed_inputs(tmp_path) == ["bench.sp", "netlist.spice"]


# ------------------------------------------------------------------------------
# Mean offset of the mismatch samples
# ------------------------------------------------------------------------------

def test_offset_samples_and_their_mean(run_folder, configuration):
    samples = datasheet.sample_figures(Run(run_folder, configuration), "latch_offset", "tt", "offset_mv", 3)
    assert list(samples) == [1.0, 2.0, 6.0]
    assert np.mean(samples) == pytest.approx(3.0)


def test_missing_sample_fails(run_folder, configuration):
    shutil.rmtree(run_folder / "spec" / "latch_offset" / "tt_sample_2")
    with pytest.raises(DatasheetError, match="no run folder .*tt_sample_2"):
        datasheet.sample_figures(Run(run_folder, configuration), "latch_offset", "tt", "offset_mv", 3)


def test_void_sample_fails(run_folder, configuration):
    rewrite(run_folder / "spec" / "latch_offset" / "tt_sample_3" / "run.log", "offset_mv = 6", "offset_mv = void")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.sample_figures(Run(run_folder, configuration), "latch_offset", "tt", "offset_mv", 3)


# ------------------------------------------------------------------------------
# Wake-up events from the waveform file
# ------------------------------------------------------------------------------

def test_wake_events():
    waves = datasheet.read_waveforms(CASES / "wake_waveforms.txt", datasheet.WAKE_TRACES)
    vdd, release, events = datasheet.wake_events(waves)
    found = dict(events)
    assert vdd == pytest.approx(1.8)
    assert release == pytest.approx(10e-9)
    assert found["vvdd within 10% of vdd"] == pytest.approx(9.0)
    assert found["rst_n high"] == pytest.approx(15.0)
    assert found["mirror_en high"] == pytest.approx(18.0)
    assert found["precharge low"] == pytest.approx(22.0)
    assert found["row[0] high"] == pytest.approx(22.0)
    assert found["strobe of row 0"] == pytest.approx(26.0)
    assert found["strobe of row 3"] == pytest.approx(50.0)
    assert (found["load[2] high"], found["load[2] low"]) == pytest.approx((44.0, 46.0))
    assert found["ready high"] == pytest.approx(found["load[3] low"]) == pytest.approx(54.0)
    assert [moment for _, moment in events] == sorted(moment for _, moment in events)


def test_wake_without_ready_fails(tmp_path):
    lines = (CASES / "wake_waveforms.txt").read_text().splitlines()
    flat = [line.rsplit(None, 1)[0] + " 0" if index else line for index, line in enumerate(lines)]
    path = tmp_path / "wake_waveforms.txt"
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(DatasheetError, match="ready rises 0 times"):
        datasheet.wake_events(datasheet.read_waveforms(path, datasheet.WAKE_TRACES))


def test_waveform_without_a_vector_fails():
    with pytest.raises(DatasheetError, match="no vector bl"):
        datasheet.read_waveforms(CASES / "wake_waveforms.txt", ["bl"])


def test_garbled_waveform_fails(tmp_path):
    lines = (CASES / "wake_waveforms.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(None, 1)[0]]) + "\n")
    with pytest.raises(DatasheetError, match="sample 5 has 15 columns"):
        datasheet.read_waveforms(path, ["pd"])
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(DatasheetError, match="does not name the vectors"):
        datasheet.read_waveforms(path, ["pd"])
    with pytest.raises(DatasheetError, match="no waveform file"):
        datasheet.read_waveforms(tmp_path / "absent.txt", ["pd"])


# ------------------------------------------------------------------------------
# Other inputs
# ------------------------------------------------------------------------------

README = """# block

A block.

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


def test_readme_design_and_ports():
    assert datasheet.design(README) == ("A block.", " a --> b")
    assert datasheet.ports_table(README) == [["vdd", "supply", "1.62 to 1.98 V"], ["pd", "input", "power-down"]]
    with pytest.raises(DatasheetError, match="Ports"):
        datasheet.ports_table(README.replace("## 2 Ports", "## 2 Pins"))


def test_model_parameter_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("parameter LEG_CURRENT = 4.4e-05\nparameter LEG_CURRENT_SPREAD = 2e-06\nleg_current_ua = 44\n")
    assert datasheet.printed_figure(log, "LEG_CURRENT", prefix="parameter ") == pytest.approx(4.4e-5)
    assert datasheet.printed_figure(log, "LEG_CURRENT_SPREAD", prefix="parameter ") == pytest.approx(2e-6)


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
        datasheet.printed_figure(log, "LEG_CURRENT", prefix="parameter ")


def test_flow_slacks(tmp_path):
    log = tmp_path / "final_timing.log"
    log.write_text("slack slow setup 3.9\nslack slow hold 0.44\nslack fast setup 5.1\nslack fast hold 0.16\n")
    assert datasheet.flow_slacks(log)["fast", "hold"] == pytest.approx(0.16)
    log.write_text("slack slow setup 3.9\nslack slow hold 0.44\nslack fast setup 5.1\n")
    with pytest.raises(DatasheetError, match="no slack for fast hold"):
        datasheet.flow_slacks(log)


# ------------------------------------------------------------------------------
# The whole datasheet, from runs made up for the project's configurations
# ------------------------------------------------------------------------------

# benches that simulate no drawn cell in the macro's configuration
SCHEMATIC_BENCHES = ("header", "column_dc")


def places(configuration, row):
    """Where signoff takes a row's figures, and the run folders behind each."""
    spec = row.spec
    corners = spec.get("corners") or (["tt"] if spec.get("samples") else configuration.corner_names)
    conditions = [[f"{name}={value}" for value in (values if isinstance(values, list) else [values])]
                  for name, values in spec.get("at", {}).items()]
    points = [" ".join([corner, *combination]) for corner in corners for combination in itertools.product(*conditions)]
    samples = range(1, spec.get("samples", 0) + 1)
    if spec.get("statistic"):
        return [(f"{point}, {spec['statistic']} of {len(samples)} samples", [f"{point} sample {sample}"
                                                                               for sample in samples])
                for point in points]
    if samples:
        return [(f"{point} sample {sample}", [f"{point} sample {sample}"]) for point in points for sample in samples]
    return [(point, [point]) for point in points]


def make_run(folder, name, extra):
    configuration = datasheet.read_configuration(ROOT / "signoff" / f"{name}.toml")
    table = ["| " + " | ".join(datasheet.TABLE_HEADER) + " |", "|---" * 8 + "|"]
    values = [",".join(datasheet.VALUES_HEADER)]
    for row in configuration.rows:
        bench = configuration.benches.get(row.bench, {})
        drawn = name != "frafuse" or row.bench not in SCHEMATIC_BENCHES and bench.get("cell", True)
        status = "met" if name != "frafuse" or "command" in bench and not bench.get("cell") else "met on the schematic"
        found = places(configuration, row)
        for index, (where, runs) in enumerate(found):
            values.append(f'{row.name},"{where}",{10 + index},{row.spec.get("unit", "")},schematic')
            for run in runs:
                run_folder = folder / "spec" / row.bench / re.sub(r"[^\w.+-]", "_", run)
                run_folder.mkdir(parents=True, exist_ok=True)
                (run_folder / "cells.spice").write_text(
                    f"* The cells of bench {row.bench}\n" + ("* sense_latch, extracted by Magic\n" if drawn else ""))
                if row.bench == "latch_offset":
                    (run_folder / "run.log").write_text(f"offset_mv = {int(run.split()[-1]) % 5}\n")
        table.append(f"| {row.about} | at most 100 | 10 | {row.spec.get('unit', '')} | {found[0][0]} | 10 | "
                     f"{9 + len(found)} | {status} |")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {}, **extra}))
    return folder


@pytest.fixture
def arguments(tmp_path):
    block = {"checks": {"drc": {"status": "pass", "items": [{"text": "no violation"}]},
                        "lvs": {"status": "pass", "items": []},
                        "faults": {"items": [{"name": "pads_missing", "status": "pass", "text": "caught"}]}}}
    macro = make_run(tmp_path / "frafuse", "frafuse", {})
    column = make_run(tmp_path / "sense_column", "sense_column", {"figures": {"sense_column.area_um2": 1267}, **block})
    latch = make_run(tmp_path / "sense_latch", "sense_latch", {"figures": {"sense_latch.area_um2": 501}, **block})

    time = np.arange(0, 100.1, 0.2)
    strobe = sum(np.where((time > start) & (time < start + 2), 1.8, 0.0) for start in (20, 40, 60, 80))
    lines = ["time bl ref strobe data"] + [f"{t * 1e-9:.4e} {0.1 + 0.001 * t} 0.15 {s} 0" for t, s in zip(time, strobe)]
    (column / "spec" / "column" / "ss" / "column_waveforms.txt").write_text("\n".join(lines) + "\n")
    (column / "spec" / "column" / "tt" / "post.log").write_text("bitline_wire_ff = 17.58\nreference_wire_ff = 16.81\n")

    shutil.copy(CASES / "wake_waveforms.txt", macro / "spec" / "wake" / "tt_pattern_0")
    for index, folder in enumerate(sorted((macro / "spec" / "trip").iterdir())):
        (folder / "post.log").write_text(f"intact_margin_differential_mv = {30 + index}\n"
                                         f"blown_margin_differential_mv = {60 - index}\n")
    (macro / "spec" / "model" / "tt" / "command.log").write_text(
        "".join(f"parameter {name} = 1e-6\n" for name, *_ in datasheet.MODEL_PARAMETERS)
        + "model_settling_ns = 1.241\ncolumn_settling_ns = 1.260\n"
        + "".join(f"model_trip_{mode}_kohm = 2\ntrip_{mode}_kohm = 2.01\n" for mode in ("normal", "intact", "blown"))
        + "trip_agreement_pct = 0.5\n")
    (macro / "spec" / "sequencer_flow" / "tt" / "final_timing.log").write_text(
        "slack slow setup 3.9\nslack slow hold 0.44\nslack fast setup 5.1\nslack fast hold 0.16\n")
    return SimpleNamespace(run=macro, column=column, latch=latch, pending=CASES / "pending",
                           out=tmp_path / "doc" / "datasheet.md", figures=tmp_path / "doc")


def test_whole_datasheet(arguments):
    text = datasheet.build(arguments)
    commit, _ = datasheet.git_state()
    for section in ("Description", "Pins", "Operating conditions", "Electrical characteristics", "Sense column",
                    "Latch offset", "Read-path model", "Margin read", "Wake-up timing", "Power-down", "Sizing", "Layout",
                    "Sequencer netlist", "Open items"):
        assert re.search(rf"^#+ [\d.]+ {section}", text, re.MULTILINE), section
    for name in ("column_read", "differential", "latch_offset", "trips", "wake"):
        assert (arguments.figures / f"datasheet_{name}.png").exists()
        assert re.search(rf"\(datasheet_{name}.png\)\n\nFigure \d\. .* From the signoff run .*commit {commit}", text)

    assert "| wake_time | Power-down release to ready | at most 100 | 10 | ns | tt pattern=0 | extracted core | met " \
           "on the schematic |" in text
    assert "| reset_hold | Power-down release to reset release, the host's bias deadline | at most 100 | 10 | ns | tt " \
           "| schematic |" in text
    assert "| sequencer_setup_slack | Worst setup slack, slow and fast corners, 5% derate | at most 100 | 10 | ns | " \
           "tt | stock flow | met |" in text
    assert "| frafuse | extracted core | ff | 30 | 2 mV | 10 mV | 0 mV | 4 mV |" in text
    assert "| ready high | 54.0 |" in text and "| load[3] low | 54.0 |" in text
    assert "| Cycle |" not in text
    prose = " ".join(text.split())
    assert "no leg leaves saturation while every fuse is below about 20 kohm" in prose
    assert "over about 20 kohm (an open fuse) takes its leg out of saturation" in prose
    assert "| tt | 10 | 11 |" in text and "| ss | 11 | 11 |" in text


def test_missing_row_stops_the_datasheet(arguments):
    path = arguments.run / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "Power-down release to ready |" not in line))
    with pytest.raises(DatasheetError, match="has no row 'Power-down release to ready'"):
        datasheet.build(arguments)


def test_unreadable_wake_waveform_stops_the_datasheet(arguments):
    (arguments.run / "spec" / "wake" / "tt_pattern_0" / "wake_waveforms.txt").write_text("time pd\n0 x\n")
    with pytest.raises(DatasheetError, match="wake_waveforms.txt"):
        datasheet.build(arguments)
