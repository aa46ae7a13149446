import pytest

from escli.episode import measure_episode
from escli.signals import SignalError
from waves import on_common_time, pulses

US = 1e-6
VDD = 1.8
END = 1000 * US
CLOCK_RISES = [(1 + 100 * k) * US for k in range(10)]

# five shots, one per period from the second, each 4 us long
FIRE_RISES = [(3.5 + 100 * k) * US for k in range(1, 6)]
FIRST = FIRE_RISES[0]                  # 103.5 us
LAST_FALL = FIRE_RISES[-1] + 4 * US    # 507.5 us
STOP = LAST_FALL + 10 * US             # inductor current crosses zero here


def inductor_current():
    points = [(0.0, 0.0)]
    for rise in FIRE_RISES:
        fall = rise + 4 * US
        points += [(rise, 0.0), (fall, 2e-3), (fall + 11 * US, -0.2e-3), (fall + 12 * US, 0.0)]
    points.append((END, 0.0))
    return points


def episode(fire_rises=FIRE_RISES, vres_points=None, **overrides):
    signals = dict(
        vres=vres_points or [(0.0, 9.05), (FIRST, 9.0), (STOP, 6.0), (END, 6.02)],
        vbuf=[(0.0, 1.6), (FIRST, 1.6), (STOP, 2.5), (END, 2.5)],
        il=inductor_current(),
        fire=pulses(fire_rises, 4 * US, VDD, end=END),
        clk=pulses(CLOCK_RISES, 50 * US, VDD, end=END),
        pump=[(0.0, 220e-9), (END, 220e-9)],
        ivdd=[(0.0, 50e-9), (END, 50e-9)],
    )
    signals.update(overrides)
    time, w = on_common_time(**signals)
    return measure_episode(time, w["vres"], w["vbuf"], w["il"], w["fire"], w["clk"],
                           w["pump"], w["ivdd"], VDD, 10e-9, 100e-9, 5.7)


def test_known_episode():
    figures = episode()
    # by hand: buffer 0.5 * 100 nF * (2.5^2 - 1.6^2) = 184.5 nJ
    # reservoir 0.5 * 10 nF * (9^2 - 6^2) = 225 nJ
    # pump 220 nA * mean 7.5 V * 414 us = 0.6831 nJ, VDD 1.8 V * 50 nA * 414 us = 0.03726 nJ
    assert figures["efficiency_pct"] == pytest.approx(100 * 184.5 / 225.72036, rel=1e-6)
    assert figures["shots"] == 5
    assert figures["edge_shots_max"] == 1
    assert figures["low_shots"] == 0
    assert figures["vres_end_v"] == pytest.approx(6.0, abs=1e-9)
    assert figures["vres_first_fire_v"] == pytest.approx(9.0, abs=1e-9)
    assert figures["episode_us"] == pytest.approx(414.0, rel=1e-9)
    assert figures["controller_nj"] == pytest.approx(0.03726, rel=1e-6)
    assert figures["buffer_nj"] == pytest.approx(184.5, rel=1e-6)


def test_pump_energy_is_spent_not_gained():
    # a stronger pump adds to what the episode spent, so efficiency falls
    with_pump = episode(pump=[(0.0, 2.2e-6), (END, 2.2e-6)])["efficiency_pct"]
    assert with_pump == pytest.approx(100 * 184.5 / (225 + 6.831 + 0.03726), rel=1e-6)


def test_two_shots_in_one_period_first_or_last():
    early = FIRE_RISES + [FIRE_RISES[0] + 20 * US]
    late = FIRE_RISES + [FIRE_RISES[-1] - 60 * US]
    assert episode(sorted(early))["edge_shots_max"] == 2
    assert episode(sorted(late))["edge_shots_max"] == 2


def test_low_shot_counted_by_reservoir_at_fire():
    # the reservoir falls through 5.7 V before the last shot
    vres = [(0.0, 9.05), (FIRST, 9.0), (FIRE_RISES[-1] - 1 * US, 5.8), (FIRE_RISES[-1], 5.6), (STOP, 5.5), (END, 5.5)]
    figures = episode(vres_points=vres)
    assert figures["low_shots"] == 1
    assert figures["vres_end_v"] == pytest.approx(5.5)


def test_no_fire_fails():
    with pytest.raises(SignalError):
        episode(fire_rises=[])


def test_freewheel_not_ending_fails():
    stuck = [(0.0, 0.0), (FIRST, 0.0), (LAST_FALL, 2e-3), (END, 1e-3)]
    with pytest.raises(SignalError):
        episode(il=stuck)


def test_fire_left_high_fails():
    fire = pulses(FIRE_RISES, 4 * US, VDD, end=END)[:-2] + [(END, VDD)]
    with pytest.raises(SignalError):
        episode(fire=fire)


def tap_record(reads):
    """A reservoir falling from 9 to 6 V and a tap that reads (1 + reads[k]) of 3/20 of it."""
    strobes = [(3 + 100 * k) * US for k in range(len(reads))]
    vres = [(0.0, 9.0), (END, 6.0)]
    tap = [(0.0, 1.35 * (1 + reads[0]))]
    for when, read in zip(strobes, reads):
        level = 9.0 - 3.0 * when / END
        tap += [(when - 1 * US, 0.15 * level * (1 + read)), (when + 1 * US, 0.15 * level * (1 + read))]
    tap.append((END, 0.9))
    time, w = on_common_time(vres=vres, tap=tap, strobe=pulses(strobes, 2 * US, VDD, end=END))
    return time, w


def test_tap_error_signed_largest_in_both_orders():
    from escli.episode import tap_error
    time, w = tap_record([0.002, -0.006, 0.004])
    assert tap_error(time, w["vres"], w["tap"], w["strobe"], 0.15, VDD, 0.0, END) == \
        pytest.approx(-0.6, abs=1e-6)
    time, w = tap_record([0.006, -0.002, 0.001])
    assert tap_error(time, w["vres"], w["tap"], w["strobe"], 0.15, VDD, 0.0, END) == \
        pytest.approx(0.6, abs=1e-6)


def test_tap_error_only_inside_the_episode():
    from escli.episode import tap_error
    time, w = tap_record([0.05, 0.001, 0.003])
    assert tap_error(time, w["vres"], w["tap"], w["strobe"], 0.15, VDD, 50 * US, END) == \
        pytest.approx(0.3, abs=1e-6)


def test_tap_error_needs_a_strobe():
    from escli.episode import tap_error
    time, w = tap_record([0.001])
    with pytest.raises(SignalError):
        tap_error(time, w["vres"], w["tap"], w["strobe"], 0.15, VDD, 500 * US, END)
