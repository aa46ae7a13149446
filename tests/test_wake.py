import pytest

from escli.signals import SignalError
from escli.wake import wake_cycles
from waves import on_common_time, pulses

US = 1e-6
END = 600 * US
CLOCK = pulses([(1 + 100 * k) * US for k in range(6)], 50 * US, 1.8, end=END)
PD = [(0.0, 1.8), (5 * US, 1.8), (5.002 * US, 0.0), (END, 0.0)]


def run(fire_starts, strobe_starts):
    time, w = on_common_time(clk=CLOCK, pd=PD, fire=pulses(fire_starts, 4 * US, 1.8, end=END),
                             strobe=pulses(strobe_starts, 2 * US, 1.8, end=END))
    return wake_cycles(time, w["clk"], w["pd"], w["fire"], w["strobe"], 1.8)


def test_third_period_shot():
    # PD released at 5 us, strobe at 301 us, fire at 303.5 us
    cycles, sampled = run([303.5 * US], [301 * US])
    assert cycles == pytest.approx((303.5 - 5.001) / 100, rel=1e-4)
    assert sampled


def test_fire_before_any_strobe_is_flagged():
    cycles, sampled = run([103.5 * US], [301 * US])
    assert cycles == pytest.approx((103.5 - 5.001) / 100, rel=1e-4)
    assert not sampled


def test_no_fire_fails():
    with pytest.raises(SignalError):
        run([], [301 * US])


def test_fire_only_before_release_fails():
    with pytest.raises(SignalError):
        run([2 * US], [301 * US])
