"""Datasheet plots, each drawn from the folder of a signoff run (python3 -m escli.datasheet -h)."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

from .signals import SignalError, crossings
from .spicedata import DataError, _number, read_wrdata

CORNERS = ("tt", "slow", "fast")
UPPER_LIMITS = (8.55, 9.45)
LOWER_LIMITS = (5.7, 6.3)
EFFICIENCY_LIMIT = 55.0
EFFICIENCY_STRETCH = 70.0
MODEL_COLUMNS = ["time_s", "vres_v", "vbuf_v", "armed"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


# Readers

def _read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None


def read_post_log(path):
    """Figures that a post script printed as "name = value", by name.

    Every non-blank line must be such a figure, so a log that carries a traceback or
    a warning fails here rather than being half read.
    """
    figures = {}
    for line_number, line in enumerate(_read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DataError(f"{path}:{line_number}: not a figure: {line!r}")
        name, text = match.groups()
        if name in figures:
            raise DataError(f"{path}:{line_number}: {name} printed twice")
        figures[name] = _number(text, path, line_number)
    if not figures:
        raise DataError(f"{path}: no figures")
    return figures


def post_figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


def read_values(path):
    """Rows of a run's spec/values.csv as (row, where, value, unit) tuples."""
    text = _read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_COLUMNS:
        raise DataError(f"{path}: header {header}, expected {VALUES_COLUMNS}")
    rows = []
    for fields in reader:
        if len(fields) != len(VALUES_COLUMNS):
            raise DataError(f"{path}:{reader.line_num}: {len(fields)} fields, header has {len(VALUES_COLUMNS)}")
        row, where, value, unit, _ = fields
        rows.append((row, where, _number(value, path, reader.line_num), unit))
    if not rows:
        raise DataError(f"{path}: no rows")
    return rows


def corner_values(rows, name, unit, corners, path):
    """The value of row name at each corner, which must be given once, in unit."""
    found = {}
    for row, where, value, row_unit in rows:
        if row != name or where not in corners:
            continue
        if where in found:
            raise DataError(f"{path}: row {name} given twice at {where}")
        if row_unit != unit:
            raise DataError(f"{path}: row {name} at {where} is in {row_unit!r}, expected {unit!r}")
        found[where] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DataError(f"{path}: row {name} has no value at {', '.join(missing)}")
    return found


def mismatch_band(rows, name, corner, path):
    """Mean less and plus three sigma of a mismatch row at one corner, and the sample count.

    values.csv gives such a row twice under "CORNER, 3sigma of N samples", once for each end.
    """
    ends = []
    counts = set()
    for row, where, value, _ in rows:
        match = re.fullmatch(r"(.+), 3sigma of (\d+) samples", where)
        if row == name and match and match[1] == corner:
            ends.append(value)
            counts.add(int(match[2]))
    if len(ends) != 2 or len(counts) != 1:
        raise DataError(f"{path}: row {name} at {corner} has {len(ends)} three-sigma ends, expected 2")
    return min(ends), max(ends), counts.pop()


def threshold_samples(run, corners):
    """Upper and lower threshold of every mismatch sample, by corner, in sample order.

    Returns {corner: [(sample, upper_v, lower_v), ...]}. The samples of a corner must be
    numbered from 1 without a gap, so a sample whose folder was lost is noticed.
    """
    folder = os.path.join(run, "spec", "thresholds")
    try:
        entries = sorted(os.listdir(folder))
    except OSError as error:
        raise DataError(f"{folder}: {error.strerror}") from None

    found = {corner: [] for corner in corners}
    for entry in entries:
        match = re.fullmatch(r"(.+)_sample_(\d+)", entry)
        if not match or match[1] not in found:
            continue
        path = os.path.join(folder, entry, "post.log")
        figures = read_post_log(path)
        found[match[1]].append(
            (int(match[2]), post_figure(figures, "upper_v", path), post_figure(figures, "lower_v", path)))

    for corner, samples in found.items():
        if not samples:
            raise DataError(f"{folder}: no mismatch samples at {corner}")
        samples.sort()
        numbers = [sample for sample, _, _ in samples]
        if numbers != list(range(1, len(numbers) + 1)):
            raise DataError(f"{folder}: samples at {corner} are numbered {numbers}")
    return found


