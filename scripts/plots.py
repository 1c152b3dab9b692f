#!/usr/bin/env python3
"""Datasheet curves from the benches' data files of a signoff run (make plots)."""

import argparse
import math
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from meas import judge_meas, vga_meas  # noqa: E402
import compression_post  # noqa: E402
import doc_tables  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
STEPS = 8
PHASES = 4  # the judge bench's tone phases, 45 degrees apart

# Printed figures are rounded, so a recomputed one agrees with them only this far
BANDWIDTH_TOLERANCE = 1e-3
NOISE_TOLERANCE = 1e-4
OP1DB_TOLERANCE_MVPP = 0.1
EDGE_TOLERANCE_DB = 0.002

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# Log lines
def read_figures(path, names):
    """Values of the named figures from the "name = number" lines of a log.

    Other lines are passed over. A named figure that is missing, printed twice,
    or whose line does not read as "name = number" raises PlotError.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error

    wanted = set(names)
    found = {}
    for number, line in enumerate(lines, start=1):
        words = re.split(r"[\s=]+", line.strip(), maxsplit=1)
        if words[0] not in wanted:
            continue
        match = FIGURE_LINE.match(line)
        value = _number(match.group(2)) if match else None
        if value is None:
            raise PlotError(f"{path}:{number}: garbled line for {words[0]}: {line.strip()!r}")
        if words[0] in found:
            raise PlotError(f"{path}:{number}: {words[0]} is printed twice")
        found[words[0]] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    return found


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def step_levels(path):
    """Output level in mVpp and bit of each test step, from the whole bench's log."""
    names = [f"level_step{step}_mvpp" for step in range(STEPS)] + [f"bit_step{step}" for step in range(STEPS)]
    figures = read_figures(path, names)
    levels = [figures[f"level_step{step}_mvpp"] for step in range(STEPS)]
    bits = [figures[f"bit_step{step}"] for step in range(STEPS)]
    if any(bit not in (0, 1) for bit in bits):
        raise PlotError(f"{path}: a step's bit is neither 0 nor 1")
    if any(level <= 0 for level in levels):
        raise PlotError(f"{path}: a step's level is not positive")
    return levels, [int(bit) for bit in bits]


def flip_levels(path):
    """Flip level in mVpp of each edge at each tone phase, from the judge bench's command.log."""
    names = [f"flip_{edge}_p{45 * phase:03d}_mvpp" for edge in judge_meas.EDGES for phase in range(PHASES)]
    figures = read_figures(path, names)
    levels = {edge: [figures[f"flip_{edge}_p{45 * phase:03d}_mvpp"] for phase in range(PHASES)]
              for edge in judge_meas.EDGES}
    if any(level <= 0 for edge in levels for level in levels[edge]):
        raise PlotError(f"{path}: a flip level is not positive")
    return levels


def worst_phase(levels, edge_mvpp):
    """Index and signed error in dB of the level farthest from its edge; ties go to the first."""
    if not levels:
        raise PlotError("no flip levels")
    errors = [judge_meas.db(level / edge_mvpp) for level in levels]
    index = max(range(len(errors)), key=lambda item: abs(errors[item]))
    return index, errors[index]


def check_edge_errors(path, levels):
    """The worst error of each edge from its flip levels must be the one that the bench printed."""
    printed = read_figures(path, [f"{edge}_edge_error_db" for edge in judge_meas.EDGES])
    edges = judge_meas.edge_levels()
    for edge in judge_meas.EDGES:
        _, error = worst_phase(levels[edge], edges[edge])
        if abs(abs(error) - abs(printed[f"{edge}_edge_error_db"])) > EDGE_TOLERANCE_DB:
            raise PlotError(f"{path}: the {edge} flip levels give {error:+.3f} dB, "
                            f"the bench printed {printed[f'{edge}_edge_error_db']:+.3f} dB")


# Data files
def bandwidth(frequency, gain_db):
    """-3 dB frequency below the gain at the first point, in log frequency as the law bench finds it."""
    target = gain_db[0] - 3
    for index in range(1, len(gain_db)):
        if gain_db[index] < target:
            share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)
    raise PlotError("the response never falls 3 dB")


def limit(name, key):
    """A bar of the specification, as the signoff configuration gives it."""
    try:
        return doc_tables.spec_limit(name, key)
    except KeyError as error:
        raise PlotError(str(error)) from error


def run_file(run, bench, corner, name):
    folder = os.path.join(run, bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no {bench} run at {corner} in {run}")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    return path


def table(run, bench, corner, name, columns):
    path = run_file(run, bench, corner, name)
    data = vga_meas.read_table(path)
    for column in columns:
        if column not in data:
            raise PlotError(f"{path}: no column {column}")
    return data


# Drawing
def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(6.4, 4.0), dpi=100)
    return figure, axes


