"""Tone placement, edge margins and decisions of the near-edge bench, with the simulations stubbed."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from benches import near_edge  # noqa: E402
from model.model_bench import BenchError  # noqa: E402

LOWER = 160 / 10 ** (3 / 20)
UPPER = 160 * 10 ** (3 / 20)
SUPPLY = 1.2
STEP_S = 40e-6


def db(ratio):
    return 20 * math.log10(ratio)


# tone placement

FALLING = [46.1, 42.8, 39.2, 35.4, 31.5, 27.5, 23.4, 19.2]
ABOVE_UPPER, BELOW_UPPER = UPPER * 10 ** (1.5 / 20), UPPER / 10 ** (1.5 / 20)
ABOVE_LOWER, BELOW_LOWER = LOWER * 10 ** (1.5 / 20), LOWER / 10 ** (1.5 / 20)
EXPECTED = [ABOVE_UPPER, BELOW_UPPER] * 2 + [ABOVE_LOWER, BELOW_LOWER] * 2
RIGHT = [0, 1, 0, 1, 1, 0, 1, 0]


def test_targets_sit_one_and_a_half_db_either_side_of_each_edge():
    targets = near_edge.step_targets(FALLING)
    assert targets == pytest.approx(EXPECTED, rel=1e-12)
    assert targets[7] == pytest.approx(95.31, abs=0.01)
    assert targets[0] == pytest.approx(268.61, abs=0.01)
    offsets = [db(targets[k] / edge) for k, edge in enumerate([UPPER] * 4 + [LOWER] * 4)]
    assert offsets == pytest.approx([1.5, -1.5] * 4, abs=1e-9)


def test_the_upper_edge_goes_to_the_steps_with_most_gain_in_both_orders():
    rising = near_edge.step_targets(FALLING[::-1])
    assert rising == pytest.approx(EXPECTED[::-1], rel=1e-12)
    shuffled = [FALLING[k] for k in (3, 7, 0, 5, 1, 6, 2, 4)]
    targets = near_edge.step_targets(shuffled)
    assert targets == pytest.approx([EXPECTED[k] for k in (3, 7, 0, 5, 1, 6, 2, 4)], rel=1e-12)


def test_tones_from_known_gains():
    gains = [44.0, 42.7, 41.3, 40.0, 38.5, 37.1, 35.6, 34.1]
    targets = [160.0] * 8
    tones = near_edge.place_tones(gains, targets)

    # 40 dB and 160 mVpp at the output need 1.6 mVpp at the source
    assert tones[3] == pytest.approx(1.6e-3, rel=1e-9)
    for gain, tone in zip(gains, tones):
        assert db(0.160 / tone) == pytest.approx(gain, abs=1e-9)
    assert tones == sorted(tones)


def test_a_lower_gain_gets_a_larger_tone_in_both_orders():
    targets = [100.0] * 8
    twice = 30 + db(2)
    rising = near_edge.place_tones([30, twice] * 4, targets)
    falling = near_edge.place_tones([twice, 30] * 4, targets)
    assert rising[0] == pytest.approx(2 * rising[1], rel=1e-9)
    assert falling[1] == pytest.approx(2 * falling[0], rel=1e-9)


@pytest.mark.parametrize("gains", [
    [40] * 7,
    [40] * 7 + [float("nan")],
    [40] * 7 + ["forty"],
    None,
])
def test_garbled_gains_fail(gains):
    with pytest.raises(BenchError):
        near_edge.place_tones(gains, [160.0] * 8)
    with pytest.raises(BenchError):
        near_edge.step_targets(gains)


def test_first_correction_scales_by_target_over_level():
    assert near_edge.next_tone([(1e-3, 150.0)], 160.0) == pytest.approx(1e-3 * 160 / 150)
    assert near_edge.next_tone([(1e-3, 80.0)], 160.0) == pytest.approx(2e-3)
    assert near_edge.next_tone([(1e-3, 320.0)], 160.0) == pytest.approx(0.5e-3)


def test_later_corrections_follow_the_measured_slope():
    # 6 dB more tone gave 3 dB more level, so 1 dB short needs 2 dB more tone
    history = [(1e-3, 100.0), (2e-3, 100.0 * 2 ** 0.5)]
    target = history[-1][1] * 10 ** (1 / 20)
    assert db(near_edge.next_tone(history, target) / 2e-3) == pytest.approx(2.0, abs=1e-9)
    above = history[-1][1] / 10 ** (1 / 20)
    assert db(near_edge.next_tone(history, above) / 2e-3) == pytest.approx(-2.0, abs=1e-9)


def test_a_level_that_falls_with_more_tone_takes_the_least_slope():
    history = [(1e-3, 150.0), (2e-3, 140.0)]
    assert near_edge.next_tone(history, 150.0) == pytest.approx(2e-3 * (150 / 140) ** 4)


@pytest.mark.parametrize("history", [[], [(1e-3, 0.0)], [(1e-3, float("nan"))], [(-1e-3, 100.0)], [(1e-3, "garbled")]])
def test_a_garbled_check_fails_the_correction(history):
    with pytest.raises(BenchError):
        near_edge.next_tone(history, 160.0)


def compressing(ceiling_mvpp, gain_db=20.0):
    """Levels of a stage whose output saturates softly at ceiling_mvpp."""
    def levels(root, folder, supply, tones, number):
        seen.append(sorted(tones))
        return {k: ceiling_mvpp * math.tanh(tone * 1e3 * 10 ** (gain_db / 20) / ceiling_mvpp)
                for k, tone in tones.items()}
    seen = []
    return levels, seen


def test_settling_reaches_a_compressed_target_and_checks_only_the_steps_left(monkeypatch):
    levels, seen = compressing(160.0)
    monkeypatch.setattr(near_edge, "step_levels", levels)
    targets = [95.0, 100.0, 120.0, 130.0, 1.0, 2.0, 3.0, 4.0]
    first = near_edge.place_tones([20.0] * 8, targets)
    tones, checks = near_edge.settle_tones(ROOT, "", SUPPLY, first, targets)
    for tone, target in zip(tones, targets):
        level = 160.0 * math.tanh(tone * 1e4 / 160.0)
        assert abs(db(level / target)) <= near_edge.CHECK_TOLERANCE_DB
    assert seen[0] == list(range(8))
    assert all(k < 4 for k in seen[-1])
    assert checks[4:] == [1] * 4
    assert max(checks) <= near_edge.CHECK_ROUNDS


def test_a_target_beyond_saturation_fails_before_the_whole_circuit_runs(monkeypatch):
    levels, seen = compressing(160.0)
    monkeypatch.setattr(near_edge, "step_levels", levels)
    targets = [95.0] * 7 + [268.6]
    with pytest.raises(BenchError, match="step 7"):
        near_edge.settle_tones(ROOT, "", SUPPLY, near_edge.place_tones([20.0] * 8, targets), targets)
    assert len(seen) == near_edge.CHECK_ROUNDS


@pytest.mark.parametrize("answers, kept", [
    ([200.0, 190.0, 185.0], 0),
    ([150.0, 145.0, 157.0], 3),
])
def test_settling_keeps_the_nearest_checked_tone_in_both_orders(monkeypatch, answers, kept):
    # Step 0 never comes within the check tolerance, and every other step does at once
    seen = {0: []}
    answers = iter(answers)

    def levels(root, folder, supply, tones, number):
        seen[0].append(tones[0])
        if number == 0:
            return {k: 155.0 if k == 0 else 160.0 for k in tones}
        return {0: next(answers)}

    monkeypatch.setattr(near_edge, "step_levels", levels)
    tones, checks = near_edge.settle_tones(ROOT, "", SUPPLY, [1e-3] * 8, [160.0] * 8)
    assert tones[0] == seen[0][kept]
    assert tones[1:] == [1e-3] * 7
    assert checks == [near_edge.CHECK_ROUNDS] + [1] * 7


def test_a_check_that_drops_a_step_fails(monkeypatch):
    monkeypatch.setattr(near_edge, "step_levels", lambda root, folder, supply, tones, number:
                        {k: 160.0 for k in tones if k != 3})
    with pytest.raises(BenchError):
        near_edge.settle_tones(ROOT, "", SUPPLY, [1e-3] * 8, [160.0] * 8)


# edge margin and decisions

SIDES = [BELOW_LOWER, ABOVE_LOWER, BELOW_UPPER, ABOVE_UPPER] * 2

@pytest.mark.parametrize("level, margin", [
    (100.0, db(100 / LOWER)),
    (250.0, db(UPPER / 250)),
    (120.0, db(120 / LOWER)),
    (210.0, db(UPPER / 210)),
    (160.0, 3.0),
])
def test_margin_from_the_nearer_edge(level, margin):
    assert near_edge.edge_margin_db(level) == pytest.approx(margin, abs=1e-9)


def test_margin_signs():
    assert near_edge.edge_margin_db(100) == pytest.approx(-1.0816, abs=1e-3)
    assert near_edge.edge_margin_db(250) == pytest.approx(-0.8757, abs=1e-3)
    assert near_edge.edge_margin_db(120) > 0
    assert near_edge.edge_margin_db(210) > 0


@pytest.mark.parametrize("level", [0, -100, float("nan"), "garbled", None])
def test_a_bad_level_has_no_margin(level):
    with pytest.raises(BenchError):
        near_edge.edge_margin_db(level)


@pytest.mark.parametrize("reverse", [False, True])
def test_decisions_count_bits_against_the_side(reverse):
    levels = list(SIDES)
    right = [0, 1, 1, 0, 0, 1, 1, 0]
    bits = [0, 1, 0, 0, 1, 1, 1, 1]
    if reverse:
        levels, right, bits = levels[::-1], right[::-1], bits[::-1]
    assert near_edge.wrong_decisions(levels, right, list(range(8)), 8) == 0
    assert near_edge.wrong_decisions(levels, bits, list(range(8)), 8) == 3


def test_a_stuck_comparator_misses_the_inside_steps():
    levels = list(SIDES)
    assert near_edge.wrong_decisions(levels, [0] * 8, list(range(8)), 8) == 4
    assert near_edge.wrong_decisions(levels, [1] * 8, list(range(8)), 8) == 4


def test_steps_not_judged_count_as_wrong():
    levels = list(SIDES)
    bits = [0, 1, 1, 0, 0, 1, None, None]
    assert near_edge.wrong_decisions(levels, bits, list(range(6)), 6) == 2
    assert near_edge.wrong_decisions(levels, bits, list(range(6)), 0) == 8


@pytest.mark.parametrize("judged, bits", [
    ([0, 8], [0] * 8),
    ([0, 1], [0, None] + [0] * 6),
    ([0, 1], [0, 2] + [0] * 6),
])
def test_judging_without_a_level_or_bit_fails(judged, bits):
    with pytest.raises(BenchError):
        near_edge.wrong_decisions(SIDES, bits, judged, len(judged))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_placement_picks_the_largest_miss_in_both_orders(reverse):
    targets = [100.0, 200.0]
    levels = [100.0 * 10 ** (0.2 / 20), 200.0 / 10 ** (0.7 / 20)]
    if reverse:
        targets, levels = targets[::-1], levels[::-1]
    step, error = near_edge.worst_placement(levels, targets)
    assert step == (0 if reverse else 1)
    assert error == pytest.approx(-0.7, abs=1e-9)


def test_worst_placement_needs_levels():
    with pytest.raises(BenchError):
        near_edge.worst_placement([], [100.0])
    with pytest.raises(BenchError):
        near_edge.worst_placement([100.0, 0.0], [100.0, 100.0])


# deck assembly

def make_root(tmp_path, whole_text=None):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "cells").mkdir()
    with open(os.path.join(ROOT, "benches", "whole.sp")) as handle:
        text = handle.read()
    (root / "benches" / "whole.sp").write_text(whole_text(text) if whole_text else text)
    with open(os.path.join(ROOT, "cells", "helvane_vga.spice")) as handle:
        (root / "cells" / "helvane_vga.spice").write_text(handle.read())
    folder = tmp_path / "run"
    folder.mkdir()
    return str(root), str(folder)


def test_whole_deck_takes_the_near_edge_tones(tmp_path, monkeypatch):
    root, folder = make_root(tmp_path)
    seen = {}

    def fake_run_deck(source, name, run_folder, tables=()):
        with open(source) as handle:
            seen["deck"] = handle.read().splitlines()
        return [{"time": np.zeros(2)}]

    monkeypatch.setattr(near_edge, "run_deck", fake_run_deck)
    near_edge.whole_run(root, folder, [1e-3 * (k + 1) for k in range(8)])
    assert near_edge.whole_time_step_stops(folder) == 0
    deck = seen["deck"]
    assert deck[0].startswith("Helvane near-edge")
    assert f".include {folder}/near_edge_tones.inc" in deck
    assert f".include {folder}/helvane_vga.spice" in deck
    assert near_edge.TONE_INCLUDE not in deck

    top = open(os.path.join(folder, "helvane_vga.spice")).read()
    assert "sg13g2_stdcell.spice" not in top
    assert "$ROOT" not in top and f"{root}/build/rtl/helvane_seq_cosim.vvp" in top
    tones = open(os.path.join(folder, "near_edge_tones.inc")).read()
    assert ".param tone0 = 1.000000e-03" in tones
    assert ".param tone7 = 8.000000e-03" in tones


def stopping_run_deck(seen, stops, message="doAnalyses: TRAN:  Timestep too small; time = 0.000191766\n"):
    """run_deck that stops with message in its log for the first stops calls, and records each deck."""
    def fake(source, name, run_folder, tables=()):
        with open(source) as handle:
            seen.append(handle.read().splitlines())
        if len(seen) <= stops:
            with open(os.path.join(run_folder, f"{name}.log"), "w") as handle:
                handle.write(message + "Error: incomplete or empty netlist\n")
            raise BenchError(f"{name}: Error: incomplete or empty netlist")
        return [{"time": np.zeros(2)}]
    return fake


def test_a_whole_run_that_stops_on_its_time_step_runs_once_more_relaxed(tmp_path, monkeypatch):
    root, folder = make_root(tmp_path)
    seen = []
    monkeypatch.setattr(near_edge, "run_deck", stopping_run_deck(seen, 1))
    near_edge.whole_run(root, folder, [1e-3] * 8)
    assert len(seen) == 2
    assert near_edge.whole_time_step_stops(folder) == 1
    assert near_edge.RELAXED_OPTIONS not in seen[0]
    assert seen[1][1] == near_edge.RELAXED_OPTIONS
    assert seen[1][:1] + seen[1][2:] == seen[0]


def test_a_relaxed_whole_run_that_stops_fails(tmp_path, monkeypatch):
    root, folder = make_root(tmp_path)
    seen = []
    monkeypatch.setattr(near_edge, "run_deck", stopping_run_deck(seen, 2))
    with pytest.raises(BenchError):
        near_edge.whole_run(root, folder, [1e-3] * 8)
    assert len(seen) == 2


def test_a_whole_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    root, folder = make_root(tmp_path)
    seen = []
    monkeypatch.setattr(near_edge, "run_deck", stopping_run_deck(seen, 1, message="Error: unknown subckt\n"))
    with pytest.raises(BenchError):
        near_edge.whole_run(root, folder, [1e-3] * 8)
    assert len(seen) == 1


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(near_edge.TONE_INCLUDE + "\n", ""),
    lambda text: text.replace(near_edge.TOP_INCLUDE + "\n", ""),
    lambda text: text + near_edge.TONE_INCLUDE + "\n",
])
def test_a_whole_deck_without_its_includes_fails(tmp_path, monkeypatch, garble):
    root, folder = make_root(tmp_path, garble)
    monkeypatch.setattr(near_edge, "run_deck", lambda *args, **kwargs: pytest.fail("the deck ran"))
    with pytest.raises(BenchError):
        near_edge.whole_run(root, folder, [1e-3] * 8)


def test_a_short_gain_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(near_edge, "_run", lambda *args: [{"step": np.arange(7.0), "gain_db": np.full(7, 40.0)}])
    with pytest.raises(BenchError):
        near_edge.step_gains(ROOT, str(tmp_path), SUPPLY)


def test_a_check_table_without_its_vector_fails(tmp_path, monkeypatch):
    time = np.arange(0, 6e-6, 1e-8)
    tables = [{"time": time, "vout": 0.08 * np.sin(2 * math.pi * 1e6 * time)} for _ in range(8)]
    tables[5] = {"time": time}
    monkeypatch.setattr(near_edge, "_run", lambda *args: tables)
    with pytest.raises(BenchError):
        near_edge.step_levels(ROOT, str(tmp_path), SUPPLY, {k: 1e-3 for k in range(8)}, 0)


def test_check_levels_from_known_sines(tmp_path, monkeypatch):
    time = np.arange(0, 6e-6 + 1e-9, 1e-8)
    amplitudes = [0.05 * (k + 1) for k in range(8)]
    tables = [{"time": time, "vout": a * np.sin(2 * math.pi * 1e6 * time + k)} for k, a in enumerate(amplitudes)]
    monkeypatch.setattr(near_edge, "_run", lambda *args: tables)
    levels = near_edge.step_levels(ROOT, str(tmp_path), SUPPLY, {k: 1e-3 for k in range(8)}, 0)
    assert [levels[k] for k in range(8)] == pytest.approx([2e3 * a for a in amplitudes], rel=1e-3)


def test_a_check_of_some_steps_holds_only_their_taps(tmp_path, monkeypatch):
    seen = {}

    def fake_run(root, folder, name, control, tables):
        seen["control"], seen["tables"] = control, tables
        time = np.arange(0, 6e-6 + 1e-9, 1e-8)
        return [{"time": time, "vout": (0.05 + 0.1 * n) * np.sin(2 * math.pi * 1e6 * time)} for n in range(len(tables))]

    monkeypatch.setattr(near_edge, "_run", fake_run)
    levels = near_edge.step_levels(ROOT, str(tmp_path), SUPPLY, {6: 4e-3, 2: 1e-3}, 3)
    assert seen["tables"] == ["near_edge_check3_step2.txt", "near_edge_check3_step6.txt"]
    assert levels == pytest.approx({2: 100.0, 6: 300.0}, rel=1e-3)
    taps = [line for line in seen["control"] if line.startswith("alter vtap") and not line.endswith("= 0")]
    assert taps == ["alter vtap2 dc = 1.2", "alter vtap6 dc = 1.2"]
    assert "alter @vsp[sin] = [ 0 1.000000e-03 1e+06 ]" in seen["control"]


# the whole bench on a synthetic run

def whole_table(levels_mvpp, bits, done=1):
    time = np.arange(0, 8 * STEP_S + 5e-6, 10e-9)
    step = np.minimum((time // STEP_S).astype(int), 7)
    into = time - step * STEP_S
    vout = np.asarray(levels_mvpp)[step] / 2e3 * np.sin(2 * math.pi * 1e6 * time + step * math.pi / 2)
    table = {
        "time": time, "vout": vout, "vin": vout / 100,
        "rst": np.where(into < 4e-6, SUPPLY, 0.0),
        "strobe": np.where(((into >= 20e-6) & (into < 20.25e-6)) | ((into >= 36e-6) & (into < 36.25e-6)), SUPPLY, 0.0),
        "done": np.full_like(time, done * SUPPLY),
    }
    for k in range(8):
        table[f"word{k}"] = np.full_like(time, bits[k] * SUPPLY)
    return table


def run_main(monkeypatch, tmp_path, capsys, levels, bits, done=1):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setattr(near_edge, "step_gains", lambda *args: [40.0 - k for k in range(8)])
    monkeypatch.setattr(near_edge, "step_levels", lambda root, folder, supply, tones, number:
                        {k: tone * 1e3 * 10 ** ((40.0 - k) / 20) for k, tone in tones.items()})
    monkeypatch.setattr(near_edge, "whole_run", lambda *args: whole_table(levels, bits, done))
    near_edge.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_main_prints_margins_bits_and_no_wrong_decision(monkeypatch, tmp_path, capsys):
    figures = run_main(monkeypatch, tmp_path, capsys, EXPECTED, RIGHT)
    assert figures["wrong_decisions"] == 0
    assert figures["steps_judged"] == 8
    assert figures["tone_step0_mvpp"] == pytest.approx(ABOVE_UPPER / 100, rel=1e-5)
    assert figures["tone_step7_mvpp"] == pytest.approx(BELOW_LOWER / 100 * 10 ** (7 / 20), rel=1e-5)
    for k, margin in enumerate([-1.5, 1.5] * 2 + [1.5, -1.5] * 2):
        assert figures[f"edge_step{k}_db"] == pytest.approx(margin, abs=0.01)
    assert figures["placement_error_db"] < 0.01
    assert [figures[f"checks_step{k}"] for k in range(8)] == [1] * 8


def test_main_counts_a_stuck_word(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, capsys, EXPECTED, [0] * 8)["wrong_decisions"] == 4
    assert run_main(monkeypatch, tmp_path, capsys, EXPECTED, [1] * 8)["wrong_decisions"] == 4


def test_main_counts_every_step_without_done(monkeypatch, tmp_path, capsys):
    figures = run_main(monkeypatch, tmp_path, capsys, EXPECTED, RIGHT, done=0)
    assert figures["steps_judged"] == 0
    assert figures["wrong_decisions"] == 8


def test_main_fails_when_a_step_misses_its_place(monkeypatch, tmp_path, capsys):
    levels = list(EXPECTED)
    levels[2] = levels[2] * 10 ** (-1.0 / 20)
    with pytest.raises(BenchError, match="step 2"):
        run_main(monkeypatch, tmp_path, capsys, levels, RIGHT)
