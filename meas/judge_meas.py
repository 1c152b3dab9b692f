"""Measurements of the judge bench: step levels, decisions, flip levels and edge errors."""

import math

import numpy as np

from meas import vga_meas

EDGES = ("lower", "upper")


def edge_levels():
    lower, upper = vga_meas.window_edges()
    return {"lower": lower, "upper": upper}


def db(ratio):
    if not (ratio > 0 and math.isfinite(ratio)):
        raise ValueError(f"cannot take the dB of {ratio}")
    return 20 * math.log10(ratio)


def level_mvpp(time, vdiff, freq, start, stop, min_per_period=8):
    """Differential peak-to-peak level of the fundamental over the whole periods from start.

    A least-squares fit of a sine and a constant to the simulator's own time
    points, each weighted by its share of the window, so no interpolation
    between coarse points lowers the amplitude.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.ndim != 1 or time.shape != vdiff.shape or len(time) < 2:
        raise ValueError("time and vdiff must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdiff))):
        raise ValueError("a value is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if freq <= 0 or stop <= start:
        raise ValueError("freq and the window must be positive")
    periods = math.floor((stop - start) * freq * (1 + 1e-9))
    if periods < 1:
        raise ValueError("the window holds no whole period")
    end = start + periods / freq
    if time[0] > start or time[-1] < end * (1 - 1e-12):
        raise ValueError("the waveform does not cover the window")

    inside = (time >= start) & (time <= end)
    points = time[inside]
    values = vdiff[inside]
    if len(points) < min_per_period * periods:
        raise ValueError(f"{len(points)} points for {periods} periods")
    widths = np.gradient(points)
    phase = 2 * math.pi * freq * points
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(points)])
    root = np.sqrt(widths)
    solution = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)[0]
    return 2e3 * math.hypot(solution[0], solution[1])


def decision(time, cmp, at, vdd):
    """Comparator output at a sample time, which must be a clean logic level."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"no sample of cmp at {at:.4g} s")
    value = float(np.interp(at, time, cmp))
    if abs(value) < 0.2 * vdd:
        return 0
    if abs(value - vdd) < 0.2 * vdd:
        return 1
    raise ValueError(f"cmp is {value:.3f} V at {at:.4g} s, neither 0 nor 1")


def flip_level(level_low, value_low, level_high, value_high):
    """Level where a detector difference that grows as level squared crosses zero.

    The two points give the line of the difference against level squared,
    and the flip is where that line crosses zero.
    """
    for level in (level_low, level_high):
        if not (level > 0 and math.isfinite(level)):
            raise ValueError(f"level {level} is not positive")
    if not (math.isfinite(value_low) and math.isfinite(value_high)):
        raise ValueError("a detector difference is not finite")
    if level_low == level_high or value_low == value_high:
        raise ValueError("the two points do not define a line")
    square = (value_high * level_low**2 - value_low * level_high**2) / (value_high - value_low)
    if square <= 0:
        raise ValueError("the difference does not cross zero at a positive level")
    return math.sqrt(square)


def edge_errors(flips):
    """Worst distance of any flip level from its edge, and each edge's worst signed error, in dB.

    flips maps each edge name to the list of its flip levels in mVpp.
    """
    edges = edge_levels()
    signed = {}
    for edge in EDGES:
        levels = flips.get(edge)
        if not levels:
            raise ValueError(f"no flip level for the {edge} edge")
        errors = [db(level / edges[edge]) for level in levels]
        signed[edge] = max(errors, key=abs)
    worst = max(abs(value) for value in signed.values())
    return worst, signed


def bit(lower, upper):
    """Step bit from the two strobes: above the lower threshold and below the upper one."""
    if lower not in (0, 1) or upper not in (0, 1):
        raise ValueError("a decision is neither 0 nor 1")
    return int(lower == 1 and upper == 0)


def expected_bit(level_mvpp):
    edges = edge_levels()
    return int(edges["lower"] <= level_mvpp <= edges["upper"])


class NoFlip(ValueError):
    """The decisions or the analog values give no flip level."""


def flip_bounds(points):
    """Highest level read as 0 and lowest level read as 1, in dB.

    points are (level_db, decision, value) of one edge at one phase.
    """
    zeros, ones = [], []
    for level, decision, _ in points:
        if decision not in (0, 1):
            raise ValueError("a decision is neither 0 nor 1")
        if not math.isfinite(level):
            raise ValueError(f"level {level} dB is not finite")
        (ones if decision else zeros).append(level)
    if not zeros or not ones:
        side = "below" if not zeros else "above"
        raise NoFlip(f"no step reads {side} the threshold")
    return max(zeros), min(ones)


def settled_flip(points, step_db=0.1, slack_db=0.03, fuzz_db=0.3):
    """Flip level in dB once decisions at most step_db apart bracket it, else None.

    Decisions that fall with level within fuzz_db give the end of that band
    farther from the edge (0 dB), so the error is never understated. A wider
    band means the decision is not a threshold at all.
    """
    low, high = flip_bounds(points)
    if high >= low:
        return (low + high) / 2 if high - low <= step_db + slack_db else None
    if low - high > fuzz_db:
        raise NoFlip(f"decisions fall with level over {high:+.2f} to {low:+.2f} dB")
    return max(low, high, key=abs)


def _crossing(first, second, threshold):
    """Level in dB where the line in level squared through two points reaches threshold, or nan."""
    slope = (second[2] - first[2]) / (10 ** (second[0] / 10) - 10 ** (first[0] / 10))
    if not (slope > 0 and math.isfinite(slope)):
        return math.nan
    square = 10 ** (first[0] / 10) + (threshold - first[2]) / slope
    return 10 * math.log10(square) if square > 0 else -math.inf


def next_centre(points, threshold=0.0, step_db=0.1, reach=1):
    """Centre in dB of the next probe pair, at step_db / 2 either side of it.

    The end of the decision bracket whose value is nearer the threshold is the
    anchor. A line in level squared through it and its nearest neighbour in
    level (or the other end of the bracket when none lies within 0.5 dB)
    gives the crossing, and the line through the bracket's two ends when that
    crossing lies outside the bracket while both ends' values agree with
    their decisions. The pair stays inside the bracket, its near probe at
    least reach * step_db / 2 from the end, so a biased value still gets there
    when reach doubles on each round that fails on the same side.
    """
    low, high = flip_bounds(points)
    if high <= low:
        raise NoFlip(f"decisions fall with level over {high:+.2f} to {low:+.2f} dB")
    below = [point for point in points if point[1] == 0 and point[0] == low][0]
    above = [point for point in points if point[1] == 1 and point[0] == high][0]
    anchor = min((below, above), key=lambda point: abs(point[2] - threshold))
    others = [point for point in points if 0.02 <= abs(point[0] - anchor[0]) <= 0.5]
    partner = min(others, key=lambda point: abs(point[0] - anchor[0])) if others else None
    if partner is None:
        partner = above if anchor is below else below
    centre = _crossing(anchor, partner, threshold)
    if not low < centre < high and below[2] < threshold < above[2]:
        # Both ends' values agree with their decisions, so the line through
        # the anchor leaves the bracket only because the value saturates
        # beside the anchor (the latch input at ss_cold, judge bench on
        # 0e8caa4), and the line through the bracket's ends is used.
        centre = _crossing(below, above, threshold)
    if math.isnan(centre):
        centre = (low + high) / 2
    margin = reach * step_db / 2
    if high - low < 2 * margin + step_db:
        return (low + high) / 2
    return min(max(centre, low + margin + step_db / 2), high - margin - step_db / 2)
