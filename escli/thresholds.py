"""Reservoir thresholds from a bisection's trials."""


class TrialError(ValueError):
    """Trials that bracket no threshold, or contradict each other."""


def threshold(levels, outputs, vdd):
    """Midpoint of the tightest bracket between trials that read below and above.

    levels are the reservoir voltages tried and outputs the comparator's
    OUTP after each decision; OUTP above vdd/2 means the reservoir read above
    the threshold. Returns (threshold, bracket width).
    """
    if len(levels) != len(outputs):
        raise TrialError(f"{len(levels)} levels for {len(outputs)} outputs")
    above = [level for level, out in zip(levels, outputs) if out > vdd / 2]
    below = [level for level, out in zip(levels, outputs) if out <= vdd / 2]
    if not above or not below:
        raise TrialError("the trials do not bracket a threshold")
    lowest_above, highest_below = min(above), max(below)
    if lowest_above <= highest_below:
        raise TrialError(f"a trial at {lowest_above:g} V read above and one at {highest_below:g} V below")
    return (lowest_above + highest_below) / 2, lowest_above - highest_below
