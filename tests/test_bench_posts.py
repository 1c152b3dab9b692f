"""Post scripts of the law, compression and judge benches on synthetic tables with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")


def run_post(script, folder, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# Law bench
def write_law(folder, slope=-1000.0, top_bw=20e6, top_gain=None):
    volts = np.round(np.arange(0.892, 0.9435, 1e-3), 6)
    gain = 50.0 + slope * (volts - 0.900)
    outside = (volts < 0.9 - 1e-9) | (volts > 0.935 + 1e-9)
    gain[outside] += 5.0
    write_table(folder / "law_gain.txt", {"vctrl": volts, "gain_db": gain})
    top = gain[np.argmin(np.abs(volts - 0.900))] if top_gain is None else top_gain
    write_table(folder / "law_top.txt", {"bw_hz": [top_bw], "gain_db": [top], "gain_hi_db": [top + 0.6]})
    write_table(folder / "law_vocm.txt", {"v-sweep": volts, "vocm_c2": 0.7 + 0 * volts, "vocm_c3": 0.71 + 0 * volts,
                                           "vocm_c4": 0.72 + 0 * volts, "vocm_c5": 0.73 + 0 * volts})


def test_law_figures(tmp_path):
    write_law(tmp_path)
    code, figures = run_post("benches/law_post.py", tmp_path)
    assert code == 0
    assert figures["range_db"] == pytest.approx(35.0, abs=1e-3)
    assert figures["gain_top_db"] == pytest.approx(50.0, abs=1e-3)
    assert figures["top_vctrl_v"] == pytest.approx(0.900)
    assert figures["bw_top_mhz"] == pytest.approx(20.0)
    assert figures["supply_sens_db_per_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vocm_c5_v"] == pytest.approx(0.73)


def test_law_range_follows_the_slope(tmp_path):
    write_law(tmp_path, slope=-2000.0)
    code, figures = run_post("benches/law_post.py", tmp_path)
    assert code == 0
    assert figures["range_db"] == pytest.approx(70.0, abs=1e-3)


def test_law_fails_without_a_bandwidth_at_the_top(tmp_path):
    write_law(tmp_path, top_bw=-1)
    code, figures = run_post("benches/law_post.py", tmp_path)
    assert code != 0
    assert "bw_top_mhz" not in figures


def test_law_fails_when_the_top_sweep_is_elsewhere(tmp_path):
    write_law(tmp_path, top_gain=49.0)
    code, figures = run_post("benches/law_post.py", tmp_path)
    assert code != 0
    assert "bw_top_mhz" not in figures


def test_law_fails_without_its_tables(tmp_path):
    code, _ = run_post("benches/law_post.py", tmp_path)
    assert code != 0


# Compression bench: 16 steps of 6 periods at 2 MHz, amplitude rising by 1.25
def write_compression(folder, knee=0.6, c6_knee=1.5):
    freq, periods, steps = 2e6, 6, 16
    time = np.arange(0, steps * periods / freq + 1e-9, 1 / freq / 200)
    step = np.minimum((time * freq // periods).astype(int), steps - 1)
    columns = {"time": time}
    for prefix, start, corner, gain in (("", 0.2e-3, knee, 100.0), ("c6_", 4e-3, c6_knee, 10.0)):
        amplitude = start * 1.25 ** step
        output = gain * amplitude / np.sqrt(1 + (gain * amplitude / corner) ** 2)
        wave = np.sin(2 * math.pi * freq * time)
        columns[f"{prefix}out_diff"] = output * wave
        columns[f"{prefix}in_diff"] = amplitude * wave
    write_table(folder / "compression_tran.txt", columns)


def expected_op1db_mvpp(corner):
    # Output amplitude where 1/sqrt(1 + r^2) is -1 dB, r = ideal output over corner
    ratio = math.sqrt(10 ** 0.1 - 1)
    return 2e3 * corner * ratio / 10 ** (1 / 20)


def test_compression_points(tmp_path):
    write_compression(tmp_path)
    code, figures = run_post("benches/compression_post.py", tmp_path)
    assert code == 0
    assert figures["op1db_mvpp"] == pytest.approx(expected_op1db_mvpp(0.6), rel=0.03)
    assert figures["c6_op1db_mvpp"] == pytest.approx(expected_op1db_mvpp(1.5), rel=0.03)


def test_compression_points_are_not_swapped(tmp_path):
    write_compression(tmp_path, knee=1.0, c6_knee=0.6)
    code, figures = run_post("benches/compression_post.py", tmp_path)
    assert code == 0
    assert figures["op1db_mvpp"] == pytest.approx(expected_op1db_mvpp(1.0), rel=0.03)
    assert figures["c6_op1db_mvpp"] == pytest.approx(expected_op1db_mvpp(0.6), rel=0.03)


def test_compression_fails_when_nothing_compresses(tmp_path):
    write_compression(tmp_path, knee=1e3, c6_knee=1e3)
    code, figures = run_post("benches/compression_post.py", tmp_path)
    assert code != 0
