"""Measurements of the Helvane VGA benches: dB-linear range, Fourier amplitude, OP1dB and the test window."""

import math
import sys

import numpy as np

MIN_POINTS = 5
WINDOW_CENTRE_MVPP = 160.0
WINDOW_HALF_DB = 3.0
MISJUDGE_MARGIN_DB = 1.5

# Absolute tolerances of the one rerun that the judge and whole-circuit runs
# get when ngspice stops on a too small time step. The judge reference's HBTs
# stopped a judge probe at ff, 85 C, 1.32 V with wcs passives (judge bench on
# 0e8caa4) and the whole run at ff_hot (CI on 817f815), each within 9 ns of a
# strobe, and both went through with these. 10 pA and 10 uV lie far under the
# test path's 70 nA branches and the 0.75 mV a dB of the hold nodes at the
# lower edge.
RELAXED_TOLERANCES = "abstol=1e-11 vntol=1e-5"
TIME_STEP_STOP = "Timestep too small"


def stopped_on_time_step(log_text):
    """True when an ngspice log's text shows a transient that stopped on a too small time step."""
    return TIME_STEP_STOP in log_text


def time_step_stops(log_paths):
    """Count of the ngspice logs at log_paths that show a transient stopped on a too small time step.

    Each such stop is one rerun of a bench, so the bench prints this count
    beside its figures. A missing log fails.
    """
    count = 0
    for path in log_paths:
        with open(path) as handle:
            count += stopped_on_time_step(handle.read())
    return count


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: the first line is not a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be one-dimensional and of equal length")
    if len(x) < MIN_POINTS:
        raise ValueError(f"{len(x)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is not finite")
    if not np.all(np.diff(x) > 0):
        raise ValueError("x must rise monotonically")
    return x, y


def linear_range(vctrl, gain_db, tol_db=1.0):
    """Longest vctrl interval whose gain stays within tol_db of its own least-squares line.

    The range is the line's span over that interval, and the top is the
    interval's high-gain end. Ties in width go to the larger range.
    """
    x, y = _check_sweep(vctrl, gain_db)
    count = len(x)
    best = None

    # Running sums give each interval's line in constant time
    sx = np.concatenate(([0.0], np.cumsum(x)))
    sy = np.concatenate(([0.0], np.cumsum(y)))
    sxx = np.concatenate(([0.0], np.cumsum(x * x)))
    sxy = np.concatenate(([0.0], np.cumsum(x * y)))

    for first in range(count - MIN_POINTS + 1):
        for last in range(count - 1, first + MIN_POINTS - 2, -1):
            width = x[last] - x[first]
            if best is not None and width < best["width"]:
                break
            points = last - first + 1
            mean_x = (sx[last + 1] - sx[first]) / points
            mean_y = (sy[last + 1] - sy[first]) / points
            var_x = (sxx[last + 1] - sxx[first]) / points - mean_x * mean_x
            cov = (sxy[last + 1] - sxy[first]) / points - mean_x * mean_y
            slope = cov / var_x
            line = mean_y + slope * (x[first:last + 1] - mean_x)
            if np.max(np.abs(y[first:last + 1] - line)) > tol_db:
                continue
            span = abs(slope) * width
            if best is None or width > best["width"] or span > best["range_db"]:
                best = dict(width=width, first=first, last=last, slope=slope, range_db=span)
            break

    if best is None:
        raise ValueError(f"no interval of {MIN_POINTS} points lies within {tol_db} dB of a line")

    first, last = best["first"], best["last"]
    top = first if best["slope"] < 0 else last
    return dict(
        lo=float(x[first]),
        hi=float(x[last]),
        range_db=float(best["range_db"]),
        top_v=float(x[top]),
        top_gain_db=float(y[top]),
        slope_db_per_v=float(best["slope"]),
    )


