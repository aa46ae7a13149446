"""Figures that the benches can't compute with a meas line.

Run from the project root after a deck, as `python3 -m escli.post BENCH`.
The deck's files are read from $SIGNOFF_DIR (or --dir), the supply from
$SIGNOFF_VDD (or --vdd), and figures are printed as "name = value".
Any missing file, garbled table or unanswerable question exits non-zero.
"""

import argparse
import os
import sys

from . import episode, signals, spicedata, stress, thresholds, wake
from .signals import SignalError


def _column(columns, name, path):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise spicedata.DataError(f"{path}: no column {name} (has {', '.join(columns)})")


def episode_figures(folder, vdd, c_res, c_buf, low_limit):
    path = os.path.join(folder, "episode.dat")
    columns = spicedata.read_wrdata(path)
    get = lambda name: _column(columns, name, path)
    time = get("time")
    figures = episode.measure_episode(
        time, get("vres"), get("vbuf"), get("il"), get("fire"), get("clk"),
        get("ipump"), get("ivdd"), vdd, c_res, c_buf, low_limit)

    # TAP_LO against 3/20 of the reservoir at each strobe from the first shot to the end
    start = signals.crossings(time, get("fire"), vdd / 2, "rise")[0]
    stop = start + figures["episode_us"] * 1e-6
    figures["tap_lo_episode_error_pct"] = episode.tap_error(
        time, get("vres"), get("tap_lo"), get("strobe"), 3 / 20, vdd, start, stop)
    return figures


def threshold_figures(folder, vdd):
    figures = {}
    for name in ("upper", "lower"):
        path = os.path.join(folder, f"{name}_trials.txt")
        columns = spicedata.read_print_table(path)
        level, width = thresholds.threshold(
            _column(columns, f"{name}_level", path), _column(columns, f"{name}_out", path), vdd)
        figures[f"{name}_v"] = level
        figures[f"{name}_bracket_mv"] = width * 1e3
    return figures


def stress_figures(folder, vectors, root):
    lines = stress.read_netlist(os.path.join(folder, "cells.spice"), root)
    lines += stress.read_netlist(os.path.join(folder, "run.sp"), root)
    found = stress.devices(*stress.parse(lines))
    worst = stress.device_stress(vectors, found)
    for key, (value, path) in worst.items():
        print(f"worst {key}: {value:.3f} V at {path}", file=sys.stderr)
    return {"vgs_max_v": worst["vgs"][0], "vds_max_v": worst["vds"][0], "hv_devices": len(found)}


def wake_figures(folder, vdd, root):
    path = os.path.join(folder, "wake.raw")
    vectors = spicedata.read_raw(path)
    time = _column(vectors, "time", path)
    get = lambda name: stress.node_voltage(vectors, name)
    cycles, sampled = wake.wake_cycles(time, get("xb.clk"), get("xb.pd"), get("xb.xdut.fire"),
                                       get("xb.xdut.strobe"), vdd)
    figures = {"cycles": cycles, "sampled_first": int(sampled)}
    figures.update(stress_figures(folder, vectors, root))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escli.post")
    parser.add_argument("bench", choices=["episode", "thresholds", "wake"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--cres", type=float, default=10e-9)
    parser.add_argument("--cbuf", type=float, default=100e-9)
    parser.add_argument("--low-limit", type=float, default=5.7)
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    if args.vdd is None:
        parser.error("no supply: set SIGNOFF_VDD or give --vdd")
    vdd = float(args.vdd)

    try:
        if args.bench == "episode":
            figures = episode_figures(args.dir, vdd, args.cres, args.cbuf, args.low_limit)
        elif args.bench == "thresholds":
            figures = threshold_figures(args.dir, vdd)
        else:
            figures = wake_figures(args.dir, vdd, args.root)
    except (spicedata.DataError, SignalError, thresholds.TrialError, stress.NetlistError) as error:
        print(f"escli.post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