def plain_log(axis):
    axis.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))


def finish(figure, title, caption, path, run):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    metadata = {"Software": "scripts/plots.py", "Description": f"Generated by scripts/plots.py from {run}"}
    figure.savefig(path, metadata=metadata)
    plt.close(figure)
    return path


def draw_gain_law(run, corners, path):
    figure, axis = new_figure()
    for corner in corners:
        data = table(run, "law", corner, "law_gain.txt", ["vctrl", "gain_db"])
        found = vga_meas.linear_range(data["vctrl"], data["gain_db"])
        ends = [np.argmin(np.abs(data["vctrl"] - found[end])) for end in ("lo", "hi")]
        axis.plot(data["vctrl"], data["gain_db"], color=COLOURS[corner],
                  label=f"{corner}: {found['range_db']:.1f} dB range")
        axis.plot(data["vctrl"][ends], data["gain_db"][ends], "k.", markersize=6)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("gain at 1 MHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return finish(figure, "Gain against vctrl",
                  "Law bench on the extracted core, 100 fF on each output. "
                  "Dots mark the ends of the dB-linear range.", path, run)


def draw_response(run, corners, path):
    figure, axis = new_figure()
    for corner in corners:
        data = table(run, "law", corner, "law_response.txt", ["frequency", "gain_db"])
        corner_bandwidth = bandwidth(data["frequency"], data["gain_db"])
        post = run_file(run, "law", corner, "post.log")
        printed = read_figures(post, ["bw_top_mhz"])["bw_top_mhz"] * 1e6
        if abs(corner_bandwidth / printed - 1) > BANDWIDTH_TOLERANCE:
            raise PlotError(f"{post}: the response at {corner} gives {corner_bandwidth / 1e6:.3f} MHz, "
                            f"the bench printed {printed / 1e6:.3f} MHz")
        axis.semilogx(data["frequency"] / 1e6, data["gain_db"], color=COLOURS[corner],
                      label=f"{corner}: {corner_bandwidth / 1e6:.1f} MHz")
        axis.plot([corner_bandwidth / 1e6], [data["gain_db"][0] - 3], "k.", markersize=6)
    plain_log(axis)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return finish(figure, "Frequency response at the top of the dB-linear range",
                  "Law bench on the extracted core, 100 fF on each output. "
                  "Dots mark 3 dB below the gain at 1 MHz.", path, run)


def draw_noise(run, corners, path):
    figure, axis = new_figure()
    for corner in corners:
        data = table(run, "noise", corner, "noise_sweep.txt", ["vctrl", "gain_db", "irn_nv"])
        log = run_file(run, "noise", corner, "run.log")
        printed = read_figures(log, ["irn_nv"])["irn_nv"]
        if abs(data["irn_nv"][0] / printed - 1) > NOISE_TOLERANCE:
            raise PlotError(f"{log}: the sweep starts at {data['irn_nv'][0]:.4f} nV/rtHz, "
                            f"the bench printed {printed:.4f} at the top")
        axis.semilogy(data["gain_db"], data["irn_nv"], "o-", color=COLOURS[corner], markersize=4,
                      label=f"{corner}: {printed:.2f} nV/rtHz at the top")
    axis.set_xlabel("gain at 1 MHz (dB)")
    axis.set_ylabel("input-referred noise at 1 MHz (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return finish(figure, "Input-referred noise along the dB-linear range",
                  "Noise bench on the extracted core with the schematic DAC string, noiseless 2 x 500 Ohm source. "
                  "Points every 10 dB of gain from the top of the range.", path, run)


def draw_compression(run, corners, path):
    figure, axis = new_figure()
    bar = limit("output_compression", "min")
    for corner in corners:
        data = table(run, "compression", corner, "compression_tran.txt", ["time", "out_diff", "in_diff"])
        out_amp = compression_post.step_amplitudes(data["time"], data["out_diff"])
        in_amp = compression_post.step_amplitudes(data["time"], data["in_diff"])
        gain = 20 * np.log10(out_amp / in_amp)
        op1db = 2e3 * vga_meas.op1db(in_amp, out_amp)
        post = run_file(run, "compression", corner, "post.log")
        printed = read_figures(post, ["op1db_mvpp"])["op1db_mvpp"]
        if abs(op1db - printed) > OP1DB_TOLERANCE_MVPP:
            raise PlotError(f"{post}: the steps at {corner} give {op1db:.1f} mVpp, the bench printed {printed:.1f}")
        axis.semilogx(2e3 * out_amp, gain, "o-", color=COLOURS[corner], markersize=3,
                      label=f"{corner}: {printed:.0f} mVpp")
        axis.plot([printed], [gain[0] - 1], "k.", markersize=7)
    axis.axvline(bar, color="k", linestyle="--", linewidth=1, label=f"limit {bar:.0f} mVpp")
    plain_log(axis)
    axis.set_xlabel("differential output level at 2 MHz (mVpp)")
    axis.set_ylabel("gain from the source (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return finish(figure, "Output compression at the top of the dB-linear range",
                  "Compression bench on the extracted core with the schematic DAC string, 100 fF on each output. "
                  "Dots mark 1 dB compression.", path, run)


