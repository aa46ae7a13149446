#!/usr/bin/env python3
"""gm/ID tables of the SKY130 devices from ngspice DC sweeps."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

# name: (polarity, supply, width in um, diffusion length in um, lengths in um)
DEVICES = {
    "nfet_01v8": ("n", 1.8, 1.0, 0.29, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", 1.8, 1.0, 0.29, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_hvt": ("p", 1.8, 1.0, 0.29, [0.15, 0.35, 1, 4]),
    "nfet_g5v0d10v5": ("n", 5.0, 1.0, 0.5, [0.5, 1, 2, 4, 8]),
    "pfet_g5v0d10v5": ("p", 5.0, 1.0, 0.5, [0.5, 1, 2, 4]),
}

STEP = 0.01
# V, A/um, 1/V, 1/V, Hz, F/um; PMOS tables hold magnitudes (vgs is VSG)
COLUMNS = ["vgs", "id_per_w", "gm_over_id", "gds_over_id", "ft", "cgg_per_w"]


class SweepError(RuntimeError):
    pass


def length_tag(length):
    return f"{length:g}"


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SweepError(f"model library not found: {lib}")
    return lib


def probe(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def write_deck(device, deck_path, data_path, lib):
    polarity, supply, width, diffusion, lengths = DEVICES[device]
    half = supply / 2
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    lines = [
        f"gm/ID sweep of sky130_fd_pr__{device}",
        f".lib {lib} tt",
        f"vdd vdd 0 {supply}",
    ]

    # The swept source is the gate drive magnitude, so a PMOS gate sits
    # below VDD by the sweep value and both polarities share one sweep.
    if polarity == "n":
        lines.append("vg g 0 0")
        source = "0"
    else:
        lines.append("vg vdd g 0")
        source = "vdd"

    saves = ["v(g)"]
    for index, length in enumerate(lengths):
        lines.append(f"vd{index} d{index} 0 {half}")
        lines.append(
            f"xm{index} d{index} g {source} {source} sky130_fd_pr__{device} "
            f"w={width} l={length} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}"
        )
        saves.append(f"i(vd{index})")
        for quantity in ("gm", "gds", "cgg"):
            saves.append(probe(index, device, quantity))

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"dc vg 0 {supply} {STEP}",
        f"wrdata {data_path} " + " ".join(saves[1:]),
        ".endc",
        ".end",
    ]
    deck_path.write_text("\n".join(lines) + "\n")


def read_data(data_path):
    if not data_path.is_file():
        raise SweepError(f"ngspice wrote no data: {data_path}")
    rows = data_path.read_text().split("\n")
    header = rows[0].split()
    table = []
    for row in rows[1:]:
        if row.strip():
            table.append([float(value) for value in row.split()])
    return header, table


def finite(value):
    return math.isfinite(value)


def tabulate(device, header, table):
    polarity, supply, width, _, lengths = DEVICES[device]
    points = int(round(supply / STEP)) + 1
    if len(table) != points:
        raise SweepError(f"{device}: expected {points} sweep points, got {len(table)}")
    column = {name: position for position, name in enumerate(header)}

    tables = {}
    for index, length in enumerate(lengths):
        rows = []
        for values in table:
            vgs = values[0]
            current = values[column[f"i(vd{index})"]]
            drain = -current if polarity == "n" else current
            gm = abs(values[column[probe(index, device, "gm")]])
            gds = abs(values[column[probe(index, device, "gds")]])
            cgg = abs(values[column[probe(index, device, "cgg")]])
            if not all(finite(value) for value in (drain, gm, gds, cgg)):
                raise SweepError(f"{device} L={length}: non-finite value at vgs={vgs}")
            if drain <= 0:
                raise SweepError(f"{device} L={length}: drain current {drain} at vgs={vgs}")
            ft = gm / (2 * math.pi * cgg) if cgg > 0 else float("nan")
            rows.append([vgs, drain / width, gm / drain, gds / drain, ft, cgg / width])

        # sanity of the sweep
        if rows[-1][1] < 1e3 * rows[0][1]:
            raise SweepError(f"{device} L={length}: drain current barely moves over the sweep")
        if rows[-1][2] <= 0:
            raise SweepError(f"{device} L={length}: gm is zero at full drive")
        tables[length] = rows
    return tables


def sweep(device, out_dir, lib):
    work = (out_dir / "decks").resolve()
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{device}.sp"
    data = work / f"{device}.dat"
    log = work / f"{device}.log"
    if data.exists():
        data.unlink()
    write_deck(device, deck, data, lib)

    # ngspice drops model warnings into its working folder
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if "could not find a valid modelname" in text:
        raise SweepError(f"{device}: a length is not a model bin (see {log})")
    if result.returncode != 0 or "error" in text:
        raise SweepError(f"{device}: ngspice failed with code {result.returncode} (see {log})")

    header, table = read_data(data)
    tables = tabulate(device, header, table)
    for length, rows in tables.items():
        path = out_dir / f"{device}_L{length_tag(length)}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{value:.6g}" for value in row])
    return sorted(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="output folder")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="sweep only this device (repeatable)")
    args = parser.parse_args(argv)

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        lib = model_library()
        for device in args.device or list(DEVICES):
            lengths = sweep(device, out_dir, lib)
            print(f"{device}: L = {' '.join(length_tag(length) for length in lengths)} um")
    except SweepError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
