"""Figures of one harvesting episode: shots, edges, end voltage and efficiency.

The episode runs from the first FIRE rise to the end of the last freewheel,
when the inductor current after the last FIRE fall first returns to zero.
Efficiency is the buffer's energy gain over everything spent in that time:
the reservoir's energy loss, the energy the pump delivered into the reservoir
meanwhile, and the energy drawn from VDD.
"""

import bisect

from .signals import SignalError, crossings, integral, product, value_at


def shots_per_period(clock_rises, fire_rises):
    """Most FIRE rises between two clock rises (before the first and after the last count too)."""
    counts = {}
    for when in fire_rises:
        period = bisect.bisect_right(clock_rises, when)
        counts[period] = counts.get(period, 0) + 1
    return max(counts.values(), default=0)


def measure_episode(time, vres, vbuf, inductor, fire, clock, pump, supply_current,
                    vdd, c_res, c_buf, low_limit):
    """Figures of the episode in the record, as a dict of name to value.

    pump is the current the pump drives into the reservoir and supply_current
    the current drawn from VDD, both positive when they deliver energy.
    """
    level = vdd / 2
    fire_rises = crossings(time, fire, level, "rise")
    fire_falls = crossings(time, fire, level, "fall")
    if not fire_rises:
        raise SignalError("no FIRE pulse in the record")
    if not fire_falls or fire_falls[-1] < fire_rises[-1]:
        raise SignalError("the last FIRE pulse does not end in the record")

    start = fire_rises[0]
    last_fall = fire_falls[-1]
    ends = [when for when in crossings(time, inductor, 0.0, "fall") if when >= last_fall]
    if value_at(time, inductor, last_fall) <= 0:
        ends.insert(0, last_fall)
    if not ends:
        raise SignalError("the last freewheel does not end in the record")
    stop = ends[0]

    buffer_gain = 0.5 * c_buf * (value_at(time, vbuf, stop) ** 2 - value_at(time, vbuf, start) ** 2)
    reservoir_loss = 0.5 * c_res * (value_at(time, vres, start) ** 2 - value_at(time, vres, stop) ** 2)
    pump_energy = integral(time, product(vres, pump), start, stop)
    controller_energy = vdd * integral(time, supply_current, start, stop)
    spent = reservoir_loss + pump_energy + controller_energy
    if spent <= 0:
        raise SignalError(f"the episode spent no energy ({spent:g} J)")

    clock_rises = crossings(time, clock, level, "rise")
    reservoir_at_fire = [value_at(time, vres, when) for when in fire_rises]
    return {
        "vres_end_v": value_at(time, vres, stop),
        "vres_first_fire_v": reservoir_at_fire[0],
        "shots": len(fire_rises),
        "efficiency_pct": 100 * buffer_gain / spent,
        "edge_shots_max": shots_per_period(clock_rises, fire_rises),
        "low_shots": sum(1 for value in reservoir_at_fire if value < low_limit),
        "vbuf_end_v": value_at(time, vbuf, stop),
        "buffer_nj": buffer_gain * 1e9,
        "controller_nj": controller_energy * 1e9,
        "episode_us": (stop - start) * 1e6,
    }


def tap_error(time, vres, tap, strobe, ratio, vdd, start, stop):
    """Largest error of the tap against ratio times the reservoir at the strobes in start to stop.

    The tap is read at each STROBE rise, when the latch decides, and the error is given in
    percent of the ideal tap voltage, signed, so a tap that reads high is positive.
    """
    rises = [when for when in crossings(time, strobe, vdd / 2, "rise") if start <= when <= stop]
    if not rises:
        raise SignalError("no STROBE rise inside the episode")
    errors = []
    for when in rises:
        ideal = ratio * value_at(time, vres, when)
        if ideal <= 0:
            raise SignalError(f"the reservoir is at {ideal / ratio:g} V at a strobe")
        errors.append(100 * (value_at(time, tap, when) / ideal - 1))
    return max(errors, key=abs)
