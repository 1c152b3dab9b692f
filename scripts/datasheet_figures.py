#!/usr/bin/env python3
"""Datasheet tables from the logs of one signoff run (make datasheet-figures)."""

import argparse
import json
import math
import os
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import doc_tables  # noqa: E402
from plots import CORNERS, STEPS, PlotError, read_figures  # noqa: E402

EXTRACTED = "extracted"
CORE = "extracted core, schematic DAC string"
WHOLE = "extracted core, schematic test path and logic cells"
TEST_PATH = "extracted core, schematic test path"
TEST_PATH_ALONE = "schematic test path"
MODEL = "model, against the extracted core"
MODEL_OWN = "model"
LOGIC = "logic"

# Log that each bench prints its figures to
LOGS = {
    "law": "post.log",
    "noise": "run.log",
    "compression": "post.log",
    "supply": "run.log",
    "string": "run.log",
    "whole": "command.log",
    "enable_drop": "run.log",
    "judge": "command.log",
    "near_edge": "command.log",
    "model": "command.log",
    "sequencer": "command.log",
    "flow": "command.log",
    "comparator": "run.log",
    "reference": "run.log",
    "reference_loop": "run.log",
}

# Figure, its words, the specification's or the project's limit, decimals and netlist
CORNER_FIGURES = [
    ("law", "range_db", "dB-linear range (dB)", "at least 30", 1, EXTRACTED),
    ("law", "gain_top_db", "gain at the top of the range (dB)", "at least 32", 1, EXTRACTED),
    ("law", "top_vctrl_v", "vctrl at the top of the range (V)", "", 3, EXTRACTED),
    ("law", "bw_top_mhz", "-3 dB bandwidth at the top, 100 fF loads (MHz)", "at least 15", 1, EXTRACTED),
    ("law", "supply_sens_db_per_mv", "gain change for +1 mV of vdd at the top (dB)", "", 2, EXTRACTED),
    ("noise", "irn_nv", "input-referred noise at 1 MHz at the top (nV/rtHz)", "at most 12", 2, CORE),
    ("compression", "op1db_mvpp", "output -1 dB compression at 2 MHz (mVpp)", "at least 250", 0, CORE),
    ("compression", "c6_op1db_mvpp", "C6 alone, -1 dB compression (mVpp)", "", 0, CORE),
    ("model", "gain_error_db", "model against the extracted core over the range (dB)", "at most 0.5", 3, MODEL),
    ("model", "model_range_db", "the model's own dB-linear range (dB)", "", 1, MODEL_OWN),
    ("model", "model_gain_top_db", "the model's gain at the top (dB)", "at least 32", 1, MODEL_OWN),
    ("string", "vg0_v", "replica gate V_G0 (V)", "", 3, CORE),
    ("string", "dac_span_db", "gain span of the eight taps (dB)", "", 2, CORE),
    ("string", "source_margin_mv", "string source margin over vdsat + 50 mV (mV)", "at least 0", 1, CORE),
    ("string", "replica_vocm_error_mv", "replica V_ocm against C2 to C5 (mV)", "at most 0.3 at tt", 3, CORE),
    ("whole", "steps_passed", "test steps passed", "8 at tt", 0, WHOLE),
    ("whole", "steps_judged", "test steps judged", "at least 8", 0, WHOLE),
    ("whole", "misjudged_steps", "steps misjudged beyond 1.5 dB of an edge", "at most 0", 0, WHOLE),
    ("near_edge", "wrong_decisions", "near-edge steps with a wrong bit", "at most 0", 0, WHOLE),
    ("judge", "wrong_decisions", "judge bits wrong at 1.5 dB from an edge", "at most 0", 0, TEST_PATH),
    ("judge", "lower_edge_error_db", "lower edge, worst phase, from the edge (dB)", "", 3, TEST_PATH),
    ("judge", "upper_edge_error_db", "upper edge, worst phase, from the edge (dB)", "", 3, TEST_PATH),
    ("judge", "judge_edge_error_db", "worst edge error (dB)", "at most 1.0", 3, TEST_PATH),
    ("judge", "itest_path_ua", "test path current while active (uA)", "", 1, TEST_PATH),
    ("judge", "mux_leak_na", "vctrl pin leakage, vctrl at 0 V (nA)", "at most 1", 3, TEST_PATH),
    ("enable_drop", "bridge_error_mv", "bridge line after test_en drops, clock stopped (mV)", "at most 1", 4, WHOLE),
    ("enable_drop", "test_current_ua", "test path current after the drop (uA)", "at most 2", 4, WHOLE),
    ("enable_drop", "tap_settle_mv", "bridge line at the end of a step's reset (mV)", "at most 0.1", 4, WHOLE),
    ("comparator", "pair_headroom_mv", "comparator input pair, vds over vdsat in reset (mV)", "at least 100", 1,
     TEST_PATH_ALONE),
    ("reference", "start_current_ua", "judge reference, string current after start-up (uA)", "at least 3", 3,
     TEST_PATH_ALONE),
    ("reference", "settle_error_pct", "judge reference, error 12 us after ten rises (%)", "at most 0.04", 4,
     TEST_PATH_ALONE),
    ("reference", "off_current_na", "judge reference, current with ten low (nA)", "at most 10", 3, TEST_PATH_ALONE),
    ("reference", "mirror_headroom_mv", "judge reference, source vds over vdsat (mV)", "at least 50", 1,
     TEST_PATH_ALONE),
    ("reference", "amplifier_headroom_mv", "judge reference, amplifier vds over vdsat (mV)", "at least 50", 1,
     TEST_PATH_ALONE),
    ("reference_loop", "phase_margin_deg", "judge reference, loop phase margin (deg)", "at least 45", 1,
     TEST_PATH_ALONE),
]