def read_model_second(path):
    """Columns of the model's second.csv: time_s, vres_v, vbuf_v and armed (0 or 1).

    Lines that start with # are comments.
    """
    lines = [(number, line) for number, line in enumerate(_read_text(path).splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or [name.strip() for name in lines[0][1].split(",")] != MODEL_COLUMNS:
        raise DataError(f"{path}: header is not {','.join(MODEL_COLUMNS)}")
    columns = {name: [] for name in MODEL_COLUMNS}
    for line_number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(MODEL_COLUMNS):
            raise DataError(f"{path}:{line_number}: {len(fields)} fields, header has {len(MODEL_COLUMNS)}")
        for name, field in zip(MODEL_COLUMNS, fields):
            columns[name].append(_number(field.strip(), path, line_number))
        if columns["armed"][-1] not in (0.0, 1.0):
            raise DataError(f"{path}:{line_number}: armed is {fields[3].strip()}, not 0 or 1")
    time = columns["time_s"]
    if len(time) < 2:
        raise DataError(f"{path}: fewer than two rows")
    if any(b < a for a, b in zip(time, time[1:])):
        raise DataError(f"{path}: time runs backwards")
    return columns


def read_vdd(deck):
    """The supply that signoff set in a run's deck (.param vdd=...), which it may set more than once."""
    values = set()
    for line_number, line in enumerate(_read_text(deck).splitlines(), start=1):
        match = re.fullmatch(r"\.param\s+vdd\s*=\s*(\S+)\s*", line.strip(), re.IGNORECASE)
        if match:
            values.add(_number(match[1], deck, line_number))
    if len(values) != 1:
        raise DataError(f"{deck}: vdd is set to {sorted(values) or 'nothing'}, expected one value")
    return values.pop()


def netlist_kind(folder):
    """"extracted core" when the run's cells.spice holds a cell extracted by Magic, else "schematic".

    The netlist column of values.csv is not used, because it reads "schematic" even for
    benches whose cells.spice holds the extracted core.
    """
    path = os.path.join(folder, "cells.spice")
    lines = _read_text(path).splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DataError(f"{path}: not a signoff cell file")
    if any(re.match(r"\* \w+, extracted by ", line) for line in lines):
        return "extracted core"
    return "schematic"


def same_netlist_kind(folders):
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) != 1:
        raise DataError(f"runs mix netlists ({', '.join(sorted(kinds))}): {', '.join(folders)}")
    return kinds.pop()


def run_kind(run):
    """"signoff run" for a whole run's folder (it has report.json), "signoff sim" for a sim's."""
    if os.path.isfile(os.path.join(run, "report.json")):
        return "signoff run"
    if os.path.isfile(os.path.join(run, ".signoff")):
        return "signoff sim"
    raise DataError(f"{run}: not a signoff folder")


def folder_label(path):
    """A folder as seen from its own project's root (from its last build/ on), else as given."""
    parts = os.path.abspath(path).split(os.sep)
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return os.path.normpath(path)


def source_line(what, run):
    return f"Source: {what}, {run_kind(run)} in {folder_label(run)}"


# Measurements

def shot_window(time, fire, current, vdd, settle=0.02):
    """FIRE's first rise and fall, and the end of that shot's freewheel, where the inductor
    current has fallen below settle of its peak while FIRE was high."""
    try:
        rises = crossings(time, fire, vdd / 2, "rise")
        if not rises:
            raise DataError("FIRE never rises")
        first = next(index for index, t in enumerate(time) if t >= rises[0])
        falls = crossings(time[first - 1:], fire[first - 1:], vdd / 2, "fall")
    except SignalError as error:
        raise DataError(f"FIRE: {error}") from None
    if not falls:
        raise DataError("FIRE never falls after its first rise")

    shot = [index for index in range(first, len(time)) if time[index] <= falls[0]]
    if not shot:
        raise DataError("FIRE is high for less than one time step")
    peak_index = max(shot, key=lambda index: current[index])
    peak = current[peak_index]
    if peak <= 0:
        raise DataError("the inductor current never rises while FIRE is high")
    for index in range(peak_index, len(time)):
        if current[index] <= settle * peak:
            return rises[0], falls[0], time[index]
    raise DataError("the freewheel current has not ended by the end of the record")


def episodes(time, armed):
    """(start, end) of each stretch with armed high; one still armed ends at the last row."""
    found = []
    start = None
    for t, level in zip(time, armed):
        if level and start is None:
            start = t
        elif not level and start is not None:
            found.append((start, t))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10})
    return plt


