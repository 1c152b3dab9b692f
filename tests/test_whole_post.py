"""The whole-circuit post script on synthetic waveforms with known steps."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SUPPLY = 1.2
STEP_S = 40e-6


def write_run(folder, levels_mvpp, bits, gain_db=40.0, done=1, drop=None):
    time = np.arange(0, 8 * STEP_S + 5e-6, 10e-9)
    step = np.minimum((time // STEP_S).astype(int), 7)
    into = time - step * STEP_S
    rst = np.where(into < 4e-6, SUPPLY, 0.0)
    strobe = np.where(((into >= 20e-6) & (into < 20.25e-6)) | ((into >= 36e-6) & (into < 36.25e-6)), SUPPLY, 0.0)
    amplitude = np.asarray(levels_mvpp)[step] / 2e3
    phase = step * math.pi / 2
    vout = amplitude * np.sin(2 * math.pi * 1e6 * time + phase)
    vin = vout / 10 ** (gain_db / 20)
    columns = {"time": time, "vout": vout, "vin": vin, "rst": rst, "strobe": strobe,
               "done": np.full_like(time, done * SUPPLY)}
    for k in range(8):
        columns[f"word{k}"] = np.full_like(time, bits[k] * SUPPLY)
    if drop:
        columns.pop(drop)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(os.path.join(folder, "whole.dat"), "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    result = subprocess.run([sys.executable, "benches/whole_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_levels_gains_and_a_clean_word(tmp_path):
    levels = [160, 150, 170, 140, 180, 130, 190, 120]
    write_run(tmp_path, levels, [1] * 8, gain_db=38.0)
    code, figures = run_post(tmp_path)
    assert code == 0
    for k, level in enumerate(levels):
        assert figures[f"level_step{k}_mvpp"] == pytest.approx(level, rel=2e-3)
        assert figures[f"gain_step{k}_db"] == pytest.approx(38.0, abs=0.02)
    assert figures["steps_passed"] == 8
    assert figures["steps_judged"] == 8
    assert figures["misjudged_steps"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_wrong_bits_beyond_the_margin_are_misjudged(tmp_path, reverse):
    levels = [160, 300, 80, 160, 120, 160, 160, 160]
    bits = [1, 1, 1, 0, 0, 1, 1, 1]
    if reverse:
        levels, bits = levels[::-1], bits[::-1]
    write_run(tmp_path, levels, bits)
    code, figures = run_post(tmp_path)
    assert code == 0
    # 300 and 80 lie beyond 1.5 dB outside and pass, 160 fails, 120 lies within 1.5 dB of the edge
    assert figures["misjudged_steps"] == 3
    assert figures["steps_passed"] == 6


def test_no_done_means_no_step_is_judged(tmp_path):
    write_run(tmp_path, [160] * 8, [1] * 8, done=0)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["steps_judged"] == 0
    assert figures["misjudged_steps"] == 8


def test_missing_vector_fails(tmp_path):
    write_run(tmp_path, [160] * 8, [1] * 8, drop="strobe")
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "steps_passed" not in figures


def test_missing_file_fails(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0
