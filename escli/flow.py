"""Figures of the sequencer's OpenROAD flow.

Run by flow/run.sh after the flow and the per-corner timing runs, as
`python3 -m escli.flow --drc ... --route-metrics ... --slow ... --fast ...`.
Figures are printed as "name = value". Any missing report, section or number
exits non-zero with the reason.
"""

import argparse
import json
import math
import re
import sys

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"

_SLACK_LINES = {
    "setup": "worst slack max",
    "hold": "worst slack min",
    "clear_chain": "clear chain slack",
}
_PULSE_HEADER = re.compile(r"Pin\s+Width\s+Width\s+Slack")
_PULSE_ROW = re.compile(r"\S+ \((?:high|low)\)\s+\S+\s+\S+\s+(\S+) \((?:MET|VIOLATED)\)")


class ReportError(Exception):
    pass


def _read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


# routing

def drc_markers(path):
    """Number of violations in the detailed router's DRC report (empty when clean)."""
    lines = [line for line in _read_lines(path) if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"{path}: {len(lines)} lines do not make whole violations")
    for start in range(0, len(lines), 3):
        kind, sources, box = (line.strip() for line in lines[start:start + 3])
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and box.startswith("bbox = ") and " on Layer " in box):
            raise ReportError(f"{path}: unreadable violation at line {start + 1}: {kind!r}")
    return len(lines) // 3


def route_metrics(path):
    """The router's DRC count and antenna-violating nets from its metrics file."""
    text = "\n".join(_read_lines(path))
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics object")
    counts = {}
    for key in (DRC_METRIC, ANTENNA_METRIC):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise ReportError(f"{path}: no count {key} (found {value!r})")
        counts[key] = value
    return counts[DRC_METRIC], counts[ANTENNA_METRIC]


def violations(drc_path, metrics_path):
    markers = drc_markers(drc_path)
    drc_errors, antenna_nets = route_metrics(metrics_path)
    if markers != drc_errors:
        raise ReportError(f"{drc_path}: {markers} violations listed, the router counted {drc_errors}")
    return markers + antenna_nets


# timing

def corner_slacks(path, corner):
    """Setup, hold, clear-chain and pulse-width slack (ns) of one corner's timing report."""
    lines = _read_lines(path)
    if not lines or lines[0].strip() != f"corner {corner}":
        first = lines[0].strip() if lines else "nothing"
        raise ReportError(f"{path}: not the {corner} corner's report (starts with {first!r})")

    slacks = {}
    for name, prefix in _SLACK_LINES.items():
        found = [line.split() for line in lines if line.startswith(prefix + " ")]
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of '{prefix}', expected one")
        if len(found[0]) != len(prefix.split()) + 1:
            raise ReportError(f"{path}: unreadable line {' '.join(found[0])!r}")
        slacks[name] = _number(found[0][-1], path, prefix)

    headers = [index for index, line in enumerate(lines) if _PULSE_HEADER.fullmatch(line.strip())]
    if len(headers) != 1:
        raise ReportError(f"{path}: {len(headers)} pulse-width tables, expected one")
    rule = lines[headers[0] + 1].strip() if headers[0] + 1 < len(lines) else ""
    if not rule or set(rule) != {"-"}:
        raise ReportError(f"{path}: pulse-width table has no rule under its header")
    rows = []
    for line in lines[headers[0] + 2:]:
        if not line.strip():
            break
        match = _PULSE_ROW.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}: unreadable pulse-width row {line.strip()!r}")
        rows.append(_number(match.group(1), path, "pulse-width slack"))
    if not rows:
        raise ReportError(f"{path}: empty pulse-width table")
    slacks["pulse_width"] = min(rows)
    return slacks


def worst_slack(path, corner):
    return min(corner_slacks(path, corner).values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escli.flow")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="metrics file of the routing step")
    parser.add_argument("--slow", required=True, help="timing report of the slow corner")
    parser.add_argument("--fast", required=True, help="timing report of the fast corner")
    args = parser.parse_args(argv)

    try:
        figures = {
            "violations": violations(args.drc, args.route_metrics),
            "slack_slow_ns": worst_slack(args.slow, "slow"),
            "slack_fast_ns": worst_slack(args.fast, "fast"),
        }
    except ReportError as error:
        print(f"escli.flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