def _caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7.5, color="0.3", ha="left", va="bottom")


def plot_first_shot(run, image_path, corner="tt"):
    folder = os.path.join(run, "spec", "shot", corner)
    path = os.path.join(folder, "shot.dat")
    columns = read_wrdata(path)
    names = {"gate": "v(switch_gate)", "lx": "v(lx)", "il": "il", "vres": "v(vres)",
             "vfl": "v(vfl)", "fire": "v(fire)"}
    for name in names.values():
        if name not in columns:
            raise DataError(f"{path}: no column {name}")
    time = columns["time"]
    rise, fall, end = shot_window(time, columns[names["fire"]], columns[names["il"]],
                                  read_vdd(os.path.join(folder, "run.sp")))
    start = rise - 5e-6
    stop = end + 0.1 * (end - start)
    kept = [index for index, t in enumerate(time) if start <= t <= stop]
    time_us = [(time[index] - rise) * 1e6 for index in kept]
    wave = {key: [columns[name][index] for index in kept] for key, name in names.items()}
    source = source_line(f"shot bench at {corner}, {netlist_kind(folder)}", run)

    plt = _pyplot()
    figure, (gate, lx, current) = plt.subplots(3, 1, sharex=True, figsize=(7, 4.5))
    gate.plot(time_us, wave["vres"], color="0.5", linestyle="--", linewidth=1, label="VRES")
    gate.plot(time_us, wave["vfl"], color="0.5", linestyle=":", linewidth=1, label="VFL")
    gate.plot(time_us, wave["gate"], color="tab:blue", label="switch gate")
    gate.set_ylabel("V")
    gate.legend(loc="center right", fontsize=8)
    lx.plot(time_us, wave["lx"], color="tab:green")
    lx.set_ylabel("LX (V)")
    current.plot(time_us, [i * 1e3 for i in wave["il"]], color="tab:red")
    current.set_ylabel("inductor (mA)")
    current.set_xlabel("time from FIRE rising (us)")
    for axes in (gate, lx, current):
        axes.axvspan(0, (fall - rise) * 1e6, color="tab:orange", alpha=0.12, linewidth=0)
        axes.grid(alpha=0.3)
    gate.set_title("First shot, 9 V into 1.6 V (FIRE high shaded)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, source)
    figure.savefig(image_path, dpi=100)


def plot_thresholds(run, image_path, corners=CORNERS):
    samples = threshold_samples(run, corners)
    values_path = os.path.join(run, "spec", "values.csv")
    rows = read_values(values_path)
    folders = [os.path.join(run, "spec", "thresholds", f"{corner}_sample_{number}")
               for corner in corners for number, _, _ in samples[corner]]
    counts = {len(samples[corner]) for corner in corners}
    if len(counts) == 1:
        counts = f"{counts.pop()} mismatch samples at each of {', '.join(corners)}"
    else:
        counts = "mismatch samples " + ", ".join(f"{len(samples[corner])} at {corner}" for corner in corners)
    source = source_line(f"thresholds bench, {counts}, {same_netlist_kind(folders)}", run)

    plt = _pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(7, 4.5))
    for axes, (column, name, limits, label) in zip(panels, [
            (1, "threshold_upper_mismatch", UPPER_LIMITS, "Upper threshold"),
            (2, "threshold_lower_mismatch", LOWER_LIMITS, "Lower threshold")]):
        for place, corner in enumerate(corners):
            levels = [sample[column] for sample in samples[corner]]
            spread = [place - 0.25 + 0.3 * index / max(len(levels) - 1, 1) for index in range(len(levels))]
            axes.plot(spread, levels, "o", markersize=3.5, alpha=0.7, color="tab:blue",
                      label="sample" if place == 0 else None)
            low, high, count = mismatch_band(rows, name, corner, values_path)
            if count != len(levels):
                raise DataError(f"{values_path}: {name} at {corner} counts {count} samples, "
                                f"the run folder holds {len(levels)}")
            axes.errorbar([place + 0.2], [(low + high) / 2], yerr=[[(high - low) / 2]], fmt="s",
                          color="black", markersize=4, capsize=4,
                          label="mean and 3 sigma" if place == 0 else None)
        for limit in limits:
            axes.axhline(limit, color="tab:red", linewidth=1.2)
        axes.text(len(corners) - 0.55, limits[1], f"{limits[1]:g} V", color="tab:red", va="bottom", ha="right")
        axes.text(len(corners) - 0.55, limits[0], f"{limits[0]:g} V", color="tab:red", va="top", ha="right")
        margin = 0.25 * (limits[1] - limits[0])
        axes.set_ylim(limits[0] - margin, limits[1] + margin)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set_xticks(range(len(corners)), corners)
        axes.set_title(f"{label} (5% limits)")
        axes.set_ylabel("reservoir (V)")
        axes.grid(axis="y", alpha=0.3)
    panels[0].legend(loc="upper left", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, source)
    figure.savefig(image_path, dpi=100)