TT_FIGURES = [
    ("supply", "idd_max_ua", "supply current, test mode idle, any vctrl (uA)", "at most 400", 1, WHOLE),
    ("sequencer", "failures", "sequencer testbench failures around the model", "at most 0", 0, LOGIC),
    ("sequencer", "reset_unknowns", "unknown outputs after reset", "at most 0", 0, LOGIC),
    ("flow", "route_violations", "routed sequencer, violations", "at most 0", 0, LOGIC),
    ("flow", "setup_slack_ns", "worst setup slack, slow and fast corners (ns)", "at least 0", 2, LOGIC),
    ("flow", "hold_slack_ns", "worst hold slack, slow and fast corners (ns)", "at least 0", 3, LOGIC),
]

SAMPLES = 6
JUDGE_SAMPLES = 4
JUDGE_SAMPLE_CORNERS = ["tt", "ff_hot"]


class DatasheetError(Exception):
    pass


def figure(run, bench, corner, name):
    path = os.path.join(run, bench, corner, LOGS[bench])
    try:
        return read_figures(path, [name])[name]
    except PlotError as error:
        raise DatasheetError(str(error)) from error


def number(value, decimals):
    if not math.isfinite(value):
        raise DatasheetError(f"{value} is not finite")
    text = f"{value:.{decimals}f}"
    return "0" if text.strip("-0.") == "" else text


def step_gains(run, corner):
    path = os.path.join(run, "whole", corner, LOGS["whole"])
    names = [f"gain_step{step}_db" for step in range(STEPS)] + [f"level_step{step}_mvpp" for step in range(STEPS)]
    try:
        found = read_figures(path, names)
    except PlotError as error:
        raise DatasheetError(str(error)) from error
    return ([found[f"gain_step{step}_db"] for step in range(STEPS)],
            [found[f"level_step{step}_mvpp"] for step in range(STEPS)])


def step_sigma(samples):
    """Sample standard deviation of each step's gain over the mismatch samples."""
    if len(samples) < 2:
        raise DatasheetError("a sigma needs two or more samples")
    if any(len(gains) != STEPS for gains in samples):
        raise DatasheetError("every sample needs eight step gains")
    return [statistics.stdev(gains[step] for gains in samples) for step in range(STEPS)]


def table(header, rows, widths=None):
    return doc_tables.list_table(header, rows, widths) + [""]


def source(bench, corner):
    """Bench that printed a figure at a corner: away from tt the near-edge steps ride in the whole runs."""
    return "whole" if bench == "near_edge" and corner != "tt" else bench


