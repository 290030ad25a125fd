"""Corner headers and ngspice runs for the block testbenches and device tables."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "maltau.limits.toml"


class SimulationError(RuntimeError):
    pass


def pdk_combined():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SimulationError(f"no sky130A combined models under {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def resolve(corner):
    """A corner of the limits by name, or a table with name, process, vdd, temp, res and cap."""
    if isinstance(corner, str):
        return corners()[corner]
    return corner


def header(corner, mismatch=False, seed=1):
    corner = resolve(corner)
    corner_name = corner["name"]
    combined = pdk_combined()
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    switch = 1 if mismatch else 0
    lines = [
        f"* {corner_name}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def simulate(deck_text, workdir, init=(), timeout=1800):
    """Run a whole deck in its own folder and return its standard output."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "run.sp").write_text(deck_text)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n" + "".join(line + "\n" for line in init)
    )
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True,
            text=True, timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {timeout} s in {workdir}") from error
    (workdir / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {workdir}: {errors[:1]}, see run.log")
    return result.stdout


def run(deck_text, corner, workdir, mismatch=False, seed=1, timeout=1800):
    """Run one deck at one corner in its own folder and return its standard output."""
    title, _, body = deck_text.partition("\n")
    return simulate(title + "\n" + header(corner, mismatch, seed) + body, workdir, timeout=timeout)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Run a block testbench at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", help="run folder (default build/blocks/DECK/CORNER)")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    work = args.work or ROOT / "build" / "blocks" / deck.stem / args.corner
    try:
        sys.stdout.write(run(deck.read_text(), args.corner, work, args.mismatch, args.seed))
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
