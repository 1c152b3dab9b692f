"""Log parsing and checks of the datasheet curves, on logs with known values."""

import os
import sys

import pytest

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "scripts")))
import plots  # noqa: E402

WHOLE_LOG = """level_step0_mvpp = 254.39
gain_step0_db = 46.441
bit_step0 = 0
level_step1_mvpp = 223.23
bit_step1 = 0
level_step2_mvpp = 193.48
bit_step2 = 1
level_step3_mvpp = 166.02
bit_step3 = 1
level_step4_mvpp = 141.15
bit_step4 = 1
level_step5_mvpp = 119.23
bit_step5 = 1
level_step6_mvpp = 100.23
bit_step6 = 0
level_step7_mvpp = 83.80
bit_step7 = 0
steps_passed = 4
"""
WHOLE_LEVELS = [254.39, 223.23, 193.48, 166.02, 141.15, 119.23, 100.23, 83.80]
WHOLE_BITS = [0, 0, 1, 1, 1, 1, 0, 0]

LOWER = [109.98, 110.46, 110.30, 110.26]
UPPER = [223.50, 224.12, 222.58, 222.14]


def judge_log(lower=LOWER, upper=UPPER, lower_error="-0.256", upper_error="-0.150"):
    lines = ["wrong_decisions = 0", "bit_a0953_p000 = 0", f"lower_edge_error_db = {lower_error}",
             f"upper_edge_error_db = {upper_error}"]
    for edge, levels in (("lower", lower), ("upper", upper)):
        lines += [f"flip_{edge}_p{45 * phase:03d}_mvpp = {level:.2f}" for phase, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# Figure lines
def test_figures_read_back_exactly(tmp_path):
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nirn_nv = 8.07405\nnoise_c1_pair_nv = 6.09678\n"
    path = write(tmp_path, "run.log", text)
    assert plots.read_figures(path, ["irn_nv", "noise_c1_pair_nv"]) == {"irn_nv": 8.07405, "noise_c1_pair_nv": 6.09678}


def test_missing_figure_raises(tmp_path):
    path = write(tmp_path, "run.log", "irn_nv = 8.07405\n")
    with pytest.raises(plots.PlotError, match="no line for bw_top_mhz"):
        plots.read_figures(path, ["irn_nv", "bw_top_mhz"])


@pytest.mark.parametrize("line", ["irn_nv = 8.07x", "irn_nv 8.07405", "irn_nv = nan", "irn_nv =", "irn_nv = 8.0 nV"])
def test_garbled_figure_raises(tmp_path, line):
    path = write(tmp_path, "run.log", line + "\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_figures(path, ["irn_nv"])


def test_figure_printed_twice_raises(tmp_path):
    path = write(tmp_path, "run.log", "irn_nv = 8.07405\nirn_nv = 8.1\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_figures(path, ["irn_nv"])


def test_missing_log_raises(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(str(tmp_path / "post.log"), ["irn_nv"])


# Test steps
def test_step_levels_read_back_exactly(tmp_path):
    levels, bits = plots.step_levels(write(tmp_path, "post.log", WHOLE_LOG))
    assert levels == WHOLE_LEVELS
    assert bits == WHOLE_BITS


def test_missing_step_raises(tmp_path):
    path = write(tmp_path, "post.log", WHOLE_LOG.replace("level_step5_mvpp = 119.23\n", ""))
    with pytest.raises(plots.PlotError, match="level_step5_mvpp"):
        plots.step_levels(path)


def test_bit_that_is_no_bit_raises(tmp_path):
    path = write(tmp_path, "post.log", WHOLE_LOG.replace("bit_step3 = 1", "bit_step3 = 2"))
    with pytest.raises(plots.PlotError, match="neither 0 nor 1"):
        plots.step_levels(path)


# Judge flip levels
def test_flip_levels_read_back_exactly(tmp_path):
    levels = plots.flip_levels(write(tmp_path, "command.log", judge_log()))
    assert levels == {"lower": LOWER, "upper": UPPER}


def test_missing_flip_level_raises(tmp_path):
    path = write(tmp_path, "command.log", judge_log().replace("flip_upper_p135_mvpp = 222.14\n", ""))
    with pytest.raises(plots.PlotError, match="flip_upper_p135_mvpp"):
        plots.flip_levels(path)


@pytest.mark.parametrize("levels, index", [([110.0, 116.0], 0), ([116.0, 110.0], 1),
                                           ([118.0, 110.0], 0), ([110.0, 118.0], 1)])
def test_worst_phase_in_either_order(levels, index):
    found, error = plots.worst_phase(levels, 113.0)
    assert found == index
    assert error == pytest.approx(plots.judge_meas.db(levels[index] / 113.0))


def test_edge_errors_agree_with_the_printed_ones(tmp_path):
    path = write(tmp_path, "command.log", judge_log())
    plots.check_edge_errors(path, plots.flip_levels(path))


def test_edge_error_that_disagrees_raises(tmp_path):
    path = write(tmp_path, "command.log", judge_log(upper_error="-0.300"))
    with pytest.raises(plots.PlotError, match="upper flip levels"):
        plots.check_edge_errors(path, plots.flip_levels(path))


# Bandwidth and limits
def test_bandwidth_in_log_frequency():
    assert plots.bandwidth([1.0, 10.0, 100.0, 1000.0], [10.0, 9.0, 6.0, 3.0]) == pytest.approx(10 * 10 ** (2 / 3))


def test_response_that_never_falls_raises():
    with pytest.raises(plots.PlotError):
        plots.bandwidth([1.0, 10.0, 100.0], [10.0, 9.0, 8.0])


def test_limit_of_an_unknown_row_raises():
    assert plots.limit("output_compression", "min") > 0
    with pytest.raises(plots.PlotError):
        plots.limit("no_such_row", "min")


# The script on a small run folder
def test_curve_drawn_and_missing_corner_fails(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        (tmp_path / "whole" / corner).mkdir(parents=True)
        write(tmp_path / "whole" / corner, "command.log", WHOLE_LOG)
    out = tmp_path / "doc"
    assert plots.main(["--run", str(tmp_path), "--out", str(out), "--corners", "tt,ss_cold", "test_levels"]) == 0
    size = (out / "test_levels.png").stat().st_size
    assert 0 < size < 100e3

    assert plots.main(["--run", str(tmp_path), "--out", str(out), "test_levels"]) == 1
    assert "no whole run at ss_hot" in capsys.readouterr().err
