# ==============================================================================
# model_bench.py: read-path model against the transistor column
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from frafuse.characterise import ROOT, SimulationError, characterise, run_deck, signoff_files
from frafuse.spice import VALUE
from frafuse.measure import MeasureError, crossing, error_pct, read_waveform, settling_time, value_at
from frafuse.trip import trips as trip_figures

COLUMN_DECK = ROOT / "bench" / "column.sp"
TRIP_DECK = ROOT / "bench" / "trip.sp"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
PARAMETER_PACKAGE = ROOT / "model" / "read_path_parameters.sv"
MODEL_SOURCES = [ROOT / "model" / "read_path.sv", ROOT / "model" / "read_tb.sv"]

# a parameter of the package, with its default
DECLARATION = re.compile(r"^(\s*parameter\s+real\s+(\w+)\s*=\s*)([^;]+)(;.*)$", re.MULTILINE)
STEP_DECLARATION = re.compile(r"^(\s*localparam\s+real\s+STEP_NS\s*=\s*)[^;]+(;.*)$", re.MULTILINE)

WAVE_NAMES = ["bitline", "reference", "row0", "row1", "row2", "row3", "strobe", "data"]
BAND = 5e-3

# read modes by their margin[1:0] code
TRIP_MODES = [("normal", 0), ("intact", 1), ("blown", 2)]

# Trip search. The first run spreads all 64 fuses over TRIP_BRACKET, and the
# second gives each row its own 16 columns inside the bracket so found.
TRIP_BRACKET = (200.0, 20e3)   # ohm

# The trip reads integrate at 10 ps, five times the read's step: the strobe
# comes 20 ns after the select, and the trips at tt and ss came out the same
# to 0.01% at both steps, in a fifth of the time.
TRIP_STEP_NS = 0.01
ROWS = 4
COLUMNS = 16


# ------------------------------------------------------------------------------
# Settling of a four-row read
# ------------------------------------------------------------------------------

