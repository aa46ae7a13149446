#!/usr/bin/env python3
"""Draw the Escli core cells (power stage, level shifter, rail) from their netlists."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

try:
    import gdstk
except ImportError:
    sys.exit("layout_core: gdstk is missing, install it with 'python3 -m pip install gdstk'")

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "hvi": (75, 20), "hvtp": (78, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABEL = {"met3": (70, 5), "met4": (71, 5)}
PIN = {"met3": (70, 16), "met4": (71, 16)}

MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": dict(pol="n", hv=True),
    "sky130_fd_pr__pfet_g5v0d10v5": dict(pol="p", hv=True),
    "sky130_fd_pr__nfet_01v8": dict(pol="n", hv=False),
    "sky130_fd_pr__pfet_01v8": dict(pol="p", hv=False),
    "sky130_fd_pr__pfet_01v8_hvt": dict(pol="p", hv=False, hvtp=True),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# rule values used below (um)
SD = 0.30           # contacted source/drain strip, licon 0.065 from each gate
CONTACT_GATE = 0.055    # licon to gate in a strip of several contact columns
CONTACT_PITCH = 0.34
LICON = 0.17
MCON = 0.17
STUB = 0.26         # met1 stub, wide enough for via1 with 0.055 on its sides
RING = 0.41         # tap ring width
NW_RING = 1.43      # n-well ring over a deep n-well edge, 0.4 out and 1.03 in
ISO_MARGIN = RING + 0.25    # body tap to the n-well ring of an isolated p-well
ISO_TOP = 0.26      # devices' top to that ring, with the 0.4 of an n-well top
TRACK = 0.4
TRACK_SPACE = 0.6   # wider than the rule, to keep the latch and gate nets apart
TRUNK = 0.6
TRUNK_SPACE = 0.6
ROW_GAP = 6.0       # between rows of wells, clears deep n-well and hvi spacings
DEVICE_GAP = 0.7    # between devices in one well, clears the implant spacing of a mirrored pair
WELL_GAP = 6.0      # between wells side by side where a 1.8 V well takes part
# Gaps between 5 V wells are counted from hvi, 0.3 outside each p+ ring.
HV_GAP = 1.4        # n-wells 2.0 apart, hvi and psdm spacings
ISO_GAP = 2.2       # deep n-well 4.5 from the n-well beside it
ISO_PAIR_GAP = 3.6  # deep n-wells 6.3 apart


def strip_width(columns):
    """A source/drain strip with this many contact columns."""
    return snap(2 * CONTACT_GATE + columns * LICON + (columns - 1) * (CONTACT_PITCH - LICON))


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    """Rectangles by layer, with labels, in one coordinate frame."""

    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.rects.append((layer, x0, y0, x1, y1))

    def ring(self, layer, box, width):
        x0, y0, x1, y1 = box
        self.rect(layer, x0, y0, x1, y0 + width)
        self.rect(layer, x0, y1 - width, x1, y1)
        self.rect(layer, x0, y0, x0 + width, y1)
        self.rect(layer, x1 - width, y0, x1, y1)

    def add(self, other, dx=0.0, dy=0.0, flip_about=None):
        for layer, x0, y0, x1, y1 in other.rects:
            if flip_about is not None:
                x0, x1 = 2 * flip_about - x1, 2 * flip_about - x0
            self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for layer, text, x, y in other.labels:
            if flip_about is not None:
                x = 2 * flip_about - x
            self.labels.append((layer, text, x + dx, y + dy))

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r[0] in layers]
        return (min(r[1] for r in chosen), min(r[2] for r in chosen),
                max(r[3] for r in chosen), max(r[4] for r in chosen))


def cuts(shapes, layer, size, space, box):
    """Fill a box with a centred grid of square cuts."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {layer} in {box}")
    # Start on the grid, so rounding never takes a space under the rule.
    sx = math.ceil((x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2) / GRID - 1e-6) * GRID
    sy = math.ceil((y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2) / GRID - 1e-6) * GRID
    for i in range(nx):
        for j in range(ny):
            shapes.rect(layer, sx + i * pitch, sy + j * pitch,
                        sx + i * pitch + size, sy + j * pitch + size)


def shrink(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] + dx, box[1] + dy, box[2] - dx, box[3] - dy)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


# netlist

def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    suffix = match.group(2).lower()
    unit = "meg" if suffix.startswith("meg") else suffix[:1]
    return float(match.group(1)) * scale.get(unit, 1.0)