def draw_test_levels(run, corners, path):
    figure, axis = new_figure()
    lower, upper = vga_meas.window_edges()
    axis.axhspan(lower, upper, color="0.9", label=f"window {lower:.0f} to {upper:.0f} mVpp")
    steps = np.arange(STEPS)
    for corner in corners:
        levels, bits = step_levels(run_file(run, "whole", corner, "command.log"))
        levels, bits = np.array(levels), np.array(bits)
        axis.plot(steps, levels, "-", color=COLOURS[corner], label=corner)
        axis.plot(steps[bits == 1], levels[bits == 1], "o", color=COLOURS[corner], markersize=5)
        axis.plot(steps[bits == 0], levels[bits == 0], "o", color=COLOURS[corner], markersize=5,
                  markerfacecolor="white")
    axis.set_xlabel("test step")
    axis.set_ylabel("output level (mVpp)")
    axis.set_xticks(steps)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return finish(figure, "Output level of each test step against the window",
                  "Whole circuit: extracted core, schematic test path and logic cells, sequencer RTL in d_cosim. "
                  "tt: the tester's tones. Elsewhere: tones 1.5 dB either side of each window edge from the corner's "
                  "own step gains. Filled markers: the step's bit is 1 (in the window).", path, run)


def draw_judge(run, corners, path):
    figure, axes = new_figure(columns=2)
    edges = judge_meas.edge_levels()
    bar = limit("judge_edge_error", "max")
    phases = 45 * np.arange(PHASES)
    for corner in corners:
        log = run_file(run, "judge", corner, "command.log")
        levels = flip_levels(log)
        check_edge_errors(log, levels)
        for axis, edge in zip(axes, judge_meas.EDGES):
            index, _ = worst_phase(levels[edge], edges[edge])
            axis.plot(phases, levels[edge], ".-", color=COLOURS[corner], label=corner)
            axis.plot(phases[index], levels[edge][index], "o", markersize=9, markerfacecolor="none",
                      color=COLOURS[corner])
    for axis, edge in zip(axes, judge_meas.EDGES):
        axis.axhline(edges[edge], color="k", linewidth=1)
        for sign in (-1, 1):
            axis.axhline(edges[edge] * 10 ** (sign * bar / 20), color="k", linestyle="--", linewidth=1)
        axis.set_title(f"{edge} edge, {edges[edge]:.1f} mVpp", fontsize=9)
        axis.set_xlabel("tone phase (degrees)")
        axis.set_xticks(phases[::2])
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("flip level (mVpp)")
    axes[0].legend(fontsize=7, ncol=2, loc="lower center")
    return finish(figure, "Judge flip levels against the window edges",
                  f"Judge bench: extracted core, schematic test path. Dashed: {bar:g} dB either side of the edge. "
                  "Rings mark each edge's worst phase. The bench decides the worst flips with probe pairs "
                  "0.1 dB apart and estimates the others from the latch input.",
                  path, run)


FIGURES = {
    "gain_law": draw_gain_law,
    "response": draw_response,
    "noise": draw_noise,
    "compression": draw_compression,
    "test_levels": draw_test_levels,
    "judge_thresholds": draw_judge,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/vga/spec", help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners to draw")
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"any of {', '.join(FIGURES)} (default: all)")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners or any(corner not in CORNERS for corner in corners):
        parser.error(f"corners must be among {', '.join(CORNERS)}")
    if any(name not in FIGURES for name in arguments.figures):
        parser.error(f"figures must be among {', '.join(FIGURES)}")

    try:
        if not os.path.isdir(arguments.run):
            raise PlotError(f"no run folder {arguments.run}")
        os.makedirs(arguments.out, exist_ok=True)
        for name in arguments.figures or list(FIGURES):
            path = FIGURES[name](arguments.run, corners, os.path.join(arguments.out, f"{name}.png"))
            print(f"wrote {path}")
    except (PlotError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
