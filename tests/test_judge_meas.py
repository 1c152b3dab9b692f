"""Judge measurements on signals with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))
from meas import judge_meas  # noqa: E402

FREQ = 1e6


def tone(level_mvpp, step=50e-9, stop=20e-6, phase=0.3, offset=0.02):
    time = np.arange(0, stop + step / 2, step)
    return time, offset + level_mvpp / 2e3 * np.sin(2 * math.pi * FREQ * time + phase)


# Level from the simulator's own points
@pytest.mark.parametrize("level", [113.3, 226.0])
def test_level_of_a_coarse_tone(level):
    time, vdiff = tone(level)
    assert judge_meas.level_mvpp(time, vdiff, FREQ, 2e-6, 18e-6) == pytest.approx(level, rel=1e-4)


def test_level_on_uneven_points():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 20e-6], rng.uniform(0, 20e-6, 600))))
    vdiff = 0.08 * np.sin(2 * math.pi * FREQ * time)
    assert judge_meas.level_mvpp(time, vdiff, FREQ, 1e-6, 19e-6) == pytest.approx(160.0, rel=1e-3)


def test_level_fails_outside_the_waveform():
    time, vdiff = tone(160.0, stop=10e-6)
    with pytest.raises(ValueError):
        judge_meas.level_mvpp(time, vdiff, FREQ, 2e-6, 18e-6)


def test_level_fails_on_too_few_points():
    time, vdiff = tone(160.0, step=400e-9)
    with pytest.raises(ValueError):
        judge_meas.level_mvpp(time, vdiff, FREQ, 2e-6, 18e-6)


def test_level_fails_on_a_garbled_value():
    time, vdiff = tone(160.0)
    vdiff[100] = np.nan
    with pytest.raises(ValueError):
        judge_meas.level_mvpp(time, vdiff, FREQ, 2e-6, 18e-6)


# Decisions
def test_decision_reads_both_levels():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    cmp = np.array([0.0, 0.0, 1.2, 1.2])
    assert judge_meas.decision(time, cmp, 0.5e-6, 1.2) == 0
    assert judge_meas.decision(time, cmp, 2.5e-6, 1.2) == 1


def test_decision_fails_between_levels_and_outside():
    time = np.array([0.0, 1e-6, 2e-6])
    cmp = np.array([0.0, 0.6, 1.2])
    with pytest.raises(ValueError):
        judge_meas.decision(time, cmp, 1e-6, 1.2)
    with pytest.raises(ValueError):
        judge_meas.decision(time, cmp, 3e-6, 1.2)


def test_bit_and_its_expected_value():
    assert judge_meas.bit(1, 0) == 1
    assert judge_meas.bit(0, 0) == 0
    assert judge_meas.bit(1, 1) == 0
    assert judge_meas.bit(0, 1) == 0
    assert judge_meas.expected_bit(95.2) == 0
    assert judge_meas.expected_bit(134.4) == 1
    assert judge_meas.expected_bit(269.0) == 0
    with pytest.raises(ValueError):
        judge_meas.bit(2, 0)


# Flip level from two analog values
def test_flip_level_of_a_square_law():
    flip = 120.0

    def value(level):
        return 3e-6 * (level**2 - flip**2)

    assert judge_meas.flip_level(100.0, value(100.0), 140.0, value(140.0)) == pytest.approx(flip)
    assert judge_meas.flip_level(140.0, value(140.0), 100.0, value(100.0)) == pytest.approx(flip)


def test_flip_level_keeps_the_sign_of_the_slope():
    # a falling difference crosses zero at the same level
    assert judge_meas.flip_level(100.0, 2.0, 140.0, -2.0) == pytest.approx(math.sqrt((100**2 + 140**2) / 2))


def test_flip_level_fails_without_a_line():
    with pytest.raises(ValueError):
        judge_meas.flip_level(100.0, 1.0, 140.0, 1.0)
    with pytest.raises(ValueError):
        judge_meas.flip_level(100.0, 1.0, 140.0, float("nan"))
    with pytest.raises(ValueError):
        judge_meas.flip_level(-100.0, -1.0, 140.0, 1.0)


# Edge errors
def test_edge_errors_pick_the_worst_in_both_orders():
    edges = judge_meas.edge_levels()
    lower = [edges["lower"] * 10 ** (0.2 / 20), edges["lower"] * 10 ** (-0.7 / 20)]
    upper = [edges["upper"] * 10 ** (0.4 / 20), edges["upper"] * 10 ** (0.1 / 20)]
    for order in (1, -1):
        worst, signed = judge_meas.edge_errors({"lower": lower[::order], "upper": upper[::order]})
        assert worst == pytest.approx(0.7)
        assert signed["lower"] == pytest.approx(-0.7)
        assert signed["upper"] == pytest.approx(0.4)


def test_edge_errors_are_not_swapped():
    edges = judge_meas.edge_levels()
    worst, signed = judge_meas.edge_errors({"lower": [edges["lower"] * 2], "upper": [edges["upper"]]})
    assert signed["lower"] == pytest.approx(6.0206, abs=1e-3)
    assert signed["upper"] == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(6.0206, abs=1e-3)


def test_edge_errors_fail_without_an_edge():
    with pytest.raises(ValueError):
        judge_meas.edge_errors({"lower": [113.0]})
    with pytest.raises(ValueError):
        judge_meas.edge_errors({"lower": [113.0], "upper": [0.0]})


# Probe bracket
def square_law(flip_db, threshold=0.0):
    """Points whose value grows as level squared and whose decision flips at flip_db."""
    def point(level_db):
        value = 1e-3 * (10 ** (level_db / 10) - 10 ** (flip_db / 10)) + threshold
        return (level_db, int(level_db > flip_db), value)
    return point


def test_flip_bounds_in_both_orders():
    point = square_law(0.2)
    points = [point(level) for level in (-1.5, 0.15, 0.25, 1.5)]
    for order in (points, points[::-1]):
        assert judge_meas.flip_bounds(order) == (0.15, 0.25)


def test_flip_bounds_fail_without_both_decisions():
    with pytest.raises(judge_meas.NoFlip):
        judge_meas.flip_bounds([(-1.5, 0, -1.0), (1.5, 0, 1.0)])
    with pytest.raises(judge_meas.NoFlip):
        judge_meas.flip_bounds([(-1.5, 1, -1.0), (1.5, 1, 1.0)])
    with pytest.raises(ValueError):
        judge_meas.flip_bounds([(-1.5, 0, -1.0), (float("nan"), 1, 1.0)])
    with pytest.raises(ValueError):
        judge_meas.flip_bounds([(-1.5, 0, -1.0), (1.5, 2, 1.0)])


def test_settled_flip_needs_a_narrow_bracket():
    point = square_law(-0.62)
    assert judge_meas.settled_flip([point(-1.5), point(1.5)]) is None
    assert judge_meas.settled_flip([point(-1.5), point(-0.65), point(-0.55), point(1.5)]) == pytest.approx(-0.6)
    assert judge_meas.settled_flip([point(-0.8), point(-0.7), point(-0.6), point(-0.5)]) == pytest.approx(-0.65)


def test_settled_flip_takes_the_far_end_of_falling_decisions():
    # 1 at +0.35 dB and 0 at +0.45 dB: the band reaches +0.45 dB
    points = [(-1.5, 0, -1.0), (0.35, 1, 0.1), (0.45, 0, 0.1), (1.5, 1, 1.0)]
    assert judge_meas.settled_flip(points) == pytest.approx(0.45)
    points = [(-1.5, 0, -1.0), (-0.45, 1, 0.1), (-0.35, 0, 0.1), (1.5, 1, 1.0)]
    assert judge_meas.settled_flip(points) == pytest.approx(-0.45)
    with pytest.raises(judge_meas.NoFlip):
        judge_meas.settled_flip([(-1.5, 1, -1.0), (1.5, 0, 1.0)])


@pytest.mark.parametrize("flip", [-1.2, -0.37, 0.0, 0.44, 1.1])
def test_next_centre_lands_on_a_square_law_flip(flip):
    point = square_law(flip)
    centre = judge_meas.next_centre([point(-1.5), point(1.5)])
    assert centre == pytest.approx(flip, abs=1e-6)
    near = [point(-1.5), point(flip - 0.4), point(flip - 0.3), point(1.5)]
    assert judge_meas.next_centre(near) == pytest.approx(flip, abs=1e-6)


def test_next_centre_follows_the_threshold():
    # a threshold of +1e-3 moves the crossing up, never down
    point = square_law(0.3, threshold=1e-3)
    assert judge_meas.next_centre([point(-1.5), point(1.5)], threshold=1e-3) == pytest.approx(0.3, abs=1e-6)
    assert judge_meas.next_centre([point(-1.5), point(1.5)], threshold=0.0) < 0.3


def test_next_centre_stays_inside_the_bracket_and_reaches_further():
    # values already above the threshold while the decisions read 0
    point = square_law(0.0, threshold=5e-3)
    points = [point(-0.5), point(-0.4), point(1.5)]
    assert judge_meas.next_centre(points, 0.0) == pytest.approx(-0.3)
    assert judge_meas.next_centre(points, 0.0, reach=4) == pytest.approx(-0.15)
    narrow = [point(-0.5), point(-0.4), (-0.25, 1, point(-0.25)[2])]
    assert judge_meas.next_centre(narrow, 0.0) == pytest.approx(-0.325)


def test_next_centre_takes_the_bracket_when_the_value_saturates_beside_the_anchor():
    # the ss_cold upper edge: the latch input saturates near +50 mV above the
    # flip, so the two points at +0.12 and +0.22 dB point far below the bracket
    points = [(-1.5, 0, -0.380), (0.12, 1, 0.051), (0.22, 1, 0.054), (1.5, 1, 0.380)]
    centre = judge_meas.next_centre(points, 0.0)
    square = 10 ** (-0.15) + (10 ** 0.012 - 10 ** (-0.15)) * 0.380 / 0.431
    assert centre == pytest.approx(10 * math.log10(square), abs=1e-6)
    assert -0.1 < centre < 0.0
    # the same shape mirrored about the flip: saturation beside a 0 anchor
    mirrored = [(-1.5, 0, -0.380), (-0.22, 0, -0.054), (-0.12, 0, -0.051), (1.5, 1, 0.380)]
    centre = judge_meas.next_centre(mirrored, 0.0)
    assert -0.12 < centre < 1.5
    assert centre > 0.0


def test_next_centre_fails_on_falling_decisions():
    with pytest.raises(judge_meas.NoFlip):
        judge_meas.next_centre([(-1.5, 1, -1.0), (1.5, 0, 1.0)])
