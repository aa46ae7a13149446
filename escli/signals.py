"""Edges, samples and integrals of piecewise-linear waveforms."""

import bisect


class SignalError(ValueError):
    """A waveform that can't answer the question asked of it."""


def check_waveform(time, values, name="signal"):
    if len(time) != len(values):
        raise SignalError(f"{name}: {len(values)} values for {len(time)} time points")
    if len(time) < 2:
        raise SignalError(f"{name}: fewer than two points")
    if any(b < a for a, b in zip(time, time[1:])):
        raise SignalError(f"{name}: time runs backwards")


def crossings(time, values, level, direction):
    """Times at which values cross level, going "rise" or "fall", interpolated."""
    if direction not in ("rise", "fall"):
        raise SignalError(f"direction must be rise or fall, not {direction!r}")
    check_waveform(time, values)
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if direction == "rise" and before < level <= after:
            pass
        elif direction == "fall" and before > level >= after:
            pass
        else:
            continue
        t0, t1 = time[index - 1], time[index]
        found.append(t0 + (t1 - t0) * (level - before) / (after - before))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at time when, inside the record."""
    check_waveform(time, values)
    if not time[0] <= when <= time[-1]:
        raise SignalError(f"time {when:g} is outside the record {time[0]:g} to {time[-1]:g}")
    index = bisect.bisect_right(time, when)
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    check_waveform(time, values)
    if stop < start:
        raise SignalError(f"integral from {start:g} to {stop:g} runs backwards")
    points = [(start, value_at(time, values, start))]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def product(first, second):
    return [a * b for a, b in zip(first, second)]

