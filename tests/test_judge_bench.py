"""Judge bench's cases, estimates and flip search on synthetic steps with known answers."""

import importlib.util
import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
_spec = importlib.util.spec_from_file_location("judge_bench", os.path.join(ROOT, "benches", "judge_bench.py"))
judge_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(judge_bench)
judge_meas = judge_bench.judge_meas
EDGES = judge_meas.edge_levels()


def test_bit_cases_lie_1_5_db_from_the_edges():
    cases = judge_bench.bit_cases()
    assert len(cases) == 4 * judge_bench.PHASES + 1
    distances = sorted({round(min(abs(judge_meas.db(case["target"] / EDGES[edge])) for edge in EDGES), 6)
                        for case in cases})
    assert distances == [1.5]
    assert cases[-1]["offset"] > 0
    assert sum(judge_meas.expected_bit(case["target"]) for case in cases) == 2 * judge_bench.PHASES
    assert sorted({case["phase"] for case in cases}) == list(range(judge_bench.PHASES))


class Comparator:
    """Decisions that flip at known levels, with values that grow as level squared.

    threshold is the value at which the decision flips, so a nonzero one
    biases every estimate, and ripple adds a small error that depends on level.
    """

    def __init__(self, flips_db, threshold=0.0, ripple=0.0, level_error_db=0.0):
        self.flips = flips_db
        self.threshold = threshold
        self.ripple = ripple
        self.gain = 1.0004 * 10 ** (level_error_db / 20)
        self.runs = 0
        self.levels = []

    def value(self, edge, phase, level):
        flip = EDGES[edge] * 10 ** (self.flips[(edge, phase)] / 20)
        return 1e-6 * (level**2 - flip**2) + self.threshold + self.ripple * math.sin(300 * level)

    def steps(self, cases):
        steps = []
        for case in cases:
            step = dict(case)
            for edge in judge_meas.EDGES:
                level = case["target"] * self.gain
                value = self.value(edge, case["phase"], level)
                step[f"{edge}_level"] = level
                step[f"{edge}_latch"] = value
                step[edge] = int(level > EDGES[edge] * 10 ** (self.flips[(edge, case["phase"])] / 20))
            steps.append(step)
        return steps

    def run(self, cases, number):
        assert number == self.runs
        self.runs += 1
        self.levels += [(case["edge"], case["target"] * self.gain) for case in cases]
        return self.steps(cases)


def flips_with(lower, upper, swing=0.15):
    """Flip levels in dB that vary with phase at a period of 180 degrees."""
    return {(edge, phase): centre + swing * math.cos(math.pi * phase / 2 + 0.7)
            for edge, centre in (("lower", lower), ("upper", upper)) for phase in range(judge_bench.PHASES)}


def test_estimates_recover_each_flip():
    flips = flips_with(-0.3, 0.2)
    flips[("upper", 2)] = 1.2
    comparator = Comparator(flips)
    found = judge_bench.estimates(comparator.steps(judge_bench.bit_cases()))
    for key, flip in flips.items():
        assert judge_meas.db(found[key] / EDGES[key[0]]) == pytest.approx(flip, abs=1e-6)


def test_estimates_fail_without_a_bracketing_step():
    steps = Comparator(flips_with(0.0, 0.0)).steps(judge_bench.bit_cases())
    with pytest.raises(judge_bench.BenchError):
        judge_bench.estimates(steps[1:])


def test_estimates_give_no_flip_when_the_values_never_cross():
    steps = Comparator(flips_with(0.0, 0.0)).steps(judge_bench.bit_cases())
    for step in steps:
        step["lower_latch"] = -abs(step["lower_latch"]) - 1e-3
    with pytest.raises(judge_meas.NoFlip):
        judge_bench.estimates(steps)


def test_worst_key_moves_only_its_own_edge():
    estimated = {("lower", 0): 0.3, ("lower", 1): -0.25, ("upper", 0): 0.1, ("upper", 1): -0.6}
    for items in (list(estimated.items()), list(estimated.items())[::-1]):
        assert judge_bench.worst_key("lower", dict(items), {})[0] == ("lower", 0)
        assert judge_bench.worst_key("upper", dict(items), {})[0] == ("upper", 1)
        # the lower flip came out 0.2 dB under its estimate, so phase 1 is now the worst
        key, errors = judge_bench.worst_key("lower", dict(items), {("lower", 0): 0.1})
        assert key == ("lower", 1)
        assert errors[("lower", 1)] == pytest.approx(-0.45)
        assert judge_bench.worst_key("upper", dict(items), {("lower", 0): 0.1})[1][("upper", 1)] == -0.6


