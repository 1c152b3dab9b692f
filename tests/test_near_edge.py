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

def test_targets_sit_one_and_a_half_db_either_side_of_each_edge():
    targets = near_edge.step_targets()
    assert len(targets) == 8
    assert targets[0] == pytest.approx(95.31, abs=0.01)
    assert targets[3] == pytest.approx(268.61, abs=0.01)
    offsets = [db(targets[k] / edge) for k, edge in enumerate([LOWER, LOWER, UPPER, UPPER])]
    assert offsets == pytest.approx([-1.5, 1.5, -1.5, 1.5], abs=1e-9)
    assert targets[4:] == targets[:4]
    assert targets[0] < LOWER < targets[1] < targets[2] < UPPER < targets[3]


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


def test_correction_moves_the_tone_towards_its_target():
    tones = [1e-3] * 8
    levels = [150, 170, 160, 80, 150, 170, 160, 320]
    corrected = near_edge.correct_tones(tones, levels, [160] * 8)
    assert corrected[0] == pytest.approx(1e-3 * 160 / 150)
    assert corrected[1] == pytest.approx(1e-3 * 160 / 170)
    assert corrected[2] == pytest.approx(1e-3)
    assert corrected[3] == pytest.approx(2e-3)
    assert corrected[7] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("gains", [
    [40] * 7,
    [40] * 7 + [float("nan")],
    [40] * 7 + ["forty"],
    None,
])
def test_garbled_gains_fail(gains):
    with pytest.raises(BenchError):
        near_edge.place_tones(gains, near_edge.step_targets())


@pytest.mark.parametrize("levels", [[160] * 7, [160] * 7 + [0], [160] * 7 + [-5], [160] * 7 + [float("inf")]])
def test_garbled_levels_fail_the_correction(levels):
    with pytest.raises(BenchError):
        near_edge.correct_tones([1e-3] * 8, levels, [160] * 8)


# edge margin and decisions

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
    levels = near_edge.step_targets()
    right = [0, 1, 1, 0, 0, 1, 1, 0]
    bits = [0, 1, 0, 0, 1, 1, 1, 1]
    if reverse:
        levels, right, bits = levels[::-1], right[::-1], bits[::-1]
    assert near_edge.wrong_decisions(levels, right, list(range(8)), 8) == 0
    assert near_edge.wrong_decisions(levels, bits, list(range(8)), 8) == 3


def test_a_stuck_comparator_misses_the_inside_steps():
    levels = near_edge.step_targets()
    assert near_edge.wrong_decisions(levels, [0] * 8, list(range(8)), 8) == 4
    assert near_edge.wrong_decisions(levels, [1] * 8, list(range(8)), 8) == 4


def test_steps_not_judged_count_as_wrong():
    levels = near_edge.step_targets()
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
        near_edge.wrong_decisions(near_edge.step_targets(), bits, judged, len(judged))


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
        near_edge.step_levels(ROOT, str(tmp_path), SUPPLY, [1e-3] * 8, 0)


def test_check_levels_from_known_sines(tmp_path, monkeypatch):
    time = np.arange(0, 6e-6 + 1e-9, 1e-8)
    amplitudes = [0.05 * (k + 1) for k in range(8)]
    tables = [{"time": time, "vout": a * np.sin(2 * math.pi * 1e6 * time + k)} for k, a in enumerate(amplitudes)]
    monkeypatch.setattr(near_edge, "_run", lambda *args: tables)
    levels = near_edge.step_levels(ROOT, str(tmp_path), SUPPLY, [1e-3] * 8, 0)
    assert levels == pytest.approx([2e3 * a for a in amplitudes], rel=1e-3)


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
    monkeypatch.setattr(near_edge, "step_gains", lambda *args: [40.0] * 8)
    monkeypatch.setattr(near_edge, "step_levels", lambda root, folder, supply, tones, number:
                        [tone * 1e5 for tone in tones])
    monkeypatch.setattr(near_edge, "whole_run", lambda *args: whole_table(levels, bits, done))
    near_edge.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_main_prints_margins_bits_and_no_wrong_decision(monkeypatch, tmp_path, capsys):
    targets = near_edge.step_targets()
    figures = run_main(monkeypatch, tmp_path, capsys, targets, [0, 1, 1, 0, 0, 1, 1, 0])
    assert figures["wrong_decisions"] == 0
    assert figures["steps_judged"] == 8
    assert figures["tone_step0_mvpp"] == pytest.approx(targets[0] / 100, rel=1e-5)
    for k, margin in enumerate([-1.5, 1.5, 1.5, -1.5] * 2):
        assert figures[f"edge_step{k}_db"] == pytest.approx(margin, abs=0.01)
    assert figures["placement_error_db"] < 0.01


def test_main_counts_a_stuck_word(monkeypatch, tmp_path, capsys):
    figures = run_main(monkeypatch, tmp_path, capsys, near_edge.step_targets(), [0] * 8)
    assert figures["wrong_decisions"] == 4


def test_main_counts_every_step_without_done(monkeypatch, tmp_path, capsys):
    figures = run_main(monkeypatch, tmp_path, capsys, near_edge.step_targets(), [0, 1, 1, 0, 0, 1, 1, 0], done=0)
    assert figures["steps_judged"] == 0
    assert figures["wrong_decisions"] == 8


def test_main_fails_when_a_step_misses_its_place(monkeypatch, tmp_path, capsys):
    levels = near_edge.step_targets()
    levels[2] = levels[2] * 10 ** (-1.0 / 20)
    with pytest.raises(BenchError):
        run_main(monkeypatch, tmp_path, capsys, levels, [0, 1, 1, 0, 0, 1, 1, 0])
