"""Piecewise-linear test signals on a shared time axis."""

from escli.signals import value_at


def on_common_time(**signals):
    """Evaluate breakpoint lists [(t, v), ...] on the union of all their times."""
    time = sorted({t for points in signals.values() for t, _ in points})
    waves = {}
    for name, points in signals.items():
        times = [t for t, _ in points]
        values = [v for _, v in points]
        waves[name] = [value_at(times, values, t) if times[0] <= t <= times[-1] else
                       (values[0] if t < times[0] else values[-1]) for t in time]
    return time, waves


def pulses(starts, width, high, edge=1e-9, end=1.0):
    """A logic signal high for width after each start, with linear edges centred on the times."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start - edge, 0.0), (start + edge, high),
                   (start + width - edge, high), (start + width + edge, 0.0)]
    points.append((end, 0.0))
    return points