def test_open_key_leaves_ties_within_the_resolution():
    estimated = {("lower", 0): 0.3, ("lower", 1): -0.28}
    assert judge_bench.open_key("lower", estimated, {}) == (("lower", 0), 0.3)
    assert judge_bench.open_key("lower", estimated, {("lower", 0): 0.3}) is None
    assert judge_bench.open_key("lower", estimated, {("lower", 0): 0.25}) is None
    assert judge_bench.open_key("lower", estimated, {("lower", 0): 0.1}) == (("lower", 1), pytest.approx(-0.48))


def test_probe_cases_hold_each_edge_tone_for_the_whole_step():
    cases = judge_bench.probe_cases({"lower": (3, -0.4), "upper": (6, 0.25)}, 0)
    assert [(case["edge"], case["side"]) for case in cases] == [
        ("lower", "below"), ("lower", "above"), ("upper", "below"), ("upper", "above")]
    for case, sign in zip(cases, (-1, 1, -1, 1)):
        edge = case["edge"]
        assert case["phase"] == {"lower": 3, "upper": 6}[edge]
        centre = {"lower": -0.4, "upper": 0.25}[edge]
        assert judge_meas.db(case["target"] / EDGES[edge]) == pytest.approx(centre + 0.05 * sign)
    assert len(judge_bench.probe_cases({"upper": (5, -1.0)}, 1)) == 2


def test_level_offsets_take_each_edges_mean():
    steps = []
    for target, lower, upper in ((100.0, -0.1, 0.3), (200.0, -0.3, 0.1)):
        steps.append(dict(target=target, offset=0.0, lower_level=target * 10 ** (lower / 20),
                          upper_level=target * 10 ** (upper / 20)))
    steps.append(dict(target=100.0, offset=0.017, lower_level=50.0, upper_level=50.0))
    for order in (steps, steps[::-1]):
        offsets = judge_bench.level_offsets(order)
        assert offsets["lower"] == pytest.approx(-0.2)
        assert offsets["upper"] == pytest.approx(0.2)


def test_level_offsets_fail_without_a_level():
    with pytest.raises(judge_bench.BenchError):
        judge_bench.level_offsets([dict(target=100.0, offset=0.017, lower_level=90.0, upper_level=90.0)])
    with pytest.raises(judge_bench.BenchError):
        judge_bench.level_offsets([dict(target=100.0, offset=0.0, lower_level=float("nan"), upper_level=90.0)])


def test_probe_cases_move_each_target_by_its_own_offset():
    offsets = {"lower": -0.2, "upper": 0.1}
    cases = judge_bench.probe_cases({"lower": (1, -0.4), "upper": (2, 0.25)}, 0, offsets)
    for case, sign in zip(cases, (-1, 1, -1, 1)):
        edge = case["edge"]
        centre = {"lower": -0.4, "upper": 0.25}[edge]
        assert judge_meas.db(case["target"] / EDGES[edge]) == pytest.approx(centre + 0.05 * sign - offsets[edge])


def test_search_lands_probes_on_their_centres_under_a_level_error():
    flips = flips_with(-0.1, 0.2)
    comparator = Comparator(flips, level_error_db=-0.21)
    steps = comparator.steps(judge_bench.bit_cases())
    estimated = {key: judge_meas.db(level / EDGES[key[0]]) for key, level in judge_bench.estimates(steps).items()}
    offsets = judge_bench.level_offsets(steps)
    assert offsets["lower"] == pytest.approx(-0.21 + 20 * math.log10(1.0004))
    found, errors, rounds = judge_bench.search(estimated, judge_bench.observations(steps, EDGES), comparator.run,
                                               offsets)
    assert rounds <= judge_bench.MAX_ROUNDS
    for key, flip in found.items():
        assert flip == pytest.approx(flips[key], abs=judge_bench.PROBE_DB / 2 + 0.01)
    # every probe landed within 0.1 dB of a flip of its edge, not 0.2 dB under it
    for edge, level in comparator.levels:
        nearest = min(abs(judge_meas.db(level / EDGES[edge]) - flip) for key, flip in flips.items() if key[0] == edge)
        assert nearest < 0.1