def plot_efficiency(run, image_path, corners=CORNERS):
    path = os.path.join(run, "spec", "values.csv")
    rows = read_values(path)
    efficiency = corner_values(rows, "efficiency", "%", corners, path)
    shots = corner_values(rows, "shots_per_episode", "", corners, path)
    folders = [os.path.join(run, "spec", "episode", corner) for corner in corners]
    source = source_line(f"episode bench at {', '.join(corners)}, {same_netlist_kind(folders)}, values.csv", run)

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(7, 4.5))
    bars = axes.bar(range(len(corners)), [efficiency[corner] for corner in corners], width=0.55,
                    color="tab:blue")
    for bar, corner in zip(bars, corners):
        axes.text(bar.get_x() + bar.get_width() / 2, bar.get_height() + 1.5,
                  f"{efficiency[corner]:.1f}%, {shots[corner]:g} shots", ha="center", va="bottom")
    axes.axhline(EFFICIENCY_LIMIT, color="tab:red", linewidth=1.2,
                 label=f"limit {EFFICIENCY_LIMIT:g}% at every corner")
    axes.axhline(EFFICIENCY_STRETCH, color="tab:red", linewidth=1.2, linestyle="--",
                 label=f"stretch {EFFICIENCY_STRETCH:g}% at tt")
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(0, 112)
    axes.set_yticks(range(0, 101, 20))
    axes.set_ylabel("episode efficiency (%)")
    axes.set_title("Episode efficiency, controller energy included")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, source)
    figure.savefig(image_path, dpi=100)


def plot_model_second(run, image_path, csv_path=None, corner="tt"):
    if csv_path is None:
        csv_path = os.path.join(run, "spec", "model", corner, "second.csv")
        source = source_line(f"real-number model at {corner}, second.csv", run)
    else:
        source = f"Source: {os.path.relpath(csv_path)}, in the model's output format"
    columns = read_model_second(csv_path)
    time = columns["time_s"]
    found = episodes(time, columns["armed"])

    plt = _pyplot()
    figure, (voltages, armed) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                              gridspec_kw={"height_ratios": [4, 1]})
    for start, _ in found:
        voltages.axvline(start, color="tab:orange", alpha=0.5, linewidth=1)
    voltages.plot(time, columns["vres_v"], color="tab:blue", label="reservoir")
    voltages.plot(time, columns["vbuf_v"], color="tab:green", label="buffer")
    voltages.set_ylabel("V")
    voltages.legend(loc="center", ncol=2, fontsize=8)
    voltages.grid(alpha=0.3)
    voltages.set_title(f"One second of harvesting, real-number model ({len(found)} episodes)")
    armed.step(time, columns["armed"], where="post", color="tab:orange")
    armed.set_ylim(-0.2, 1.3)
    armed.set_yticks([0, 1])
    armed.set_ylabel("ARMED")
    armed.set_xlabel("time (s)")
    armed.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, source)
    figure.savefig(image_path, dpi=100)


