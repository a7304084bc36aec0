# ==============================================================================
# model_bench.py: read-path model against the transistor column
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from frafuse.characterise import ROOT, SimulationError, characterise, run_deck, signoff_files
from frafuse.spice import VALUE
from frafuse.measure import MeasureError, crossing, error_pct, read_waveform, settling_time, value_at

COLUMN_DECK = ROOT / "bench" / "column.sp"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
PARAMETER_PACKAGE = ROOT / "model" / "read_path_parameters.sv"
MODEL_SOURCES = [ROOT / "model" / "read_path.sv", ROOT / "model" / "read_tb.sv"]

# a parameter of the package, with its default
DECLARATION = re.compile(r"^(\s*parameter\s+real\s+(\w+)\s*=\s*)([^;]+)(;.*)$", re.MULTILINE)

WAVE_NAMES = ["bitline", "reference", "row0", "row1", "row2", "row3", "strobe", "data"]
BAND = 5e-3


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

def corner_package(parameters, folder):
    """The model's parameter package with the block simulations' values in place
    of its defaults, written into folder."""
    declared = []

    def value(match):
        name = match.group(2)
        declared.append(name)
        if name not in parameters:
            raise SimulationError(f"the block simulations give no value of {name}")
        return f"{match.group(1)}{parameters[name]:.9g}{match.group(4)}"

    text = DECLARATION.sub(value, PARAMETER_PACKAGE.read_text())
    unknown = sorted(set(parameters) - set(declared))
    if unknown:
        raise SimulationError(f"{', '.join(unknown)} not in {PARAMETER_PACKAGE.name}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / PARAMETER_PACKAGE.name
    path.write_text(text)
    return path


def run_model(parameters, folder, pattern=0, wave=True):
    """Compile and run the model's read bench; return its printed figures."""
    package = corner_package(parameters, folder)
    binary = folder / "read_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "read_tb",
                               "-o", str(binary), str(SEQUENCER), str(package),
                               *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{compiled.stderr}")
    arguments = ["vvp", "-n", str(binary), f"+pattern={pattern}"]
    if wave:
        arguments.append(f"+wave={folder / 'model.txt'}")
    ran = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"read_tb_{pattern}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise SimulationError(f"the model's read bench stopped early, see {folder}")
    figures = {}
    for line in ran.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("failures", "model_differential_mv"):
        if name not in figures:
            raise SimulationError(f"the model's read bench printed no {name}")
    return figures


def column_body(folder):
    """The column bench with a 10 ps step, saving its sense nodes."""
    text = COLUMN_DECK.read_text()
    lines = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
    body = "\n".join(lines)
    body, steps = re.subn(r"^tran 0\.1n ", "tran 0.01n ", body, flags=re.MULTILINE)
    if steps != 1:
        raise SimulationError(f"{COLUMN_DECK} has no single 'tran 0.1n' line to refine")
    save = ("wrdata column.txt v(xcolumn.bl) v(xcolumn.ref) v(row0) v(row1) v(row2) v(row3)"
            " v(strobe) v(data)\n")
    ending = body.rfind(".endc")
    if ending < 0:
        raise SimulationError(f"{COLUMN_DECK} has no .endc")
    body = body[:ending] + save + body[ending:]
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "column_body.spice"
    path.write_text(body + "\n")
    return path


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
    """Checkerboard and complement through the sequencer and the model."""
    parameters = characterise(folder / "blocks")
    failures = 0
    for pattern in (0, 1):
        figures = run_model(parameters, folder / "model", pattern=pattern, wave=False)
        print(f"pattern {pattern}: {figures['failures']:.0f} failures, smallest differential "
              f"{figures['model_differential_mv']:.1f} mV")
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

    print("sources:")
    print(f"  leg current, its precharge and release, select: mirror_bias {mirror}, "
          f"sense_column {column}")
    print(f"  node capacitances: sense_column {column}")
    print(f"  latch decision and offset: sense_latch {latch}")
    print("  model_differential_mv, model_settling_ns, model_read_failures: model")
    print(f"  column_settling_ns: sense_column {column}, mirror_bias {mirror}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