def fourier_amplitude(t, y, freq, t0, t1, samples_per_period=128):
    """Peak amplitude of the fundamental at freq over the whole periods in [t0, t1]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError("t and y must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("a value is not finite")
    if freq <= 0 or t1 <= t0:
        raise ValueError("freq and the window must be positive")
    period = 1.0 / freq
    periods = math.floor((t1 - t0) / period * (1 + 1e-9))
    if periods < 1:
        raise ValueError("the window holds no whole period")
    stop = t0 + periods * period
    if t[0] > t0 or t[-1] < stop * (1 - 1e-12):
        raise ValueError("the waveform does not cover the window")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not run backwards")

    grid = t0 + (np.arange(periods * samples_per_period) + 0.5) * period / samples_per_period
    values = np.interp(grid, t, y)
    phase = 2 * math.pi * freq * grid
    in_phase = 2 * np.mean(values * np.cos(phase))
    quadrature = 2 * np.mean(values * np.sin(phase))
    return float(math.hypot(in_phase, quadrature))


def op1db(in_amp, out_amp):
    """Output amplitude at which the gain has fallen 1 dB below its small-signal value."""
    x, y = _check_sweep(in_amp, out_amp)
    if np.any(x <= 0) or np.any(y <= 0):
        raise ValueError("amplitudes must be positive")
    gain = 20 * np.log10(y / x)
    small_signal = gain[0]
    below = np.nonzero(gain <= small_signal - 1.0)[0]
    if len(below) == 0:
        raise ValueError("the sweep never compresses by 1 dB")
    index = below[0]
    if index == 0:
        raise ValueError("compressed at the lowest amplitude")

    # Interpolate in log amplitude between the two points that straddle -1 dB
    target = small_signal - 1.0
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    log_out = np.log10(y[index - 1]) + fraction * (np.log10(y[index]) - np.log10(y[index - 1]))
    return float(10 ** log_out)


def window_edges(centre_mvpp=WINDOW_CENTRE_MVPP, half_db=WINDOW_HALF_DB):
    factor = 10 ** (half_db / 20)
    return centre_mvpp / factor, centre_mvpp * factor


def judge_steps(levels_mvpp, bits, margin_db=MISJUDGE_MARGIN_DB):
    """Count the steps whose bit disagrees with a level lying beyond margin_db of both edges."""
    levels = np.asarray(levels_mvpp, dtype=float)
    bits = list(bits)
    if levels.ndim != 1 or len(levels) != len(bits) or len(bits) == 0:
        raise ValueError("levels and bits must be equal, non-empty lists")
    if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise ValueError("levels must be positive and finite")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("a bit is neither 0 nor 1")

    lower, upper = window_edges()
    misjudged = []
    for step, (level, bit) in enumerate(zip(levels, bits)):
        distance = min(abs(20 * math.log10(level / lower)), abs(20 * math.log10(level / upper)))
        inside = int(lower <= level <= upper)
        if distance > margin_db and bit != inside:
            misjudged.append(step)
    return misjudged


def write_top_script(table, x_name, y_name, out_path):
    """Write an ngspice script that defines top_v, top_gain_db and range_db from a gain table."""
    data = read_table(table)
    for name in (x_name, y_name):
        if name not in data:
            raise ValueError(f"{table}: no vector {name}")
    found = linear_range(data[x_name], data[y_name])
    with open(out_path, "w") as handle:
        handle.write("* top of the dB-linear range\n.control\n")
        handle.write(f"let top_v = {found['top_v']:.9g}\n")
        handle.write(f"let top_gain_db = {found['top_gain_db']:.9g}\n")
        handle.write(f"let range_db = {found['range_db']:.9g}\n")
        handle.write(".endc\n.end\n")
    return found


def main(argv):
    if len(argv) == 5 and argv[0] == "top":
        write_top_script(*argv[1:])
        return 0
    print("usage: vga_meas.py top TABLE XNAME YNAME OUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"vga_meas: {error}", file=sys.stderr)
        sys.exit(1)
