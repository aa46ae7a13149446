import pytest

from escli.thresholds import TrialError, threshold

# a bisection from 8 to 10 V on a comparator that trips at 9.1 V
LEVELS = [9.0, 9.5, 9.25, 9.125, 9.0625, 9.09375]
OUTPUTS = [0.0, 1.8, 1.8, 1.8, 0.0, 0.0]


def test_bracket_midpoint():
    level, width = threshold(LEVELS, OUTPUTS, 1.8)
    assert level == pytest.approx((9.125 + 9.09375) / 2)
    assert width == pytest.approx(0.03125)


def test_trial_order_does_not_matter():
    assert threshold(LEVELS[::-1], OUTPUTS[::-1], 1.8) == threshold(LEVELS, OUTPUTS, 1.8)


def test_output_sense():
    # an inverted output would put the threshold in the wrong bracket
    with pytest.raises(TrialError):
        threshold(LEVELS, [1.8 - out for out in OUTPUTS], 1.8)


def test_half_supply_decides():
    assert threshold([5.0, 7.0], [0.89, 0.91], 1.8)[0] == pytest.approx(6.0)
    with pytest.raises(TrialError):
        threshold([5.0, 7.0], [0.89, 0.91], 2.0)


@pytest.mark.parametrize("levels, outputs", [
    ([], []),
    ([9.0, 9.5], [1.8]),
    ([9.0, 9.5], [1.8, 1.8]),
    ([9.0, 9.5], [1.8, 0.0]),
])
def test_bad_trials_fail(levels, outputs):
    with pytest.raises(TrialError):
        threshold(levels, outputs, 1.8)
