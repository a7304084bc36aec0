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
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import plots
from .measure import MeasureError, crossing, crossings

ROOT = Path(__file__).resolve().parent.parent

# Netlist words of values.csv, and what the datasheet calls a command bench's
# figures, by bench
NETLISTS = ("schematic", "layout", "configured")
COMMAND_BENCHES = {
    "sequencer_bench": "RTL and model",
    "sequencer_flow": "stock flow",
    "model": "model",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Table rounds to five significant digits
TABLE_TOLERANCE = 1e-4


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Conditions of a figure
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Where:
    text: str
    corner: str
    conditions: tuple = ()
    sample: int | None = None
    statistic: str | None = None

    @property
    def folder(self):
        """Name of the run folder, as signoff makes it from the conditions."""
        return self.text.replace(" ", "_").replace("=", "_")

    def condition(self, name):
        for key, value in self.conditions:
            if key == name:
                return value
        return None

    def describe(self):
        parts = [self.corner]
        for name, value in self.conditions:
            if name == "temp":
                parts.append(f"{float(value):g} C")
            elif name == "vdd":
                parts.append(f"{float(value):g} V")
            else:
                parts.append(f"{name} {number_text(value)}")
        if self.sample is not None:
            parts.append(f"sample {self.sample}")
        if self.statistic:
            parts.append(self.statistic)
        return ", ".join(parts)


def number_text(text):
    try:
        return f"{float(text):g}"
    except ValueError:
        return text


STATISTIC = re.compile(r"(sigma|mean|3sigma|sigma/mean) of \d+ samples")


def parse_where(text):
    """Corner, conditions, sample and statistic of a Where entry of signoff's tables."""
    head, comma, statistic = text.partition(", ")
    words = head.split()
    if not words or not re.fullmatch(r"[A-Za-z][\w-]*", words[0]):
        raise DatasheetError(f"unreadable conditions {text!r}")
    if comma and not STATISTIC.fullmatch(statistic):
        raise DatasheetError(f"unreadable statistic in {text!r}")
    conditions, sample = [], None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not (equals and name and value):
            raise DatasheetError(f"unreadable conditions {text!r}")
        conditions.append((name, value))
        index += 1
    return Where(text, words[0], tuple(conditions), sample, statistic or None)


# ------------------------------------------------------------------------------
# Rows of the configurations
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False
    statistic: str | None = None
    samples: int = 0
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit and self.unit != "flag" else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}{unit}")
        text = " and ".join(parts)
        return f"{self.statistic} {text}" if self.statistic else text


@dataclass
class Configuration:
    name: str
    path: Path
    corners: dict
    rows: list


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"no configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"unreadable configuration {path}: {error}") from None


