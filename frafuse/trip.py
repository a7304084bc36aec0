# ==============================================================================
# trip.py: trip resistances from the trip bench's record
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from frafuse.measure import MeasureError, crossings, read_waveform, value_at

RECORD_NAMES = ["strobe", "data", "fuse", "normal", "low", "high", "bl", "ref"]

# schedule of bench/trip.sp
MODES = ("normal", "intact", "blown")
DIFFERENTIAL_NAMES = {"normal": "normal_check_differential_mv", "intact": "intact_margin_differential_mv",
                      "blown": "blown_margin_differential_mv"}
SELECTS = {"normal": "normal", "intact": "low", "blown": "high"}
STEPS = 12
CHECKS = (300.0, 5000.0)
READS = STEPS + len(CHECKS)

DATA_DELAY = 5.5e-9       # strobe to the sample of data, before the fuse moves
LOGIC_LOW = 0.2           # of vdd
LOGIC_HIGH = 0.8
CHECK_TOLERANCE = 0.005   # of the check resistance
RESOLUTION = 0.01         # widest bracket of a trip


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def level(value, vdd, what):
    """0 or 1 for a clean logic level, else an error."""
    if value <= LOGIC_LOW * vdd:
        return 0
    if value >= LOGIC_HIGH * vdd:
        return 1
    raise MeasureError(f"{what} is {value:.3f} V, neither low nor high")


def reads(wave, vdd):
    """Each strobe's mode, fuse, decision (1 for blown) and differential."""
    time = wave["time"]
    found = []
    for strobe in crossings(time, wave["strobe"], vdd / 2):
        when = f"at the strobe of {strobe * 1e9:.2f} ns"
        high = [mode for mode in MODES if level(value_at(time, wave[SELECTS[mode]], strobe), vdd,
                                                f"the {mode} select {when}")]
        if len(high) != 1:
            raise MeasureError(f"{len(high)} reference selects high {when}")
        decided = value_at(time, wave["data"], strobe + DATA_DELAY)
        found.append({
            "time": strobe,
            "mode": high[0],
            "fuse": value_at(time, wave["fuse"], strobe),
            "blown": level(decided, vdd, f"data {DATA_DELAY * 1e9:g} ns after the strobe of "
                                          f"{strobe * 1e9:.2f} ns"),
            "differential": value_at(time, wave["bl"] - wave["ref"], strobe),
        })
    if len(found) != READS * len(MODES):
        raise MeasureError(f"{len(found)} strobes, the bench takes {READS} in each of {len(MODES)} modes")
    for number, read in enumerate(found):
        expected = MODES[number // READS]
        if read["mode"] != expected:
            raise MeasureError(f"read {number} at {read['time'] * 1e9:.2f} ns is in the {read['mode']} "
                               f"mode, the schedule has {expected}")
    return found


# ------------------------------------------------------------------------------
# Trips
# ------------------------------------------------------------------------------

def trip(bisection, mode):
    """Geometric mean of the highest fuse read intact and the lowest read
    blown, and the bracket's width."""
    intact = [read["fuse"] for read in bisection if not read["blown"]]
    blown = [read["fuse"] for read in bisection if read["blown"]]
    if not intact or not blown:
        state = "blown" if not intact else "intact"
        raise MeasureError(f"every {mode} bisection read is {state}: the trip lies outside the range")
    below, above = max(intact), min(blown)
    if below >= above:
        raise MeasureError(f"{mode} reads are not monotonic: {below:.1f} ohm reads intact and "
                           f"{above:.1f} ohm blown")
    width = above / below - 1
    if width > RESOLUTION:
        raise MeasureError(f"the {mode} trip is bracketed only within {100 * width:.2f}%")
    return math.sqrt(below * above), width


def trips(record, vdd=None):
    """Figures of the trip bench from its record file."""
    wave = read_waveform(record, RECORD_NAMES)
    if vdd is None:
        vdd = float(np.max(wave["strobe"]))
    found = reads(wave, vdd)

    figures = {"margin_data_errors": 0}
    widths = []
    for index, mode in enumerate(MODES):
        block = found[index * READS:(index + 1) * READS]
        resistance, width = trip(block[:STEPS], mode)
        figures[f"trip_{mode}_kohm"] = resistance / 1e3
        widths.append(width)

        margins = []
        for read, resistance in zip(block[STEPS:], CHECKS):
            if abs(read["fuse"] / resistance - 1) > CHECK_TOLERANCE:
                raise MeasureError(f"the {resistance:g} ohm read of the {mode} mode has "
                                   f"{read['fuse']:.1f} ohm")
            blown = resistance > 1e3
            figures["margin_data_errors"] += read["blown"] != blown
            margins.append(read["differential"] if blown else -read["differential"])
        figures[DIFFERENTIAL_NAMES[mode]] = 1e3 * min(margins)

    figures["intact_ratio"] = figures["trip_intact_kohm"] / figures["trip_normal_kohm"]
    figures["blown_ratio"] = figures["trip_blown_kohm"] / figures["trip_normal_kohm"]
    figures["trip_bracket_pct"] = 100 * max(widths)
    figures["reads"] = found
    return figures


# ------------------------------------------------------------------------------
# Post-processor of the trip bench
# ------------------------------------------------------------------------------

ORDER = ["trip_normal_kohm", "trip_intact_kohm", "trip_blown_kohm", "intact_ratio", "blown_ratio",
         "trip_bracket_pct", "normal_check_differential_mv", "intact_margin_differential_mv",
         "blown_margin_differential_mv", "margin_data_errors"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = os.environ.get("SIGNOFF_VDD")
    figures = trips(folder / "trip_record.txt", float(vdd) if vdd else None)
    print("reads (mode, fuse in ohm, decision, bl - ref in mV):")
    for read in figures["reads"]:
        decision = "blown" if read["blown"] else "intact"
        print(f"  {read['mode']:<6} {read['fuse']:9.1f}  {decision:<6} {1e3 * read['differential']:8.2f}")
    for name in ORDER:
        value = figures[name]
        print(f"{name} = {value:.0f}" if name == "margin_data_errors" else f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trip: {error}", file=sys.stderr)
        sys.exit(1)
