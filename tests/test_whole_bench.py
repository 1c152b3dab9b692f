"""The whole bench's choice of tones and its figures, with the simulations stubbed."""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from benches import near_edge, whole_bench  # noqa: E402
from meas import vga_meas  # noqa: E402
from model.model_bench import BenchError  # noqa: E402
from test_near_edge import EXPECTED, RIGHT, SUPPLY, whole_table  # noqa: E402

TESTER = [160.0, 158.0, 163.0, 161.0, 150.0, 170.0, 160.5, 159.5]
LOG = "replica_vocm_offset_mv = -0.021\nreplica_vocm_error_mv = 0.021\n"


def run_bench(monkeypatch, tmp_path, capsys, corner, tester_bits=(1,) * 8, near_bits=RIGHT, log=LOG):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    seen = []

    def whole_run(root, folder, tones):
        seen.append(tones)
        (tmp_path / "near_edge_whole.log").write_text(log)
        return whole_table(TESTER if tones is None else EXPECTED, tester_bits if tones is None else near_bits)

    monkeypatch.setattr(near_edge, "whole_run", whole_run)
    monkeypatch.setattr(near_edge, "step_gains", lambda *args: [40.0 - k for k in range(8)])
    monkeypatch.setattr(near_edge, "step_levels", lambda root, folder, supply, tones, number:
                        {k: tone * 1e3 * 10 ** ((40.0 - k) / 20) for k, tone in tones.items()})
    whole_bench.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return seen, figures


def test_typical_takes_the_tester_tones_and_every_step_passes(monkeypatch, tmp_path, capsys):
    seen, figures = run_bench(monkeypatch, tmp_path, capsys, "tt")
    assert seen == [None]
    assert figures["near_edge_tones"] == 0
    assert figures["steps_passed"] == 8
    assert figures["steps_judged"] == 8
    assert figures["misjudged_steps"] == 0
    assert figures["level_step5_mvpp"] == pytest.approx(170.0, abs=0.2)
    assert figures["replica_vocm_error_mv"] == pytest.approx(0.021)
    assert "wrong_decisions" not in figures


def test_typical_counts_a_failed_step_as_not_passed(monkeypatch, tmp_path, capsys):
    _, figures = run_bench(monkeypatch, tmp_path, capsys, "tt", tester_bits=(1, 1, 1, 0, 1, 1, 1, 1))
    assert figures["steps_passed"] == 7
    assert figures["misjudged_steps"] == 1


def test_other_corners_place_the_tones_near_the_edges(monkeypatch, tmp_path, capsys):
    seen, figures = run_bench(monkeypatch, tmp_path, capsys, "ss_hot")
    assert len(seen) == 1 and len(seen[0]) == 8
    assert figures["near_edge_tones"] == 1
    assert figures["wrong_decisions"] == 0
    assert figures["steps_judged"] == 8
    assert figures["steps_passed"] == 4
    assert figures["edge_step0_db"] == pytest.approx(-1.5, abs=0.01)


def test_other_corners_count_a_stuck_word_in_both_figures(monkeypatch, tmp_path, capsys):
    for stuck in ([0] * 8, [1] * 8):
        _, figures = run_bench(monkeypatch, tmp_path, capsys, "ff_hot", near_bits=stuck)
        # The placed levels lie on the 1.5 dB line, where the specification's count may take or leave each one
        assert figures["wrong_decisions"] == 4
        levels = [figures[f"level_step{k}_mvpp"] for k in range(8)]
        assert figures["misjudged_steps"] == len(vga_meas.judge_steps(levels, stuck))


def test_missing_replica_figures_fail(monkeypatch, tmp_path, capsys):
    with pytest.raises(BenchError):
        run_bench(monkeypatch, tmp_path, capsys, "tt", log="replica_vocm_error_mv = 0.021\n")


def test_missing_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(KeyError):
        whole_bench.main()
