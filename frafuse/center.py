# ==============================================================================
# center.py: make center, polytope centering of the sense path
# ==============================================================================

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, polytope, spice

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Centred parameters, mapped linearly from the unit cube
# ------------------------------------------------------------------------------

PARAMETERS = (
    ("read_current",   10e-6, 50e-6),
    ("ref_resistance", 1.0e3, 4.0e3),
    ("select_width",   0.42,  4.2),
    ("pair_width",     1.0,   10.0),
)

# ------------------------------------------------------------------------------
# Limits that the margins are taken against
# ------------------------------------------------------------------------------

DIFFERENTIAL_MV = 50.0
SETTLING_NS     = 15.0
MIRROR_START_NS = 40.0
SENSE_LEVEL_V   = 0.4
OFFSET_MV       = 8.0
ENERGY_NJ       = 0.8      # legs and mirror; the rest of the 1.1 nJ is left to latches, sequencer and rail
PAIR_LENGTH_UM  = 0.5

# Pelgrom constant of the latch offset (mV um). The whole sigma is put on the
# pair's area, which overstates it at large widths, since the cross-coupled
# devices' share does not shrink with the pair.
PELGROM_MV_UM = 11.6
PELGROM_RUN = "latch_offset bench, 30 fixed-seed samples at tt, pair_width = 6: sigma 6.70 mV, times sqrt(6 x 0.5)"

SETTLING_CONDITIONS = ("ss", "ss_hot")


def physical(x):
    return {name: low + float(value) * (high - low) for (name, low, high), value in zip(PARAMETERS, x)}


def normalised(values):
    return np.array([(values[name] - low) / (high - low) for name, low, high in PARAMETERS])


def offset_sigma_mv(pair_width):
    return PELGROM_MV_UM / math.sqrt(pair_width * PAIR_LENGTH_UM)


def margins(values, figures):
    """Named margins, each 0 at its limit and positive inside. figures maps a condition name to the column bench's figures."""
    found = {"offset": (OFFSET_MV - offset_sigma_mv(values["pair_width"])) / OFFSET_MV}
    for condition, numbers in figures.items():
        def need(name):
            value = numbers.get(name)
            if value is None or not math.isfinite(value):
                raise polytope.MissingResult(f"the column bench gave no {name} at {condition}")
            return value

        found[f"differential@{condition}"] = (need("differential_mv") - DIFFERENTIAL_MV) / DIFFERENTIAL_MV
        found[f"mirror_start@{condition}"] = (MIRROR_START_NS - need("mirror_start_ns")) / MIRROR_START_NS
        found[f"sense_level@{condition}"] = (SENSE_LEVEL_V - need("bitline_max_v")) / SENSE_LEVEL_V
        if need("data_errors") > 0:
            found[f"data@{condition}"] = -need("data_errors")
        if condition in SETTLING_CONDITIONS:
            found[f"settling@{condition}"] = (SETTLING_NS - need("settling_ns")) / SETTLING_NS
        if condition == "tt":
            found["energy@tt"] = (ENERGY_NJ - need("column_energy_nj")) / ENERGY_NJ
    return found


# ------------------------------------------------------------------------------
# Column bench at every condition
# ------------------------------------------------------------------------------

LEAVES = ("mirror_bias", "leg_source", "fuse_cell", "ref_leg", "sense_latch")
ENERGY_SAVES = ("i(vvvdd)",)
ENERGY_MEASURES = (
    "meas tran column_charge integ i(vvvdd) from=$&t_enable to=$&t_disable",
    "let column_energy_nj = -column_charge * vecmax(v(vvdd)) * 1e9",
    'echo "column_energy_nj = $&column_energy_nj"',
)


