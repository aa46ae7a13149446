"""Delay from power-down release to the first shot, in clock cycles."""

import statistics

from .signals import SignalError, crossings


def wake_cycles(time, clock, pd, fire, strobe, vdd):
    """Clock cycles from PD falling to the first FIRE rise, and whether a decision came first.

    Returns (cycles, sampled): sampled is True when STROBE rose after PD fell
    and before that first FIRE. STROBE, not SAMPLE, because the preset sample
    after the hold's release has no strobe and decides nothing.
    """
    level = vdd / 2
    releases = crossings(time, pd, level, "fall")
    if not releases:
        raise SignalError("PD is never released in the record")
    release = releases[0]

    clock_rises = crossings(time, clock, level, "rise")
    if len(clock_rises) < 2:
        raise SignalError("fewer than two clock edges in the record")
    period = statistics.median(b - a for a, b in zip(clock_rises, clock_rises[1:]))

    fires = [when for when in crossings(time, fire, level, "rise") if when > release]
    if not fires:
        raise SignalError("no FIRE after PD release")
    first = fires[0]
    strobes = [when for when in crossings(time, strobe, level, "rise") if release < when < first]
    return (first - release) / period, bool(strobes)
