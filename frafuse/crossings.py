# ==============================================================================
# crossings.py: short benches at the crossings of the ranges
# ==============================================================================

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import center, kit, polytope, spice

ROOT = Path(__file__).resolve().parent.parent

# Conditions that the locked corners do not reach: fast and hot at the low
# supply, and each process corner with the opposite passive corner
CONDITIONS = (
    kit.Condition("ff_low_supply",   "ff", 1.62,  85, "low"),
    kit.Condition("ss_res_low_cold", "ss", 1.62, -20, "low"),
    kit.Condition("ss_res_low_hot",  "ss", 1.62,  85, "low"),
    kit.Condition("ff_res_high_cold", "ff", 1.98, -20, "high"),
    kit.Condition("ff_res_high_hot",  "ff", 1.98,  85, "high"),
)

BENCHES = ("header", "column_dc", "column")
LEAVES = ("pd_header", "mirror_bias", "leg_source", "fuse_cell", "ref_leg", "sense_latch")


def run_bench(bench, condition, values, folder):
    cells = [ROOT / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
    simulator = spice.KeptSimulator(ROOT / "bench" / f"{bench}.sp", condition, cells,
                                    Path(folder) / bench, list(values))
    try:
        return simulator.run(values)
    finally:
        simulator.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frafuse.crossings")
    parser.add_argument("--record", default="netlist/sizes_record.json")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    values = center.physical(polytope.rebuild_centre(center.read_record(args.record)))
    cases = [(bench, condition) for bench in BENCHES for condition in CONDITIONS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run_bench(case[0], case[1], values, args.folder), cases))

    figures = {}
    for (bench, condition), result in zip(cases, results):
        shown = {name: value for name, value in result.items()
                 if name.endswith(("_mv", "_ns", "_na", "_v", "_pct", "_ok", "_errors"))}
        figures.setdefault(condition.name, {})[bench] = shown
        print(f"{condition.name:<17} {bench:<10} " + ", ".join(f"{name} = {value:.4g}" for name, value in shown.items()))
    Path(args.folder, "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