class ColumnBench:
    """Kept ngspice processes, one for each condition, run together for each point."""

    def __init__(self, folder, conditions=kit.CONDITIONS, deck=ROOT / "bench/column.sp"):
        cells = [ROOT / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
        names = [name for name, _, _ in PARAMETERS]
        self.pool = ThreadPoolExecutor(len(conditions))
        self.simulators = list(self.pool.map(lambda condition: spice.KeptSimulator(deck, condition, cells, folder, names), conditions))
        self.runs = 0
        self.seconds = 0.0
        self.log = []

    def __call__(self, x):
        values = physical(x)
        start = time.monotonic()
        results = self.pool.map(lambda simulator: simulator.run(values, ENERGY_SAVES, ENERGY_MEASURES), self.simulators)
        figures = {simulator.condition.name: result for simulator, result in zip(self.simulators, results)}
        self.seconds += time.monotonic() - start
        self.runs += 1
        found = margins(values, figures)
        self.log.append({"x": [float(v) for v in x], "margins": found})
        return polytope.Result(found, self.runs)

    def close(self):
        for simulator in self.simulators:
            simulator.close()
        self.pool.shutdown()


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Sizes that follow from the centred ones. They are top-level parameters so
# that a subcircuit defined twice in one run (by its parent's include and by
# the cell list) still reads the same value.
DERIVED = (
    ("leg_width",  "{24*read_current/50e-6}",
     "both legs copy the 24 um diode of mirror_bias at read_current / 50 uA"),
    ("ref_length", "{(ref_resistance - 409.4)*0.689/325 - 0.247}",
     "res_high_po at w = 0.69, 325 ohm per square over l + 0.247 um, 409.4 ohm of heads"),
    ("ref_low_resistance", "1000",
     "intact-margin branch, trip at most 0.6 of the normal one and 0.6 kohm or more"),
    ("ref_high_resistance", "3450",
     "blown-margin branch, trip at least 1.3 of the normal one and 4.7 kohm or less"),
    ("ref_low_length", "{(ref_low_resistance - 409.4)*0.689/325 - 0.247}",
     "both margin branches drawn as the reference"),
    ("ref_high_length", "{(ref_high_resistance - 409.4)*0.689/325 - 0.247}",
     ""),
    ("diode_width", "24",
     "mirror_bias diode, drawn and simulated from here; W/L = 48 keeps ibias above 0.3 V at sf, -20 C"),
    ("delay_length", "58",
     "pd_header reset hold's res_high_po at w = 0.35, about 55 kohm on 1.7 pF, release 55 to 69 ns"),
)


def sizes_text(values, source):
    rows = "\n".join(f".param {name:<19} = {values[name]:.6g}" for name, _, _ in PARAMETERS)
    derived = "\n".join((f"* {reason}\n" if reason else "") + f".param {name:<19} = {expression}"
                         for name, expression, reason in DERIVED)
    return ("* " + "=" * 78 + "\n* sizes.spice: centred sizes of the sense path\n* " + "=" * 78 + "\n"
            f"* Generated by make center (frafuse/center.py) from {source}; do not edit.\n\n{rows}\n\n{derived}\n")


def write_record(record, path, timing, note):
    data = json.loads(json.dumps(record.__dict__, default=lambda item: item.__dict__))
    data["parameters"] = [{"name": name, "low": low, "high": high} for name, low, high in PARAMETERS]
    data["timing"] = timing
    data["note"] = note
    data["generator"] = "make center (frafuse/center.py); do not edit"
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_record(path):
    data = json.loads(Path(path).read_text())
    planes = [polytope.Plane(**plane) for plane in data["planes"]]
    return polytope.Record(data["lower"], data["upper"], data["start"], data["delta"], planes,
                           data["centre"], data["iterations"], data["evaluations"])


def rebuild(record_path, sizes_path):
    """sizes.spice from a committed record, by the log-barrier centre of its planes alone."""
    record = read_record(record_path)
    centre = polytope.rebuild_centre(record)
    Path(sizes_path).parent.mkdir(parents=True, exist_ok=True)
    Path(sizes_path).write_text(sizes_text(physical(centre), Path(record_path).name))


def search(start, record_path, sizes_path, folder, iterations, bisections):
    timing = {}
    begin = time.monotonic()
    bench = ColumnBench(folder)
    timing["start_seconds"] = round(time.monotonic() - begin, 2)
    try:
        probe = time.monotonic()
        bench(np.asarray(start))
        timing["one_point_seconds"] = round(time.monotonic() - probe, 2)
        record = polytope.search_centre(bench, start, np.zeros(len(PARAMETERS)), np.ones(len(PARAMETERS)),
                                        delta=0.01, tolerance=0.02, step=0.01, bisections=bisections, iterations=iterations)
        note = "converged: the last iteration added no plane"
    except polytope.CenteringError as error:
        # A search stopped by its iteration cap still leaves its planes, and the
        # centre that it had reached is recorded with a note that says so.
        if not hasattr(error, "record"):
            raise
        record, note = error.record, f"not converged: {error}"
    finally:
        timing["evaluations"] = bench.runs
        timing["simulation_seconds"] = round(bench.seconds, 1)
        timing["total_seconds"] = round(time.monotonic() - begin, 1)
        bench.close()
        Path(folder, "evaluations.json").write_text(json.dumps(bench.log, indent=0))
    write_record(record, record_path, timing, note)
    Path(sizes_path).write_text(sizes_text(physical(record.centre), Path(record_path).name))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frafuse.center")
    commands = parser.add_subparsers(dest="command", required=True)
    find = commands.add_parser("search", help="centre the sizes on the column bench (tens of minutes)")
    find.add_argument("--start", type=float, nargs=len(PARAMETERS), required=True, help="a feasible point of the unit cube")
    find.add_argument("--record", default="netlist/sizes_record.json")
    find.add_argument("--sizes", default="netlist/sizes.spice")
    find.add_argument("--folder", default="build/center")
    find.add_argument("--iterations", type=int, default=8)
    find.add_argument("--bisections", type=int, default=7)
    again = commands.add_parser("rebuild", help="sizes.spice from a committed record, without simulation")
    again.add_argument("record")
    again.add_argument("sizes")
    point = commands.add_parser("point", help="margins of one point at every condition")
    point.add_argument("x", type=float, nargs=len(PARAMETERS))
    point.add_argument("--folder", default="build/center-point")
    args = parser.parse_args(argv)

    if args.command == "rebuild":
        rebuild(args.record, args.sizes)
    elif args.command == "point":
        bench = ColumnBench(args.folder)
        try:
            result = bench(np.asarray(args.x))
        finally:
            bench.close()
        for name, value in sorted(result.margins.items(), key=lambda item: item[1]):
            print(f"{name:<24} {value:+.3f}")
    else:
        record = search(args.start, args.record, args.sizes, args.folder, args.iterations, args.bisections)
        print(f"centre {record.centre} after {record.iterations} iterations, {record.evaluations} evaluations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
