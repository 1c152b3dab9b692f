"""Known-answer tests of the bench measurements."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import vga_meas  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


# Gain law with a straight part and a 5 dB jump outside it
def stepped_law(slope, start=0.900, stop=0.935, pad=8):
    volts = np.round(np.arange(start - pad * 1e-3, stop + (pad + 0.5) * 1e-3, 1e-3), 6)
    gain = 50.0 + slope * (volts - start)
    outside = (volts < start - 1e-9) | (volts > stop + 1e-9)
    gain[outside] += 5.0
    return volts, gain


def test_range_of_a_falling_law():
    volts, gain = stepped_law(-1000.0)
    found = vga_meas.linear_range(volts, gain)
    assert found["lo"] == pytest.approx(0.900)
    assert found["hi"] == pytest.approx(0.935)
    assert found["range_db"] == pytest.approx(35.0, abs=1e-6)
    assert found["top_v"] == pytest.approx(0.900)
    assert found["top_gain_db"] == pytest.approx(50.0)
    assert found["slope_db_per_v"] == pytest.approx(-1000.0)


def test_range_doubles_with_slope():
    volts, gain = stepped_law(-2000.0)
    assert vga_meas.linear_range(volts, gain)["range_db"] == pytest.approx(70.0, abs=1e-6)


def test_rising_law_has_its_top_at_the_high_end():
    volts, gain = stepped_law(+1000.0)
    found = vga_meas.linear_range(volts, gain)
    assert found["top_v"] == pytest.approx(0.935)
    assert found["top_gain_db"] == pytest.approx(85.0)


def test_ripple_inside_tolerance_keeps_the_range():
    volts, gain = stepped_law(-1000.0)
    ripple = 0.6 * np.where(np.arange(len(volts)) % 2 == 0, 1.0, -1.0)
    inside = (volts >= 0.9 - 1e-9) & (volts <= 0.935 + 1e-9)
    found = vga_meas.linear_range(volts, gain + ripple * inside)
    assert found["range_db"] == pytest.approx(35.0, abs=0.2)


def test_ripple_beyond_tolerance_shortens_the_range():
    volts, gain = stepped_law(-1000.0)
    ripple = 1.5 * np.where(np.arange(len(volts)) % 2 == 0, 1.0, -1.0) * (volts > 0.9205)
    assert 19.5 < vga_meas.linear_range(volts, gain + ripple, tol_db=1.0)["range_db"] < 21.5


@pytest.mark.parametrize("long_first", [True, False])
def test_longest_segment_wins_in_either_order(long_first):
    long_volts = np.arange(30) * 1e-3
    short_volts = np.arange(15) * 1e-3
    long_gain = 60 - 1000 * long_volts
    short_gain = 10 - 2000 * short_volts
    if long_first:
        volts = np.concatenate((long_volts, 0.030 + short_volts))
        gain = np.concatenate((long_gain, short_gain))
    else:
        volts = np.concatenate((short_volts, 0.015 + long_volts))
        gain = np.concatenate((short_gain + 60, long_gain))
    found = vga_meas.linear_range(volts, gain)
    assert found["hi"] - found["lo"] == pytest.approx(0.029)
    assert found["range_db"] == pytest.approx(29.0, abs=1e-6)


@pytest.mark.parametrize(
    "volts, gain",
    [
        ([0.1, 0.2, 0.3, 0.4], [1, 2, 3, 4]),
        ([0.1, 0.3, 0.2, 0.4, 0.5], [1, 2, 3, 4, 5]),
        ([0.1, 0.2, 0.3, 0.4, 0.5], [1, 2, float("nan"), 4, 5]),
        ([0.1, 0.2, 0.3, 0.4, 0.5], [1, 2, 3, 4]),
    ],
)
def test_bad_sweeps_fail(volts, gain):
    with pytest.raises(ValueError):
        vga_meas.linear_range(volts, gain)


def test_read_table(tmp_path):
    path = tmp_path / "law.dat"
    path.write_text(" vctrl  gain \n 0.9 40.0\n 0.91 30.0\n")
    table = vga_meas.read_table(path)
    assert list(table) == ["vctrl", "gain"]
    assert table["gain"][1] == 30.0


@pytest.mark.parametrize(
    "text",
    ["", " vctrl gain\n", " 0.9 40\n 0.91 30\n", " vctrl gain\n 0.9 forty\n", " vctrl gain\n 0.9\n"],
)
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "law.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        vga_meas.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        vga_meas.read_table(tmp_path / "absent.dat")


def test_fourier_amplitude_of_a_distorted_tone():
    rng = np.random.default_rng(7)
    times = np.sort(rng.uniform(0, 5e-6, 4000))
    times = np.concatenate(([0.0], times, [5e-6]))
    wave = 0.7 + 0.3 * np.sin(2 * math.pi * 2e6 * times + 0.4) + 0.05 * np.sin(2 * math.pi * 6e6 * times)
    amplitude = vga_meas.fourier_amplitude(times, wave, 2e6, 0.5e-6, 4.9e-6)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_fourier_amplitude_needs_a_whole_period():
    times = np.linspace(0, 1e-6, 200)
    wave = np.sin(2 * math.pi * 2e6 * times)
    with pytest.raises(ValueError):
        vga_meas.fourier_amplitude(times, wave, 2e6, 0.0, 0.4e-6)
    with pytest.raises(ValueError):
        vga_meas.fourier_amplitude(times, wave, 2e6, 0.0, 2e-6)


def test_op1db_of_a_known_compression():
    gain, knee = 100.0, 0.02
    inputs = np.geomspace(1e-4, 0.05, 200)
    outputs = gain * inputs / np.sqrt(1 + (inputs / knee) ** 2)
    ratio = math.sqrt(10 ** 0.1 - 1)
    expected = gain * knee * ratio / 10 ** (1 / 20)
    assert vga_meas.op1db(inputs, outputs) == pytest.approx(expected, rel=5e-3)


def test_op1db_needs_compression():
    inputs = np.geomspace(1e-4, 1e-2, 20)
    with pytest.raises(ValueError):
        vga_meas.op1db(inputs, 10 * inputs)


def test_window_edges_are_three_db_from_160():
    lower, upper = vga_meas.window_edges()
    assert lower == pytest.approx(113.27, abs=0.01)
    assert upper == pytest.approx(226.01, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_counts_wrong_bits_beyond_the_margin(order):
    levels = [160.0, 80.0, 300.0, 120.0, 105.0, 240.0][::order]
    bits = [0, 1, 1, 0, 1, 0][::order]
    # 160 inside, 80 and 300 beyond 1.5 dB outside, 120 and 105 and 240 within 1.5 dB of an edge
    misjudged = vga_meas.judge_steps(levels, bits)
    expected = [0, 1, 2] if order == 1 else [3, 4, 5]
    assert misjudged == expected


def test_judge_accepts_right_bits():
    assert vga_meas.judge_steps([160.0, 80.0, 300.0], [1, 0, 0]) == []


@pytest.mark.parametrize("levels, bits", [([160.0], [2]), ([160.0, 150.0], [1]), ([-1.0], [1]), ([], [])])
def test_judge_rejects_garbled_input(levels, bits):
    with pytest.raises(ValueError):
        vga_meas.judge_steps(levels, bits)


def test_top_script_loads_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    volts, gain = stepped_law(-1000.0)
    table = tmp_path / "law.dat"
    table.write_text(" vctrl gain\n" + "".join(f" {v:.6f} {g:.6f}\n" for v, g in zip(volts, gain)))
    script = tmp_path / "top.cmd"
    subprocess.run([sys.executable, os.path.join(ROOT, "meas", "vga_meas.py"), "top", str(table),
                    "vctrl", "gain", str(script)], check=True)
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "top script test\nV1 a 0 1\nR1 a 0 1k\n.control\n"
        f"source {script}\nsetcirc 2\nalter V1 dc = $&top_v\nop\n"
        "echo \"node_a = $&v(a)\"\necho \"span = $&range_db\"\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines()
                  if line.startswith(("node_a = ", "span = ")))
    assert float(values["node_a"]) == pytest.approx(0.9)
    assert float(values["span"]) == pytest.approx(35.0, abs=1e-4)


def test_top_script_fails_on_a_missing_vector(tmp_path):
    table = tmp_path / "law.dat"
    table.write_text(" vctrl gain\n 0.9 1\n 0.91 2\n 0.92 3\n 0.93 4\n 0.94 5\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "vga_meas.py"), "top", str(table),
                             "vctrl", "bandwidth", str(tmp_path / "top.cmd")], capture_output=True)
    assert result.returncode != 0


# time-step stop in an ngspice log

def test_stopped_on_time_step_known_logs():
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 4.0311e-05, timestep = 1.25e-19: trouble with node \"x\""
    assert vga_meas.stopped_on_time_step(stopped)
    assert not vga_meas.stopped_on_time_step("Circuit: helvane\nNo. of Data Rows : 12000\njudge_done\n")
    assert not vga_meas.stopped_on_time_step("")


def test_time_step_stops_counts_the_stopped_logs(tmp_path):
    stopped = tmp_path / "a.log"
    stopped.write_text("doAnalyses: TRAN:  Timestep too small; time = 0.000229007, timestep = 1.25e-19\n")
    clean = tmp_path / "b.log"
    clean.write_text("No. of Data Rows : 7963\njudge_done\n")
    again = tmp_path / "c.log"
    again.write_text("Timestep too small\n")
    assert vga_meas.time_step_stops([stopped, clean, again]) == 2
    assert vga_meas.time_step_stops([clean, stopped]) == 1
    assert vga_meas.time_step_stops([]) == 0


def test_time_step_stops_fails_on_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        vga_meas.time_step_stops([tmp_path / "missing.log"])
