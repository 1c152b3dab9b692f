"""Known-answer tests of the datasheet's tables."""

import json
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_figures as sheet  # noqa: E402
from datasheet_figures import DatasheetError  # noqa: E402


def write_log(run, bench, corner, values):
    folder = run / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / sheet.LOGS[bench], "a") as handle:
        handle.write("Doing analysis at TEMP = 27.000000\n")
        for name, value in values.items():
            handle.write(f"{name} = {value}\n")


def fake_run(tmp_path, scale=1.0):
    """A run where every figure is its corner's index plus a fixed offset."""
    run = tmp_path / "spec"
    for index, corner in enumerate(sheet.CORNERS):
        for bench, name, *_ in sheet.CORNER_FIGURES:
            write_log(run, sheet.source(bench, corner), corner, {name: 10 * index + 1.25})
        gains = {f"gain_step{step}_db": scale * (40 - 2.5 * step) for step in range(8)}
        levels = {f"level_step{step}_mvpp": 160 + step for step in range(8)}
        write_log(run, "whole", corner, {**gains, **levels})
    for bench, name, *_ in sheet.TT_FIGURES:
        write_log(run, bench, "tt", {name: 7.5})
    for sample in range(1, sheet.SAMPLES + 1):
        gains = {f"gain_step{step}_db": 40 - 2.5 * step + (0.5 if sample % 2 else -0.5) for step in range(8)}
        levels = {f"level_step{step}_mvpp": 150 for step in range(8)}
        write_log(run, "whole", f"tt_sample_{sample}", {**gains, **levels})
    for corner in sheet.JUDGE_SAMPLE_CORNERS:
        for sample in range(1, sheet.JUDGE_SAMPLES + 1):
            write_log(run, "judge", f"{corner}_sample_{sample}",
                      {"wrong_decisions": 0, "lower_edge_error_db": -0.125 * sample,
                       "upper_edge_error_db": 0.25 * sample, "judge_edge_error_db": 0.25 * sample})
    report = tmp_path / "core.json"
    report.write_text(json.dumps({"verdict": "PASS", "figures": {"vga_core.area_um2": 183348.8}}))
    return run, report


def test_sigma_of_known_samples():
    samples = [[1.0] * 8, [3.0] * 8]
    assert sheet.step_sigma(samples) == pytest.approx([2 ** 0.5] * 8)


def test_sigma_follows_each_step():
    first = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 4.0]
    second = [0.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    for samples in ([first, second], [second, first]):
        sigma = sheet.step_sigma(samples)
        assert sigma[7] == pytest.approx(8 ** 0.5)
        assert sigma[1] == pytest.approx(2 ** 0.5)
        assert sigma[0] == 0


def test_sigma_needs_samples_of_eight_steps():
    with pytest.raises(DatasheetError):
        sheet.step_sigma([[1.0] * 8])
    with pytest.raises(DatasheetError):
        sheet.step_sigma([[1.0] * 8, [1.0] * 7])


def test_numbers_keep_their_sign_and_decimals():
    assert sheet.number(-0.866, 3) == "-0.866"
    assert sheet.number(482.4, 0) == "482"
    assert sheet.number(-0.0001, 2) == "0"
    with pytest.raises(DatasheetError):
        sheet.number(float("nan"), 1)


def test_tables_carry_each_corners_value(tmp_path):
    run, report = fake_run(tmp_path)
    text = sheet.write(str(run), str(report), "abc1234", str(tmp_path / "out.rst"))
    assert "CI run on commit abc1234" in text
    block = text.split("   * - dB-linear range (dB)\n")[1].split("   * - ")[0].splitlines()
    assert [line.strip() for line in block] == ["- at least 30", "- extracted", "- 1.2", "- 11.2", "- 21.2", "- 31.2"]
    assert "183349 um2" in text
    assert "40.00, 37.50, 35.00, 32.50, 30.00, 27.50, 25.00, 22.50" in text
    # samples alternate 0.5 dB either side, so each step's sigma is 0.55
    assert "0.55, 0.55, 0.55, 0.55, 0.55, 0.55, 0.55, 0.55" in text


def test_judge_samples_keep_their_sign_and_order(tmp_path):
    run, report = fake_run(tmp_path)
    text = sheet.write(str(run), str(report), "abc1234", str(tmp_path / "out.rst"))
    block = text.split("   * - ff_hot, sample 3\n")[1].split("   * - ")[0].splitlines()
    assert [line.strip() for line in block][:4] == ["- 0", "- -0.375", "- 0.750", "- 0.750"]
    assert text.index("tt, sample 4") < text.index("ff_hot, sample 1")


def test_a_missing_judge_sample_fails(tmp_path):
    run, report = fake_run(tmp_path)
    os.remove(run / "judge" / "ff_hot_sample_2" / "command.log")
    with pytest.raises(DatasheetError):
        sheet.write(str(run), str(report), "abc1234", str(tmp_path / "out.rst"))


def test_a_missing_figure_fails(tmp_path):
    run, report = fake_run(tmp_path)
    os.remove(run / "judge" / "ss_hot" / "command.log")
    with pytest.raises(DatasheetError):
        sheet.write(str(run), str(report), "abc1234", str(tmp_path / "out.rst"))


def test_a_garbled_line_fails(tmp_path):
    run, report = fake_run(tmp_path)
    write_log(run, "law", "ff_hot", {"gain_top_db": "n/a"})
    with pytest.raises(DatasheetError):
        sheet.write(str(run), str(report), "abc1234", str(tmp_path / "out.rst"))


def test_a_core_that_did_not_pass_fails(tmp_path):
    run, report = fake_run(tmp_path)
    report.write_text(json.dumps({"verdict": "FAIL", "figures": {"vga_core.area_um2": 1.0}}))
    with pytest.raises(DatasheetError):
        sheet.write(str(run), str(report), "abc1234", str(tmp_path / "out.rst"))


def test_near_edge_figures_come_from_the_whole_runs_away_from_tt():
    assert sheet.source("near_edge", "tt") == "near_edge"
    assert [sheet.source("near_edge", corner) for corner in ("ss_cold", "ss_hot", "ff_hot")] == ["whole"] * 3
    assert sheet.source("judge", "ff_hot") == "judge"