def read_settling(wave, vdd):
    """Worst row select to differential within BAND of its final value.

    As in the column bench, the final value is taken 0.5 ns before the row is
    deselected, and the search ends at the row's strobe unless the differential
    is still outside the band there, because the latch's kickback moves both
    nodes after the strobe.
    """
    time = wave["time"]
    differential = wave["bitline"] - wave["reference"]
    strobes = []
    after = time[0]
    for _ in range(4):
        strobes.append(crossing(time, wave["strobe"], vdd / 2, after=after))
        after = strobes[-1] + 1e-9
    worst = 0.0
    for row in range(4):
        line = wave[f"row{row}"]
        selected = crossing(time, line, vdd / 2)
        deselected = crossing(time, line, vdd / 2, rising=False, after=selected)
        strobe = next((moment for moment in strobes if selected < moment < deselected), None)
        if strobe is None:
            raise MeasureError(f"no strobe while row {row} is selected")
        final = value_at(time, differential, deselected - 0.5e-9)
        try:
            settled = settling_time(time, differential, selected, strobe, final, BAND)
        except MeasureError:
            settled = settling_time(time, differential, selected, deselected - 0.5e-9, final, BAND)
        worst = max(worst, settled)
    return worst


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_package(parameters, folder, step_ns=None):
    """The model's parameter package with the block simulations' values in place
    of its defaults, written into folder, and its integration step replaced
    when step_ns is given."""
    declared = []

    def value(match):
        name = match.group(2)
        declared.append(name)
        if name not in parameters:
            raise SimulationError(f"the block simulations give no value of {name}")
        return f"{match.group(1)}{parameters[name]:.9g}{match.group(4)}"

    text = DECLARATION.sub(value, PARAMETER_PACKAGE.read_text())
    if step_ns is not None:
        text, found = STEP_DECLARATION.subn(rf"\g<1>{step_ns:g}\g<2>", text)
        if found != 1:
            raise SimulationError(f"{PARAMETER_PACKAGE.name} has no single STEP_NS to replace")
    unknown = sorted(set(parameters) - set(declared))
    if unknown:
        raise SimulationError(f"{', '.join(unknown)} not in {PARAMETER_PACKAGE.name}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / PARAMETER_PACKAGE.name
    path.write_text(text)
    return path


def compile_model(parameters, folder, step_ns=None):
    """The model's read bench compiled with the corner's parameters."""
    package = corner_package(parameters, folder, step_ns)
    binary = folder / "read_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "read_tb",
                               "-o", str(binary), str(SEQUENCER), str(package),
                               *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{compiled.stderr}")
    return binary


def simulate(binary, name, plusargs, needed):
    """Run the compiled bench in its folder; return its printed figures."""
    folder = binary.parent
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                         cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise SimulationError(f"the model's read bench stopped early, see {folder / name}.log")
    figures = {}
    for line in ran.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: {line.strip()!r} is not a figure") from None
    for figure in needed:
        if figure not in figures:
            raise SimulationError(f"the model's read bench printed no {figure}, see {folder / name}.log")
    return figures


def run_model(parameters, folder, pattern=0, margin=0, wave=True):
    """Compile and run the model's read of a pattern; return its printed figures."""
    binary = compile_model(parameters, folder)
    plusargs = [f"+pattern={pattern}", f"+margin={margin}"]
    if wave:
        plusargs.append(f"+wave={folder / 'model.txt'}")
    return simulate(binary, f"read_tb_{pattern}_margin{margin}", plusargs,
                    ["failures", "model_differential_mv"])


# ------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------

def read_fuses(binary, name, margin, resistances):
    """Read 64 fuse resistances (index 16 r + c) in one mode; return the bits, blown
    as True, in the same order."""
    fuse_file = binary.parent / f"{name}.txt"
    fuse_file.write_text("".join(f"{value:.9g}\n" for value in resistances))
    rows = [f"row{row}_read" for row in range(ROWS)]
    figures = simulate(binary, name, [f"+margin={margin}", f"+fuses={fuse_file.name}"],
                       ["failures", *rows])
    if figures["failures"] != 0:
        raise SimulationError(f"{figures['failures']:.0f} failures in {name}, see {binary.parent}")
    bits = []
    for row in range(ROWS):
        word = int(figures[rows[row]])
        bits += [bool(word >> column & 1) for column in range(COLUMNS)]
    return bits


def narrowed(resistances, blown, low, high):
    """The bracket left by one run: the highest probe read intact and the lowest
    read blown, within low and high. The reads must rise with the resistance."""
    pairs = sorted(zip(resistances, blown))
    reads = [bit for _, bit in pairs]
    if reads != sorted(reads):
        raise MeasureError("the reads do not change once with the fuse resistance")
    intact = [value for value, bit in pairs if not bit]
    broken = [value for value, bit in pairs if bit]
    return (max(intact) if intact else low), (min(broken) if broken else high)


def probes(low, high, count):
    """count resistances evenly spaced in log strictly between low and high."""
    return list(np.geomspace(low, high, count + 2)[1:-1])


def trip_search(read):
    """Trip of one column in one mode; read(resistances) returns 64 bits.

    Returns the column's trip (the geometric middle of the interval in which
    any of its rows changes) and that interval's width in percent.
    """
    low, high = TRIP_BRACKET
    spread = list(np.geomspace(low, high, ROWS * COLUMNS))
    blown = read(spread)
    if all(blown) or not any(blown):
        raise MeasureError(f"no trip between {low:g} and {high:g} ohm")
    low, high = narrowed(spread, blown, low, high)

    # each row on its own
    resistances = []
    for _ in range(ROWS):
        resistances += probes(low, high, COLUMNS)
    blown = read(resistances)
    lows, highs = [], []
    for row in range(ROWS):
        chosen = slice(row * COLUMNS, (row + 1) * COLUMNS)
        row_low, row_high = narrowed(resistances[chosen], blown[chosen], low, high)
        lows.append(row_low)
        highs.append(row_high)
    low, high = min(lows), max(highs)
    return math.sqrt(low * high), 100 * (high / low - 1)


def model_trips(parameters, folder):
    """Trip resistance of the model's column in each mode, in ohms, and the
    widest interval left, in percent."""
    binary = compile_model(parameters, folder, TRIP_STEP_NS)
    trips, width = {}, 0.0
    for mode, margin in TRIP_MODES:
        runs = iter(range(2))

        def read(resistances):
            return read_fuses(binary, f"trip_{mode}_{next(runs)}", margin, resistances)

        trips[mode], interval = trip_search(read)
        width = max(width, interval)
    return trips, width


def deck_body(deck):
    """A bench's deck without its title, includes and .end, to follow signoff's
    header and netlist."""
    lines = [line for line in deck.read_text().splitlines()[1:]
             if not line.lower().startswith(".include")]
    return re.sub(r"^\.end\s*$", "", "\n".join(lines), flags=re.MULTILINE)


def column_body(folder):
    """The column bench with a 10 ps step, saving its sense nodes."""
    body, steps = re.subn(r"^tran 0\.1n ", "tran 0.01n ", deck_body(COLUMN_DECK), flags=re.MULTILINE)
    if steps != 1:
        raise SimulationError(f"{COLUMN_DECK} has no single 'tran 0.1n' line to refine")
    save = ("wrdata column.txt v(xcolumn.bl) v(xcolumn.ref) v(row0) v(row1) v(row2) v(row3)"
            " v(strobe) v(data)\n")
    ending = body.rfind(".endc")
    if ending < 0:
        raise SimulationError(f"{COLUMN_DECK} has no .endc")
    body = body[:ending] + save + body[ending:]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "column_body.spice"
    path.write_text(body + "\n")
    return path


def transistor_trips(folder, header, netlist):
    """The trip bench's figures for one column."""
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / "trip_body.spice"
    body.write_text(deck_body(TRIP_DECK) + "\n")
    run_deck("trip", body, folder, header, netlist)
    return trip_figures(folder / "trip_record.txt")


def netlist_kind(netlist, cell):
    """'extracted' or 'schematic' for a cell of signoff's netlist."""
    text = Path(netlist).read_text()
    if re.search(rf"^\*\s*{cell}, extracted", text, re.MULTILINE):
        return "extracted"
    if re.search(rf"^\.subckt\s+{cell}\b", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise SimulationError(f"{cell} is not in {netlist}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read_patterns(folder):
    """Checkerboard and complement through the sequencer and the model, in each mode."""
    parameters = characterise(folder / "blocks")
    binary = compile_model(parameters, folder / "model")
    failures = 0
    for _, margin in TRIP_MODES:
        for pattern in (0, 1):
            figures = simulate(binary, f"read_tb_{pattern}_margin{margin}",
                               [f"+pattern={pattern}", f"+margin={margin}"],
                               ["failures", "model_differential_mv"])
            print(f"margin {margin:02b}, pattern {pattern}: {figures['failures']:.0f} failures, "
                  f"smallest differential {figures['model_differential_mv']:.1f} mV")
            failures += int(figures["failures"])
    print(f"model_read_failures = {failures}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Read-path model against the transistor column")
    parser.add_argument("--read", action="store_true",
                        help="only read both patterns through the sequencer and the model")
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    if options.read:
        read_patterns(folder)
        return
    header, netlist = signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    column = netlist_kind(netlist, "sense_column")
    latch = netlist_kind(netlist, "sense_latch")
    mirror = netlist_kind(netlist, "mirror_bias")

    parameters = characterise(folder / "blocks")
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")

    model = run_model(parameters, folder / "model")
    model_wave = read_waveform(folder / "model" / "model.txt", WAVE_NAMES)
    model_settling = read_settling(model_wave, vdd)

    run_deck("column", column_body(folder / "column"), folder / "column", header, netlist)
    column_wave = read_waveform(folder / "column" / "column.txt", WAVE_NAMES)
    column_settling = read_settling(column_wave, vdd)

    print(f"leg_current_ua = {parameters['LEG_CURRENT'] * 1e6:.4f}")
    print(f"mirror_time_ns = {parameters['MIRROR_TIME'] * 1e9:.4f}")
    print(f"precharge_current_ua = {parameters['PRECHARGE_CURRENT'] * 1e6:.4f}")
    print(f"kick_current_ua = {parameters['KICK_CURRENT'] * 1e6:.4f}")
    print(f"release_delay_ns = {parameters['RELEASE_DELAY'] * 1e9:.4f}")
    print(f"kick_time_ns = {parameters['KICK_TIME'] * 1e9:.4f}")
    print(f"settle_time_ns = {parameters['SETTLE_TIME'] * 1e9:.4f}")
    print(f"select_resistance_ohm = {parameters['SELECT_RESISTANCE']:.2f}")
    print(f"bitline_cap_ff = {parameters['BITLINE_CAP'] * 1e15:.3f}")
    print(f"reference_cap_ff = {parameters['REFERENCE_CAP'] * 1e15:.3f}")
    print(f"latch_decision_ns = {parameters['LATCH_DECISION'] * 1e9:.4f}")
    print(f"model_read_failures = {model['failures']:.0f}")
    print(f"model_differential_mv = {model['model_differential_mv']:.3f}")
    print(f"model_settling_ns = {model_settling * 1e9:.4f}")
    print(f"column_settling_ns = {column_settling * 1e9:.4f}")
    print(f"settling_error_pct = {error_pct(model_settling, column_settling):.3f}")

    trips, width = model_trips(parameters, folder / "trips")
    for mode, _ in TRIP_MODES:
        print(f"model_trip_{mode}_kohm = {trips[mode] / 1e3:.4f}")
    print(f"model_trip_interval_pct = {width:.3f}")
    transistors = transistor_trips(folder / "trip", header, netlist)
    agreement = 0.0
    for mode, _ in TRIP_MODES:
        figure = transistors[f"trip_{mode}_kohm"]
        print(f"trip_{mode}_kohm = {figure:.4f}")
        agreement = max(agreement, error_pct(trips[mode] / 1e3, figure))
    print(f"trip_agreement_pct = {agreement:.3f}")

    print("sources:")
    print(f"  leg current, its precharge and release, select: mirror_bias {mirror}, "
          f"sense_column {column}")
    print(f"  node capacitances: sense_column {column}")
    print(f"  latch decision and offset: sense_latch {latch}")
    print("  model_differential_mv, model_settling_ns, model_read_failures, model_trip_*: model")
    print(f"  column_settling_ns: sense_column {column}, mirror_bias {mirror}")
    print(f"  trip_*_kohm: sense_column {column}, mirror_bias {mirror}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