@pytest.mark.parametrize("lower, upper, threshold", [(0.05, -0.1, 0.0), (-0.35, -1.3, 3e-4), (0.6, -0.9, -3e-4)])
def test_search_brackets_the_worst_flips(lower, upper, threshold):
    flips = flips_with(lower, upper)
    comparator = Comparator(flips, threshold=threshold, ripple=2e-5)
    steps = comparator.steps(judge_bench.bit_cases())
    estimated = {key: judge_meas.db(level / EDGES[key[0]]) for key, level in judge_bench.estimates(steps).items()}
    found, errors, rounds = judge_bench.search(estimated, judge_bench.observations(steps, EDGES), comparator.run)
    assert rounds <= judge_bench.MAX_ROUNDS
    for edge in judge_meas.EDGES:
        true = max((flips[(edge, phase)] for phase in range(judge_bench.PHASES)), key=abs)
        worst = max((errors[(edge, phase)] for phase in range(judge_bench.PHASES)), key=abs)
        assert worst == pytest.approx(true, abs=judge_bench.PROBE_DB / 2 + judge_bench.TIE_DB)
    for key, flip in found.items():
        assert flip == pytest.approx(flips[key], abs=judge_bench.PROBE_DB / 2 + 0.01)


@pytest.mark.parametrize("key, flip", [(("upper", 3), 1.8), (("lower", 2), -1.6)])
def test_search_gives_no_flip_beyond_the_bit_steps(key, flip):
    flips = flips_with(0.0, 0.0)
    flips[key] = flip
    comparator = Comparator(flips)
    steps = comparator.steps(judge_bench.bit_cases())
    estimated = {key: judge_meas.db(level / EDGES[key[0]]) for key, level in judge_bench.estimates(steps).items()}
    with pytest.raises(judge_meas.NoFlip, match=f"{key[0]} flip at {judge_bench.PHASE_STEP_DEG * key[1]} degrees"):
        judge_bench.search(estimated, judge_bench.observations(steps, EDGES), comparator.run)
    assert comparator.runs == 0


def test_search_gives_no_flip_when_a_decision_never_changes():
    flips = flips_with(0.0, 0.0)
    comparator = Comparator(flips)
    steps = comparator.steps(judge_bench.bit_cases())
    estimated = {key: judge_meas.db(level / EDGES[key[0]]) for key, level in judge_bench.estimates(steps).items()}
    for step in steps:
        step["lower"] = 0
    with pytest.raises(judge_meas.NoFlip):
        judge_bench.search(estimated, judge_bench.observations(steps, EDGES), comparator.run)


def test_stimulus_has_the_sequencer_timing():
    text = judge_bench.stimulus(judge_bench.bit_cases()[:2], 1.2, bits=False)
    start = judge_bench.FIRST_STEP + judge_bench.STEP
    assert f"{start + 80 * 250e-9 + 0.2e-9:.12g} 0" in text
    assert f"{start + 144 * 250e-9 + 0.2e-9:.12g} 0" in text
    assert "wrdata judge.dat" in text
    assert "trtol" not in text
    assert math.isclose(judge_bench.STEP, 40e-6)
    assert "option trtol=20" in judge_bench.stimulus(judge_bench.bit_cases()[:2], 1.2, bits=True)