def corner_table(run):
    rows = []
    for bench, name, words, limit, decimals, netlist in CORNER_FIGURES:
        rows.append([words, limit, netlist] + [number(figure(run, source(bench, corner), corner, name), decimals)
                                               for corner in CORNERS])
    for bench, name, words, limit, decimals, netlist in TT_FIGURES:
        rows.append([words, limit, netlist, number(figure(run, bench, "tt", name), decimals), "", "", ""])
    return table(["Figure", "Limit", "Netlist"] + CORNERS, rows, widths=[30, 12, 18, 8, 8, 8, 8])


def steps_table(run):
    rows = []
    for corner in CORNERS:
        gains, levels = step_gains(run, corner)
        rows.append([corner, ", ".join(number(gain, 2) for gain in gains),
                     ", ".join(number(level, 0) for level in levels)])
    return table(["Corner", "Gains of steps 0 to 7 (dB)", "Outputs (mVpp)"], rows, widths=[10, 50, 40])


def mismatch_table(run):
    samples = []
    rows = []
    for sample in range(1, SAMPLES + 1):
        folder = f"tt_sample_{sample}"
        gains, levels = step_gains(run, folder)
        samples.append(gains)
        rows.append([f"tt, sample {sample}", ", ".join(number(gain, 2) for gain in gains),
                     ", ".join(number(level, 0) for level in levels)])
    sigma = step_sigma(samples)
    rows.append(["sigma", ", ".join(number(value, 2) for value in sigma), ""])
    return table(["Run", "Gains of steps 0 to 7 (dB)", "Outputs (mVpp)"], rows, widths=[10, 50, 40])


def judge_mismatch_table(run):
    """Bits and edge errors of the judge in each fixed-seed sample that CI runs."""
    rows = []
    for corner in JUDGE_SAMPLE_CORNERS:
        for sample in range(1, JUDGE_SAMPLES + 1):
            folder = f"{corner}_sample_{sample}"
            rows.append([f"{corner}, sample {sample}",
                         number(figure(run, "judge", folder, "wrong_decisions"), 0),
                         number(figure(run, "judge", folder, "lower_edge_error_db"), 3),
                         number(figure(run, "judge", folder, "upper_edge_error_db"), 3),
                         number(figure(run, "judge", folder, "judge_edge_error_db"), 3)])
    return table(["Run", "Wrong bits", "Lower edge (dB)", "Upper edge (dB)", "Worst edge error (dB)"], rows,
                 widths=[20, 16, 20, 20, 24])


def core_area(report_path):
    try:
        with open(report_path) as handle:
            report = json.load(handle)
        value = report["figures"]["vga_core.area_um2"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{report_path}: no core area ({error})") from error
    if report.get("verdict") != "PASS":
        raise DatasheetError(f"{report_path}: the core's verdict is {report.get('verdict')}")
    return float(value)


def write(run, core_report, commit, out, source=None):
    source = source or f"{run} and {core_report}"
    lines = [
        f".. Generated by scripts/datasheet_figures.py (make datasheet-figures) from {source}.",
        ".. Do not edit.",
        "",
        f"Figures at the corners, CI run on commit {commit}",
        "~" * len(f"Figures at the corners, CI run on commit {commit}"),
        "",
    ]
    lines += corner_table(run)
    lines += [f"The drawn core (vga_core) covers {number(core_area(core_report), 0)} um2.", ""]
    title = "Test steps at the corners"
    lines += [title, "~" * len(title), ""] + steps_table(run)
    title = "Test steps under mismatch at tt"
    lines += [title, "~" * len(title), ""] + mismatch_table(run)
    title = "Judge under mismatch"
    lines += [title, "~" * len(title), ""] + judge_mismatch_table(run)
    text = "\n".join(lines)
    with open(out, "w") as handle:
        handle.write(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/vga/spec", help="the spec folder of a signoff run")
    parser.add_argument("--core-report", default="build/signoff/core/report.json")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    parser.add_argument("--source", help="words for the header naming where the run's folders were read")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.run, arguments.core_report, arguments.commit, arguments.out, arguments.source)
    except DatasheetError as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
