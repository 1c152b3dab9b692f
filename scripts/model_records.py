#!/usr/bin/env python3
"""Records too long for CI, on the VGA model at every corner: the gain at every 0.1 mV of the control
range and the spectrum of a 1 MHz tone at the top of the range."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from meas import vga_meas  # noqa: E402
import doc_tables  # noqa: E402

CONFIG = "signoff/vga.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SCRIPT = "scripts/model_records.py"
COMMAND = "make model-records"

FREQ = 1e6
STEP_V = 1e-4

# tone records, counted in periods of the tone
RAMP_PERIODS = 20
SETTLE_PERIODS = 100
RECORD_PERIODS = 1000
SAMPLES_PER_PERIOD = 100
HARMONICS = 10

COMPRESSION_DB = 1.0
LEVEL_TOLERANCE_DB = 0.5

# what the records and the model bench read, for the run's line in the results
READ_PATHS = ("model/", "meas/", "cells/", "signoff/", "layout/", SCRIPT)

FIGURE = re.compile(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)")


class RecordError(Exception):
    pass


# measurements

def fine_grid(start, stop, step=STEP_V):
    """Points from start to stop at exactly step, both ends included."""
    if not (math.isfinite(start) and math.isfinite(stop) and step > 0 and stop > start):
        raise ValueError("the span must rise and the step be positive")
    count = round((stop - start) / step)
    if abs(start + count * step - stop) > step * 1e-6:
        raise ValueError(f"{start} V to {stop} V is not a whole number of {step * 1e3} mV steps")
    return start + step * np.arange(count + 1)


def line_error(vctrl, gain_db, lo, hi):
    """Largest distance of the gain from its least-squares line over [lo, hi], with its sign and place."""
    vctrl = np.asarray(vctrl, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    inside = (vctrl >= lo - 1e-9) & (vctrl <= hi + 1e-9)
    if np.count_nonzero(inside) < vga_meas.MIN_POINTS:
        raise ValueError(f"fewer than {vga_meas.MIN_POINTS} points between {lo} V and {hi} V")
    x, y = vctrl[inside], gain_db[inside]
    slope, offset = np.polyfit(x, y, 1)
    error = y - (offset + slope * x)
    worst = int(np.argmax(np.abs(error)))
    return dict(error_db=float(error[worst]), worst_v=float(x[worst]), slope_db_per_v=float(slope))


def local_slopes(vctrl, gain_db):
    """Slope of each step in dB/mV, the steepest and the shallowest by size, and whether the gain is monotonic.

    Monotonic means that every step moves the gain the same way as the whole
    sweep does, and a step that leaves it unchanged counts against it.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != gain_db.shape or len(vctrl) < 2:
        raise ValueError("vctrl and gain must be one-dimensional, of equal length and hold two points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(gain_db))):
        raise ValueError("a value is not finite")
    if not np.all(np.diff(vctrl) > 0):
        raise ValueError("vctrl must rise monotonically")

    slopes = np.diff(gain_db) / (np.diff(vctrl) * 1e3)
    middles = (vctrl[1:] + vctrl[:-1]) / 2
    trend = np.sign(gain_db[-1] - gain_db[0])
    against = np.nonzero(np.sign(slopes) != trend)[0] if trend != 0 else np.arange(len(slopes))
    steepest = int(np.argmax(np.abs(slopes)))
    shallowest = int(np.argmin(np.abs(slopes)))
    return dict(
        slopes=slopes,
        steepest_db_per_mv=float(slopes[steepest]),
        steepest_v=float(middles[steepest]),
        shallowest_db_per_mv=float(slopes[shallowest]),
        shallowest_v=float(middles[shallowest]),
        monotonic=len(against) == 0,
        against=len(against),
        first_against_v=float(middles[against[0]]) if len(against) else None,
    )


def gain_record(vctrl, gain_db):
    """Figures of a fine gain sweep: dB-linear range, line error and slopes inside it, monotonic over it all."""
    found = vga_meas.linear_range(vctrl, gain_db)
    error = line_error(vctrl, gain_db, found["lo"], found["hi"])
    vctrl = np.asarray(vctrl, dtype=float)
    inside = (vctrl >= found["lo"] - 1e-9) & (vctrl <= found["hi"] + 1e-9)
    inner = local_slopes(vctrl[inside], np.asarray(gain_db, dtype=float)[inside])
    whole = local_slopes(vctrl, gain_db)
    return dict(
        found,
        line_error_db=error["error_db"],
        line_error_v=error["worst_v"],
        steepest_db_per_mv=inner["steepest_db_per_mv"],
        steepest_v=inner["steepest_v"],
        shallowest_db_per_mv=inner["shallowest_db_per_mv"],
        shallowest_v=inner["shallowest_v"],
        monotonic=whole["monotonic"],
        against=whole["against"],
        first_against_v=whole["first_against_v"],
    )


def spectrum(samples, periods, harmonics=HARMONICS):
    """Figures of a coherently sampled tone that holds exactly `periods` periods.

    Returns the fundamental's peak amplitude and its harmonics in dBc (2 to
    `harmonics`, folded about Nyquist), THD over them, SFDR against the largest
    bin other than DC and the tone, and the median of the other bins as the floor.
    """
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 8:
        raise ValueError("the record must be one-dimensional and hold at least eight samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not finite")
    if int(periods) != periods or not 1 <= periods < len(values) / 2:
        raise ValueError(f"{periods} periods do not fit below Nyquist in {len(values)} samples")
    if harmonics < 2:
        raise ValueError("at least the second harmonic is needed")

    count = len(values)
    magnitude = np.abs(np.fft.rfft(values)) * 2 / count
    fundamental = magnitude[periods]
    if not fundamental > 0 or fundamental < np.max(magnitude[1:]):
        raise ValueError("the tone is not the largest bin of the record")

    def folded(order):
        place = (order * periods) % count
        return count - place if place > count // 2 else place

    # Bins below -400 dBc read as -400 dBc, so that an exact zero still prints a number
    magnitude = np.maximum(magnitude, fundamental * 1e-20)

    orders = range(2, harmonics + 1)
    bins = {order: folded(order) for order in orders}
    levels = {order: 20 * math.log10(magnitude[place] / fundamental) for order, place in bins.items()}
    power = sum((magnitude[place] / fundamental) ** 2 for place in set(bins.values()) if place != periods)

    others = np.ones(len(magnitude), dtype=bool)
    others[[0, periods]] = False
    spur = int(np.flatnonzero(others)[np.argmax(magnitude[others])])
    others[list(bins.values())] = False
    floor = float(np.median(magnitude[others])) if np.any(others) else magnitude[spur]

    return dict(
        amplitude=float(fundamental),
        mvpp=float(2e3 * fundamental),
        harmonics_dbc=levels,
        hd2_dbc=levels[2],
        hd3_dbc=levels[3] if 3 in levels else None,
        thd_dbc=10 * math.log10(power) if power > 0 else -400.0,
        sfdr_dbc=20 * math.log10(fundamental / magnitude[spur]),
        spur_bin=spur,
        floor_dbc=20 * math.log10(floor / fundamental),
    )


def tanh_drive(compression_db=COMPRESSION_DB):
    """Peak of a sine at a tanh's input, over the tanh's limit, that compresses the fundamental by compression_db."""
    if not 0 < compression_db < 6:
        raise ValueError("the compression must lie between 0 and 6 dB")
    phase = (np.arange(4096) + 0.5) * 2 * math.pi / 4096

    def loss_db(drive):
        return -20 * math.log10(2 * np.mean(np.tanh(drive * np.sin(phase)) * np.sin(phase)) / drive)

    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = (low + high) / 2
        if loss_db(middle) < compression_db:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def read_params(path):
    """A model parameter file as a dict, rejecting every line that is not a name and a number."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a name and a number") from None
    return values


def spec_limit(name, key):
    try:
        return doc_tables.spec_limit(name, key)
    except KeyError as error:
        raise RecordError(str(error)) from error


# runs

def run(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    return result.returncode, text


def run_checked(command, log_path):
    code, text = run(command, log_path)
    if code != 0 or re.search(r"FATAL|ERROR", text):
        log = os.path.relpath(log_path, ROOT)
        raise RecordError(f"{os.path.basename(command[0])} stopped (exit {code}), see {log}")
    return text


def compile_benches(out):
    gain_vvp = os.path.join(out, "vga_model_gain.vvp")
    tone_vvp = os.path.join(out, "vga_model_records.vvp")
    for binary, bench in ((gain_vvp, "model/vga_model_gain_tb.sv"), (tone_vvp, "model/vga_model_records_tb.sv")):
        run_checked(["iverilog", "-g2012", "-grelative-include", "-o", binary, "model/vga_model.sv", bench], binary + ".log")
    return gain_vvp, tone_vvp


class Corner:
    def __init__(self, name, out):
        self.name = name
        self.folder = os.path.join(out, name)
        self.bench = os.path.join(self.folder, "bench")
        self.figures = {}
        self.gain = None
        self.tones = {}
        self.failures = []

    def fail(self, step, message):
        self.failures.append(f"{self.name}, {step}: {message}")


def bench_step(corner):
    log = os.path.join(corner.folder, "bench.log")
    code, text = run(["signoff", "sim", CONFIG, "model", "--corner", corner.name, "--samples", "0",
                      "--out", os.path.relpath(corner.bench, ROOT)], log)
    corner.figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if code != 0:
        corner.fail("model bench", f"signoff sim exited {code}, see {os.path.relpath(log, ROOT)}")
    if "gain_error_db" not in corner.figures:
        corner.fail("model bench", "the bench printed no gain_error_db")
    params = os.path.join(corner.bench, "spec", "model", corner.name, "vga_params.txt")
    cascade = os.path.join(corner.bench, "spec", "model", corner.name, "cascade_gain.txt")
    if not os.path.isfile(params):
        raise RecordError(f"no parameter file {os.path.relpath(params, ROOT)}")
    return params, cascade


def gain_step(corner, gain_vvp, params, cascade):
    # The law bench's span, as the model bench's cascade deck found it on the transistors
    try:
        sweep = vga_meas.read_table(cascade)["vctrl"]
        vctrl = fine_grid(float(sweep[0]), float(sweep[-1]))
    except (KeyError, ValueError) as error:
        raise RecordError(f"the transistor sweep: {error}") from error

    points = os.path.join(corner.folder, "points.txt")
    table = os.path.join(corner.folder, "gain.txt")
    np.savetxt(points, vctrl, fmt="%.9e")
    if os.path.exists(table):
        os.remove(table)
    run_checked(["vvp", "-n", gain_vvp, f"+vga_params={params}", f"+points={points}", f"+out={table}",
                 f"+freq={FREQ:.6g}"], os.path.join(corner.folder, "gain.log"))
    try:
        data = vga_meas.read_table(table)
        read_v, gain_db = data["vctrl"], data["gain_db"]
    except (KeyError, ValueError) as error:
        raise RecordError(f"the gain table: {error}") from error
    if len(read_v) != len(vctrl) or np.max(np.abs(read_v - vctrl)) > 1e-7:
        raise RecordError("the model did not return every vctrl point")
    try:
        corner.gain = gain_record(vctrl, gain_db)
    except ValueError as error:
        raise RecordError(f"the gain record: {error}") from error
    corner.gain.update(span=(float(vctrl[0]), float(vctrl[-1])), points=len(vctrl))

    if not corner.gain["monotonic"]:
        corner.fail("gain record", f"the gain is not monotonic: {corner.gain['against']} steps go against the "
                                   f"trend, the first at {corner.gain['first_against_v']:.4f} V")
    minimum = spec_limit("db_linear_range", "min")
    if corner.gain["range_db"] < minimum:
        corner.fail("gain record", f"the dB-linear range is {corner.gain['range_db']:.2f} dB, under {minimum:g} dB")


def tone_levels(corner, params):
    """Each tone run's name, input peak and the output fundamental that it should give, in V peak."""
    gain = 10 ** (corner.gain["top_gain_db"] / 20)
    limit = read_params(params).get("out_limit")
    if limit is None or not limit > 0:
        raise RecordError("the parameter file has no positive out_limit")
    centre = vga_meas.WINDOW_CENTRE_MVPP / 2e3
    ceiling = spec_limit("output_compression", "min") / 2e3
    drive = tanh_drive()
    return [
        ("centre", centre / gain, centre),
        ("limit", ceiling / gain, ceiling),
        ("compression", drive * limit / gain, drive * limit * 10 ** (-COMPRESSION_DB / 20)),
    ]


def tone_step(corner, tone_vvp, params, name, amplitude, target, periods):
    record = os.path.join(corner.folder, f"tone_{name}.txt")
    if os.path.exists(record):
        os.remove(record)
    run_checked(["vvp", "-n", tone_vvp, f"+vga_params={params}", f"+vctrl={corner.gain['top_v']:.6f}",
                 f"+amplitude={amplitude:.9e}", f"+freq={FREQ:.6g}", f"+ramp_periods={RAMP_PERIODS}",
                 f"+settle_periods={SETTLE_PERIODS}", f"+record_periods={periods}",
                 f"+samples_per_period={SAMPLES_PER_PERIOD}", f"+out={record}"],
                os.path.join(corner.folder, f"tone_{name}.log"))
    try:
        samples = vga_meas.read_table(record)["vout"]
    except (KeyError, ValueError) as error:
        raise RecordError(f"the {name} tone: {error}") from error
    if len(samples) != periods * SAMPLES_PER_PERIOD:
        raise RecordError(f"the {name} tone holds {len(samples)} samples, not {periods * SAMPLES_PER_PERIOD}")
    try:
        found = spectrum(samples, periods)
    except ValueError as error:
        raise RecordError(f"the {name} tone: {error}") from error

    linear = amplitude * 10 ** (corner.gain["top_gain_db"] / 20)
    found.update(input_mvpp=2e3 * amplitude, compression_db=20 * math.log10(found["amplitude"] / linear),
                 level_error_db=20 * math.log10(found["amplitude"] / target), target_mvpp=2e3 * target)
    corner.tones[name] = found
    if abs(found["level_error_db"]) > LEVEL_TOLERANCE_DB:
        corner.fail(f"{name} tone", f"{found['mvpp']:.1f} mVpp out against {2e3 * target:.1f} mVpp set, "
                                    f"more than {LEVEL_TOLERANCE_DB} dB off")


def run_corner(corner, benches, periods):
    os.makedirs(corner.folder, exist_ok=True)
    try:
        if benches is None:
            raise RecordError("the model testbenches did not compile")
        params, cascade = bench_step(corner)
        gain_step(corner, benches[0], params, cascade)
        for name, amplitude, target in tone_levels(corner, params):
            tone_step(corner, benches[1], params, name, amplitude, target, periods)
    except RecordError as error:
        corner.fail("record", str(error))
    except Exception as error:  # a crash of one corner still reaches the results, and the exit code
        corner.fail("record", f"crashed: {type(error).__name__}: {error}")
    write_figures(corner)
    return corner


def write_figures(corner):
    lines = [f"{name} = {value:.6g}" for name, value in sorted(corner.figures.items())]
    if corner.gain:
        lines += [f"{name} = {value}" for name, value in corner.gain.items()]
    for tone, found in corner.tones.items():
        lines += [f"{tone}.{name} = {value}" for name, value in found.items()]
    lines += [f"failure: {text}" for text in corner.failures]
    with open(os.path.join(corner.folder, "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# results file

def git_state():
    """The commit, and the uncommitted files among those that the records read."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return result.stdout if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()
               if line[3:].startswith(READ_PATHS)]
    return commit, changed


def number(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def write_results(path, corners, command, commit, changed, cpu_minutes):
    failures = [text for corner in corners for text in corner.failures]
    minimum = spec_limit("db_linear_range", "min")
    limit = spec_limit("output_compression", "min")
    tree = f"commit {commit}"
    if changed:
        tree += " with uncommitted changes to " + ", ".join(changed)
    benches = ", ".join(os.path.relpath(corner.bench, ROOT) for corner in corners)

    even = [found["hd2_dbc"] for corner in corners for found in corner.tones.values()]
    even_note = f" (at most {max(even):.0f} dBc in every run here)" if even else ""

    lines = [
        f".. Generated by {COMMAND} ({SCRIPT}). Edit the script, not this file.",
        "",
        "Records on the model",
        "====================",
        "",
        "These records come from the real-number model of the cascade, not from transistor simulation. "
        "They are too long for CI, so they run outside it as a make target, and every result below is "
        "written as it came out, failures included. "
        f"At each corner the model bench first fits the model's parameters from block simulations "
        f"(signoff sim {CONFIG} model --corner CORNER --samples 0), and both records then run on the "
        "parameter file of that run.",
        "",
        f"This file was made by ``{command}`` on {tree}. "
        f"The model bench runs are in {benches}, and the run took {cpu_minutes:.1f} CPU-minutes.",
        "",
        "Gain along the control range",
        "----------------------------",
        "",
        "The model's gain_db() gives the small-signal gain at 1 MHz at every 0.1 mV of vctrl. "
        "The span is the one that the law bench sweeps, from the last 20 mV point within 6 dB of the "
        "peak gain to the first one 110 dB below it, as the model bench's cascade deck finds it on the "
        "transistors at the same corner. It holds the whole fall of the gain, so the model's range is "
        "found over the same interval as the transistors'. "
        "The dB-linear range is the longest interval whose gain stays within 1 dB of its own "
        "least-squares line, as in the law bench, and the line error is the largest distance from "
        "that line inside it, so it sits near 1 dB at whichever end stops the range. The local slope "
        "is taken over each 0.1 mV step inside the range, and the gain is monotonic when every step "
        "over the whole span falls. "
        f"A corner fails when the gain is not monotonic or the range is under {minimum:g} dB.",
        "",
    ]
    rows = []
    for corner in corners:
        found = corner.gain
        bench = corner.figures.get("gain_error_db")
        if not found:
            rows.append([corner.name, "failed"] + [""] * 8)
            continue
        rows.append([
            corner.name,
            f"{found['span'][0]:.3f} to {found['span'][1]:.3f}",
            f"{found['range_db']:.2f}",
            f"{found['lo']:.4f} to {found['hi']:.4f}",
            f"{found['top_v']:.4f}",
            f"{found['top_gain_db']:.2f}",
            f"{found['line_error_db']:+.3f} at {found['line_error_v']:.4f}",
            f"{found['steepest_db_per_mv']:.4f} / {found['shallowest_db_per_mv']:.4f}",
            "yes" if found["monotonic"] else f"no, {found['against']} steps",
            number(bench, 3),
        ])
    lines += doc_tables.list_table(["Corner", "Span (V)", "Range (dB)", "Range (V)", "Top vctrl (V)", "Gain at top (dB)",
                         "Line error (dB) at (V)", "Slope, steepest / shallowest (dB/mV)", "Monotonic",
                         "Model bench error (dB)"], rows)
    lines += [
        "",
        "The last column is the model bench's own figure from the same run, the largest gain difference "
        "between the model and the transistors across the transistors' range at 1 mV steps.",
        "",
        "Spectrum of a 1 MHz tone",
        "------------------------",
        "",
        f"The model's transient runs in 1 ns steps at the top of its dB-linear range (the top vctrl above) "
        f"with a 1 MHz differential tone. The tone rises over {RAMP_PERIODS} periods and settles for "
        f"{SETTLE_PERIODS - RAMP_PERIODS} more, and then vout is sampled {SAMPLES_PER_PERIOD} times a period "
        f"for {RECORD_PERIODS} periods ({RECORD_PERIODS / FREQ * 1e3:g} ms), so the FFT needs no window. "
        f"Three levels are run. The first gives {vga_meas.WINDOW_CENTRE_MVPP:g} mVpp out, the centre of the "
        f"test window, and the second {limit:g} mVpp, the specification's compression limit, both set from "
        "the small-signal gain at the top. The third sits at the model's own output -1 dB compression. "
        "The model's only limit is the tanh ahead of C6's pole, and that pole is linear, so the tone for "
        "the third run is set where a tanh compresses a sine's fundamental by 1 dB. "
        "Compression is the fundamental against the small-signal gain times the input, and a run fails when "
        f"its fundamental is more than {LEVEL_TOLERANCE_DB} dB from the level it was set for. "
        f"THD sums the harmonics 2 to {HARMONICS}, SFDR is taken against the largest bin other than DC "
        "and the tone, and the floor is the median of the remaining bins.",
        "",
        "The tanh is odd, so the model makes no even harmonics. HD2 then sits at the numerical floor of "
        f"the simulation and the FFT{even_note}, and it says nothing about the circuit's even-order distortion. "
        "Note also that the model's -1 dB point comes from C6's limit alone, which the model bench fits "
        "to C6's DC transfer, so the third run describes the model's limit. The circuit's compression "
        "is what the compression bench measures on the transistors.",
        "",
    ]
    labels = dict(centre=f"{vga_meas.WINDOW_CENTRE_MVPP:g} mVpp", limit=f"{limit:g} mVpp", compression="-1 dB")
    rows = []
    for corner in corners:
        if not corner.tones:
            rows.append([corner.name, "failed"] + [""] * 8)
        for name, found in corner.tones.items():
            rows.append([
                corner.name,
                labels[name],
                f"{found['input_mvpp']:.4f}",
                f"{found['mvpp']:.1f}",
                f"{found['compression_db']:.3f}",
                f"{found['hd2_dbc']:.1f}",
                f"{found['hd3_dbc']:.1f}",
                f"{found['thd_dbc']:.1f}",
                f"{found['sfdr_dbc']:.1f}",
                f"{found['floor_dbc']:.1f}",
            ])
    lines += doc_tables.list_table(["Corner", "Level", "Input (mVpp)", "Fundamental (mVpp)", "Compression (dB)", "HD2 (dBc)",
                         "HD3 (dBc)", "THD (dBc)", "SFDR (dBc)", "Floor (dBc)"], rows)
    lines += ["", "Failures", "--------", ""]
    if failures:
        lines += [f"The run failed, and these checks failed or could not run ({len(failures)}):", ""]
        lines += [f"- {text}" for text in failures]
    else:
        lines.append("Every check ran, and none failed.")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="corners at a time")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/model_records.rst")
    parser.add_argument("--record-periods", type=int, default=RECORD_PERIODS)
    args = parser.parse_args(argv)
    names = [name for name in args.corners.split(",") if name]
    if not names or args.jobs < 1 or args.record_periods < 1:
        parser.error("give at least one corner, one job and one period")

    os.chdir(ROOT)
    out = os.path.join(ROOT, args.out)
    os.makedirs(out, exist_ok=True)
    start = time.time()
    corners = [Corner(name, out) for name in names]
    try:
        benches = compile_benches(out)
    except RecordError as error:
        benches = None
        corners[0].fail("testbenches", str(error))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda corner: run_corner(corner, benches, args.record_periods), corners))

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    command = COMMAND if not argv and "MAKELEVEL" in os.environ else " ".join(["python3", SCRIPT, *argv])
    commit, changed = git_state()
    failures = write_results(os.path.join(ROOT, args.doc), corners, command, commit, changed, cpu_minutes)

    print(f"model records: {len(corners)} corners, {cpu_minutes:.1f} CPU-minutes, {time.time() - start:.0f} s")
    for text in failures:
        print(f"FAILED {text}")
    print(f"results in {args.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