def read_configuration(path, root=ROOT):
    path = Path(path)
    own = load_toml(path)
    parts = [(own, False)]
    for include in ([own["include"]] if isinstance(own.get("include"), str) else own.get("include", [])):
        parts.append((load_toml(root / include), True))

    corners, rows = {}, []
    for data, locked in parts:
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            if "figure" not in spec or "." not in spec["figure"]:
                raise DatasheetError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
            rows.append(Row(
                name=spec["name"], about=spec.get("about", spec["name"]), figure=spec["figure"],
                minimum=spec.get("min"), maximum=spec.get("max"), unit=spec.get("unit", ""),
                corners=tuple(spec.get("corners", [])), stretch=spec.get("stretch", False),
                statistic=spec.get("statistic"), samples=spec.get("samples", 0), locked=locked))
    if not corners:
        raise DatasheetError(f"{path} and its includes hold no corner")
    abouts = [row.about for row in rows]
    if doubled := sorted({about for about in abouts if abouts.count(about) > 1}):
        raise DatasheetError(f"{path}: rows share the description {doubled[0]!r}, so table.md can't be read")
    rows.sort(key=lambda row: not row.locked)
    return Configuration(own.get("name", path.stem), path, corners, rows)


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def read_pending(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise DatasheetError(f"no pending list {path}: {error.strerror}") from None
    entries = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise DatasheetError(f"{path} line {number}: a pending row needs a key and its reason")
        entries.append((words[0], words[1].strip()))
    return entries


def pending_reason(pending, configuration, row):
    """Reason of the pending row that covers a spec row, or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(configuration, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# ------------------------------------------------------------------------------
# signoff's table and values
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    where: Where
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class TableRow:
    about: str
    limit: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"no {what} {path}: {error.strerror}") from None


def read_values(path):
    lines = read_text(path, "values file").splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for fields in reader:
        number = reader.line_num
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not row:
            raise DatasheetError(f"{path} line {number}: no row name")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text!r} is not a finite number")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path} line {number}: unknown netlist {netlist!r}")
        try:
            values.append(Value(row, parse_where(where), value, unit, netlist))
        except DatasheetError as error:
            raise DatasheetError(f"{path} line {number}: {error}") from None
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def table_number(text, path, number):
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None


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
        entry = TableRow(about, limit, table_number(worst, path, number), unit, where,
                         table_number(least, path, number), table_number(greatest, path, number), status)
        if entry.worst is None and status != "not measured":
            raise DatasheetError(f"{path} line {number}: no worst figure, and the row is {status!r}")
        if about in table:
            raise DatasheetError(f"{path} line {number}: row {about!r} appears twice")
        table[about] = entry
    return table


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def parse_limit(text):
    """Lower and upper bound of a Limit cell such as 'at least 50' or 'at most 8'."""
    minimum = maximum = None
    found = re.findall(r"at (least|most) ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)", text)
    if not found:
        raise DatasheetError(f"unreadable limit {text!r}")
    for sense, number in found:
        if sense == "least":
            minimum = float(number)
        else:
            maximum = float(number)
    return minimum, maximum


# ------------------------------------------------------------------------------
# Worst and typical figures
# ------------------------------------------------------------------------------

def margin(value, minimum, maximum):
    """Distance of a figure inside its limits; negative outside."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    if not margins:
        raise DatasheetError("a row needs a min or a max")
    return min(margins)


def worst(values, minimum, maximum):
    if not values:
        raise DatasheetError("no figure to take the worst of")
    return min(values, key=lambda entry: margin(entry.value, minimum, maximum))


def close(a, b):
    return math.isclose(a, b, rel_tol=TABLE_TOLERANCE, abs_tol=1e-12)


@dataclass
class Figure:
    row: Row
    configuration: str
    values: list
    worst: Value | None = None
    typical: Value | None = None
    netlist: str = ""
    status: str = ""
    pending: str | None = None


def status_text(row, entry, pending):
    met = entry.status.startswith("met")
    if pending is not None:
        return "met, still listed as pending" if met else "not met (pending)"
    if row.stretch:
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def summarise(row, configuration, values, table, pending, netlist_label):
    """Worst and typical figure of one row, checked against signoff's table."""
    mine = [entry for entry in values if entry.row == row.name]
    reason = pending_reason(pending, configuration, row.name)
    figure = Figure(row, configuration, mine, pending=reason)
    entry = table.get(row.about)

    if not mine:
        if reason is None:
            raise DatasheetError(f"{configuration}: row {row.name} has no figure in values.csv "
                                 "and no entry in signoff/pending")
        if entry is not None and entry.worst is not None:
            raise DatasheetError(f"{configuration}: row {row.name} has a worst figure in table.md "
                                 "but none in values.csv")
        figure.status = "not built (pending)"
        return figure
    if entry is None:
        raise DatasheetError(f"{configuration}: row {row.name} has figures in values.csv "
                             f"but table.md has no row {row.about!r}")

    minimum, maximum = parse_limit(entry.limit)
    if (minimum, maximum) != (row.minimum, row.maximum):
        raise DatasheetError(f"{configuration}: row {row.name} is limited by {entry.limit!r} in table.md, "
                             f"not by {row.limit_text()!r}")
    units = {value.unit for value in mine}
    if len(units) != 1:
        raise DatasheetError(f"{configuration}: row {row.name} has figures in {', '.join(sorted(units))}")

    figure.worst = worst(mine, minimum, maximum)
    if entry.worst is None or not close(figure.worst.value, entry.worst):
        raise DatasheetError(f"{configuration}: row {row.name}: the worst of values.csv is "
                             f"{figure.worst.value:g} and table.md gives {entry.worst}")
    tie = [value for value in mine if value.where.text == entry.where and value.value == figure.worst.value]
    if tie:
        figure.worst = tie[0]
    least = min(value.value for value in mine)
    greatest = max(value.value for value in mine)
    if not (close(least, entry.least) and close(greatest, entry.greatest)):
        raise DatasheetError(f"{configuration}: row {row.name}: values.csv spans {least:g} to {greatest:g} "
                             f"and table.md {entry.least} to {entry.greatest}")

    typical = [value for value in mine if value.where.corner == "tt"]
    figure.typical = worst(typical, minimum, maximum) if typical else None
    figure.netlist = netlist_label(row.bench, {value.netlist for value in mine})
    figure.status = status_text(row, entry, reason)
    return figure


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

EXTRACTED = re.compile(r"^\* \S+, extracted by Magic$", re.MULTILINE)


class Run:
    """One configuration's sign-off folder: spec/table.md, spec/values.csv and a folder a run."""

    def __init__(self, folder, configuration):
        self.folder = Path(folder)
        self.configuration = configuration
        self.table = read_table(self.folder / "spec" / "table.md")
        self.values = read_values(self.folder / "spec" / "values.csv")
        report = self.folder / "report.json"
        if report.exists():
            try:
                self.report = json.loads(report.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"unreadable {report}: {error}") from None
        else:
            self.report = None
        stamp = report if report.exists() else self.folder / "spec" / "table.md"
        self.date = datetime.fromtimestamp(stamp.stat().st_mtime, timezone.utc)

        known = {row.name for row in configuration.rows}
        if stray := sorted({value.row for value in self.values} - known):
            raise DatasheetError(f"{self.folder}: values.csv has rows that {configuration.path} lacks: "
                                 f"{', '.join(stray)}")
        abouts = {row.about for row in configuration.rows}
        if stray := sorted(set(self.table) - abouts):
            raise DatasheetError(f"{self.folder}: table.md has rows that {configuration.path} lacks: "
                                 f"{stray[0]!r}")

    @property
    def name(self):
        return self.configuration.name

    @property
    def verdict(self):
        return self.report.get("verdict") if self.report else None

    def run_folder(self, bench, where):
        folder = self.folder / "spec" / bench / where
        if not folder.is_dir():
            raise DatasheetError(f"no run folder {folder}")
        return folder

    def bench_folders(self, bench):
        folders = sorted(path for path in (self.folder / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise DatasheetError(f"{self.folder}: no run folder of bench {bench}")
        return folders

    def netlist_label(self, bench, netlists):
        """What a row's figures were simulated on, in the datasheet's words.

        A command bench (logic, model or flow) is named by its kind, followed by
        the netlist of the block simulations that it runs for its parameters.
        """
        labels = []
        for netlist in sorted(netlists):
            if netlist == "layout":
                label = "extracted"
            elif netlist == "schematic":
                label = "extracted core" if self.has_extracted_cells(bench) else "schematic"
            else:
                label = None
            if bench in COMMAND_BENCHES:
                label = COMMAND_BENCHES[bench] + (f", blocks {label}" if label else "")
            elif label is None:
                raise DatasheetError(f"command bench {bench} has no netlist word in the datasheet")
            labels.append(label)
        return " and ".join(labels)

    def has_extracted_cells(self, bench):
        """Whether the bench's runs simulated a drawn cell among schematic ones."""
        found = set()
        for folder in self.bench_folders(bench):
            cells = folder / "cells.spice"
            if not cells.exists():
                raise DatasheetError(f"no {cells}, so the bench's netlist can't be named")
            found.add(bool(EXTRACTED.search(cells.read_text())))
        if len(found) != 1:
            raise DatasheetError(f"{self.folder}: some runs of bench {bench} are extracted and some not")
        return found.pop()

    def figures(self, pending):
        return [summarise(row, self.name, self.values, self.table, pending, self.netlist_label)
                for row in self.configuration.rows]

    def check_inputs(self, root=ROOT):
        """Files of the run's report that differ from the tree now."""
        changed = []
        for name, digest in ((self.report or {}).get("inputs") or {}).items():
            path = Path(name) if Path(name).is_absolute() else root / name
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        return changed


def printed_figure(log, name, prefix=""):
    """A figure printed as 'name = number' in a log, after prefix if one is given."""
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


def sample_figures(run, bench, corner, name, count):
    """A figure of every mismatch sample of a bench at one corner, from the runs' logs."""
    folders = {}
    for folder in run.bench_folders(bench):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if match:
            folders[int(match.group(1))] = folder
    if sorted(folders) != list(range(1, count + 1)):
        raise DatasheetError(f"{run.folder}: bench {bench} at {corner} has samples {sorted(folders)}, "
                             f"expected 1 to {count}")
    return np.array([printed_figure(folders[sample] / "run.log", name) for sample in sorted(folders)])


def sigma(samples):
    if len(samples) < 2:
        raise DatasheetError("a sigma needs two samples or more")
    return float(np.std(samples, ddof=1))


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in read_text(path, "waveform file").splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise DatasheetError(f"{path}: the first line does not name the vectors")
    header = lines[0]
    if missing := [name for name in names if name not in header]:
        raise DatasheetError(f"{path} has no vector {', '.join(missing)}")
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two samples")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(words)} columns, expected {len(header)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise DatasheetError(f"{path}: a sample is not a number") from None
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def first_edge(time, signal, level, rising=True, after=None, name="signal"):
    try:
        return float(crossing(time, signal, level, rising, after))
    except MeasureError as error:
        raise DatasheetError(f"{name}: {error}") from None


def wake_events(waves):
    """Supply, release time and the times of the wake-up sequence after release, in ns."""
    time = waves["time"]
    vdd = float(np.max(waves["pd"]))
    half = vdd / 2
    release = first_edge(time, waves["pd"], half, rising=False, name="pd")

    def rise(name, number=1, level=half):
        found = np.array(crossings(time, waves[name], level))
        found = found[found > release]
        if len(found) < number:
            raise DatasheetError(f"{name} rises {len(found)} times after release, expected {number} or more")
        return (float(found[number - 1]) - release) * 1e9

    def fall(name):
        return (first_edge(time, waves[name], half, rising=False, after=release, name=name) - release) * 1e9

    events = [
        ("vvdd within 10% of vdd", rise("vvdd", level=0.9 * vdd)),
        ("rst_n released", rise("rst_n")),
        ("mirror_en high (cycle 0)", rise("mirror_en")),
        ("precharge low (cycle 1)", fall("precharge")),
    ]
    for row in range(4):
        events.append((f"row[{row}] selected", rise(f"row{row}")))
        events.append((f"strobe of row {row}", rise("strobe", row + 1)))
        events.append((f"load[{row}] high", rise(f"load{row}")))
    events.append(("ready high", rise("ready")))
    return vdd, release, events


# ------------------------------------------------------------------------------
# Other inputs
# ------------------------------------------------------------------------------

def sizes(path):
    """The .param lines of sizes.spice whose values are plain numbers."""
    found = {}
    for line in read_text(path, "sizes file").splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def readme_section(text, heading):
    """Body of a second-level section of the README, whatever its number."""
    match = re.search(rf"^## (?:\d+ )?{re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"README.md has no section {heading!r}")
    return match.group(1)


def block_diagram(readme):
    match = re.search(r"^```\n(.*?)^```", readme, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("README.md has no block diagram")
    return match.group(1).rstrip("\n")


def ports_table(readme):
    lines = [line for line in readme_section(readme, "Ports").splitlines() if line.startswith("|")]
    if len(lines) < 3 or split_cells(lines[0]) != ["Pin", "Direction", "Description"]:
        raise DatasheetError("README.md's Ports section has no table of Pin, Direction and Description")
    return [split_cells(line) for line in lines[2:]]


def git_state(root=ROOT, outputs=()):
    """Short commit and whether the tree differs from it, leaving out the datasheet's own files."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if result.returncode:
            raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    changed = [path for path in changed if not any(fnmatch.fnmatchcase(path, pattern) for pattern in outputs)]
    return commit, bool(changed)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def number(value, unit=""):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    if unit and unit != "flag":
        text += f" {unit}"
    return text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def figure_cells(figure):
    row = figure.row
    if figure.worst is None:
        return [row.name, row.about, row.limit_text(), "not built", "", "", "", f"{figure.status}: {figure.pending}"]
    worst_text = number(figure.worst.value, row.unit)
    typical = number(figure.typical.value, row.unit) if figure.typical else "not run at tt"
    status = figure.status
    if figure.pending:
        status += f": {figure.pending}"
    return [row.name, row.about, row.limit_text(), worst_text, figure.worst.where.describe(), typical,
            figure.netlist, status]


FIGURE_HEADER = ["Row", "Description", "Limit", "Worst", "At", "Typical (tt)", "Netlist", "Status"]


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

OUTPUTS = ("doc/datasheet.md", "doc/datasheet_*.png")

# fuses of the column bench, rows 0 to 3
COLUMN_STATES = ("row 0 intact", "row 1 blown", "row 2 intact", "row 3 blown")

PATTERNS = {"0": "checkerboard", "1": "complement"}

WAKE_TRACES = ["pd", "vvdd", "rst_n", "mirror_en", "precharge", "row0", "row1", "row2", "row3", "strobe",
               "load0", "load1", "load2", "load3", "ready"]

SEQUENCE = [
    ("0", "mirror_en, precharge, ref_sel and park high"),
    ("1", "precharge low, row[0] replaces park"),
    ("2", "strobe for row 0, load[0] high from the falling edge for one cycle"),
    ("3, 5, 7", "row[1], row[2], row[3] replaces the previous row"),
    ("4, 6, 8", "strobe for rows 1 to 3, each followed by its load pulse"),
    ("10", "ready high, mirror_en, ref_sel and rows low"),
]

PARAMETER_UNITS = {
    "read_current": (1e6, "uA"),
    "ref_resistance": (1e-3, "kohm"),
    "select_width": (1.0, "um"),
    "pair_width": (1.0, "um"),
}

DESCRIPTION = """\
frafuse is a 64-bit eFuse read macro in SKY130 for an image-sensor chip. At every power-down
release it reads four rows of sixteen fuses into the host's shadow latches (column-gain and
black-level trim), raises ready, and then draws only leakage until the host powers it down again.

Each column compares its fuse leg against a res_high_po reference leg that carries the same
mirrored read current, so an intact fuse (300 ohm) gives a bitline below the reference and a blown
one (5 kohm or more) a bitline above it. A PMOS-input StrongARM latch resolves the two sense
nodes, which stay below 0.4 V, and a NAND SR latch holds the bit until the next strobe. The kit has
no fuse device, so the fuse is a bench model between each fuse pin and vss, and programming is
outside the macro. There is no trim, so every offset is untrimmed. Everything but the pd buffer,
the reset hold and the rail sense sits behind a PMOS header.

The blocks and their signals are shown below."""

NETLIST_NOTE = """\
In the Netlist column, "extracted core" means that the bench simulated the extracted sense column
and sense latch with the other blocks and the kit cells as schematics (signoff's own table calls
such a run one on the schematic, because some of its cells are), "extracted" means the drawn block
alone in its own configuration, and "schematic" means that no drawn block takes part. "RTL and
model" is the sequencer's source in Icarus Verilog driving the real-number model of the read path,
"model" is the model's own bench, and "stock flow" is the sequencer after the OpenROAD flow. Where
such a bench first runs block simulations for the model's parameters, their netlist follows."""

SEQUENCER_NOTE = """\
The sequencer is synthesised from its SystemVerilog by Yosys (flow/synth.tcl) to sky130_fd_sc_hd
cells, and the whole-macro benches simulate that synthesis netlist, with the kit's transistor
netlist of each cell. The stock OpenROAD flow places and routes the sequencer separately and adds
buffers, resized cells and a clock tree, and none of these appear in any transistor run. The
sequencer's timing after the flow is judged by the flow's own rows at its slow and fast corners."""


@dataclass
class Context:
    runs: dict
    figures: dict
    pending: list
    commit: str
    dirty: bool
    figure_folder: Path
    document: Path
    root: Path = ROOT
    pending_path: Path | None = None
    count: int = 0

    def label(self, run):
        kind = "signoff run" if run.report else "signoff sim"
        tree = f"commit {self.commit}" + (" with uncommitted changes" if self.dirty else "")
        return f"{kind} {display(run.folder, self.root)}, {run.date:%Y-%m-%d %H:%M} UTC, {tree}"

    def figure(self, name, caption, runs, draw):
        """Draws one figure and returns its Markdown, numbered and naming its runs."""
        self.count += 1
        path = self.figure_folder / f"datasheet_{name}.png"
        labels = [self.label(run) for run in runs]
        draw(path, "\n".join(labels))
        link = Path(relative(path, self.document.parent))
        return [f"![Figure {self.count}]({link.as_posix()})", "",
                f"Figure {self.count}. {caption} From the {' and the '.join(labels)}.", ""]

    def row(self, configuration, name):
        for figure in self.figures[configuration]:
            if figure.row.name == name:
                return figure
        raise DatasheetError(f"{configuration} has no row {name}")


def display(path, root):
    path = Path(path).resolve()
    try:
        return path.relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def relative(path, start):
    return os.path.relpath(Path(path).resolve(), Path(start).resolve())


def values_of(figure, corner=None):
    return [value for value in figure.values if corner is None or value.where.corner == corner]


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def heading(context):
    runs = context.runs.values()
    tree = f"commit {context.commit}" + (", with uncommitted changes," if context.dirty else "")
    lines = [
        "# frafuse datasheet",
        "",
        "This datasheet is generated by `make datasheet` (frafuse/datasheet.py) and must not be edited,",
        f"since the next run of the generator overwrites it. It was generated on {tree} from the",
        "sign-off runs below, and every figure names the run that it comes from.",
        "",
        "The runs are listed below. A run made with `signoff sim` has no verdict and records no inputs.",
        "",
    ]
    rows = []
    for run in runs:
        verdict = f"SIGNOFF {run.verdict}" if run.verdict else "none"
        inputs = "match the tree" if run.report and run.report.get("inputs") else "not recorded"
        kind = "signoff run" if run.report else "signoff sim"
        rows.append([run.name, kind, display(run.folder, context.root), f"{run.date:%Y-%m-%d %H:%M}", verdict,
                     inputs])
    lines += [table(["Configuration", "Command", "Folder", "Date (UTC)", "Verdict", "Inputs"], rows), ""]
    project_list = context.root / "signoff" / "pending"
    if context.pending_path and Path(context.pending_path).resolve() != project_list.resolve():
        lines += [f"The open items were read from {display(context.pending_path, context.root)}, not from the",
                  "project's pending list.", ""]
    return lines


def description(readme):
    return ["## 1 Description", "", DESCRIPTION, "", "```", block_diagram(readme), "```", ""]


def pins(readme):
    return ["## 2 Pins", "",
            "The macro's pins are listed below. Every output comes from the gated domain and is held low",
            "in power-down and while the rail ramps after release.", "",
            table(["Pin", "Direction", "Description"], ports_table(readme)), ""]


def conditions(context):
    corners = context.runs["frafuse"].configuration.corners
    rows = []
    for name, corner in corners.items():
        passive = corner.get("res", "typical")
        if corner.get("cap", passive) != passive:
            passive = f"res {passive}, cap {corner['cap']}"
        rows.append([name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", passive])
    return [
        "## 3 Operating conditions", "",
        "The macro runs from 1.62 to 1.98 V over -20 to 85 C, with a 50 MHz clock of 200 ps edges and a",
        "50 uA bias sink on the ibias pin. It is signed off at the five corners below, each of which pairs",
        "a process corner with one supply, one temperature and one corner of the kit's resistors and",
        "capacitors. The kit's skew corners act by their parameters, so sf (fast NMOS, slow PMOS) is taken",
        "cold and fs (slow NMOS, fast PMOS) hot. Some rows add a condition at a corner, such as another",
        "temperature or the fuse pattern, and it is named beside the figure.", "",
        table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"], rows), "",
    ]


def characteristics(context):
    macro = context.figures["frafuse"]
    blocks = [figure for name in ("sense_column", "sense_latch") for figure in context.figures[name]
              if figure.row.locked]
    lines = [
        "## 4 Electrical characteristics", "",
        "### 4.1 Rows of the specification", "",
        "The rows of the specification are listed below, each with its limit, the worst figure over the",
        "conditions that the row takes, the figure at the typical corner and the netlist it was simulated",
        "on. A stretch row is printed and gates nothing.", "",
        NETLIST_NOTE, "",
        table(FIGURE_HEADER, [figure_cells(figure) for figure in macro if figure.row.locked]), "",
        "The drawn blocks are also signed off alone, extracted, in configurations of their own. Their",
        "rows of the specification are below.", "",
        table(FIGURE_HEADER, [figure_cells(figure) for figure in blocks]), "",
        "### 4.2 Rows of the design review", "",
        "The project's own rows, which cover the cases found in the design review, are listed below.", "",
        table(FIGURE_HEADER, [figure_cells(figure) for figure in macro if not figure.row.locked]), "",
    ]
    return lines


def column_section(context):
    column = context.runs["sense_column"]
    differential = context.row("sense_column", "sense_differential")
    where = [value for value in values_of(differential, "ss") if not value.where.conditions]
    if len(where) != 1:
        raise DatasheetError(f"{column.folder}: expected one column run at ss, found {len(where)}")
    folder = column.run_folder("column", where[0].where.folder)
    waves = read_waveforms(folder / "column_waveforms.txt", ["bl", "ref", "strobe"])
    strobes = crossings(waves["time"], waves["strobe"], np.max(waves["strobe"]) / 2)
    if len(strobes) != len(COLUMN_STATES):
        raise DatasheetError(f"{folder}: {len(strobes)} strobes, expected {len(COLUMN_STATES)}")

    lines = [
        "### 4.3 Sense column", "",
        "The column bench enables the mirror from a discharged column and walks the rows as the sequencer",
        "does, with intact fuses in rows 0 and 2 and blown ones in rows 1 and 3. The differential is taken",
        "at each strobe and counted positive for a right decision.",
        f"Figure {context.count + 1} shows the bitline and the reference node of the extracted column at ss.", "",
    ]
    lines += context.figure(
        "column_read", "Bitline and reference node of the extracted column at ss, strobes dashed.", [column],
        lambda path, label: plots.column_read(waves, strobes, COLUMN_STATES, "Column read at ss, extracted column",
                                              label, path))

    series, limits = {}, set()
    for configuration, label in (("sense_column", "extracted column"), ("frafuse", "extracted core")):
        by_corner = {}
        for figure in context.figures[configuration]:
            if figure.row.figure != "column.differential_mv" or not figure.values:
                continue
            limits.add(figure.row.minimum)
            for value in figure.values:
                if value.where.sample is not None:
                    continue
                corner = value.where.corner
                by_corner[corner] = min(by_corner.get(corner, math.inf), value.value)
        series[label] = by_corner
    if len(limits) != 1:
        raise DatasheetError("the differential rows do not share one limit")
    corners = list(context.runs["frafuse"].configuration.corners)
    rows = [[corner] + [number(series[label][corner], "mV") if corner in series[label] else "not run"
                        for label in series] for corner in corners]
    lines += [
        "The worst differential at each corner, over both fuse states and every condition that the rows",
        f"take there, is listed below and drawn in figure {context.count + 1}.", "",
        table(["Corner", "Extracted column", "Extracted core"], rows), "",
    ]
    limit = limits.pop()
    lines += context.figure(
        "differential", f"Worst sense differential at every corner against the {limit:g} mV limit.",
        [column, context.runs["frafuse"]],
        lambda path, label: plots.differential_bars(series, corners, limit, "Sense differential at every corner",
                                                    label, path))
    return lines


def offset_section(context):
    rows, plotted = [], None
    for configuration in ("sense_latch", "frafuse"):
        run = context.runs[configuration]
        for figure in context.figures[configuration]:
            row = figure.row
            if row.figure != "latch_offset.offset_mv" or not figure.values:
                continue
            if row.statistic != "sigma":
                raise DatasheetError(f"row {row.name}: the datasheet reads only sigma rows of latch_offset")
            for value in figure.values:
                samples = sample_figures(run, row.bench, value.where.corner, row.measure, row.samples)
                if not close(sigma(samples), value.value):
                    raise DatasheetError(f"{run.folder}: the sigma of the logged samples at {value.where.corner} "
                                         f"is {sigma(samples):g}, and values.csv gives {value.value:g}")
                key = (configuration, value.where.corner)
                if any(existing[0] == key for existing in rows):
                    continue
                rows.append((key, [configuration, figure.netlist, value.where.corner, str(len(samples)),
                                   number(float(np.mean(samples)), "mV"), number(sigma(samples), "mV"),
                                   number(float(np.min(samples)), "mV"), number(float(np.max(samples)), "mV")]))
                if configuration == "sense_latch" and value.where.corner == "tt":
                    plotted = (run, samples)
    if plotted is None:
        raise DatasheetError("the sense_latch run has no latch_offset samples at tt")
    run, samples = plotted
    lines = [
        "### 4.4 Latch offset", "",
        "The latch_offset bench finds the two flip points of each fixed-seed mismatch sample, with the",
        "fuse side at 0.6 and 5.3 kohm, and prints their mid-point as the sample's offset. The mean",
        "offset, which every sample shares and no sigma shows, is given beside the sigma below.", "",
        table(["Configuration", "Netlist", "Corner", "Samples", "Mean", "Sigma", "Least", "Greatest"],
              [cells for _, cells in rows]), "",
    ]
    lines += context.figure(
        "latch_offset", f"Offset of each of the {len(samples)} fixed-seed samples of the extracted latch at tt.", [run],
        lambda path, label: plots.offset_samples(samples, float(np.mean(samples)), sigma(samples),
                                                 "Latch offset samples at tt, extracted latch", label, path))
    return lines


def wake_section(context):
    run = context.runs["frafuse"]
    wake_time = context.row("frafuse", "wake_time")
    typical = [value for value in values_of(wake_time, "tt") if number_text(value.where.condition("pattern") or "") == "0"]
    if not typical:
        raise DatasheetError(f"{run.folder}: no wake run at tt with pattern 0")
    folder = run.run_folder("wake", typical[0].where.folder)
    waves = read_waveforms(folder / "wake_waveforms.txt", WAKE_TRACES)
    vdd, release, events = wake_events(waves)

    lines = [
        "## 5 Wake-up timing", "",
        "On release of pd the header raises vvdd, and rst_n is held low until vvdd is within 10% of vdd",
        "and an always-on delay has passed. The sequencer then counts clock cycles from the release of",
        "rst_n as below. From mirror enable to ready every bitline is held by the park or by exactly one",
        "row, so no leg leaves saturation.", "",
        table(["Cycle", "Action"], SEQUENCE), "",
        "The times below were measured in the wake run at tt with the checkerboard pattern, from the fall",
        f"of pd through vdd/2 at vdd = {vdd:.2f} V, and are drawn in figure {context.count + 1}.", "",
        table(["Event", "After release (ns)"], [[name, f"{moment:.1f}"] for name, moment in events]), "",
    ]
    lines += context.figure(
        "wake", "Wake-up read of the whole macro at tt, checkerboard pattern.", [run],
        lambda path, label: plots.wake_timing(waves, WAKE_TRACES, release, vdd, "Wake-up read at tt, pattern 0",
                                              label, path))

    patterns = sorted({number_text(value.where.condition("pattern") or "") for value in wake_time.values})
    rows = []
    for corner in run.configuration.corners:
        cells = [corner]
        for pattern in patterns:
            found = [value.value for value in values_of(wake_time, corner)
                     if number_text(value.where.condition("pattern") or "") == pattern]
            cells.append(number(max(found)) if found else "not run")
        rows.append(cells)
    lines += [
        "Release to ready at each corner and pattern is listed below. Ready counts only once load[3] has",
        "fallen, so a ready that rises during the rail ramp can't pass.", "",
        table(["Corner"] + [f"{PATTERNS.get(pattern, 'pattern ' + pattern).capitalize()} (ns)" for pattern in patterns],
              rows), "",
    ]
    states = context.row("frafuse", "unfavourable_states_ready")
    if states.values:
        text = ", ".join(f"{number(value.value, 'ns')} at {value.where.describe()}" for value in states.values)
        lines += ["With the sequencer's flops held in unfavourable states at release, the reset hold clears",
                  f"them and ready rises after {text}.", ""]
    return lines


def power_down_section(context):
    macro = "frafuse"
    pd_current = context.row(macro, "pd_current")
    header_off = context.row(macro, "header_off_current")
    rail_up = context.row(macro, "rail_up")
    reset_hold = context.row(macro, "reset_hold")
    rows = []
    for corner in context.runs[macro].configuration.corners:
        cells = [corner]
        for figure in (rail_up, reset_hold):
            found = values_of(figure, corner)
            cells.append(number(worst(found, figure.row.minimum, figure.row.maximum).value) if found else "not run")
        rows.append(cells)

    def stated(figure):
        if figure.worst is None:
            return "not built"
        return f"{number(figure.worst.value, figure.row.unit)} ({figure.worst.where.describe()})"

    return [
        "## 6 Power-down", "",
        "While pd is high the hvt PMOS header is off, an nfet discharge holds vvdd at vss, and only the",
        "pd buffer, the reset hold and the rail sense are powered. pd pulls rst_n low at once, so a pd",
        "that rises during a read resets the sequencer, and ready and load[3:0] are clamped to vss until",
        "the reset hold ends. The host's bias sink must be settled within 50 ns of release, so the reset",
        "hold must last at least that long at every corner (row reset_hold).", "",
        f"The macro draws {stated(pd_current)} from vdd in power-down with the clock running. The header",
        f"and the always-on cells alone, in the header bench, draw {stated(header_off)}. The rail and the",
        "reset hold after release are listed below for each corner.", "",
        table(["Corner", "Release to vvdd within 10% (ns)", "Release to reset release (ns)"], rows), "",
    ]


def sizing_section(context, sizes_path, record_path):
    values = sizes(sizes_path)
    try:
        record = json.loads(read_text(record_path, "sizing record"))
        parameters = record["parameters"]
        centre = record["centre"]
        planes = record["planes"]
    except (json.JSONDecodeError, KeyError) as error:
        raise DatasheetError(f"unreadable sizing record {record_path}: {error}") from None
    if len(parameters) != len(centre):
        raise DatasheetError(f"{record_path}: {len(parameters)} parameters and {len(centre)} centre coordinates")
    rows = []
    for parameter, x in zip(parameters, centre):
        name = parameter["name"]
        if name not in values or name not in PARAMETER_UNITS:
            raise DatasheetError(f"{sizes_path} has no value of the centred parameter {name}")
        expected = parameter["low"] + x * (parameter["high"] - parameter["low"])
        if not close(values[name], expected):
            raise DatasheetError(f"{sizes_path}: {name} = {values[name]:g}, but the record's centre gives "
                                 f"{expected:g}")
        scale, unit = PARAMETER_UNITS[name]
        rows.append([name, f"{parameter['low'] * scale:g} to {parameter['high'] * scale:g} {unit}", f"{x:.3f}",
                     f"{values[name] * scale:.4g} {unit}"])
    added = sum(1 for plane in planes if plane.get("added"))
    minutes = record.get("seconds", 0) / 60
    return [
        "## 7 Sizing by polytope centering", "",
        "Four parameters of the sense path are centred in the feasible region of the column bench by",
        "feasible-region approximation with convex polytopes (`make center`). Each is mapped linearly",
        "from the unit cube, and its range, normalised centre and value are listed below.", "",
        table(["Parameter", "Range", "Centre", "Value"], rows), "",
        "From a feasible start the search bisects along each axis and its negative on short column",
        "benches at the five corners and the two resistor crossings, adds at each boundary point the",
        "finite-difference tangent plane shifted outward by 0.01, and moves to the log-barrier centre",
        "of the polytope, and it stops when an iteration adds no plane. The centre above was reached after",
        f"{record.get('iterations')} iterations and {record.get('evaluations')} evaluations ({minutes:.0f} min), "
        f"with {added} planes added to the faces of the box.",
        "The search runs outside CI, and CI rebuilds the sizes from its record alone.", "",
    ]


def layout_section(context):
    rows = []
    for name in ("sense_column", "sense_latch"):
        run = context.runs[name]
        if not run.report:
            raise DatasheetError(f"{run.folder} has no report.json, so its DRC and LVS are unknown")
        checks = run.report.get("checks", {})
        cells = [name]
        area = run.report.get("figures", {}).get(f"{name}.area_um2")
        if area is None:
            raise DatasheetError(f"{run.folder}/report.json gives no area of {name}")
        cells.append(f"{area:.0f}")
        for check in ("drc", "lvs"):
            if check not in checks:
                raise DatasheetError(f"{run.folder}/report.json has no {check} check")
            items = "; ".join(item["text"] for item in checks[check].get("items", []))
            cells.append(f"{checks[check]['status']}, {items}" if items else checks[check]["status"])
        cells.append(f"SIGNOFF {run.verdict}")
        rows.append(cells)

    column = context.runs["sense_column"]
    mismatch = context.row("sense_column", "wire_mismatch")
    if mismatch.worst is None:
        raise DatasheetError("the sense_column run has no wire_mismatch figure")
    post = column.run_folder("column", mismatch.worst.where.folder) / "post.log"
    bitline = printed_figure(post, "bitline_wire_ff")
    reference = printed_figure(post, "reference_wire_ff")
    faults = column.report.get("checks", {}).get("faults", {}).get("items", [])

    lines = [
        "## 8 Layout", "",
        "The sense column and its latch are drawn by one klayout.db script (`make layout`) from the",
        "kit's layers, and every bench that uses them simulates their netlists as Magic extracts them.",
        "The column holds four fuse cells along the bitline, the reference leg, the interdigitated leg",
        "pair with its park, and the latch, whose input pair is a common-centroid quad in two rows.",
        "Their DRC and LVS in their own sign-off runs are listed below.", "",
        table(["Cell", "Area (um^2)", "DRC", "LVS", "Verdict"], rows), "",
        "The bitline and the reference node run side by side in the same metal and length, so both",
        "charge and take the latch's kick alike. Their extracted wire capacitance is given below.", "",
        table(FIGURE_HEADER, [figure_cells(mismatch)]), "",
        f"The extracted bitline carries {bitline:.2f} fF of wiring and the reference node {reference:.2f} fF.",
    ]
    for fault in faults:
        lines += [f"In the same run the planted layout fault {fault.get('name')} gave {fault.get('status')}: "
                  f"{fault.get('text')}."]
    pictures = []
    for name in ("sense_column", "sense_latch"):
        picture = context.root / "doc" / f"{name}.png"
        if not picture.exists():
            raise DatasheetError(f"no picture {picture}: run make pictures")
        pictures += [f"![{name}]({Path(relative(picture, context.document.parent)).as_posix()})", ""]
    lines += ["", "The drawn cells are shown below, as rendered by `make pictures` from the same layout script.",
              "", *pictures]
    return lines


# ------------------------------------------------------------------------------
# Read-path model and stock flow
# ------------------------------------------------------------------------------

# the model's parameters as the model bench logs them: name, scale, unit, meaning
MODEL_PARAMETERS = [
    ("LEG_CURRENT", 1e6, "uA", "settled leg current"),
    ("MIRROR_TIME", 1e9, "ns", "mirror start-up time constant, 2% time over ln 50"),
    ("SELECT_RESISTANCE", 1, "ohm", "row select on-resistance at the read point"),
    ("SELECT_THRESHOLD", 1, "V", "select gate-to-source voltage where it stops conducting"),
    ("SELECT_COUPLING", 1e15, "fF", "row gate to bitline while the select conducts"),
    ("ROW_RISE", 1e9, "ns", "row line rise, 10% to 90% over 0.8"),
    ("ROW_FALL", 1e9, "ns", "row line fall, 90% to 10% over 0.8"),
    ("ROW_RISE_DELAY", 1e9, "ns", "logic edge to the row line's rising half-supply crossing"),
    ("ROW_FALL_DELAY", 1e9, "ns", "logic edge to the row line's falling half-supply crossing"),
    ("PARK_RESISTANCE", 1, "ohm", "bitline park on-resistance"),
    ("REFERENCE_PATH", 1e-3, "kohm", "replica select and reference resistor"),
    ("BITLINE_CAP", 1e15, "fF", "bitline node capacitance at the read point"),
    ("REFERENCE_CAP", 1e15, "fF", "reference node capacitance at the read point"),
    ("LATCH_OFFSET", 1e3, "mV", "latch offset, mean of the two flip points"),
    ("LATCH_DECISION", 1e9, "ns", "strobe to data for a 50 mV read"),
]


def logged_parameter(log, name):
    """A model parameter that the model bench logs as 'parameter NAME = number'."""
    return printed_figure(log, name, prefix="parameter ")


def model_section(context):
    run = context.runs["frafuse"]
    log = run.run_folder("model", "tt") / "command.log"
    agreement = context.row("frafuse", "model_settling_agreement")
    label = context.label(run)
    rows = [[name, f"{logged_parameter(log, name) * scale:.4g} {unit}", meaning]
            for name, scale, unit, meaning in MODEL_PARAMETERS]
    model_settling = printed_figure(log, "model_settling_ns")
    column_settling = printed_figure(log, "column_settling_ns")
    return [
        "### 4.5 Read-path model", "",
        "The real-number model of the read path (model/read_path.sv) charges each sense node's",
        "capacitance with the leg current, which rises with the mirror's time constant, through the",
        "row select and the fuse or the reference, and treats the latch as a comparator with an offset",
        "and a decision delay. The row gate follows the row line's measured edges, and the select",
        "conducts in triode against its source on the fuse pin. Every parameter comes from block",
        "simulations that the model bench runs at the corner, on the extracted column and latch with",
        f"the mirror as a schematic. Those at tt are listed below ({label}).", "",
        table(["Parameter", "Value", "Meaning"], rows), "",
        f"At tt the model settles in {model_settling:.3f} ns from row select to within 5 mV of the",
        f"final differential, and the transistor column, run with a 10 ps step, in {column_settling:.3f} ns,",
        f"so they differ by {number(agreement.worst.value, '%')}. The sequencer bench reads the",
        "checkerboard and its complement through the sequencer's RTL and this model, with parameters",
        "from the same block simulations.", "",
    ]


def flow_slacks(log):
    """Slack of each corner and check, as final_timing.tcl prints them."""
    found = {}
    for corner, check, value in re.findall(r"^slack (\w+) (\w+) (\S+)\s*$", read_text(log, "log"),
                                           re.MULTILINE):
        try:
            found[corner, check] = float(value)
        except ValueError:
            raise DatasheetError(f"{log}: slack {corner} {check} = {value} is not a number") from None
    for key in (("slow", "setup"), ("slow", "hold"), ("fast", "setup"), ("fast", "hold")):
        if key not in found:
            raise DatasheetError(f"{log} gives no {' '.join(key)} slack")
    return found


def sequencer_section(context):
    run = context.runs["frafuse"]
    folders = run.bench_folders("sequencer_flow")
    if len(folders) != 1:
        raise DatasheetError(f"{run.folder}: {len(folders)} runs of sequencer_flow, expected one")
    slacks = flow_slacks(folders[0] / "final_timing.log")
    rows = [[corner, library, number(slacks[corner, "setup"], "ns"), number(slacks[corner, "hold"], "ns")]
            for corner, library in (("slow", "ss, 100 C, 1.60 V"), ("fast", "ff, -40 C, 1.95 V"))]
    return [
        "## 9 Sequencer netlist", "", SEQUENCER_NOTE, "",
        "The flow times the routed sequencer at the kit's slow and fast Liberty corners, which lie",
        "outside the macro's range on both sides, with a 5% derate on every path. Its worst slack at",
        f"each corner is listed below ({context.label(run)}).", "",
        table(["Corner", "Liberty", "Setup slack", "Hold slack"], rows), "",
    ]


def open_items(context):
    rows = [[key, reason] for key, reason in context.pending]
    lines = ["## 10 Open items", ""]
    if not rows:
        return lines + ["The pending list was empty when this datasheet was generated.", ""]
    return lines + [
        "The items below were not met or not built when this datasheet was generated, as the project's",
        "pending list gives them. A row of a configuration is keyed by configuration, check and row.", "",
        table(["Item", "Reason"], rows), "",
    ]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build(arguments, root=ROOT):
    pending = read_pending(arguments.pending)
    configurations = {
        "frafuse": read_configuration(root / "signoff" / "frafuse.toml", root),
        "sense_column": read_configuration(root / "signoff" / "sense_column.toml", root),
        "sense_latch": read_configuration(root / "signoff" / "sense_latch.toml", root),
    }
    folders = {"frafuse": arguments.run, "sense_column": arguments.column, "sense_latch": arguments.latch}
    runs = {name: Run(folders[name], configurations[name]) for name in configurations}
    for run in runs.values():
        if changed := run.check_inputs(root):
            raise DatasheetError(f"{run.folder} is stale: {', '.join(changed)} changed since the run, "
                                 "so its figures do not belong to this tree; run signoff again")
    commit, dirty = git_state(root, OUTPUTS)
    figures = {name: run.figures(pending) for name, run in runs.items()}

    arguments.figures.mkdir(parents=True, exist_ok=True)
    context = Context(runs, figures, pending, commit, dirty, arguments.figures, arguments.out, root,
                      arguments.pending)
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
        wake_section(context),
        power_down_section(context),
        sizing_section(context, root / "netlist" / "sizes.spice", root / "netlist" / "sizes_record.json"),
        layout_section(context),
        sequencer_section(context),
        open_items(context),
    ]
    return "\n".join(line for section in sections for line in section).rstrip("\n") + "\n"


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