RENDER = """
import pya
for gds, png in zip(cells.split(","), pngs.split(",")):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if lyp:
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    view.save_image(png, round(box.width() * float(scale)), round(box.height() * float(scale)))
    print(f"box {box.left} {box.bottom} {box.right} {box.top}")
"""


def render_cells(gds_paths, folder, scale=1.0):
    """PNG of each GDS at scale pixels per um, by KLayout; returns (png, (x0, y0, x1, y1)) for each."""
    for path in gds_paths:
        if not os.path.isfile(path):
            raise DataError(f"{path}: no such file (make layout draws it)")
    pngs = [os.path.join(folder, f"cell_{index}.png") for index in range(len(gds_paths))]
    script = os.path.join(folder, "render.py")
    with open(script, "w") as handle:
        handle.write(RENDER)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    command = ["klayout", "-zz", "-rd", f"cells={','.join(gds_paths)}", "-rd", f"pngs={','.join(pngs)}",
               "-rd", f"scale={scale}", "-rd", f"lyp={lyp if os.path.isfile(lyp) else ''}", "-r", script]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DataError(f"klayout: {error}") from None
    boxes = [tuple(float(value) for value in line.split()[1:])
             for line in result.stdout.splitlines() if line.startswith("box ")]
    if result.returncode != 0 or len(boxes) != len(gds_paths) or not all(map(os.path.isfile, pngs)):
        raise DataError(f"klayout failed (exit {result.returncode}): {result.stderr.strip()[-500:]}")
    return list(zip(pngs, boxes))


def plot_layout(gds_folder, image_path, cells, gap=25.0):
    plt = _pyplot()
    import matplotlib.image

    gds_paths = [os.path.join(gds_folder, f"{cell}.gds") for cell in cells]
    with tempfile.TemporaryDirectory() as folder:
        rendered = render_cells(gds_paths, folder)
        pictures = [matplotlib.image.imread(png) for png, _ in rendered]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    left = 0.0
    top = max(y1 - y0 for _, (x0, y0, x1, y1) in rendered)
    for cell, picture, (_, (x0, y0, x1, y1)) in zip(cells, pictures, rendered):
        width, height = x1 - x0, y1 - y0
        axes.imshow(picture, extent=(left, left + width, 0, height), interpolation="antialiased")
        axes.add_patch(plt.Rectangle((left, 0), width, height, fill=False, edgecolor="0.4", linewidth=0.6))
        axes.text(left + width / 2, height + 0.02 * top, f"{cell}\n{width:.1f} x {height:.1f} um",
                  ha="center", va="bottom", fontsize=8.5)
        left += width + gap
    axes.set_xlim(-gap / 2, left - gap / 2)
    axes.set_ylim(-0.03 * top, 1.16 * top)
    axes.set_aspect("equal")
    axes.set_xlabel("um (cells placed side by side at one scale)")
    axes.set_yticks(range(0, int(top) + 1, 100 if top > 200 else 50))
    axes.set_title("Drawn core cells")
    for side in ("top", "right"):
        axes.spines[side].set_visible(False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, f"Drawn by tools/layout_core.py, GDS in {os.path.relpath(gds_folder)}, rendered by KLayout")
    figure.savefig(image_path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escli.datasheet")
    plots = parser.add_subparsers(dest="plot", required=True)
    for name in ("first-shot", "thresholds", "efficiency", "model-second"):
        command = plots.add_parser(name)
        command.add_argument("run", help="folder of a signoff run or sim")
        command.add_argument("output")
        if name == "model-second":
            command.add_argument("--csv", help="read this file in place of the run's second.csv")
    layout = plots.add_parser("layout")
    layout.add_argument("gds_folder")
    layout.add_argument("output")
    layout.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.plot == "first-shot":
            plot_first_shot(args.run, args.output)
        elif args.plot == "thresholds":
            plot_thresholds(args.run, args.output)
        elif args.plot == "efficiency":
            plot_efficiency(args.run, args.output)
        elif args.plot == "model-second":
            plot_model_second(args.run, args.output, args.csv)
        else:
            plot_layout(args.gds_folder, args.output, args.cells)
    except DataError as error:
        print(f"escli.datasheet {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
