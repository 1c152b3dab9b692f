"""Known-answer tests of the records on the model."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402


def tone(periods=50, samples_per_period=100, amplitude=0.08, harmonics=None):
    phase = 2 * math.pi * np.arange(periods * samples_per_period) / samples_per_period
    values = amplitude * np.sin(phase + 0.3)
    for order, dbc in (harmonics or {}).items():
        values += amplitude * 10 ** (dbc / 20) * np.cos(order * phase + 0.1 * order)
    return values


# spectrum

def test_spectrum_reads_a_known_tone():
    found = model_records.spectrum(tone(harmonics={2: -60.0, 3: -40.0, 5: -70.0}), 50)
    assert found["mvpp"] == pytest.approx(160.0, rel=1e-9)
    assert found["hd2_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert found["harmonics_dbc"][5] == pytest.approx(-70.0, abs=1e-6)
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-4 + 1e-7), abs=1e-6)
    assert found["sfdr_dbc"] == pytest.approx(40.0, abs=1e-6)
    assert found["floor_dbc"] < -250


def test_spectrum_of_an_odd_tone_has_no_even_harmonics():
    phase = 2 * math.pi * np.arange(4000) / 100
    found = model_records.spectrum(0.5 * np.tanh(0.05 * np.sin(phase) / 0.5), 40)
    assert found["hd2_dbc"] < -250
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(0.1 ** 2 / 12), abs=0.1)


@pytest.mark.parametrize("low, high", [(-50.0, -80.0), (-80.0, -50.0)])
def test_sfdr_takes_the_larger_spur_on_either_side(low, high):
    phase = 2 * math.pi * np.arange(5000) / 5000
    values = tone() + 0.08 * (10 ** (low / 20) * np.sin(17 * phase) + 10 ** (high / 20) * np.sin(1237 * phase))
    found = model_records.spectrum(values, 50)
    assert found["sfdr_dbc"] == pytest.approx(50.0, abs=1e-6)
    assert found["spur_bin"] == (17 if low > high else 1237)


def test_harmonics_above_nyquist_fold():
    found = model_records.spectrum(tone(samples_per_period=8, harmonics={5: -45.0}), 50)
    assert found["harmonics_dbc"][5] == pytest.approx(-45.0, abs=1e-6)
    assert found["harmonics_dbc"][3] == pytest.approx(-45.0, abs=1e-6)


def test_spectrum_rejects_bad_records():
    values = tone()
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        model_records.spectrum(broken, 50)
    with pytest.raises(ValueError):
        model_records.spectrum(values, 2600)
    with pytest.raises(ValueError):
        model_records.spectrum(values, 12.5)
    with pytest.raises(ValueError):
        model_records.spectrum(np.zeros(5000), 50)
    with pytest.raises(ValueError):
        model_records.spectrum(values, 49)


# gain along the control range

def law(step=1e-4, start=0.90, stop=1.00, slope_db_per_v=-600.0):
    vctrl = model_records.fine_grid(start, stop, step)
    return vctrl, 40.0 + slope_db_per_v * (vctrl - start)


def bump(gain, index, height):
    """A bump that leaves the least-squares line where it was: -h/2, h, -h/2 on evenly spaced points."""
    gain = gain.copy()
    gain[index - 1:index + 2] += (-height / 2, height, -height / 2)
    return gain


def test_fine_grid_holds_both_ends_at_exact_steps():
    vctrl = model_records.fine_grid(0.92, 1.14)
    assert len(vctrl) == 2201
    assert vctrl[0] == pytest.approx(0.92) and vctrl[-1] == pytest.approx(1.14)
    assert np.allclose(np.diff(vctrl), 1e-4)
    with pytest.raises(ValueError):
        model_records.fine_grid(0.92, 1.14005)
    with pytest.raises(ValueError):
        model_records.fine_grid(1.14, 0.92)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_line_error_is_the_largest_distance_with_its_sign(first, second):
    vctrl, gain = law()
    gain = bump(bump(gain, 200, first), 700, second)
    found = model_records.line_error(vctrl, gain, vctrl[0], vctrl[-1])
    assert found["error_db"] == pytest.approx(-0.5, abs=1e-9)
    assert found["worst_v"] == pytest.approx(vctrl[200] if first < 0 else vctrl[700])
    assert found["slope_db_per_v"] == pytest.approx(-600.0, rel=1e-9)


@pytest.mark.parametrize("steep, shallow", [(300, 800), (800, 300)])
def test_slopes_pick_the_steepest_and_shallowest_steps(steep, shallow):
    vctrl, gain = law()
    gain[steep + 1:] -= 0.01
    gain[shallow + 1:] += 0.02
    found = model_records.local_slopes(vctrl, gain)
    assert found["steepest_db_per_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert found["steepest_v"] == pytest.approx((vctrl[steep] + vctrl[steep + 1]) / 2)
    assert found["shallowest_db_per_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert found["shallowest_v"] == pytest.approx((vctrl[shallow] + vctrl[shallow + 1]) / 2)
    assert found["monotonic"]


def test_a_rising_law_is_monotonic_with_positive_slopes():
    vctrl, gain = law(slope_db_per_v=250.0)
    found = model_records.local_slopes(vctrl, gain)
    assert found["monotonic"]
    assert found["steepest_db_per_mv"] == pytest.approx(0.25)
    assert found["shallowest_db_per_mv"] == pytest.approx(0.25)


def test_a_step_against_the_fall_or_a_flat_step_breaks_monotonic():
    vctrl, gain = law()
    gain[400] = gain[399] + 0.01
    gain[650] = gain[649]
    found = model_records.local_slopes(vctrl, gain)
    assert not found["monotonic"]
    assert found["against"] == 2
    assert found["first_against_v"] == pytest.approx((vctrl[399] + vctrl[400]) / 2)


def test_local_slopes_reject_bad_sweeps():
    vctrl, gain = law()
    with pytest.raises(ValueError):
        model_records.local_slopes(vctrl[::-1], gain)
    with pytest.raises(ValueError):
        model_records.local_slopes(vctrl, gain[:-1])
    broken = gain.copy()
    broken[3] = np.inf
    with pytest.raises(ValueError):
        model_records.local_slopes(vctrl, broken)


def test_gain_record_of_a_law_straight_between_two_bends():
    # straight at -0.6 dB/mV from 0.92 V to 0.98 V, bent 5 dB away outside
    vctrl, gain = law()
    outside = (vctrl < 0.92 - 1e-9) | (vctrl > 0.98 + 1e-9)
    gain[outside] += 5.0
    gain = bump(gain, 400, 0.2)
    found = model_records.gain_record(vctrl, gain)
    assert found["lo"] == pytest.approx(0.92) and found["hi"] == pytest.approx(0.98)
    assert found["top_v"] == pytest.approx(0.92)
    assert found["range_db"] == pytest.approx(36.0, rel=1e-3)
    assert found["line_error_db"] == pytest.approx(0.2, abs=1e-6)
    assert found["line_error_v"] == pytest.approx(vctrl[400])
    # the bump's steps: -1.6, +2.4, -3.6 and +0.4 dB/mV
    assert found["steepest_db_per_mv"] == pytest.approx(-3.6, abs=1e-6)
    assert found["shallowest_db_per_mv"] == pytest.approx(0.4, abs=1e-6)
    assert not found["monotonic"]


# compression drive

def test_tanh_drive_compresses_the_fundamental_by_the_asked_amount():
    drive = model_records.tanh_drive(1.0)
    phase = (np.arange(1000) + 0.5) * 2 * math.pi / 1000
    fundamental = 2 * np.mean(np.tanh(drive * np.sin(phase)) * np.sin(phase))
    assert 20 * math.log10(fundamental / drive) == pytest.approx(-1.0, abs=1e-6)
    # small compression follows 1 - drive^2 / 4
    assert model_records.tanh_drive(0.1) == pytest.approx(2 * math.sqrt(1 - 10 ** (-0.1 / 20)), rel=0.01)
    with pytest.raises(ValueError):
        model_records.tanh_drive(0.0)


# inputs and failures

def test_read_params_rejects_a_garbled_or_missing_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# header\nout_limit 0.89\nstages 4\n")
    assert model_records.read_params(good) == {"out_limit": 0.89, "stages": 4.0}
    bad = tmp_path / "bad.txt"
    bad.write_text("out_limit 0.89\nstages four\n")
    with pytest.raises(RecordError, match="bad.txt:2"):
        model_records.read_params(bad)
    with pytest.raises(RecordError):
        model_records.read_params(tmp_path / "none.txt")


def fake_runs(monkeypatch, gain_text=None):
    """signoff sim prints its figures but leaves no parameter file, or vvp writes gain_text."""
    monkeypatch.setattr(model_records, "compile_benches", lambda out: ("gain.vvp", "tone.vvp"))

    def run(command, log_path):
        if command[0] == "signoff":
            folder = os.path.join(ROOT, command[command.index("--out") + 1], "spec", "model", "tt")
            if gain_text is not None:
                os.makedirs(folder, exist_ok=True)
                with open(os.path.join(folder, "vga_params.txt"), "w") as handle:
                    handle.write("out_limit 0.9\n")
                with open(os.path.join(folder, "cascade_gain.txt"), "w") as handle:
                    handle.write("vctrl gain_db\n0.92 60\n0.94 50\n0.96 40\n0.98 30\n1.00 20\n")
            return 0, "model tt: gain_error_db=0.24, range_db=66.2\n"
        table = next(word[5:] for word in command if word.startswith("+out="))
        with open(table, "w") as handle:
            handle.write(gain_text)
        return 0, ""

    monkeypatch.setattr(model_records, "run", run)


def run_records(tmp_path):
    doc = tmp_path / "records.rst"
    code = model_records.main(["--corners", "tt", "--jobs", "1", "--out", str(tmp_path / "out"), "--doc", str(doc)])
    return code, doc.read_text()


def test_a_missing_parameter_file_fails_the_run_and_is_written(tmp_path, monkeypatch):
    fake_runs(monkeypatch)
    code, text = run_records(tmp_path)
    assert code == 1
    assert text.startswith(".. Generated by make model-records (scripts/model_records.py)")
    assert "tt, record: no parameter file" in text
    assert "none failed" not in text

    # every row of both tables keeps its columns
    for table in text.split(".. list-table::")[1:]:
        rows = [block.count("\n     - ") for block in table.split("\n   * - ")[1:]]
        assert len(rows) == 2 and rows[0] == rows[1]


def test_a_garbled_gain_table_fails_the_run(tmp_path, monkeypatch):
    fake_runs(monkeypatch, gain_text="vctrl gain_db\n0.92 sixty\n")
    code, text = run_records(tmp_path)
    assert code == 1
    assert "tt, record: the gain table" in text


def test_a_crash_in_a_corner_fails_the_run(tmp_path, monkeypatch):
    fake_runs(monkeypatch)

    def crash(corner):
        raise ZeroDivisionError("float division by zero")

    monkeypatch.setattr(model_records, "bench_step", crash)
    code, text = run_records(tmp_path)
    assert code == 1
    assert "crashed: ZeroDivisionError" in text
