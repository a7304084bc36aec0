# ==============================================================================
# datasheet.py: make datasheet, from the sign-off runs
# ==============================================================================

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import plots
from .flow_report import corner_slacks
from .measure import MeasureError, crossing, crossings, read_waveform
from .units import read_sizes

ROOT = Path(__file__).resolve().parent.parent

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
OUTPUTS = ("doc/datasheet.md", "doc/datasheet_*.png")

# the datasheet's words for the project's command benches
COMMANDS = {"sequencer_bench": "RTL and model", "model": "model", "sequencer_flow": "stock flow"}


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"no {what} {path}: {error.strerror}") from None


def printed_figure(log, name, prefix=""):
    """A figure printed once as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(prefix + name)} = (\S+)\s*$", read_text(log, "log"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} lines print {prefix}{name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: {prefix}{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{log}: {prefix}{name} = {found[0]} is not finite")
    return value


def read_waveforms(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    header = read_text(path, "waveform file").split("\n", 1)[0].split()
    if not header or header[0] != "time":
        raise DatasheetError(f"{path}: the first line does not name the vectors")
    if missing := [name for name in names if name not in header]:
        raise DatasheetError(f"{path} has no vector {', '.join(missing)}")
    try:
        waves = read_waveform(path, header[1:])
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    return {name: waves[name] for name in ["time", *names]}


def read_pending(path):
    entries = []
    for number, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        if line.strip():
            words = line.split(None, 1)
            if len(words) < 2:
                raise DatasheetError(f"{path} line {number}: a pending row needs a key and its reason")
            entries.append([words[0], words[1].strip()])
    return entries


def flow_slacks(log):
    """Slack of each corner and check, as final_timing.tcl prints them."""
    try:
        return corner_slacks(read_text(log, "log"))
    except ValueError as error:
        raise DatasheetError(f"{log}: {error}") from None


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def design(readme):
    """The README's opening paragraph and its block diagram."""
    match = re.search(r"\A# .*?\n\n(.*?)\n\n```\n(.*?)^```", readme, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("README.md opens with no paragraph and block diagram")
    return match.group(1), match.group(2).rstrip("\n")


def ports_table(readme):
    match = re.search(r"^## (?:\d+ )?Ports\n(.*?)(?=^## |\Z)", readme, re.MULTILINE | re.DOTALL)
    lines = [line for line in match.group(1).splitlines() if line.startswith("|")] if match else []
    if len(lines) < 3 or split_cells(lines[0]) != ["Pin", "Direction", "Description"]:
        raise DatasheetError("README.md's Ports section has no table of Pin, Direction and Description")
    return [split_cells(line) for line in lines[2:]]


def git_state(root=ROOT):
    """Short commit, and whether the tree differs from it outside the datasheet's own files."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if result.returncode:
            raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    dirty = any(not any(fnmatch.fnmatchcase(path, pattern) for pattern in OUTPUTS) for path in changed)
    return git("rev-parse", "--short", "HEAD").strip(), dirty


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

Row = namedtuple("Row", "name about bench locked spec")


@dataclass
class Configuration:
    name: str
    corners: list
    rows: list
    benches: dict

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]


def read_configuration(path, root=ROOT):
    """Corners, rows and benches of a configuration and its includes; the included rows are locked."""
    def load(path):
        try:
            return tomllib.loads(read_text(path, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"unreadable configuration {path}: {error}") from None

    own = load(path)
    includes = own.get("include", [])
    parts = [(own, False)] + [(load(root / name), True) for name in ([includes] if isinstance(includes, str) else includes)]
    corners, rows, benches = [], [], {}
    for data, locked in parts:
        corners += data.get("corner", [])
        benches |= {bench["name"]: bench for bench in data.get("bench", [])}
        rows += [Row(spec["name"], spec.get("about", spec["name"]), spec["figure"].split(".")[0], locked, spec)
                 for spec in data.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path} and its includes hold no corner")
    rows.sort(key=lambda row: not row.locked)
    return Configuration(own.get("name", Path(path).stem), corners, rows, benches)


# ------------------------------------------------------------------------------
# Sign-off runs
# ------------------------------------------------------------------------------

# a row of signoff's table.md, as printed
Entry = namedtuple("Entry", "about limit worst unit where status")


def read_table(path):
    lines = [line for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, least, greatest, status = cells
        if not STATUS.fullmatch(status):
            raise DatasheetError(f"{path} line {number}: unknown status {status!r}")
        for text in (worst, least, greatest):
            try:
                if text:
                    float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        if not worst and not status.startswith("not measured"):
            raise DatasheetError(f"{path} line {number}: no worst figure, and the row is {status!r}")
        if about in table:
            raise DatasheetError(f"{path} line {number}: row {about!r} appears twice")
        table[about] = Entry(about, limit, worst, unit, where, status)
    return table


def read_values(path):
    """(row, where, value) of every figure in values.csv."""
    reader = csv.reader(read_text(path, "values file").splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for fields in reader:
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {reader.line_num}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {reader.line_num}: {fields[2]!r} is not a finite number")
        values.append((fields[0], fields[1], value))
    return values


class Run:
    """One configuration's sign-off folder, with the label that names it in the datasheet."""

    def __init__(self, folder, configuration, label=""):
        self.folder = Path(folder)
        self.configuration = configuration
        self.name = configuration.name
        self.label = label
        self.table = read_table(self.folder / "spec" / "table.md")
        self.values = read_values(self.folder / "spec" / "values.csv")
        report = self.folder / "report.json"
        try:
            self.report = json.loads(report.read_text()) if report.exists() else None
        except json.JSONDecodeError as error:
            raise DatasheetError(f"unreadable {report}: {error}") from None
        self.date = datetime.fromtimestamp((report if self.report else self.folder / "spec" / "table.md").stat().st_mtime,
                                           timezone.utc)
        abouts = [row.about for row in configuration.rows]
        if missing := [about for about in abouts if about not in self.table]:
            raise DatasheetError(f"{self.folder}/spec/table.md has no row {missing[0]!r}")
        if stray := [about for about in self.table if about not in abouts]:
            raise DatasheetError(f"{self.folder}/spec/table.md has a row that {self.name} lacks: {stray[0]!r}")

    @property
    def kind(self):
        return "signoff run" if self.report else "signoff sim"

    def row(self, name):
        for row in self.configuration.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.name} has no row {name}")

    def entry(self, name):
        return self.table[self.row(name).about]

    def figures(self, name):
        """(where, value) of a row in values.csv, in signoff's order."""
        found = [(where, value) for row, where, value in self.values if row == name]
        if not found:
            raise DatasheetError(f"{self.folder}/spec/values.csv has no figure of row {name}")
        return found

    def figure(self, name, where):
        found = [value for place, value in self.figures(name) if place == where]
        if len(found) != 1:
            raise DatasheetError(f"{self.folder}/spec/values.csv has {len(found)} figures of row {name} at {where!r}, "
                                 "expected one")
        return found[0]

    def run_folder(self, bench, where):
        folder = self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
        if not folder.is_dir():
            raise DatasheetError(f"no run folder {folder}")
        return folder

    def bench_folders(self, bench):
        folders = sorted(path for path in (self.folder / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise DatasheetError(f"{self.folder}: no run folder of bench {bench}")
        return folders

    def netlist(self, name):
        """What a row was simulated on, from its status in table.md and the cells of its bench's runs."""
        row, status = self.row(name), self.entry(name).status
        if status.startswith("not measured"):
            return "not simulated"
        if row.spec["figure"].endswith(("area_um2", "width_um", "height_um")):
            return "layout"
        bench = self.configuration.benches.get(row.bench)
        if bench is None:
            raise DatasheetError(f"{self.name} has no bench {row.bench}")
        if "command" in bench and row.bench not in COMMANDS:
            raise DatasheetError(f"command bench {row.bench} has no words in the datasheet")
        if "command" in bench and not bench.get("cell"):
            return COMMANDS[row.bench]
        cells = [read_text(folder / "cells.spice", "cell netlist") for folder in self.bench_folders(row.bench)]
        drawn = ("extracted core" if "on the schematic" in status else "extracted") \
            if any("extracted by Magic" in text for text in cells) else "schematic"
        return f"{COMMANDS[row.bench]}, blocks {drawn}" if "command" in bench else drawn

    def changed_inputs(self, root=ROOT):
        return [name for name, digest in ((self.report or {}).get("inputs") or {}).items()
                if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]


def sample_figures(run, bench, corner, name, count):
    """A figure of every mismatch sample at one corner, from the runs' logs."""
    return np.array([printed_figure(run.run_folder(bench, f"{corner} sample {sample}") / "run.log", name)
                     for sample in range(1, count + 1)])


def wake_events(waves):
    """Supply, release time, and each event of the wake-up read in ns after release, in time order."""
    time, vdd = waves["time"], float(np.max(waves["pd"]))
    try:
        release = float(crossing(time, waves["pd"], vdd / 2, rising=False))
    except MeasureError as error:
        raise DatasheetError(f"pd: {error}") from None

    def edge(name, rising=True, number=1, level=vdd / 2):
        found = [moment for moment in crossings(time, waves[name], level, rising) if moment > release]
        if len(found) < number:
            raise DatasheetError(f"{name} {'rises' if rising else 'falls'} {len(found)} times after release, "
                                 f"expected {number} or more")
        return (found[number - 1] - release) * 1e9

    events = [("vvdd within 10% of vdd", edge("vvdd", level=0.9 * vdd)), ("rst_n high", edge("rst_n")),
              ("mirror_en high", edge("mirror_en")), ("precharge low", edge("precharge", rising=False))]
    for row in range(4):
        events += [(f"row[{row}] high", edge(f"row{row}")), (f"strobe of row {row}", edge("strobe", number=row + 1)),
                   (f"load[{row}] high", edge(f"load{row}")), (f"load[{row}] low", edge(f"load{row}", rising=False))]
    events.append(("ready high", edge("ready")))
    return vdd, release, sorted(events, key=lambda event: event[1])


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

ROW_HEADER = ["Row", "Description", "Limit", "Worst", "Unit", "Where", "Netlist", "Status"]


def number(value, unit=""):
    return f"{value:.4g} {unit}".strip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def row_cells(run, name):
    """A row of signoff's table.md as printed, with the row's name and netlist."""
    entry = run.entry(name)
    return [name, entry.about, entry.limit, entry.worst or "none", entry.unit, entry.where or "none",
            run.netlist(name), entry.status]


def row_table(runs_and_names):
    return table(ROW_HEADER, [row_cells(run, name) for run, name in runs_and_names])


def relative(path, start):
    return Path(os.path.relpath(Path(path).resolve(), Path(start).resolve())).as_posix()


Figure = namedtuple("Figure", "number text")


@dataclass
class Context:
    runs: dict
    pending: list
    tree: str
    figure_folder: Path
    document: Path
    root: Path = ROOT
    count: int = 0

    def figure(self, name, caption, runs, draw):
        """Draws one numbered figure, naming its runs, and returns its number and Markdown."""
        self.count += 1
        path = self.figure_folder / f"datasheet_{name}.png"
        labels = [run.label for run in runs]
        draw(path, "\n".join(labels))
        return Figure(self.count, f"![Figure {self.count}]({relative(path, self.document.parent)})\n\n"
                                  f"Figure {self.count}. {caption} From the {' and the '.join(labels)}.")


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

# fuses of the column bench, rows 0 to 3
COLUMN_STATES = ("row 0 intact", "row 1 blown", "row 2 intact", "row 3 blown")

WAKE_TRACES = ["pd", "vvdd", "rst_n", "mirror_en", "precharge", "row0", "row1", "row2", "row3", "strobe",
               "load0", "load1", "load2", "load3", "ready"]

PATTERNS = {"0": "Checkerboard", "1": "Complement"}

PARAMETER_UNITS = {"read_current": (1e6, "uA"), "ref_resistance": (1e-3, "kohm"), "select_width": (1, "um"),
                   "pair_width": (1, "um")}

# the model's parameters as the model bench logs them: name, scale, unit, meaning
MODEL_PARAMETERS = [
    ("LEG_CURRENT",       1e6,  "uA",   "settled leg current"),
    ("PRECHARGE_CURRENT", 1e6,  "uA",   "leg current at the end of the precharge cycle"),
    ("MIRROR_TIME",       1e9,  "ns",   "time constant of the rise to the precharge level"),
    ("RELEASE_DELAY",     1e9,  "ns",   "precharge's falling edge to the kick on the leg current"),
    ("KICK_CURRENT",      1e6,  "uA",   "leg current at the kick, from which it recovers"),
    ("KICK_TIME",         1e9,  "ns",   "lag of the legs on the kick"),
    ("SETTLE_TIME",       1e9,  "ns",   "time constant of the recovery to the settled current"),
    ("SELECT_RESISTANCE", 1,    "ohm",  "row select on-resistance at the read point"),
    ("SELECT_THRESHOLD",  1,    "V",    "select gate-to-source voltage where it stops conducting"),
    ("SELECT_COUPLING",   1e15, "fF",   "row gate to bitline while the select conducts"),
    ("ROW_RISE",          1e9,  "ns",   "row line rise, 10% to 90% over 0.8"),
    ("ROW_TAIL",          1e9,  "ns",   "time constant of the row line's rise from 90% to 99%"),
    ("ROW_FALL",          1e9,  "ns",   "row line fall, 90% to 10% over 0.8"),
    ("ROW_RISE_DELAY",    1e9,  "ns",   "logic edge to the row line's rising half-supply crossing"),
    ("ROW_FALL_DELAY",    1e9,  "ns",   "logic edge to the row line's falling half-supply crossing"),
    ("PARK_RESISTANCE",   1,    "ohm",  "bitline park on-resistance"),
    ("REFERENCE_PATH",    1e-3, "kohm", "replica select and reference resistor, normal branch"),
    ("REFERENCE_PATH_LOW",  1e-3, "kohm", "replica select and reference resistor, intact-margin branch"),
    ("REFERENCE_PATH_HIGH", 1e-3, "kohm", "replica select and reference resistor, blown-margin branch"),
    ("BITLINE_CAP",       1e15, "fF",   "bitline node capacitance at the read point"),
    ("REFERENCE_CAP",     1e15, "fF",   "reference node capacitance at the read point"),
    ("LATCH_OFFSET",      1e3,  "mV",   "latch flip point, both inputs behind the reference resistance"),
    ("LATCH_DECISION",    1e9,  "ns",   "strobe to data for a 50 mV read"),
]


def heading(context):
    rows = [[run.name, run.kind, relative(run.folder, context.root), f"{run.date:%Y-%m-%d %H:%M}",
             f"SIGNOFF {run.report['verdict']}" if run.report else "none",
             "match the tree" if (run.report or {}).get("inputs") else "not recorded"]
            for run in context.runs.values()]
    return f"""\
# frafuse datasheet

This datasheet is generated by `make datasheet` (frafuse/datasheet.py) from the sign-off runs below, on
{context.tree}, and must not be edited. Every figure names its run. A run made with `signoff sim` has no verdict
and records no inputs.

{table(["Configuration", "Command", "Folder", "Date (UTC)", "Verdict", "Inputs"], rows)}
"""


def description(readme):
    opening, diagram = design(readme)
    return f"""\
## 1 Description

{opening}

An intact fuse (300 ohm) gives a bitline below the reference and a blown one (5 kohm or more) a bitline above
it. The kit has no fuse device, so the fuse is a bench model between each fuse pin and vss, and programming is
outside the macro. There is no trim, so every offset is untrimmed. The blocks are shown below.

```
{diagram}
```
"""


def pins(readme):
    return f"""\
## 2 Pins

The macro's pins are listed below. Every output comes from the gated domain and is held low in power-down and
while the rail ramps after release. A fuse over about 20 kohm (an open fuse) takes its leg out of saturation and
its bitline near vvdd. The macro still reads it as blown, and its mirror still starts within 40 ns.

{table(["Pin", "Direction", "Description"], ports_table(readme))}
"""


def conditions(context):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
             corner.get("res", "typical") if corner.get("cap") == corner.get("res") else
             f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"]
            for corner in context.runs["frafuse"].configuration.corners]
    return f"""\
## 3 Operating conditions

The macro runs from 1.62 to 1.98 V over -20 to 85 C, with a 50 MHz clock of 200 ps edges and a 50 uA bias sink
on the ibias pin. It is signed off at the corners below. The kit's skew corners act by their parameters, so sf
(fast NMOS, slow PMOS) is taken cold and fs (slow NMOS, fast PMOS) hot. Some rows add a condition at a corner,
such as a temperature (temp) or the fuse pattern (pattern 0 is the checkerboard and 1 its complement).

{table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"], rows)}
"""


def characteristics(context):
    macro, column, latch = (context.runs[name] for name in ("frafuse", "sense_column", "sense_latch"))
    locked = [(macro, row.name) for row in macro.configuration.rows if row.locked]
    own = [(macro, row.name) for row in macro.configuration.rows if not row.locked]
    blocks = [(run, row.name) for run in (column, latch) for row in run.configuration.rows if row.locked]
    return f"""\
## 4 Electrical characteristics

### 4.1 Rows of the specification

The rows of the specification are listed below from the {macro.label}. Limit, Worst, Unit, Where (the
conditions of the worst figure) and Status are printed as signoff's table gives them. A stretch row gates
nothing.

In the Netlist column, "extracted core" means that the bench simulated the drawn leaves that it holds (sense
column, sense latch, mirror bias and header) extracted, with every other block and the kit cells as schematics
(signoff's table calls such a run "on the schematic", because some of its cells are), "extracted" means the
drawn block alone in its own configuration, and "schematic" means that no drawn block takes part. "RTL and
model" is the sequencer's source in Icarus Verilog driving the real-number model of the read path, "model" is
the model's own bench, and "stock flow" is the sequencer after the OpenROAD flow. The netlist of the block
simulations that give the model its parameters follows.

{row_table(locked)}

The drawn blocks are also signed off alone, in configurations of their own, whose rows of the specification
are below ({column.label}, and {latch.label}).

{row_table(blocks)}

### 4.2 Rows of the design review

The project's own rows, which cover the cases found in the design review, are listed below from the
{macro.label}.

{row_table(own)}
"""


def column_section(context):
    column, macro = context.runs["sense_column"], context.runs["frafuse"]
    folder = column.run_folder("column", "ss")
    waves = read_waveforms(folder / "column_waveforms.txt", ["bl", "ref", "strobe"])
    strobes = crossings(waves["time"], waves["strobe"], np.max(waves["strobe"]) / 2)
    if len(strobes) != len(COLUMN_STATES):
        raise DatasheetError(f"{folder}: {len(strobes)} strobes, expected {len(COLUMN_STATES)}")
    drawn = column.netlist("sense_differential")
    read = context.figure(
        "column_read", f"Bitline and reference node of the column at ss ({drawn}), strobes dashed.", [column],
        lambda path, label: plots.column_read(waves, strobes, COLUMN_STATES, f"Column read at ss, {drawn}", label,
                                              path))

    labels = [f"{run.netlist('sense_differential')} ({run.name})" for run in (column, macro)]
    series = {label: {} for label in labels}
    for corner in column.configuration.corner_names:
        for label, run in zip(labels, (column, macro)):
            series[label][corner] = run.figure("sense_differential", corner)
    for where, value in macro.figures("sense_differential_crossings"):
        series[labels[1]][where] = value
    rows = [[where, *(number(series[label][where], "mV") if where in series[label] else "not run" for label in labels)]
            for where in series[labels[1]]]
    limit = column.row("sense_differential").spec["min"]
    bars = context.figure(
        "differential", f"Sense differential at every corner and condition against the {limit:g} mV limit.",
        [column, macro], lambda path, label: plots.differential_bars(series, limit, "Sense differential", label, path))
    return f"""\
### 4.3 Sense column

The column bench enables the mirror from a discharged column and walks the rows as the sequencer does, with
intact fuses in rows 0 and 2 and blown ones in rows 1 and 3. The differential is taken at each strobe, counted
positive for a right decision, and the smaller of the two fuse states is printed. Figure {read.number} shows
the bitline and the reference node at ss.

{read.text}

The differential at each corner and condition, as values.csv gives it, is listed below and drawn in figure
{bars.number}. The conditions with a temperature are those of row sense_differential_crossings, which only the
whole-macro configuration takes.

{table(["Where", *(label.capitalize() for label in labels)], rows)}

{bars.text}
"""


def offset_section(context):
    latch, macro = context.runs["sense_latch"], context.runs["frafuse"]
    rows, plotted = [], None
    for run, name in ((latch, "latch_offset"), (macro, "latch_offset"), (macro, "latch_offset_ff")):
        row, entry = run.row(name), run.entry(name)
        corner = entry.where.split(",")[0]
        samples = sample_figures(run, row.bench, corner, "offset_mv", row.spec["samples"])
        rows.append([run.name, run.netlist(name), corner, len(samples), number(np.mean(samples), "mV"),
                     f"{entry.worst} {entry.unit}", number(np.min(samples), "mV"), number(np.max(samples), "mV")])
        plotted = plotted or (samples, float(np.mean(samples)), float(entry.worst), f"{corner}, {run.netlist(name)}")
    samples, mean, sigma, where = plotted
    figure = context.figure(
        "latch_offset", f"Offset of each of the {len(samples)} fixed-seed samples of the latch ({where}).", [latch],
        lambda path, label: plots.offset_samples(samples, mean, sigma, f"Latch offset samples, {where}", label, path))
    return f"""\
### 4.4 Latch offset

The latch_offset bench finds the two flip points of each fixed-seed mismatch sample, with the fuse side at 0.6
and 5.3 kohm, and prints their mid-point as the sample's offset. The mean offset, which every sample shares and
no sigma shows, is taken from the samples' logs and given below beside signoff's sigma of the row, from the
{latch.label} and the {macro.label}.

{table(["Configuration", "Netlist", "Corner", "Samples", "Mean", "Sigma", "Least", "Greatest"], rows)}

{figure.text}
"""


def model_section(context):
    run = context.runs["frafuse"]
    log = run.run_folder("model", "tt") / "command.log"
    agreement = run.entry("model_settling_agreement")
    rows = [[name, number(printed_figure(log, name, prefix="parameter ") * scale, unit), meaning]
            for name, scale, unit, meaning in MODEL_PARAMETERS]
    trips = [[label, f"{printed_figure(log, f'model_trip_{mode}_kohm'):.3f}",
              f"{printed_figure(log, f'trip_{mode}_kohm'):.3f}"]
             for mode, label in (("normal", "normal"), ("intact", "intact margin"), ("blown", "blown margin"))]
    return f"""\
### 4.5 Read-path model

The real-number model of the read path (model/read_path.sv) charges each sense node's capacitance with the leg
current through the row select and the fuse or the reference, and
treats the latch as a comparator with an offset and a decision delay. The leg current rises to its precharge
level in the first cycle, takes a kick when the precharge is released, and recovers to its settled value, each
step fitted to the leg current of the block simulation. The row gate follows the row line's
measured edges, and the select conducts in triode against its source on the fuse pin. The parameters come from
block simulations that the model bench runs at the corner, and those at tt are listed below
({run.netlist('model_settling_agreement')}, {run.label}).

{table(["Parameter", "Value", "Meaning"], rows)}

At tt the model settles in {printed_figure(log, 'model_settling_ns'):.3f} ns from row select to within 5 mV of the
final differential, and the transistor column, run with a 10 ps step, in
{printed_figure(log, 'column_settling_ns'):.3f} ns, so they differ by {agreement.worst} {agreement.unit}. The
sequencer bench reads both patterns in each read mode through the sequencer's RTL and this model.

The reference node follows whichever of the three branches the sequencer selects, so the model has a trip
resistance in each mode, which the model bench finds by reading fuses spread over a narrowing interval. At tt
they are listed below beside the transistor column's from the trip bench, which the model bench runs at the
same corner.

{table(["Read", "Model (kohm)", "Transistors (kohm)"], trips)}

The largest difference is {printed_figure(log, 'trip_agreement_pct'):.2f}% at tt and
{run.entry('model_trip_agreement').worst} {run.entry('model_trip_agreement').unit} over the corners.
"""


# trip rows: the figure's row at every corner, at the crossings and in the samples
TRIP_ROWS = [("trip_normal", "Normal"), ("trip_intact", "Intact margin"), ("trip_blown", "Blown margin"),
             ("intact_guard", "Intact over normal"), ("blown_guard", "Blown over normal")]
TRIP_SETS = ("", "_crossings", "_samples")
MARGIN_MODES = [("00, 11", "normal", "ref_sel", "ref_resistance"),
                ("01", "intact margin", "ref_sel_low", "ref_low_resistance"),
                ("10", "blown margin", "ref_sel_high", "ref_high_resistance")]


def trip_figures(run, name):
    """where -> figure of a trip row and of its crossings and samples rows."""
    return {where: value for suffix in TRIP_SETS for where, value in run.figures(name + suffix)}


def margin_section(context, sizes_path):
    run = context.runs["frafuse"]
    sizes = read_sizes(sizes_path)
    by_row = {name: trip_figures(run, name) for name, _ in TRIP_ROWS}
    places = list(by_row["trip_normal"])
    sampled = [where for where in places if " sample " in where]
    listed = [where for where in places if where not in sampled]
    rows = [[where, *(f"{by_row[name][where]:.3g}" for name, _ in TRIP_ROWS)] for where in listed]
    for corner in dict.fromkeys(where.split()[0] for where in sampled):
        chosen = [where for where in sampled if where.split()[0] == corner]
        rows.append([f"{corner}, {len(chosen)} samples",
                     *(f"{min(by_row[name][where] for where in chosen):.3g} to "
                       f"{max(by_row[name][where] for where in chosen):.3g}" for name, _ in TRIP_ROWS)])
    summary = [[label, f"{min(by_row[name].values()):.3g}", f"{by_row[name]['tt']:.3g}",
                f"{max(by_row[name].values()):.3g}"] for name, label in TRIP_ROWS]
    modes = [[code, mode, line, f"{sizes[size] / 1e3:.3g}"] for code, mode, line, size in MARGIN_MODES]
    least = {name: min(values.values()) for name, values in by_row.items()}
    most = {name: max(values.values()) for name, values in by_row.items()}
    limits = {name: run.entry(name).limit for name, _ in TRIP_ROWS}
    figure = context.figure(
        "trips", "Trip resistance of each read at every corner and resistor crossing, with the budgets dashed.",
        [run], lambda path, label: plots.trip_resistances(
            {mode: {where: by_row[name][where] for where in listed} for name, mode in TRIP_ROWS[:3]},
            {mode: (run.row(name).spec.get("min"), run.row(name).spec.get("max")) for name, mode in TRIP_ROWS[:3]},
            "Trip resistances", label, path))
    differentials = []
    for name, mode in (("intact_margin_differential_mv", "intact margin"),
                       ("blown_margin_differential_mv", "blown margin")):
        found = {where: printed_figure(run.run_folder("trip", where) / "post.log", name) for where in places}
        where = min(found, key=found.get)
        differentials.append([mode, number(found[where], "mV"), where])
    return f"""\
### 4.6 Margin read

Production test reads every fuse twice more, against a lower and against a higher reference, so that a fuse
that passes both margin reads still reads right over the whole range in the field. The reference node holds
three branches, each a replica of the row select on a res_high_po of its own, and margin[1:0] chooses the one
that conducts during the read. The branches are listed below.

{table(["margin[1:0]", "Read", "Select line", "Branch resistance (kohm)"], modes)}

The sequencer follows margin[1:0] at every rising clock edge while the mirror is off and holds it from the edge
that starts the read (cycle 0), so the pins must be stable from pd's fall until ready, and a change during a read
takes effect at the next wake-up. The mode flops have no reset, and the select lines are gated by the read, so
a reset released at any phase starts a whole read in the mode that was sampled. The latch enable has a line of
its own and is high over the read in every mode.

The trip resistance of a read is the fuse resistance at which the column's decision changes: a fuse above it
reads blown. The trip bench finds all three trips of one column in one run, by a bisection of a bench-side
fuse resistance between strobes, and prints them with their ratios to the normal trip, which are taken at the
same corner and in the same sample because a production test and a field read happen on the same die. The
figures at every corner, at the resistor crossings (ss at 85 C, res high and hot, and ff at -20 C, res low and
cold) and over the 30 fixed-seed samples at ff and ss are listed below ({run.netlist("trip_normal")}, kohm and
ratios, {run.label}). Figure {figure.number} draws those at the corners and crossings.

{table(["Where", *(label for _, label in TRIP_ROWS)], rows)}

{figure.text}

Over every corner, crossing and sample the trips and guard ratios span the values below, against the budgets
of the design (normal {limits['trip_normal']} kohm, intact margin {limits['trip_intact']} kohm and
{limits['intact_guard']} of normal, blown margin {limits['trip_blown']} kohm and {limits['blown_guard']} of
normal).

{table(["Figure", "Least", "Typical (tt)", "Greatest"], summary)}

The intact-margin read rejects as blown every fuse above its trip. A fuse below
{least['trip_intact']:.3g} kohm passes it at every corner and in every sample, and one above
{most['trip_intact']:.3g} kohm fails it everywhere. The blown-margin read rejects as intact every fuse below
its trip, so a fuse above {most['trip_blown']:.3g} kohm passes it everywhere and one below
{least['trip_blown']:.3g} kohm fails it everywhere. On one die the intact-margin trip is at most
{most['intact_guard']:.3g} times the normal trip and the blown-margin trip at least {least['blown_guard']:.3g}
times it, so a fuse that passes both margin reads sits that far from the normal trip on either side. In every
mode a 300 ohm fuse reads intact and a 5 kohm fuse blown, with the smallest differentials below.

{table(["Read", "Smallest differential", "Where"], differentials)}
"""


def wake_section(context):
    run = context.runs["frafuse"]
    waves = read_waveforms(run.run_folder("wake", "tt pattern=0") / "wake_waveforms.txt", WAKE_TRACES)
    vdd, release, events = wake_events(waves)
    netlist = run.netlist("wake_time")
    figure = context.figure(
        "wake", f"Wake-up read of the whole macro at tt, checkerboard pattern ({netlist}).", [run],
        lambda path, label: plots.wake_timing(waves, WAKE_TRACES, release, vdd, "Wake-up read at tt, pattern 0",
                                              label, path))
    patterns = [str(pattern) for pattern in run.row("wake_time").spec.get("at", {}).get("pattern", [])]
    if not patterns:
        raise DatasheetError("row wake_time takes no fuse pattern")
    rows = [[corner, *(number(run.figure("wake_time", f"{corner} pattern={pattern}")) for pattern in patterns)]
            for corner in run.configuration.corner_names]
    states = ", ".join(f"{number(value, 'ns')} at {where}" for where, value in run.figures("unfavourable_states_ready"))
    worst = {name: f"{run.entry(name).worst} {run.entry(name).unit}"
             for name in ("worst_phase_ready_ss", "worst_phase_ready_fs", "worst_phase_wait_ss",
                          "worst_phase_wait_fs", "open_fuses_startup", "read_energy")}
    return f"""\
## 5 Wake-up timing

On release of pd the header raises vvdd, and rst_n is held low until vvdd is within 10% of vdd and an always-on
delay has passed. One synchroniser flop takes up the release of rst_n, and cycle 0 starts at the first rising
clock edge after it, with mirror enable, precharge, park and reference select. The precharge and the park end
as row 0 is selected. Each row is selected one cycle before its strobe, each load is high for the second half
of its strobe cycle, from the falling clock edge to the next rising one, and ready rises with the fall of
load[3]. From mirror enable to ready every bitline is held by the park or by exactly one row, so no leg leaves
saturation while every fuse is below about 20 kohm.

The events below were measured in the wake run at tt with the checkerboard pattern ({netlist}, {run.label}),
from the fall of pd through vdd/2 at vdd = {vdd:.2f} V, and are drawn in figure {figure.number}.

{table(["Event", "After release (ns)"], [[name, f"{moment:.1f}"] for name, moment in events])}

{figure.text}

Release to ready at each corner and pattern, as values.csv gives it for row wake_time, is listed below
({netlist}, {run.label}). The bench takes the last rise of ready, which must follow that of load[3], so a
ready that rises during the rail ramp can't pass.

{table(["Corner", *(f"{PATTERNS.get(pattern, 'Pattern ' + pattern)} (ns)" for pattern in patterns)], rows)}

With the sequencer's flops held in unfavourable states at release, the reset hold clears them, and in the same
run ready rises after {states} ({run.netlist('unfavourable_states_ready')}).

The longest wake-up comes with rst_n released just after a rising clock edge, which the synchroniser misses, so
the first cycle waits a whole period. At ss and fs, the corners with the longest reset hold, the wake bench
releases rst_n so, and ready rises {worst['worst_phase_ready_ss']} and {worst['worst_phase_ready_fs']} after release,
with rst_n to mirror enable taking {worst['worst_phase_wait_ss']} and {worst['worst_phase_wait_fs']}
({run.netlist('worst_phase_ready_ss')}). A release inside the synchroniser's recovery window can leave it
metastable, but nothing samples it for a whole period, so the sequence starts whole at that edge or the next.

With every fuse open (1 Mohm) every leg leaves saturation and the bitlines swing to vvdd, which kicks the shared
bias lines. Column 0's reference node then lands within 2% at most {worst['open_fuses_startup']} after mirror
enable at ss and ff, under the 40 ns to the first strobe, and every fuse reads blown
({run.netlist('open_fuses_startup')}).

A full read takes {worst['read_energy']} at tt (row read_energy). Against the former sequence, with two
synchroniser cycles and ready at cycle 10, the mirror runs one cycle less, and only that cycle saves energy;
the synchroniser cycles saved are time in which the mirror was already off.
"""


def power_down_section(context):
    run = context.runs["frafuse"]
    stated = {name: f"{run.entry(name).worst} {run.entry(name).unit} ({run.entry(name).where}, {run.netlist(name)})"
              for name in ("pd_current", "header_off_current")}
    rows = [[corner, number(run.figure("rail_up", corner)), number(run.figure("reset_hold", corner))]
            for corner in run.configuration.corner_names]
    return f"""\
## 6 Power-down

While pd is high the hvt PMOS header is off, an nfet discharge holds vvdd at vss, and only the pd buffer, the
reset hold and the rail sense are powered. pd pulls rst_n low at once, so a pd that rises during a read resets
the sequencer, and ready and load[3:0] are clamped to vss until the reset hold ends. The host's bias sink must
be settled within 50 ns of release, so the reset hold must last at least that long (row reset_hold).

The macro draws {stated['pd_current']} from vdd in power-down with the clock running, and the header and the
always-on cells alone, in the header bench, draw {stated['header_off_current']}. The rail and the reset hold
after release at each corner, as values.csv gives them, are listed below ({run.netlist('reset_hold')},
{run.label}).

{table(["Corner", "Release to vvdd within 10% (ns)", "Release to reset release (ns)"], rows)}
"""


def sizing_section(context, sizes_path, record_path):
    try:
        values = read_sizes(sizes_path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"unreadable sizes file {sizes_path}: {error}") from None
    try:
        record = json.loads(read_text(record_path, "sizing record"))
        parameters, centre, planes = record["parameters"], record["centre"], record["planes"]
        iterations, evaluations, minutes = record["iterations"], record["evaluations"], record["seconds"] / 60
    except (json.JSONDecodeError, KeyError) as error:
        raise DatasheetError(f"unreadable sizing record {record_path}: {error}") from None
    if len(parameters) != len(centre):
        raise DatasheetError(f"{record_path}: {len(parameters)} parameters and {len(centre)} centre coordinates")
    rows = []
    for parameter, x in zip(parameters, centre):
        if parameter["name"] not in values or parameter["name"] not in PARAMETER_UNITS:
            raise DatasheetError(f"{sizes_path} has no value of the centred parameter {parameter['name']}")
        scale, unit = PARAMETER_UNITS[parameter["name"]]
        rows.append([parameter["name"], f"{parameter['low'] * scale:g} to {parameter['high'] * scale:g} {unit}",
                     f"{x:.3f}", number(values[parameter["name"]] * scale, unit)])
    return f"""\
## 7 Sizing by polytope centering

Four parameters of the sense path are centred in the feasible region of the column bench by feasible-region
approximation with convex polytopes (`make center`). Each is mapped linearly from the unit cube, and its range,
normalised centre and value are listed below, from {relative(sizes_path, context.root)} and its record on
{context.tree}.

{table(["Parameter", "Range", "Centre", "Value"], rows)}

From a feasible start the search bisects along each axis and its negative on short column benches at the five
corners and the two resistor crossings, adds at each boundary point the finite-difference tangent plane shifted
outward by 0.01, and moves to the log-barrier centre of the polytope. It stops when an iteration adds no plane.
The centre above was reached after {iterations} iterations and {evaluations} evaluations ({minutes:.0f} min),
with {sum(1 for plane in planes if plane.get('added'))}
planes added to the faces of the box. The search runs outside CI, and CI rebuilds the sizes from its record.
"""


def layout_section(context):
    rows = []
    for name in ("sense_column", "sense_latch"):
        run = context.runs[name]
        report = run.report or {}
        area = report.get("figures", {}).get(f"{name}.area_um2")
        checks = [report.get("checks", {}).get(check) for check in ("drc", "lvs")]
        if area is None or None in checks:
            raise DatasheetError(f"{run.folder}/report.json gives no area, DRC or LVS of {name}")
        cells = [", ".join([check["status"], *(item["text"] for item in check.get("items", []))]) for check in checks]
        rows.append([name, f"{area:.0f}", *cells, f"SIGNOFF {report['verdict']}"])
    column = context.runs["sense_column"]
    post = column.run_folder("column", column.entry("wire_mismatch").where) / "post.log"
    faults = "".join(f" In the same run the planted layout fault {fault['name']} gave {fault['status']}: {fault['text']}."
                     for fault in column.report.get("checks", {}).get("faults", {}).get("items", []))
    pictures = []
    for name in ("sense_column", "sense_latch"):
        picture = context.root / "doc" / f"{name}.png"
        if not picture.exists():
            raise DatasheetError(f"no picture {picture}: run make pictures")
        pictures.append(f"![{name}]({relative(picture, context.document.parent)})")
    return f"""\
## 8 Layout

The sense column and its latch are drawn by one klayout.db script (`make layout`) from the kit's layers. The
column holds four fuse cells along the bitline, the reference leg, the interdigitated leg pair with its park,
and the latch, whose input pair is a common-centroid quad in two rows. Their DRC and LVS are listed below, from
the {context.runs['sense_column'].label} and the {context.runs['sense_latch'].label}. The mirror bias
and the header are drawn by the same script and signed off in their own configurations, mirror_bias and
pd_header, and every bench of the macro that holds one of the four drawn blocks simulates it as Magic extracts
it.

{table(["Cell", "Area (um^2)", "DRC", "LVS", "Verdict"], rows)}

The bitline and the reference node run side by side in the same metal and length, so both charge and take the
latch's kick alike. Their extracted wire capacitance is given below ({column.label}).

{row_table([(column, "wire_mismatch")])}

The extracted bitline carries {printed_figure(post, 'bitline_wire_ff'):.2f} fF of wiring and the reference node
{printed_figure(post, 'reference_wire_ff'):.2f} fF.{faults}

The drawn cells are shown below, as rendered by `make pictures` from the same layout script.

{pictures[0]}

{pictures[1]}
"""


def sequencer_section(context):
    run = context.runs["frafuse"]
    folders = run.bench_folders("sequencer_flow")
    if len(folders) != 1:
        raise DatasheetError(f"{run.folder}: {len(folders)} runs of sequencer_flow, expected one")
    slacks = flow_slacks(folders[0] / "final_timing.log")
    rows = [[corner, library, number(slacks[corner, "setup"], "ns"), number(slacks[corner, "hold"], "ns")]
            for corner, library in (("slow", "ss, 100 C, 1.60 V"), ("fast", "ff, -40 C, 1.95 V"))]
    return f"""\
## 9 Sequencer netlist

The sequencer is synthesised from its SystemVerilog by Yosys (flow/synth.tcl) to sky130_fd_sc_hd cells, and the
whole-macro benches simulate that synthesis netlist with the kit's transistor netlist of each cell. The stock
OpenROAD flow places and routes the sequencer separately and adds buffers, resized cells and a clock tree, none
of which appear in any transistor run. The flow times the routed sequencer at the kit's slow and fast Liberty
corners, which lie outside the macro's range on both sides, with a 5% derate on every path. Its worst slack at
each corner, from the flow's timing log, is listed below ({run.netlist('sequencer_setup_slack')}, {run.label}).

{table(["Corner", "Liberty", "Setup slack", "Hold slack"], rows)}
"""


def open_items(context):
    if not context.pending:
        return "## 10 Open items\n\nThe pending list was empty when this datasheet was generated.\n"
    return f"""\
## 10 Open items

The items below were not met or not built when this datasheet was generated, as the project's pending list
gives them. A row of a configuration is keyed by configuration, check and row.

{table(["Item", "Reason"], context.pending)}
"""


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build(arguments, root=ROOT):
    commit, dirty = git_state(root)
    tree = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    runs = {}
    for name, folder in (("frafuse", arguments.run), ("sense_column", arguments.column),
                         ("sense_latch", arguments.latch)):
        run = runs[name] = Run(folder, read_configuration(root / "signoff" / f"{name}.toml", root))
        run.label = f"{run.kind} {relative(run.folder, root)} on {tree}"
        if changed := run.changed_inputs(root):
            raise DatasheetError(f"{run.folder} is stale: {', '.join(changed)} changed since the run, so its figures "
                                 "do not belong to this tree; run signoff again")

    arguments.figures.mkdir(parents=True, exist_ok=True)
    context = Context(runs, read_pending(arguments.pending), tree, arguments.figures, arguments.out, root)
    readme = read_text(root / "README.md", "README")
    sections = [
        heading(context),
        description(readme),
        pins(readme),
        conditions(context),
        characteristics(context),
        column_section(context),
        offset_section(context),
        model_section(context),
        margin_section(context, root / "netlist" / "sizes.spice"),
        wake_section(context),
        power_down_section(context),
        sizing_section(context, root / "netlist" / "sizes.spice", root / "netlist" / "sizes_record.json"),
        layout_section(context),
        sequencer_section(context),
        open_items(context),
    ]
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frafuse.datasheet")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/frafuse"), help="the macro's sign-off run")
    parser.add_argument("--column", type=Path, default=Path("build/signoff/sense_column"))
    parser.add_argument("--latch", type=Path, default=Path("build/signoff/sense_latch"))
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--figures", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments)
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"wrote {arguments.out} and its figures in {arguments.figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
