"""gm/ID and delay tables of the kit's unit devices at every corner.

Writes build/tables/CORNER/DEVICE_L.csv (gm/ID sweeps), switch.csv (transmission
gate resistance against signal level) and delay.csv (inverter FO4 delay).
"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from maltau import kit

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
    "nfet_03v3_nvt": ("n", [0.5, 0.8]),
}
WIDTH = 10.0
FIELDS = ["id", "gm", "gds", "vth", "vdsat", "cgg"]


def device_deck(device, polarity, length, vdd):
    """Common-source sweep of VGS with VDS at half the supply and the bulk on the source."""
    model = f"sky130_fd_pr__{device}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    probe = f"@m.xm1.m{model}"
    if polarity == "n":
        devices = (
            f"vd d 0 {vdd / 2}\nvg g 0 0\n"
            f"xm1 d g 0 0 {model} w={WIDTH} l={length} "
        )
    else:
        devices = (
            f"vd d 0 {-vdd / 2}\nvg g 0 0\n"
            f"xm1 d g 0 0 {model} w={WIDTH} l={length} "
        )
    sweep = f"dc vg 0 {vdd} 0.01" if polarity == "n" else f"dc vg 0 {-vdd} -0.01"
    saves = " ".join(f"{probe}[{name}]" for name in FIELDS)
    return (
        f"{device} gm/ID sweep\n"
        + devices
        + f"ad={area} as={area} pd={perimeter} ps={perimeter}\n"
        + ".control\n"
        + f"save {saves}\n"
        + f"{sweep}\n"
        + f"wrdata sweep.txt {saves}\n"
        + ".endc\n.end\n"
    )


def read_wrdata(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise kit.SimulationError(f"{path}: expected {2 * columns} columns, got {data.shape}")
    return data[:, 0], data[:, 1::2]


def device_table(corner, device, length, out):
    polarity, _ = DEVICES[device]
    vdd = kit.corners()[corner]["vdd"]
    work = out / "runs" / f"{device}_{length}"
    kit.run(device_deck(device, polarity, length, vdd), corner, work)
    vgs, values = read_wrdata(work / "sweep.txt", len(FIELDS))
    columns = dict(zip(FIELDS, np.abs(values.T)))
    current = columns["id"]
    keep = current > 1e-12
    rows = []
    for index in np.flatnonzero(keep):
        rows.append({
            "vgs": abs(vgs[index]),
            "id_per_um": current[index] / WIDTH,
            "gm_id": columns["gm"][index] / current[index],
            "gm_gds": columns["gm"][index] / max(columns["gds"][index], 1e-15),
            "vth": columns["vth"][index],
            "vdsat": columns["vdsat"][index],
            "ft_hz": columns["gm"][index] / (2 * np.pi * max(columns["cgg"][index], 1e-18)),
        })
    write_csv(out / f"{device}_L{length}.csv", rows)


def switch_deck(vdd):
    """Transmission gate of 1 um lvt devices, PMOS well on the passed level."""
    return (
        "transmission gate resistance\n"
        "vin a 0 0\n"
        "eshift b1 0 a 0 1\n"
        "voff b b1 0.01\n"
        f"vgn gn 0 {vdd}\n"
        "xn a gn b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "xp a 0 b a sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        ".control\n"
        f"dc vin 0 {vdd - 0.01:.3f} 0.01\n"
        "let resistance = 0.01 / abs(i(voff))\n"
        "wrdata switch.txt resistance\n"
        ".endc\n.end\n"
    )


def switch_table(corner, out):
    vdd = kit.corners()[corner]["vdd"]
    work = out / "runs" / "switch"
    kit.run(switch_deck(vdd), corner, work)
    level, values = read_wrdata(work / "switch.txt", 1)
    rows = [{"level": v, "ohm_um": r} for v, r in zip(level, values[:, 0])]
    write_csv(out / "switch.csv", rows)


def delay_deck(vdd):
    """Inverter of 1 um NMOS and 2 um PMOS driving four copies of itself."""
    inverter = (
        "xn{o} {o} {i} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "xp{o} {o} {i} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    )
    lines = ["inverter delay", f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)"]
    lines.append(inverter.format(i="in", o="a").rstrip())
    lines.append(inverter.format(i="a", o="b").rstrip())
    for load in range(4):
        lines.append(inverter.format(i="b", o=f"l{load}").rstrip())
    lines += [
        ".control",
        "tran 2p 6n",
        f"meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1",
        f"meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1",
        "echo \"fo4 $&tphl $&tplh\" > delay.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_table(corner, out):
    vdd = kit.corners()[corner]["vdd"]
    work = out / "runs" / "delay"
    kit.run(delay_deck(vdd), corner, work)
    fields = (work / "delay.txt").read_text().split()
    if len(fields) != 3 or fields[0] != "fo4":
        raise kit.SimulationError(f"{work}: delay measure did not trigger")
    write_csv(out / "delay.csv", [{"tphl_s": float(fields[1]), "tplh_s": float(fields[2])}])


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "tables"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = []
    for corner in kit.corners():
        out = Path(args.out) / corner
        for device, (_, lengths) in DEVICES.items():
            for length in lengths:
                jobs.append((corner, device, length, out))
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(device_table, *job) for job in jobs]
        for corner in kit.corners():
            out = Path(args.out) / corner
            futures.append(pool.submit(switch_table, corner, out))
            futures.append(pool.submit(delay_table, corner, out))
        for future in futures:
            future.result()
    print(f"{len(jobs)} device tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