def test_stimulus_warms_up_as_the_sequencer_does():
    cases = judge_bench.probe_cases({"lower": (3, 0.0)}, 0)
    lines = judge_bench.stimulus(cases, 1.2, bits=False).splitlines()
    enable = judge_bench.ENABLE_AT
    first = judge_bench.FIRST_STEP
    assert math.isclose(first - enable, 32 * judge_bench.CLOCK)
    rst = [line for line in lines if line.startswith("Vrst ")][0]
    release = first + judge_bench.RESET_CLOCKS * judge_bench.CLOCK + 0.2e-9 - judge_bench.EDGE
    assert f"PWL(0 0 {enable + 0.2e-9:.12g} 0 {enable + 0.2e-9 + judge_bench.EDGE:.12g} 1.2 {release:.12g} 1.2 " in rst
    tap0 = [line for line in lines if line.startswith("Vtap0 ")][0]
    assert f"PWL(0 0 {enable:.12g} 0 {enable + judge_bench.EDGE:.12g} 1.2 " in tap0
    amp = [line for line in lines if line.startswith("Vamp")][0]
    assert f"{first:.12g} 0 {first + judge_bench.EDGE:.12g} {cases[0]['target'] / 2e3:.12g}" in amp
    assert f"{first + judge_bench.STEP + judge_bench.EDGE:.12g} {cases[1]['target'] / 2e3:.12g}" in amp
    ten = [line for line in lines if line.startswith("Vten ")][0]
    assert f"{judge_bench.step_start(len(cases)):.12g} 1.2 " in ten


def line_level(lines, name, time):
    """Level of a PWL source of the stimulus at a time."""
    text = [line for line in lines if line.startswith(f"V{name} ")][0]
    numbers = [float(value) for value in text.split("PWL(")[1].rstrip(")").split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_chop_follows_the_sequencer_count():
    cases = judge_bench.bit_cases()[:3]
    lines = judge_bench.stimulus(cases, 1.2, bits=False).splitlines()
    clock = judge_bench.CLOCK
    enable = judge_bench.ENABLE_AT
    for number in range(32):
        assert line_level(lines, "chop", enable + (number + 0.5) * clock) == 0
    for step in range(len(cases)):
        for count in range(160):
            high = count % 2 == 0 and (64 <= count <= 79 or 128 <= count <= 143)
            level = line_level(lines, "chop", judge_bench.step_start(step) + (count + 0.5) * clock)
            assert level == pytest.approx(1.2 * high)
    stop = judge_bench.step_start(len(cases))
    assert line_level(lines, "chop", stop + 10e-6) == 0


class FakeNgspice:
    """ngspice that stops on its time step in the runs listed, and otherwise writes a table."""

    def __init__(self, stops):
        self.stops = stops
        self.loose = []
        self.relaxed = []

    def __call__(self, command, cwd, stdout, stderr):
        with open(os.path.join(cwd, "judge_steps.inc")) as handle:
            text = handle.read()
        self.loose.append("option trtol=20" in text)
        self.relaxed.append(judge_bench.RELAXED_OPTIONS in text)
        if len(self.loose) in self.stops:
            stdout.write("doAnalyses: TRAN:  Timestep too small; time = 0.000799001\n")
            return subprocess.CompletedProcess(command, 1)
        with open(os.path.join(cwd, "judge.dat"), "w") as handle:
            handle.write("time v(cmp)\n0 0\n1e-6 1.2\n")
        stdout.write("judge_done\n")
        return subprocess.CompletedProcess(command, 0)


def test_a_loose_run_that_stops_on_its_time_step_runs_again_tight(monkeypatch, tmp_path):
    fake = FakeNgspice(stops={1})
    monkeypatch.setattr(judge_bench.subprocess, "run", fake)
    table = judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=True, tag="bits")
    assert fake.loose == [True, False]
    assert fake.relaxed == [False, False]
    assert list(table["v(cmp)"]) == [0, 1.2]
    assert (tmp_path / "judge_bits_tight.dat").exists()


def test_a_tight_run_that_stops_runs_again_relaxed(monkeypatch, tmp_path):
    fake = FakeNgspice(stops={1, 2})
    monkeypatch.setattr(judge_bench.subprocess, "run", fake)
    table = judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=True, tag="bits")
    assert fake.loose == [True, False, False]
    assert fake.relaxed == [False, False, True]
    assert list(table["v(cmp)"]) == [0, 1.2]
    assert (tmp_path / "judge_bits_tight_relaxed.dat").exists()


def test_a_relaxed_run_that_stops_fails(monkeypatch, tmp_path):
    fake = FakeNgspice(stops={1, 2, 3})
    monkeypatch.setattr(judge_bench.subprocess, "run", fake)
    with pytest.raises(judge_bench.BenchError):
        judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=True, tag="bits")
    assert fake.relaxed == [False, False, True]