def read_cell(path, name):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1] == name:
            ports, inside = tokens[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            model_at = next(i for i, t in enumerate(tokens) if t.startswith("sky130_fd_pr__"))
            params = dict(t.split("=", 1) for t in tokens[model_at + 1:] if "=" in t)
            devices.append(dict(name=tokens[0], nets=tokens[1:model_at], model=tokens[model_at],
                                params={k.lower(): parse_value(v) for k, v in params.items()}))
        elif inside:
            raise ValueError(f"{path}: no layout for the element '{tokens[0]}'")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return ports, devices


# devices

class Device:
    """One MOS drawn at its own origin: diff from x=0 up from y=0, gates joined below."""

    def __init__(self, spec, options):
        self.name = spec["name"]
        self.model = spec["model"]
        kind = MODELS[self.model]
        self.pol, self.hv = kind["pol"], kind["hv"]
        self.hvtp = kind.get("hvtp", False)
        drain, gate, source, body = spec["nets"]
        self.body = body
        self.nets = {drain, gate, source}
        p = spec["params"]
        self.w, self.l = p["w"], p["l"]
        if p.get("m", 1) != 1 or p.get("nf", 1) != 1:
            raise ValueError(f"{self.name}: give the total width, not m or nf")
        fingers = options.get("fingers")
        finger = options.get("finger")
        if fingers is None:
            limit = finger or (10.0 if self.hv else 5.0)
            fingers = max(1, math.ceil(self.w / limit - 1e-6))
        if finger is None:
            finger = self.w / fingers
        self.fingers = fingers
        self.finger = snap(finger)
        self.shapes = Shapes()
        self.stubs = []          # (net, x0, x1, y0) met1 columns that rise to tracks

        # strips: source first, drains between alternate gates
        # A device whose drain junction does work (the freewheel diode) gets drain strips
        # wide enough for the schematic's ad, so the extracted junction equals the simulated one.
        nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
        self.columns = options.get("columns", 1)
        strip = SD if self.columns == 1 else strip_width(self.columns)
        widths = [strip] * (fingers + 1)
        if options.get("drain_area"):
            drains = sum(1 for n in nets if n == drain)
            wide = snap(p["ad"] / (drains * self.finger))
            widths = [wide if n == drain else SD for n in nets]
            self.drawn_drain = (drains * wide * self.finger, drains * 2 * (wide + self.finger))
            print(f"{self.name}: drain {self.drawn_drain[0]:.0f} um2 and {self.drawn_drain[1]:.0f} um "
                  f"drawn for ad={p['ad']:g} pd={p['pd']:g}")

        s = self.shapes
        wf, gl = self.finger, self.l
        x = 0.0
        strips = []
        for i, (net, width) in enumerate(zip(nets, widths)):
            strips.append((net, x, x + width))
            x += width
            if i < fingers:
                s.rect("poly", x, -0.35, x + gl, wf + 0.13)
                x += gl
        self.right = x

        # diff and implants
        s.rect("diff", 0, 0, x, wf)
        s.rect("nsdm" if self.pol == "n" else "psdm", -0.125, -0.125, x + 0.125, wf + 0.125)
        if self.hvtp:
            s.rect("hvtp", -0.3, -0.3, x + 0.3, wf + 0.3)

        # contacts, li and met1 over each strip
        nrow = max(1, int((wf - 0.2 - LICON) / 0.34 + 1e-6) + 1)
        ly0 = (wf - (nrow - 1) * 0.34 - LICON) / 2
        for net, x0, x1 in strips:
            if x1 - x0 <= SD + 1e-6:
                columns = [(x0 + x1 - LICON) / 2]
                metal = [((x0 + x1) / 2 - STUB / 2, (x0 + x1) / 2 + STUB / 2)]
                li_boxes = [((x0 + x1 - LICON) / 2, (x0 + x1 + LICON) / 2)]
            elif self.columns > 1 and abs(x1 - x0 - strip) < 1e-6:
                columns = [x0 + CONTACT_GATE + i * CONTACT_PITCH for i in range(self.columns)]
                metal = [(x0 + 0.03, x1 - 0.03)]
                li_boxes = [(columns[0], columns[-1] + LICON)]
            else:
                count = max(2, int((x1 - x0 - 0.13 - LICON) / 1.0) + 1)
                step = (x1 - x0 - 0.13 - LICON) / (count - 1)
                columns = [x0 + 0.065 + i * step for i in range(count)]
                metal = [(x0 + 0.03, x1 - 0.03)]
                li_boxes = [(x0 + 0.065, x1 - 0.065)]
            for cx in columns:
                for j in range(nrow):
                    s.rect("licon", cx, ly0 + j * 0.34, cx + LICON, ly0 + j * 0.34 + LICON)
            li_y0 = min(0.0, ly0 - 0.08)
            li_y1 = max(wf, ly0 + (nrow - 1) * 0.34 + LICON + 0.08, li_y0 + 0.4)
            for a, b in li_boxes:
                s.rect("li", a, li_y0, b, li_y1)
            nm = max(1, int((li_y1 - li_y0 - MCON) / 0.36 + 1e-6) + 1)
            my0 = li_y0 + (li_y1 - li_y0 - (nm - 1) * 0.36 - MCON) / 2
            for a, b in li_boxes:
                if b - a >= 1.0:
                    mcon_x = [a + i * 0.5 for i in range(int((b - a - MCON) / 0.5) + 1)]
                elif b - a >= 2 * MCON + 0.19 and self.columns > 1:
                    mcon_x = [a + 0.02, b - MCON - 0.02]
                else:
                    mcon_x = [(a + b - MCON) / 2]
                for cx in mcon_x:
                    for j in range(nm):
                        s.rect("mcon", cx, my0 + j * 0.36, cx + MCON, my0 + j * 0.36 + MCON)
            track = options.get("source_track", source) if net == source else net
            for a, b in metal:
                self.stubs.append((track, a, b, my0 - 0.06))

        # gate bar below the diff, contacted along its length, with the gate stub at its left
        stub_x = -0.9
        bar_x1 = x - widths[-1]
        s.rect("poly", stub_x - 0.1, -0.73, bar_x1, -0.35)
        n_lic = int((bar_x1 - 0.05 - (stub_x + 0.045) - LICON) / 0.5) + 1
        for i in range(n_lic):
            cx = stub_x + 0.045 + i * 0.5
            s.rect("licon", cx, -0.625, cx + LICON, -0.455)
            s.rect("mcon", cx, -0.625, cx + MCON, -0.455)
        last = stub_x + 0.045 + (n_lic - 1) * 0.5 + LICON
        s.rect("npc", stub_x - 0.055, -0.725, last + 0.1, -0.355)
        s.rect("li", stub_x + 0.045 - 0.08, -0.625, last + 0.08, -0.455)
        s.rect("met1", stub_x, -0.685, max(last + 0.06, stub_x + STUB), -0.395)
        self.stubs.append((gate, stub_x, stub_x + STUB, -0.685))
        self.left = stub_x - 0.1
        self.bottom = -0.73
        self.top = wf + 0.13


# wells and rings

def tap_strip(shapes, box, pol):
    """A contacted tap strip along x, on li and met1."""
    s = shapes
    x0, y0, x1, y1 = box
    s.rect("tap", *box)
    s.rect("nsdm" if pol == "n" else "psdm", *grow(box, 0.125))
    s.rect("li", *box)
    s.rect("met1", *box)
    off = (y1 - y0 - LICON) / 2
    for layer in ("licon", "mcon"):
        for i in range(int((x1 - x0 - 2 * off - LICON) / 0.5) + 1):
            cx = x0 + off + i * 0.5
            s.rect(layer, cx, y0 + off, cx + LICON, y0 + off + LICON)


def tap_ring(shapes, box, pol):
    """A contacted tap ring whose outer edge is box, on li and met1."""
    s = shapes
    s.ring("tap", box, RING)
    s.ring("nsdm" if pol == "n" else "psdm", grow(box, 0.125), RING + 0.25)
    s.ring("li", box, RING)
    s.ring("met1", box, RING)
    x0, y0, x1, y1 = box
    off = (RING - LICON) / 2
    for layer in ("licon", "mcon"):
        n = int((x1 - x0 - 2 * off - LICON) / 0.5) + 1
        for i in range(n):
            cx = x0 + off + i * 0.5
            s.rect(layer, cx, y0 + off, cx + LICON, y0 + off + LICON)
            s.rect(layer, cx, y1 - off - LICON, cx + LICON, y1 - off)
        n = int((y1 - y0 - 2 * RING - 2 * 0.2 - LICON) / 0.5) + 1
        for i in range(n):
            cy = y0 + RING + 0.2 + i * 0.5
            s.rect(layer, x0 + off, cy, x0 + off + LICON, cy + LICON)
            s.rect(layer, x1 - off - LICON, cy, x1 - off, cy + LICON)


class Well:
    """Devices in one well or guard ring, with the rings listed from the inside out."""

    def __init__(self, devices, flips, collector=False):
        first = devices[0]
        for d in devices:
            if (d.pol, d.hv, d.body) != (first.pol, first.hv, first.body):
                raise ValueError(f"{d.name} does not share the well of {first.name}")
        self.devices, self.flips = devices, flips
        self.pol, self.hv, self.body = first.pol, first.hv, first.body
        self.collector = collector

    def kind(self, ground):
        if self.pol == "p":
            return "nwell"
        return "substrate" if self.body == ground else "isolated"


# cell assembly

class Cell:
    def __init__(self, name, plan):
        self.name = name
        self.plan = plan
        self.ports, specs = read_cell(ROOT / "cells" / f"{name}.spice", name)
        self.ground = plan.get("ground", "VSS")
        self.deep_net = plan.get("deep_net", "VRES")
        self.mos = {d["name"]: d for d in specs if d["model"] in MODELS}
        self.caps = [d for d in specs if d["model"] == MIM]
        unknown = [d["name"] for d in specs if d["model"] not in MODELS and d["model"] != MIM]
        if unknown:
            raise ValueError(f"{name}: no generator for {unknown}")
        self.shapes = Shapes()
        self.tracks = []         # (net, y0, y1, x0, x1) met2 tracks, trunk nets run on to their trunk
        self.ring_sides = []     # (net, box, right) vertical ring sides that tracks may cross
        self.wells_drawn = []    # (kind, net, box, guard) for the spacing check
        self.device_boxes = []   # (name, nets, diff box)
        self.alias = plan.get("alias", {})
        self.collectors = []     # (net, box, via1 count, tied length, perimeter)

    def rows(self):
        """The plan's rows, with every device the plan does not place added by its well."""
        options = self.plan.get("devices", {})
        placed = set()
        rows = []
        for row in self.plan["rows"]:
            wells = []
            for entry in row:
                names = [n.rstrip("~") for n in entry["devices"] if n.rstrip("~") in self.mos]
                devices = [Device(self.mos[n], options.get(n, {})) for n in names]
                if not devices:
                    continue
                key = well_key(devices[0])
                kept = [(d, d.name + "~" in entry["devices"]) for d in devices if well_key(d) == key]
                placed.update(d.name for d, flip in kept)
                wells.append(Well([d for d, f in kept], [f for d, f in kept],
                                  entry.get("collector", False)))
            if wells:
                rows.append(wells)
        for name, spec in self.mos.items():
            if name in placed:
                continue
            device = Device(spec, options.get(name, {}))
            homes = [w for row in rows for w in row
                     if well_key(w.devices[0]) == well_key(device) and not w.collector]
            if homes:
                homes[-1].devices.append(device)
                homes[-1].flips.append(False)
            else:
                rows.append([Well([device], [False])])
            print(f"{self.name}: {name} placed by its well ({device.model}, body {device.body})")
        return rows

    def draw_row(self, wells, y_base):
        """Draw one row of wells side by side; returns its top and bottom edges."""
        widths = self.plan.get("wide", {})

        # devices in each well, left to right
        layouts = []
        boxes = []
        for well in wells:
            parts = Shapes()
            px = 0.0
            stubs = []
            for device, flip in zip(well.devices, well.flips):
                dx = px - device.left
                boxes.append((device, (px, 0.0, px + device.right - device.left, device.finger)))
                if flip:
                    parts.add(device.shapes, dx=dx, flip_about=(device.left + device.right) / 2)
                    axis = (device.left + device.right) / 2
                    for net, a, b, y0 in device.stubs:
                        stubs.append((net, 2 * axis - b + dx, 2 * axis - a + dx, y0))
                else:
                    parts.add(device.shapes, dx=dx)
                    stubs.extend((net, a + dx, b + dx, y0) for net, a, b, y0 in device.stubs)
                px += device.right - device.left + DEVICE_GAP
            layouts.append((well, parts, stubs))

        # common vertical plan: gate bars at -0.73, channel above the tallest device
        row_top = max(d.top for well in wells for d in well.devices)
        nets = []
        for well, parts, stubs in layouts:
            for net, *_ in stubs:
                if net not in nets:
                    nets.append(net)
            for net in self.ring_nets(well):
                if net not in nets:
                    nets.append(net)
        track_y = {}
        # The channel starts just above the devices, over the n-well ring of an isolated
        # well too, to keep every stub short.
        y = row_top + 0.8
        for net in self.ordered(nets):
            width = widths.get(net, TRACK)
            track_y[net] = (y, y + width)
            y += width + TRACK_SPACE
        inner_top = y + 0.2
        inner_bottom = -0.73 - 0.6
        self.row_tracks = track_y

        # wells from left to right, each with its rings
        cell = Shapes()
        x = 0.0
        sides_before = len(self.ring_sides)
        reach = {}
        for index, (well, parts, stubs) in enumerate(layouts):
            box = parts.bbox()
            # An n-well ends 0.5 past its last diff, which still leaves the 0.76 from that
            # diff to the p+ ring, so a well at a swinging node carries no spare area.
            right = 0.0 if well.kind(self.ground) == "nwell" else 1.0
            inner = (box[0] - 0.6, inner_bottom, box[2] + right, inner_top)
            if well.kind(self.ground) in ("nwell", "isolated"):
                stubs = stubs + [(well.body, box[0] - 0.58, box[0] - 0.32, inner_bottom - RING)]
            if well.kind(self.ground) == "isolated":
                tap_x = box[0] - 0.6 - ISO_MARGIN - NW_RING + (NW_RING - RING) / 2
                tap_y = inner_bottom - ISO_MARGIN - NW_RING + (NW_RING - RING) / 2
                stubs = stubs + [(self.deep_net, tap_x + 0.02, tap_x + 0.28, tap_y)]
            rings = self.ring_plan(well)
            outer = inner
            for kind, net, width in rings:
                outer = grow(outer, width)
            shift = x - outer[0]
            for device, box_local in boxes:
                if device in well.devices:
                    self.device_boxes.append((device.name, device.nets, (
                        box_local[0] + shift, box_local[1] + y_base,
                        box_local[2] + shift, box_local[3] + y_base)))
            local = Shapes()
            local.add(parts, dx=shift)
            inner = (inner[0] + shift, inner[1], inner[2] + shift, inner[3])
            self.draw_rings(local, well, inner, rings, y_base, row_top + 0.4)

            # stubs up to their tracks
            for net, a, b, y0 in stubs:
                t0, t1 = track_y[net]
                top = max(t1, (t0 + t1) / 2 + 0.075 + 0.085)
                local.rect("met1", a + shift, y0, b + shift, top)
                cuts(local, "via1", 0.15, 0.17, shrink((a + shift, t0, b + shift, t1), 0.055))
                low, high = reach.get(net, (a + shift, b + shift))
                reach[net] = (min(low, a + shift), max(high, b + shift))
            cell.add(local)
            if index + 1 < len(layouts):
                x = local.bbox()[2] + self.well_gap(well, layouts[index + 1][0])

        # each track spans its stubs and the right sides of its own rings; a trunk net's
        # track runs on to its trunk
        for net, box, right_side in self.ring_sides[sides_before:]:
            if right_side:
                low, high = reach.get(net, (box[0], box[2]))
                reach[net] = (min(low, box[0]), max(high, box[2]))
        for net, (t0, t1) in track_y.items():
            low, high = reach[net]
            self.tracks.append((net, t0 + y_base, t1 + y_base, low - 0.3, high + 0.3))
        self.shapes.add(cell, dy=y_base)
        return y_base + cell.bbox()[3], y_base + cell.bbox()[1]

    def well_gap(self, left, right):
        """Ring to ring, as close as the well, deep n-well and hvi spacings allow."""
        if not (left.hv and right.hv) or left.collector or right.collector:
            return WELL_GAP
        kinds = {left.kind(self.ground), right.kind(self.ground)}
        if kinds == {"isolated"}:
            return ISO_PAIR_GAP
        return ISO_GAP if "isolated" in kinds else HV_GAP

    def ordered(self, nets):
        order = self.plan.get("order", [])
        return sorted(nets, key=lambda n: (order.index(n), 0) if n in order
                      else (len(order), nets.index(n)))

    def ring_nets(self, well):
        nets = [net for kind, net, width in self.ring_plan(well) if net]
        return nets + [self.deep_net] if well.kind(self.ground) == "isolated" else nets

    def ring_plan(self, well):
        """Rings from the inside out as (kind, net, width)."""
        g = self.ground
        kind = well.kind(g)
        if kind == "nwell":
            return [("nwell", well.body, 0.5), ("gap", None, 0.6), ("ptap", g, RING)]
        if kind == "substrate":
            plan = [("ptap", g, RING)]
            if well.collector:
                plan += [("gap", None, 1.0), ("collector", g, NW_RING)]
            return plan
        return [("isolated", well.body, ISO_MARGIN + NW_RING), ("gap", None, 0.6), ("ptap", g, RING)]

    def draw_rings(self, s, well, inner, rings, y_base, well_top):
        box = inner
        for kind, net, width in rings:
            outer = grow(box, width)
            if kind == "ptap":
                tap_ring(s, outer, "p")
                self.side_nets(net, outer, RING, y_base)
            elif kind == "nwell":
                # The well holds the devices and a tap strip below their gate bars, and the
                # channel stays outside it: a well at a switching node (the cascodes' LA and
                # LB) then carries only the area it needs.
                x0, y0, x1, y1 = box
                tap_strip(s, (x0, y0 - RING, x1, y0), "n")
                outer = (x0 - 0.5, y0 - RING - 0.5, x1 + 0.5, y1)
                well_box = (outer[0], outer[1], outer[2], well_top)
                s.rect("nwell", *well_box)
                self.wells_drawn.append(("nwell", net, shift_box(well_box, y_base), False))
            elif kind == "isolated":
                # body tap and the n-well ring's tap as strips below the devices
                x0, y0, x1, y1 = box
                tap_strip(s, (x0, y0 - RING, x1, y0), "p")
                pwell = (x0 - ISO_MARGIN, y0 - ISO_MARGIN, x1 + ISO_MARGIN, well_top + ISO_TOP)
                ring = grow(pwell, NW_RING)
                s.ring("nwell", ring, NW_RING)
                s.rect("dnwell", *shrink(ring, 0.4))
                edge = (NW_RING - RING) / 2
                tap_strip(s, (ring[0] + edge, ring[1] + edge, ring[2] - edge, ring[1] + edge + RING), "n")
                self.wells_drawn.append(("dnwell", self.deep_net, shift_box(ring, y_base), False))
                outer = (ring[0], ring[1], ring[2], y1)
            elif kind == "collector":
                s.ring("nwell", outer, NW_RING)
                tap_box = shrink(outer, (NW_RING - RING) / 2)
                tap_ring(s, tap_box, "n")
                self.tie_collector(s, net, outer, tap_box, y_base)
                self.wells_drawn.append(("collector", net, shift_box(outer, y_base), True))
            box = outer
        if well.hv:
            s.rect("hvi", *grow(box, 0.3))

    def tie_collector(self, s, net, outer, tap_box, y_base):
        """A met2 strap over the whole collector ring, on via1 along its tap.

        The strap and its vias stop only where a track of another net leaves the row across
        the ring's right side, so the injected charge finds a tie within a few um anywhere.
        """
        x0, y0, x1, y1 = outer
        gaps = sorted((t0 - 0.3, t1 + 0.3) for name, (t0, t1) in self.row_tracks.items()
                      if self.alias.get(name, name) != net)
        pieces = []
        low = y0
        for g0, g1 in gaps:
            if g0 > low:
                pieces.append((low, g0))
            low = max(low, g1)
        pieces.append((low, y1))
        for box in [(x0, y0, x1, y0 + NW_RING), (x0, y1 - NW_RING, x1, y1),
                    (x0, y0, x0 + NW_RING, y1)] + [(x1 - NW_RING, a, x1, b) for a, b in pieces]:
            s.rect("met2", *box)

        # via1 along the tap's centre line, clear of the corners and of the gaps
        tx0, ty0, tx1, ty1 = tap_box
        low, high = ty0 + RING + 0.2, ty1 - RING - 0.2
        lines = [(tx0, ty0, tx1, ty0 + RING), (tx0, ty1 - RING, tx1, ty1),
                 (tx0, low, tx0 + RING, high)]
        lines += [(tx1 - RING, max(a, low), tx1, min(b, high)) for a, b in pieces]
        vias = 0
        tied = 0.0
        for box in lines:
            if box[3] - box[1] < 0.3 or box[2] - box[0] < 0.3:
                continue
            before = len(s.rects)
            cuts(s, "via1", 0.15, 0.17, shrink(box, 0.055))
            vias += len(s.rects) - before
            tied += max(box[2] - box[0], box[3] - box[1])
        perimeter = 2 * (tx1 - tx0 + ty1 - ty0 - 2 * RING)
        self.collectors.append((net, shift_box(outer, y_base), vias, tied, perimeter))

    def side_nets(self, net, box, width, y_base):
        x0, y0, x1, y1 = box
        self.ring_sides.append((net, (x0, y0 + y_base, x0 + width, y1 + y_base), False))
        self.ring_sides.append((net, (x1 - width, y0 + y_base, x1, y1 + y_base), True))

    def draw_caps(self, y_base):
        """MIM arrays side by side above a channel of their nets' tracks."""
        nets = []
        for cap in self.caps:
            for net in cap["nets"][:2]:
                if net not in nets:
                    nets.append(net)
        widths = self.plan.get("wide", {})
        track_y = {}
        y = 0.0
        for net in nets:
            width = max(widths.get(net, TRACK), 0.8)
            track_y[net] = (y, y + width)
            y += width + TRACK_SPACE
        plate_y = y + 2.0
        s = Shapes()
        spans = {}
        x = 0.0
        for cap in self.caps:
            top, bottom = cap["nets"][:2]
            w, l = cap["params"]["w"], cap["params"]["l"]
            count = int(cap["params"].get("m", 1))
            columns = self.plan.get("cap_columns", {}).get(cap["name"], math.ceil(math.sqrt(count)))
            pitch_x, pitch_y = w + 2.0, l + 2.0
            units = []
            for k in range(count):
                cx = x + 0.5 + 2.5 + (k % columns) * pitch_x
                cy = plate_y + 0.5 + (k // columns) * pitch_y
                units.append((cx, cy, cx + w, cy + l))
            left = min(u[0] for u in units) - 0.5 - 2.5
            plate = (min(u[0] for u in units) - 0.5, plate_y,
                     max(u[2] for u in units) + 0.5, max(u[3] for u in units) + 0.5)
            s.rect("met3", *plate)
            for unit in units:
                s.rect("capm", *unit)
                cuts(s, "via3", 0.2, 2.8, shrink(unit, 0.6))
            top_plate = (left, plate[1] + 0.5, plate[2] - 0.5, plate[3] - 0.5)
            s.rect("met4", *top_plate)

            # bottom plate down to its track on a met3 tab
            t0, t1 = track_y[bottom]
            tab = (plate[2] - 3.0, t0, plate[2] - 0.5, plate[1] + 0.1)
            spans.setdefault(bottom, []).extend([tab[0], tab[2]])
            s.rect("met3", *tab)
            cuts(s, "via2", 0.2, 0.2, shrink((tab[0], t0, tab[2], t1), 0.1))

            # top plate down its met4 tab to a met3 pad on its track
            t0, t1 = track_y[top]
            tab = (left, t0, left + 2.5, top_plate[1] + 0.1)
            spans.setdefault(top, []).extend([tab[0], tab[2]])
            s.rect("met4", *tab)
            pad = (left, t0, left + 2.5, t1)
            s.rect("met3", *pad)
            cuts(s, "via3", 0.2, 0.2, shrink(pad, 0.1))
            cuts(s, "via2", 0.2, 0.2, shrink(pad, 0.1))
            x = plate[2] + 4.0
        # Each track starts at its first tab, so REF carries no track under the hold array.
        for net, (t0, t1) in track_y.items():
            self.tracks.append((net, t0 + y_base, t1 + y_base, min(spans[net]), x))
        self.shapes.add(s, dy=y_base)
        return y_base + s.bbox()[3], y_base

    def draw(self):
        y = 0.0
        for index, row in enumerate(self.rows()):
            self.mark()
            top, bottom = self.draw_row(row, 0.0)
            dy = y - bottom
            self._shift_last(dy)
            y = top + dy + self.plan.get("gaps", {}).get(index, ROW_GAP)
        if self.caps:
            y, _ = self.draw_caps(y)
        self.draw_trunks(y)
        self.check_guard()
        self.report_guard()
        return self.shapes

    def report_guard(self):
        """The collector's ties, and how far the freewheel sits from VFL and REF devices."""
        watched = {"VFL", "REF"}
        for net, box, vias, tied, perimeter in self.collectors:
            print(f"{self.name}: collector ring tied to {net} by {vias} via1 along {tied:.1f} "
                  f"of its {perimeter:.1f} um, strapped on met2 to the {net} trunk")
            inside = [d for d in self.device_boxes if contains(box, d[2])]
            for name, _, drawn in inside:
                near = [(gap(drawn, other), other_name, sorted(nets & watched))
                        for other_name, nets, other in self.device_boxes
                        if nets & watched and other_name != name]
                if not near:
                    print(f"{self.name}: {name} has no VFL or REF device in this cell")
                    continue
                distance, other_name, nets = min(near)
                print(f"{self.name}: {name} is {distance:.1f} um from {other_name} "
                      f"({', '.join(nets)}), the nearest VFL or REF device in this cell")

    def _shift_last(self, dy):
        """Move what draw_row just added (rects, tracks, ring sides, wells) by dy."""
        mark = self._mark
        rects = self.shapes.rects
        for i in range(mark["rects"], len(rects)):
            layer, x0, y0, x1, y1 = rects[i]
            rects[i] = (layer, x0, snap(y0 + dy), x1, snap(y1 + dy))
        for i in range(mark["tracks"], len(self.tracks)):
            net, t0, t1, a, b = self.tracks[i]
            self.tracks[i] = (net, snap(t0 + dy), snap(t1 + dy), a, b)
        for i in range(mark["sides"], len(self.ring_sides)):
            net, box, right_side = self.ring_sides[i]
            self.ring_sides[i] = (net, shift_box(box, dy), right_side)
        for i in range(mark["wells"], len(self.wells_drawn)):
            kind, net, box, guard = self.wells_drawn[i]
            self.wells_drawn[i] = (kind, net, shift_box(box, dy), guard)
        for i in range(mark["collectors"], len(self.collectors)):
            net, box, *rest = self.collectors[i]
            self.collectors[i] = (net, shift_box(box, dy), *rest)
        for i in range(mark["devices"], len(self.device_boxes)):
            name, nets, box = self.device_boxes[i]
            self.device_boxes[i] = (name, nets, shift_box(box, dy))
        self.mark()

    def mark(self):
        self._mark = dict(rects=len(self.shapes.rects), tracks=len(self.tracks),
                          sides=len(self.ring_sides), wells=len(self.wells_drawn),
                          devices=len(self.device_boxes), collectors=len(self.collectors))

    def draw_trunks(self, top):
        """Vertical met3 trunks for ports and nets shared between rows.

        Each trunk takes the first free place right of the farthest stub on its net, so a
        net shared by two neighbouring rows stays as short as those rows allow.
        """
        s = self.shapes
        used = {}
        for net, *_ in self.tracks:
            net = self.alias.get(net, net)
            used[net] = used.get(net, 0) + 1
        missing = [p for p in self.ports if p not in used]
        if missing:
            raise ValueError(f"{self.name}: ports with no device {missing}")
        trunk_nets = [p for p in self.ports if p in used]
        trunk_nets += sorted(n for n, c in used.items() if c > 1 and n not in trunk_nets)
        left, bottom, right, _ = s.bbox()
        ring_bottom = bottom - 2.0 - RING

        spans = {}
        for net in trunk_nets:
            ends = [(t0, t1, x1) for n, t0, t1, x0, x1 in self.tracks
                    if self.alias.get(n, n) == net]
            y0 = ring_bottom if net == self.ground else min(e[0] for e in ends)
            y1 = max(e[1] for e in ends)
            spans[net] = (max(e[2] for e in ends), min(y0, y1 - 2.0), y1)
        trunks = {}
        widths = self.plan.get("trunk", {})
        # Ports on one track take their place first, next to the track's end, so a
        # swinging port (OUT, GATE) keeps a short track.
        for net in sorted(trunk_nets, key=lambda n: (used[n] > 1, spans[n][0],
                                                     self.ordered(trunk_nets).index(n))):
            reach, y0, y1 = spans[net]
            width = widths.get(net, TRUNK)
            x = reach + 0.6
            while True:
                clash = [b for a, b, c0, c1 in trunks.values()
                         if c0 < y1 + TRUNK_SPACE and y0 - TRUNK_SPACE < c1
                         and a < x + width + TRUNK_SPACE and x - TRUNK_SPACE < b]
                if not clash:
                    break
                x = max(clash) + TRUNK_SPACE
            trunks[net] = (x, x + width, y0, y1)
            s.rect("met3", x, y0, x + width, y1)
            if net in self.ports:
                s.rect(PIN["met3"], x, y1 - 1.0, x + width, y1)
                s.labels.append(("met3", net, x + width / 2, y1 - 0.5))
        right = max([right] + [t[1] for t in trunks.values()])
        outer = grow((left, bottom, right, top + 1.0), 2.0 + RING)

        # p+ ring to ground around the whole cell, joined to the ground trunk
        tap_ring(s, outer, "p")
        a, b = trunks[self.ground][:2]
        cuts(s, "via1", 0.15, 0.17, shrink((a, outer[1], b, outer[1] + RING), 0.055, 0.045))
        s.rect("met2", a, outer[1], b, outer[1] + RING + 1.0)
        cuts(s, "via2", 0.2, 0.2, shrink((a, outer[1] + RING + 0.2, b, outer[1] + RING + 1.0), 0.065))

        # each collector strap joins the ground trunk along the ring's bottom side
        for net, box, *_ in self.collectors:
            a, b = trunks[net][:2]
            bar = (box[2] - NW_RING, box[1], b, box[1] + NW_RING)
            s.rect("met2", *bar)
            cuts(s, "via2", 0.2, 0.2, shrink((a, bar[1], b, bar[3]), 0.065))

        # tracks, their vias to the trunks and to rings they cross
        strapped = self.plan.get("strap", [])
        for track_net, t0, t1, x0, x1 in self.tracks:
            net = self.alias.get(track_net, track_net)
            end = max(trunks[net][1] + 0.1, x1) if net in trunks else x1
            s.rect("met2", x0, t0, end, t1)
            if net in trunks:
                a, b = trunks[net][:2]
                cuts(s, "via2", 0.2, 0.2, shrink((a, t0, b, t1), 0.065))
            if net in strapped and t1 - t0 >= 2.0:
                # met3 doubles a wide track of the switch path up to its trunk, or up to
                # the first trunk of another net in its way
                x_end = trunks[net][1] if net in trunks else x1
                for other, (a, b, c0, c1) in trunks.items():
                    if other != net and c0 < t1 + 0.3 and t0 - 0.3 < c1 and b > x0:
                        if a < x0 + 0.3:
                            raise ValueError(f"{self.name}: the {net} strap starts on the {other} trunk")
                        x_end = min(x_end, a - 0.3)
                s.rect("met3", x0, t0, x_end, t1)
                reach = trunks[net][0] - 0.2 if net in trunks and trunks[net][0] > x0 else x_end
                cuts(s, "via2", 0.2, 0.2, shrink((x0, t0, reach, t1), 0.1))
            for ring_net, box, right_side in self.ring_sides:
                if ring_net != track_net:
                    continue
                hit = overlap(box, (x0, t0, end, t1))
                if hit[2] - hit[0] >= RING - 1e-6 and hit[3] - hit[1] > 0.26:
                    cuts(s, "via1", 0.15, 0.17, shrink(hit, 0.055))

    def check_guard(self):
        """The freewheel's collector keeps its distance from every well at VRES or VFL."""
        clearance = self.plan.get("guard_clearance")
        if clearance is None:
            return
        guards = [w for w in self.wells_drawn if w[3]]
        if not guards:
            raise ValueError(f"{self.name}: no guard ring drawn")
        for kind, net, box, guard in self.wells_drawn:
            if guard:
                continue
            for _, _, gbox, _ in guards:
                dx = max(gbox[0] - box[2], box[0] - gbox[2], 0)
                dy = max(gbox[1] - box[3], box[1] - gbox[3], 0)
                gap = math.hypot(dx, dy)
                if gap < clearance:
                    raise ValueError(f"{self.name}: {kind} at {net} is {gap:.1f} um from "
                                     f"the freewheel's collector ring, under {clearance} um")


def contains(outer, inner):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def well_key(device):
    return device.pol, device.hv, device.body


def shift_box(box, dy):
    return (box[0], snap(box[1] + dy), box[2], snap(box[3] + dy))


# placement plans, rows from the bottom up; a trailing ~ mirrors a device

PLANS = {
    "escli_power_stage": dict(
        rows=[
            [dict(devices=["XFW"], collector=True)],
            # The buffer sits beside the switch's gate end, so SG, D1 and NW stay in one row.
            # The switch ends its well next to the cascode's, so MID is one short track, and
            # the GUARD well goes past the cascode to keep SG and D1 short.
            [dict(devices=["XB1P"]), dict(devices=["XB1N", "XB2S", "XB2N"]),
             dict(devices=["XB2P", "XW3", "XW2", "XW1", "XSW"]), dict(devices=["XCAS"]),
             dict(devices=["XG1", "XG2"])],
        ],
        devices={
            "XSW": dict(finger=9.0, columns=3),
            "XCAS": dict(finger=10.0, columns=3),
            # The freewheel's source returns on its own wide track, apart from the rings' tie.
            "XFW": dict(finger=10.0, drain_area=True, source_track="VSS_FREEWHEEL"),
        },
        alias={"VSS_FREEWHEEL": "VSS"},
        gaps={0: 16.0},
        guard_clearance=15.0,
        wide={"VRES": 4.0, "MID": 6.0, "LX": 4.0, "VSS": 0.8, "VSS_FREEWHEEL": 3.0},
        strap=["MID", "LX", "VRES"],
        trunk={"VRES": 3.0, "MID": 2.0, "LX": 3.0, "VSS": 2.0},
        order=["SG", "GATE", "NW", "D1", "MID", "VRES", "LX", "GUARD", "CUT", "RAIL_OK", "VSS", "VFL"],
    ),
    "escli_level_shifter": dict(
        rows=[
            [dict(devices=["XGN1", "XGN2", "XGI1", "XGR1"])],
            [dict(devices=["XGN3", "XGN4", "XGI2", "XGR2"])],
            # The whole latch is one row, so LA, LB, OUT, DS and DR need no trunk. Each
            # pull-down sits beside its cascode and the halves mirror about the latch NMOS.
            # Cross-coupled gates face the axis, so LA and LB each stop near the middle.
            # The keeper sits outside the latch on the set side, where K and DK swing with
            # LB and DS, and only its pull to VFL (XMR and its diodes) joins the latch NMOS.
            [dict(devices=["XKP", "XPK"]), dict(devices=["XDK", "XDS"]), dict(devices=["XKK"]),
             dict(devices=["XKS~"]), dict(devices=["XLP2~"]),
             dict(devices=["XMD2", "XMD1", "XMR", "XLN2~", "XCUT", "XON", "XLN1"]),
             dict(devices=["XLP1", "XOP"]), dict(devices=["XKR"]), dict(devices=["XDR~"])],
        ],
        # Swinging nets take the lowest tracks, LA first since it also drives the output
        # inverter. Only nets that swing together run side by side (LA with DR, LB with OUT,
        # DS, DK and K), so no track couples two opposite nodes.
        order=["LA", "DR", "VRES", "OUT", "LB", "DS", "DK", "K", "PK", "VSS", "VFL"],
    ),
    "escli_sample_shifter": dict(
        rows=[
            [dict(devices=["XGN1", "XGN2", "XGI1", "XGR1"])],
            [dict(devices=["XGN3", "XGN4", "XGI2", "XGR2"])],
            # The whole latch is one row, so LA, LB, OUT, DS and DR need no trunk. Each
            # pull-down sits beside its cascode and the halves mirror about the latch NMOS.
            # Cross-coupled gates face the axis, so LA and LB each stop near the middle.
            [dict(devices=["XDS"]), dict(devices=["XKS~"]), dict(devices=["XLP2~"]),
             dict(devices=["XLN2~", "XCUT", "XON", "XLN1"]), dict(devices=["XLP1", "XOP"]),
             dict(devices=["XKR"]), dict(devices=["XDR~"])],
        ],
        # Swinging nets take the lowest tracks, LA first since it also drives the output
        # inverter. Only nets that swing together run side by side (LA with DR, LB with OUT
        # and DS), so no track couples two opposite nodes.
        order=["LA", "DR", "VRES", "OUT", "LB", "DS", "VSS", "VFL"],
    ),
    "escli_rail": dict(
        rows=[
            [dict(devices=[f"XR{i}" for i in range(10, 0, -1)])],
            [dict(devices=[f"XI{i}" for i in range(10, 0, -1)] + ["XB1", "XB2", "XB3", "XB4"])],
            [dict(devices=["XCR", "XCI", "XCB"])],
            [dict(devices=["XF"]), dict(devices=["XSU"])],
            [dict(devices=["XS1"]), dict(devices=["XS2"]), dict(devices=["XS3"]),
             dict(devices=["XS4"]), dict(devices=["XS5"])],
        ],
        cap_columns={"XChold": 5},
    ),
}


def write_gds(cell_name, shapes, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell(cell_name)
    for layer, x0, y0, x1, y1 in shapes.rects:
        number, datatype = LAYER[layer] if isinstance(layer, str) else layer
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in shapes.labels:
        number, datatype = LABEL[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


RENDER = """
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
"""


def write_png(gds, png):
    script = gds.parent / "render.py"
    script.write_text(RENDER)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}",
                    "-rd", f"lyp={lyp if lyp.exists() else ''}", "-r", str(script)], check=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(PLANS))
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--png", help="folder for a PNG of each cell")
    args = parser.parse_args()
    for name in args.cells:
        shapes = Cell(name, PLANS[name]).draw()
        path = Path(args.out) / f"{name}.gds"
        write_gds(name, shapes, path)
        x0, y0, x1, y1 = shapes.bbox()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {path}")
        if args.png:
            write_png(path, Path(args.png) / f"layout_{name}.png")


if __name__ == "__main__":
    main()
