"""Judge bench's cases, estimates and choice of probes on synthetic steps with known answers."""

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
_spec = importlib.util.spec_from_file_location("judge_bench", os.path.join(ROOT, "benches", "judge_bench.py"))
judge_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(judge_bench)
judge_meas = judge_bench.judge_meas


def test_bit_cases_lie_1_5_db_from_the_edges():
    cases = judge_bench.bit_cases()
    edges = judge_meas.edge_levels()
    assert len(cases) == 4 * judge_bench.PHASES + 1
    distances = sorted({round(min(abs(judge_meas.db(case["lower_target"] / edges[edge])) for edge in edges), 6)
                        for case in cases})
    assert distances == [1.5]
    assert cases[-1]["offset"] > 0
    assert sum(judge_meas.expected_bit(case["lower_target"]) for case in cases) == 2 * judge_bench.PHASES


def synthetic_steps(flips):
    """Bit steps whose second-stage values follow level squared minus the flip squared."""
    steps = []
    for case in judge_bench.bit_cases()[:-1]:
        step = dict(case)
        for edge in judge_meas.EDGES:
            level = case[f"{edge}_target"]
            step[f"{edge}_level"] = level
            step[f"{edge}_x2"] = 2e-6 * (level**2 - flips[(edge, case["phase"])] ** 2)
        steps.append(step)
    return steps


def test_estimates_recover_each_flip():
    flips = {(edge, phase): judge_meas.edge_levels()[edge] * 10 ** ((0.1 * phase - 0.3) / 20)
             for edge in judge_meas.EDGES for phase in range(judge_bench.PHASES)}
    flips[("upper", 2)] = judge_meas.edge_levels()["upper"] * 10 ** (1.2 / 20)
    found = judge_bench.estimates(synthetic_steps(flips))
    for key, level in flips.items():
        assert found[key] == pytest.approx(level, rel=1e-9)


def test_estimates_fail_without_a_bracketing_step():
    flips = {(edge, phase): 150.0 for edge in judge_meas.EDGES for phase in range(judge_bench.PHASES)}
    steps = synthetic_steps(flips)
    with pytest.raises(judge_bench.BenchError):
        judge_bench.estimates(steps[1:])


def test_worst_open_picks_each_edge_worst_in_both_orders():
    errors = {("lower", 0): 0.2, ("lower", 1): -0.6, ("upper", 0): 0.9, ("upper", 1): 0.1}
    for items in (list(errors.items()), list(errors.items())[::-1]):
        assert judge_bench.worst_open(dict(items), set()) == [0, 1]
        assert judge_bench.worst_open(dict(items), {("lower", 1)}) == [0]
        assert judge_bench.worst_open(dict(items), {("lower", 1), ("upper", 0)}) == []


def test_stimulus_has_the_sequencer_timing():
    text = judge_bench.stimulus(judge_bench.bit_cases()[:2], 1.2, idle=False)
    start = judge_bench.FIRST_STEP
    assert f"{start + 80 * 250e-9 + 0.2e-9:.12g} 0" in text
    assert f"{start + 144 * 250e-9 + 0.2e-9:.12g} 0" in text
    assert "wrdata judge.dat" in text
    assert math.isclose(judge_bench.STEP, 40e-6)


def test_read_steps_fails_on_a_missing_vector():
    time = np.arange(0, 100e-6, 20e-9)
    table = {"time": time, "v(cmp)": 0 * time, "v(outp)": 0 * time, "v(outn)": 0 * time}
    with pytest.raises(KeyError):
        judge_bench.read_steps(table, judge_bench.bit_cases()[:1], 1.2)