def test_a_probe_run_that_stops_runs_once_more_relaxed(monkeypatch, tmp_path):
    fake = FakeNgspice(stops={1})
    monkeypatch.setattr(judge_bench.subprocess, "run", fake)
    judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=False, tag="probe0")
    assert fake.loose == [False, False]
    assert fake.relaxed == [False, True]
    fake = FakeNgspice(stops={1, 2})
    monkeypatch.setattr(judge_bench.subprocess, "run", fake)
    with pytest.raises(judge_bench.BenchError):
        judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=False, tag="probe1")
    assert fake.relaxed == [False, True]


def test_a_run_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    def broken(command, cwd, stdout, stderr):
        stdout.write("Error: no such subcircuit\n")
        broken.calls += 1
        return subprocess.CompletedProcess(command, 1)
    broken.calls = 0
    monkeypatch.setattr(judge_bench.subprocess, "run", broken)
    with pytest.raises(judge_bench.BenchError):
        judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=True, tag="bits")
    assert broken.calls == 1


def test_print_stops_counts_the_runs_that_stopped(monkeypatch, tmp_path, capsys):
    fake = FakeNgspice(stops={1, 2})
    monkeypatch.setattr(judge_bench.subprocess, "run", fake)
    judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=True, tag="bits")
    judge_bench.simulate("deck.sp", str(tmp_path), judge_bench.bit_cases()[:2], 1.2, bits=False, tag="probe0")
    judge_bench.print_stops(str(tmp_path))
    assert "time_step_stops = 2" in capsys.readouterr().out


def test_read_steps_fails_on_a_missing_vector():
    time = np.arange(0, 100e-6, 20e-9)
    table = {"time": time, "v(cmp)": 0 * time, "v(outp)": 0 * time, "v(outn)": 0 * time}
    with pytest.raises(KeyError):
        judge_bench.read_steps(table, judge_bench.bit_cases()[:1], 1.2)


def fake_bench(monkeypatch, tmp_path, comparator, failing=None):
    """The bench's main with the simulator replaced by a comparator model."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    stop = judge_bench.step_start(len(judge_bench.bit_cases()) + 1) + judge_bench.IDLE_WAIT + judge_bench.IDLE_WINDOW
    time = np.linspace(0, stop, 20000)
    table = {"time": time, "i(vpath)": 40e-6 + 0 * time, "i(vvctrl)": 1e-11 + 0 * time}

    def simulate(deck, folder, cases, vdd, bits, tag):
        if tag == failing:
            raise judge_bench.BenchError(f"ngspice failed in run {tag}")
        return table

    monkeypatch.setattr(judge_bench, "run_deck", lambda root, folder: "judge_run.sp")
    monkeypatch.setattr(judge_bench, "simulate", simulate)
    monkeypatch.setattr(judge_bench, "read_steps", lambda table, cases, vdd: comparator.steps(cases))


def test_bench_prints_the_edge_error(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, Comparator(flips_with(-0.2, 0.4)))
    assert judge_bench.command() == 0
    out = capsys.readouterr().out
    assert "wrong_decisions = 0" in out
    worst = float(out.split("judge_edge_error_db = ")[1].split()[0])
    assert worst == pytest.approx(0.55, abs=0.1)


def test_bench_without_a_flip_prints_the_bits_and_exits_0(monkeypatch, tmp_path, capsys):
    comparator = Comparator(flips_with(0.0, 0.0))
    steps = comparator.steps

    def stuck(cases):
        found = steps(cases)
        for step in found:
            step["lower"] = 0
            step["lower_latch"] = -1e-3
        return found

    comparator.steps = stuck
    fake_bench(monkeypatch, tmp_path, comparator)
    assert judge_bench.command() == 0
    captured = capsys.readouterr()
    assert f"wrong_decisions = {2 * judge_bench.PHASES}" in captured.out
    assert "judge_edge_error_db" not in captured.out
    assert "no flip level" in captured.err


@pytest.mark.parametrize("failing", ["bits", "probe0"])
def test_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys, failing):
    fake_bench(monkeypatch, tmp_path, Comparator(flips_with(-0.2, 0.4)), failing=failing)
    assert judge_bench.command() == 1
    assert "judge_edge_error_db" not in capsys.readouterr().out
