"""Largest gate-source and drain-source voltages of the 5 V devices in a run.

The deck's netlist is flattened to find every g5v0d10v5 device with the
hierarchical names ngspice gives its terminals (x1.x2.net), and the run's raw
file supplies those node voltages. The source is the terminal the netlist
names as source, because these devices are drain-extended: their drain may
stand far from the gate, their source may not.
"""

import os
import re

from .spicedata import DataError

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
GROUNDS = {"0", "gnd"}
INLINE_COMMENT = re.compile(r"\s[$;](?:\s|$)")


class NetlistError(ValueError):
    """A netlist that can't be flattened."""


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.split(raw, 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_netlist(path, root, seen=None):
    """Logical lines of a file with its .include files read in place ($ROOT is root)."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    lines = []
    for line in logical_lines(text):
        if line.startswith(".include") or line.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = target.replace("$root", root)
            if "/opt/pdk" in target or "libs.tech" in target:
                continue
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            lines += read_netlist(target, root, seen)
        else:
            lines.append(line)
    return lines


def parse(lines):
    """Subcircuits {name: (ports, instances)} and the top level's instances.

    An instance is (name, nodes, model), for X lines only.
    """
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {fields[1]}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
            continue
        if fields[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if fields[0].startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if not positional:
                raise NetlistError(f"instance with no subcircuit: {line!r}")
            instance = (fields[0], positional[:-1], positional[-1])
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(subcircuits, top):
    """Every g5v0d10v5 device as (path, model, {d, g, s, b: node name})."""
    found = []

    def expand(instances, prefix, nodes, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy deeper than 20 at {prefix}")
        for name, connections, model in instances:
            path = prefix + name
            if DEVICE.search(model):
                if len(connections) != 4:
                    raise NetlistError(f"{path}: {len(connections)} terminals on {model}")
                mapped = [nodes(node) for node in connections]
                found.append((path, model, dict(zip("dgsb", mapped))))
                continue
            if model not in subcircuits:
                continue
            ports, inner = subcircuits[model]
            if len(ports) != len(connections):
                raise NetlistError(f"{path}: {len(connections)} nodes on {model}, which has {len(ports)} ports")
            binding = dict(zip(ports, (nodes(node) for node in connections)))

            def inner_nodes(node, binding=binding, path=path):
                if node in GROUNDS:
                    return "0"
                return binding.get(node, f"{path}.{node}")

            expand(inner, path + ".", inner_nodes, depth + 1)

    expand(top, "", lambda node: "0" if node in GROUNDS else node, 0)
    return found


def node_voltage(vectors, node):
    if node == "0":
        return None
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise DataError(f"node {node} is not in the raw file")


def device_stress(vectors, found):
    """Largest |Vgs| and |Vds| over time, each with the device that reaches it."""
    if not found:
        raise NetlistError("no g5v0d10v5 device in the netlist")
    length = len(vectors.get("time", []))
    if length == 0:
        raise DataError("the raw file has no time vector")
    zero = [0.0] * length

    worst = {"vgs": (-1.0, ""), "vds": (-1.0, "")}
    for path, model, terminals in found:
        waves = {key: node_voltage(vectors, node) or zero for key, node in terminals.items()}
        # An extracted netlist lists drain and source in either order, so the source at each
        # instant is the channel terminal nearer the bulk's rail: the lower one of an NMOS.
        pick = min if "nfet" in model else max
        vgs = max(abs(g - pick(d, s)) for g, d, s in zip(waves["g"], waves["d"], waves["s"]))
        vds = max(abs(d - s) for d, s in zip(waves["d"], waves["s"]))
        if vgs > worst["vgs"][0]:
            worst["vgs"] = (vgs, path)
        if vds > worst["vds"][0]:
            worst["vds"] = (vds, path)
    return worst
