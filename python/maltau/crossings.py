"""Shortest block testbenches at the crossings of the specification's ranges."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from maltau import kit

CROSSINGS = {
    "ss_cold_low_passives": {"process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"},
    "ff_hot_low_supply": {"process": "ff", "vdd": 1.62, "temp": 85},
    "ff_hot_high_passives": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
    "sf_cold": {"process": "sf", "vdd": 1.62, "temp": 0},
    "fs_cold": {"process": "fs", "vdd": 1.62, "temp": 0},
}

# The skewed corners matter only for the non-overlap of the clock generator.
PROCESS_AND_SUPPLY = ["ss_cold_low_passives", "ff_hot_low_supply", "ff_hot_high_passives"]
EVERY = list(CROSSINGS)

BENCHES = [
    ("maltau_bias", "bias_op", PROCESS_AND_SUPPLY),
    ("maltau_ota", "ota_dc", PROCESS_AND_SUPPLY),
    ("maltau_bank", "bank_headroom", PROCESS_AND_SUPPLY),
    ("maltau_gm", "gm_dc", PROCESS_AND_SUPPLY),
    ("maltau_clkgen", "clkgen_timing", EVERY),
]

# echo and print lines only, whose names carry no padding
FIGURE = re.compile(r"^([A-Za-z_][\w().]*) = (\S.*)$")


def corner(name):
    return {"name": name, **CROSSINGS[name]}


def figures(output):
    return [match.groups() for match in map(FIGURE.match, output.splitlines()) if match]


def run_one(block, bench, crossing, out):
    deck = kit.ROOT / "benches" / "blocks" / f"{bench}.sp"
    work = out / bench / crossing
    try:
        output = kit.run(deck.read_text(), corner(crossing), work)
    except kit.SimulationError as error:
        return block, bench, crossing, work, [("error", str(error))]
    return block, bench, crossing, work, figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--block", action="append", help="run only this block (repeatable)")
    args = parser.parse_args(argv)
    out = Path(args.out)

    runs = [(block, bench, crossing) for block, bench, crossings in BENCHES
            for crossing in crossings if not args.block or block in args.block]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, out), runs))

    out.mkdir(parents=True, exist_ok=True)
    table = out / "figures.csv"
    failed = 0
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "testbench", "crossing", "figure", "value", "run"])
        for block, bench, crossing, work, rows in results:
            print(f"== {block} {bench} {crossing} ({work})")
            for name, value in rows:
                print(f"{name} = {value}")
                writer.writerow([block, bench, crossing, name, value, work])
            failed += any(name == "error" for name, _ in rows)
    print(f"{len(results)} runs, {failed} failed to simulate, figures in {table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
