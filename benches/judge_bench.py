"""Judge bench: the test path on the real core, bits at 1.5 dB from each window edge and the flip levels."""

import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import judge_meas, vga_meas  # noqa: E402

# Sequencer timing, as the RTL runs it
CLOCK = 250e-9
STEP = 160 * CLOCK
RESET_CLOCKS = 16
LOWER_STROBE = 80
UPPER_SELECT = 81
UPPER_STROBE = 144
CHOP_CLOCKS = 16
EDGE = 1e-9

# The sequencer turns the test path on 32 clocks ahead of step 0, with tap0
# selected and rst held, and the bench does the same.
WARM_CLOCKS = 32

TONE_HZ = 1e6
ENABLE_AT = 1e-6
FIRST_STEP = ENABLE_AT + WARM_CLOCKS * CLOCK
IDLE_WAIT = 25e-6
IDLE_WINDOW = 5e-6
MAX_STEP = 50e-9

# The bits lie 1.5 dB from the edges and the estimates only place the probes,
# so the long first run takes a looser truncation error. It has about 30%
# fewer time points and moves the latch input by under 0.05 dB. Probes keep
# the default trtol and a 50 ns step, because they decide the flip levels.
BITS_MAX_STEP = 100e-9
BITS_TRTOL = 20

# Tone phases 45 degrees apart over half a period. The detectors rectify both
# halves of the tone, so their ripple is at 2 MHz and a phase 180 degrees on
# meets the strobe at the same point of the ripple. Over eight phases at tt
# and ff_hot (judge bench on 0e8caa4) each phase and its opposite gave flips
# within 0.03 dB of each other, so four phases cover the ripple at half the CPU.
PHASES = 4
PHASE_STEP_DEG = 45
MARGIN_DB = 1.5
PROBE_DB = 0.1
MAX_ROUNDS = 4
OFFSET_V = 17e-3
LEVEL_TOLERANCE_DB = 0.3
TIE_DB = 0.1

# A run at the default settings that stops on a too small time step is run
# once more with the relaxed tolerances (vga_meas.RELAXED_TOLERANCES). The
# probe at ff, 85 C, 1.32 V with wcs passives that first stopped, under gear,
# also went through with a larger gmin or the trapezoidal rule.
RELAXED_OPTIONS = f"option {vga_meas.RELAXED_TOLERANCES}"

# Latch input ahead of each strobe, after both stored offsets
X3P = "v(xdut.xcomparator.x3p)"
X3N = "v(xdut.xcomparator.x3n)"
VECTORS = ["v(cmp)", "v(outp)", "v(outn)", X3P, X3N, "i(vpath)", "i(vvctrl)"]


class BenchError(Exception):
    pass


def targets():
    edges = judge_meas.edge_levels()
    scale = 10 ** (MARGIN_DB / 20)
    return {"lower": (edges["lower"] / scale, edges["lower"] * scale),
            "upper": (edges["upper"] / scale, edges["upper"] * scale)}


def bit_cases():
    """Constant tones 1.5 dB either side of each edge at every phase, then one with C6's offset."""
    levels = [level for edge in judge_meas.EDGES for level in targets()[edge]]
    cases = []
    for level in levels:
        for phase in range(PHASES):
            cases.append(dict(name=f"a{level * 10:04.0f}_p{PHASE_STEP_DEG * phase:03d}", target=level, phase=phase,
                              offset=0.0))
    cases.append(dict(name="offset", target=levels[0], phase=0, offset=OFFSET_V))
    return cases


def step_start(number):
    return FIRST_STEP + number * STEP


def pwl(points):
    return "PWL(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def held(values, starts, initial):
    """Points of a line that takes values[k] from starts[k] on, with EDGE transitions."""
    points = [(0.0, initial)]
    current = initial
    for start, value in zip(starts, values):
        if value != current:
            points += [(start, current), (start + EDGE, value)]
            current = value
    return points


def pulse_line(name, cases, first_clock, clocks, vdd, warm=False):
    """A line high for `clocks` clocks from clock first_clock of every step, and through the warm-up if warm."""
    points = [(0.0, 0.0)]
    for number in range(len(cases)):
        rise = step_start(number) + first_clock * CLOCK + 0.2e-9
        fall = rise + clocks * CLOCK - EDGE
        if warm and number == 0:
            rise = ENABLE_AT + 0.2e-9
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return [f"V{name} {name}_s 0 {pwl(points)}", f"R{name} {name}_s {name} 200"]


def chop_line(count, vdd):
    """The sequencer's chop: high at the even clocks of the CHOP_CLOCKS before each strobe of every step."""
    points = [(0.0, 0.0)]
    for number in range(count):
        for strobe in (LOWER_STROBE, UPPER_STROBE):
            for clock in range(strobe - CHOP_CLOCKS, strobe, 2):
                rise = step_start(number) + clock * CLOCK + 0.2e-9
                points += [(rise, 0.0), (rise + EDGE, vdd), (rise + CLOCK - EDGE, vdd), (rise + CLOCK, 0.0)]
    return [f"Vchop chop_s 0 {pwl(points)}", "Rchop chop_s chop 200"]


def stimulus(cases, vdd, bits, loose=None, relaxed=False):
    """Sequencer lines, tone lines and the control section for one run, the bits run with its idle tail.

    The bits run takes the loose truncation error unless loose is False, and a
    relaxed run the wider absolute tolerances of RELAXED_OPTIONS.
    """
    loose = bits if loose is None else loose
    count = len(cases)
    stop = step_start(count)
    end = stop + (IDLE_WAIT + IDLE_WINDOW if bits else 0.5e-6)
    lines = ["* written by judge_bench.py"]

    enable = [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + EDGE, vdd), (stop, vdd), (stop + EDGE, 0)]
    lines += [f"Vten ten_s 0 {pwl(enable)}", "Rten ten_s ten 200"]
    lines += [f"Vtenb tenb_s 0 {pwl([(time, vdd - value) for time, value in enable])}", "Rtenb tenb_s tenb 200"]
    lines += pulse_line("rst", cases, 0, RESET_CLOCKS, vdd, warm=True)
    lines += pulse_line("thsel", cases, UPPER_SELECT, UPPER_STROBE + 1 - UPPER_SELECT, vdd)
    strobe = [(0.0, 0.0)]
    for number in range(count):
        for clock in (LOWER_STROBE, UPPER_STROBE):
            rise = step_start(number) + clock * CLOCK + 0.2e-9
            strobe += [(rise, 0.0), (rise + EDGE, vdd), (rise + CLOCK - EDGE, vdd), (rise + CLOCK, 0.0)]
    lines += [f"Vstrobe strobe_s 0 {pwl(strobe)}", "Rstrobe strobe_s strobe 200"]
    lines += chop_line(count, vdd)
    for tap in range(8):
        points = [(0.0, 0.0)]
        for number in range(tap, count, 8):
            start = step_start(number)
            begin = ENABLE_AT if number == 0 else start
            points += [(begin, 0.0), (begin + EDGE, vdd), (start + STEP - EDGE, vdd), (start + STEP, 0.0)]
        lines += [f"Vtap{tap} tap{tap}_s 0 {pwl(points)}", f"Rtap{tap} tap{tap}_s tap{tap} 200"]

    # Tone: a constant level and phase for each step, its phase taken from the release of rst
    starts = [step_start(number) for number in range(count)]
    amps = [case["target"] / 2e3 for case in cases]
    phases = [math.radians(PHASE_STEP_DEG * case["phase"]) for case in cases]
    refs = [start + RESET_CLOCKS * CLOCK for start in starts]
    offsets = [case["offset"] for case in cases]
    lines += [f"Vamp amp 0 {pwl(held(amps, starts, 0.0))}",
              f"Vphase phase 0 {pwl(held(phases, starts, 0.0))}",
              f"Vtref tref 0 {pwl(held(refs, starts, 0.0))}",
              f"Voffset offset 0 {pwl(held(offsets, starts, 0.0))}"]

    # Control: output impedance first, then the transient
    lines += [
        ".control",
        "set num_threads=1",
        # No KLU: with it the reference's HBTs give NaN at the operating point
        # ("temperature limiting function received NaN").
        "ac lin 1 1e6 1e6",
        "let ztone = mag(v(outp) - v(outn))",
        "ac lin 1 1e3 1e3",
        "let zdc = mag(v(outp) - v(outn))",
        "let tone_scale = 1/ac1.ztone",
        "let offset_scale = 1/zdc",
        "alter vtone_scale dc = $&tone_scale",
        "alter voffset_scale dc = $&offset_scale",
        *([f"option trtol={BITS_TRTOL}"] if loose else []),
        *([RELAXED_OPTIONS] if relaxed else []),
        f"tran 2n {end:.9g} 0 {BITS_MAX_STEP if loose else MAX_STEP:.3g}",
        # Where the run's time goes: time points, iterations, load and solve
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata judge.dat {' '.join(VECTORS)}",
        "echo \"judge_done\"",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def run_deck(root, folder):
    """Header, netlist, then the deck with the non-library levels included from the project."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist, flags=re.IGNORECASE | re.MULTILINE))
    with open(os.path.join(root, "benches", "judge.sp")) as handle:
        deck = handle.read().splitlines()
    body = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in deck[1:]:
        match = re.match(r"\s*\.include\s+(cells/(\S+)\.spice)\s*$", line, flags=re.IGNORECASE)
        if match:
            if match.group(2) not in defined:
                body.append(f".include {os.path.join(root, match.group(1))}")
            continue
        body.append(line)
    path = os.path.join(folder, "judge_run.sp")
    with open(path, "w") as handle:
        handle.write(deck[0] + "\n" + "\n".join(body) + "\n")
    return path


def simulate(deck, folder, cases, vdd, bits, tag, loose=None, relaxed=False):
    """One run. A run that stops on a too small time step is run once more.

    A loose run is run again with the probes' settings, and a run at those
    settings with RELAXED_OPTIONS; a relaxed run that stops fails.
    """
    loose = bits if loose is None else loose
    with open(os.path.join(folder, "judge_steps.inc"), "w") as handle:
        handle.write(stimulus(cases, vdd, bits, loose, relaxed))
    data = os.path.join(folder, "judge.dat")
    if os.path.exists(data):
        os.remove(data)
    log = os.path.join(folder, f"judge_{tag}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "judge_done" not in text or not os.path.exists(data):
        if vga_meas.stopped_on_time_step(text) and loose:
            print(f"judge_bench: run {tag} stopped on a too small time step, run again with trtol at "
                  "its default", file=sys.stderr)
            return simulate(deck, folder, cases, vdd, bits, f"{tag}_tight", loose=False)
        if vga_meas.stopped_on_time_step(text) and not relaxed:
            print(f"judge_bench: run {tag} stopped on a too small time step, run again with "
                  f"'{RELAXED_OPTIONS}'", file=sys.stderr)
            return simulate(deck, folder, cases, vdd, bits, f"{tag}_relaxed", loose=False, relaxed=True)
        raise BenchError(f"ngspice failed in run {tag}, see {log}")
    os.replace(data, os.path.join(folder, f"judge_{tag}.dat"))
    return vga_meas.read_table(os.path.join(folder, f"judge_{tag}.dat"))


def read_steps(table, cases, vdd):
    """Measured levels, decisions and analog values of each step."""
    time = table["time"]
    vdiff = table["v(outp)"] - table["v(outn)"]
    latch = table[X3P] - table[X3N]
    steps = []
    for number, case in enumerate(cases):
        start = step_start(number)
        release = start + RESET_CLOCKS * CLOCK
        lower_at = start + LOWER_STROBE * CLOCK
        upper_at = start + UPPER_STROBE * CLOCK
        step = dict(case)
        step["lower_level"] = judge_meas.level_mvpp(time, vdiff, TONE_HZ, release, lower_at)
        step["upper_level"] = judge_meas.level_mvpp(time, vdiff, TONE_HZ, start + (UPPER_SELECT + 4) * CLOCK,
                                                    upper_at)
        for edge in judge_meas.EDGES:
            target = case["target"]
            if abs(judge_meas.db(step[f"{edge}_level"] / target)) > LEVEL_TOLERANCE_DB:
                raise BenchError(f"step {number} measures {step[f'{edge}_level']:.1f} mVpp against {target:.1f}")
        step["lower"] = judge_meas.decision(time, table["v(cmp)"], lower_at + CLOCK + 0.2e-9, vdd)
        step["upper"] = judge_meas.decision(time, table["v(cmp)"], upper_at + CLOCK + 0.2e-9, vdd)
        step["lower_latch"] = float(np.interp(lower_at - 5e-9, time, latch))
        step["upper_latch"] = float(np.interp(upper_at - 5e-9, time, latch))
        steps.append(step)
    return steps


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start} and {stop}")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def observations(steps, edges):
    """(level in dB, decision, analog value) of each edge and phase, from steps without an offset."""
    found = {}
    for step in steps:
        if step["offset"] != 0:
            continue
        for edge in judge_meas.EDGES:
            key = (edge, step["phase"])
            point = (judge_meas.db(step[f"{edge}_level"] / edges[edge]), step[edge], step[f"{edge}_latch"])
            found.setdefault(key, []).append(point)
    return found


def estimates(steps):
    """Flip level of each edge at each phase, from the latch input 1.5 dB either side."""
    found = {}
    for edge in judge_meas.EDGES:
        for phase in range(PHASES):
            pair = []
            for target in targets()[edge]:
                match = [step for step in steps if step["offset"] == 0 and step["phase"] == phase
                         and math.isclose(step["target"], target)]
                if len(match) != 1:
                    raise BenchError(f"{len(match)} steps at {target:.1f} mVpp and phase {phase}")
                pair.append(match[0])
            low, high = pair
            try:
                found[(edge, phase)] = judge_meas.flip_level(low[f"{edge}_level"], low[f"{edge}_latch"],
                                                             high[f"{edge}_level"], high[f"{edge}_latch"])
            except ValueError as error:
                raise judge_meas.NoFlip(f"{edge} edge at {PHASE_STEP_DEG * phase} degrees: {error}") from error
    return found


def worst_key(edge, estimated, flips):
    """Key of the edge's worst error, with the decided flips and the estimates moved by their mean error.

    The estimates share most of their error within an edge, so the mean error
    of the decided flips moves the rest of that edge, never the other edge.
    """
    keys = [key for key in estimated if key[0] == edge]
    decided = [key for key in keys if key in flips]
    bias = float(np.mean([flips[key] - estimated[key] for key in decided])) if decided else 0.0
    errors = {key: flips[key] if key in flips else estimated[key] + bias for key in keys}
    return max(keys, key=lambda key: abs(errors[key])), errors


def open_key(edge, estimated, flips):
    """The edge's worst key while it is undecided, or None.

    An estimate within TIE_DB of the worst decided flip leaves the edge
    decided, so the search does not chase phases that differ by less than its
    own resolution.
    """
    key, errors = worst_key(edge, estimated, flips)
    decided = [abs(flip) for other, flip in flips.items() if other[0] == edge]
    if key in flips or (decided and max(decided) >= abs(errors[key]) - TIE_DB):
        return None
    return key, errors[key]


def level_offsets(steps):
    """Mean difference in dB of each edge's measured level from its target, over the steps without an offset.

    The tone's current comes from the output impedance of an AC analysis with
    the test path off, so the levels that a run measures sit off their targets
    by a corner's own amount: 0.21 dB low at ss_cold at both edges, with a
    spread of 0.04 dB, and 0.015 dB low at tt (CI on 817f815).
    """
    offsets = {}
    for edge in judge_meas.EDGES:
        try:
            found = [judge_meas.db(step[f"{edge}_level"] / step["target"]) for step in steps if step["offset"] == 0]
        except ValueError as error:
            raise BenchError(f"{edge} level offset: {error}") from error
        if not found:
            raise BenchError(f"no measured {edge} level to take the level offset from")
        offsets[edge] = float(np.mean(found))
    return offsets


def probe_cases(centres, round_number, offsets=None):
    """Two constant tones for each edge under search, PROBE_DB / 2 below, then above, its centre at its phase.

    centres maps each edge to (phase, centre in dB). The tone is held for the
    whole step, as in the test, so the upper decision always follows a lower
    strobe on the same tone. offsets (dB, by edge, from level_offsets) moves
    each target so that the measured level lands on the centre: without it
    every probe at ss_cold fell 0.2 dB under its centre, and the search chased
    the flip for four rounds without a bracket (CI on 817f815).
    """
    if not centres:
        raise ValueError("no edge to probe")
    offsets = offsets or {}
    edges = judge_meas.edge_levels()
    cases = []
    for edge, (phase, centre) in centres.items():
        for side, sign in (("below", -1), ("above", 1)):
            level = edges[edge] * 10 ** ((centre + sign * PROBE_DB / 2 - offsets.get(edge, 0.0)) / 20)
            cases.append(dict(name=f"probe{round_number}_{edge}_{side}", target=level, phase=phase, offset=0.0,
                              edge=edge, side=side))
    return cases


def search(estimated, points, run, offsets=None):
    """Decided flip levels in dB at the worst phase of each edge, by probe rounds.

    run(cases, number) simulates the probe steps of round number and returns
    them read. Returns the decided flips, each edge's errors at every phase,
    and the count of rounds.
    """
    # A flip beyond the bit steps means wrong bits, and the probes would not reach it
    for (edge, phase), key_points in sorted(points.items()):
        try:
            low, high = judge_meas.flip_bounds(key_points)
        except judge_meas.NoFlip as error:
            raise judge_meas.NoFlip(f"the {edge} flip at {PHASE_STEP_DEG * phase} degrees: {error}") from error
        if not low < 0 < high:
            raise judge_meas.NoFlip(f"the {edge} flip at {PHASE_STEP_DEG * phase} degrees lies more than {MARGIN_DB} dB "
                                    f"from its edge (decisions at {low:+.2f} and {high:+.2f} dB)")

    flips, thresholds, reach, sides = {}, {}, {}, {}
    probed = set()
    rounds = 0
    for number in range(MAX_ROUNDS + 1):
        for key, key_points in points.items():
            if key not in flips:
                flip = judge_meas.settled_flip(key_points, PROBE_DB)
                if flip is not None:
                    flips[key] = flip
        for edge in judge_meas.EDGES:
            values = []
            for key, flip in flips.items():
                if key[0] == edge:
                    low, high = judge_meas.flip_bounds(points[key])
                    values += [point[2] for point in points[key] if point[0] in (low, high)]
            thresholds[edge] = float(np.mean(values)) if values else 0.0
        open_keys = {edge: open_key(edge, estimated, flips) for edge in judge_meas.EDGES}
        open_keys = {edge: item for edge, item in open_keys.items() if item is not None}
        if not open_keys or number == MAX_ROUNDS:
            break

        centres = {}
        for edge, (key, guess) in open_keys.items():
            low, high = judge_meas.flip_bounds(points[key])
            if key not in probed and low < guess < high:
                centre = guess
            else:
                centre = judge_meas.next_centre(points[key], thresholds[edge], PROBE_DB, reach.get(key, 1))
            centres[edge] = (key[1], centre)
        probes = run(probe_cases(centres, number, offsets), number)
        rounds += 1
        for edge, (key, _) in open_keys.items():
            probed.add(key)
            own = [step for step in probes if step["edge"] == edge]
            for step in own:
                points[key].append((judge_meas.db(step[f"{edge}_level"] / judge_meas.edge_levels()[edge]),
                                    step[edge], step[f"{edge}_latch"]))
            decisions = {step[edge] for step in own}
            side = decisions.pop() if len(decisions) == 1 else None
            if side is not None and sides.get(key) == side:
                reach[key] = 2 * reach.get(key, 1)
            elif side is None:
                reach[key] = 1
            sides[key] = side
    errors = {}
    for edge in judge_meas.EDGES:
        errors.update(worst_key(edge, estimated, flips)[1])
    undecided = [edge for edge in judge_meas.EDGES if open_key(edge, estimated, flips) is not None]
    if undecided:
        raise judge_meas.NoFlip(f"the worst flip level of the {' and '.join(undecided)} edge is not bracketed "
                                f"by decisions in {MAX_ROUNDS} rounds")
    return flips, errors, rounds


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = run_deck(root, folder)
    edges = judge_meas.edge_levels()

    # Bits at 1.5 dB either side of each edge, and the currents
    cases = bit_cases()
    table = simulate(deck, folder, cases, vdd, bits=True, tag="bits")
    steps = read_steps(table, cases, vdd)
    wrong = 0
    for step in steps:
        step["bit"] = judge_meas.bit(step["lower"], step["upper"])
        wrong += step["bit"] != judge_meas.expected_bit(step["target"])

    time = table["time"]
    stop = step_start(len(cases))
    active = mean_over(time, table["i(vpath)"], FIRST_STEP, stop)
    idle = mean_over(time, table["i(vpath)"], stop + IDLE_WAIT, stop + IDLE_WAIT + IDLE_WINDOW)
    leak = abs(mean_over(time, table["i(vvctrl)"], stop + IDLE_WAIT, stop + IDLE_WAIT + IDLE_WINDOW))
    print(f"wrong_decisions = {wrong}")
    for step in steps:
        print(f"bit_{step['name']} = {step['bit']}")
    print(f"itest_path_ua = {active * 1e6:.3f}")
    print(f"idle_path_na = {idle * 1e9:.3f}")
    print(f"mux_leak_na = {leak * 1e9:.4f}", flush=True)

    # Flip levels: estimates at every phase from the analog values, then
    # decisions 0.1 dB apart at the worst phase of each edge
    def probe_run(probe, number):
        return read_steps(simulate(deck, folder, probe, vdd, bits=False, tag=f"probe{number}"), probe, vdd)

    try:
        estimated = {key: judge_meas.db(level / edges[key[0]]) for key, level in estimates(steps).items()}
        estimate, _ = judge_meas.edge_errors({edge: [edges[edge] * 10 ** (estimated[(edge, phase)] / 20)
                                                     for phase in range(PHASES)] for edge in judge_meas.EDGES})
        print(f"judge_edge_estimate_db = {estimate:.3f}", flush=True)
        flips, errors, rounds = search(estimated, observations(steps, edges), probe_run, level_offsets(steps))
    except judge_meas.NoFlip as error:
        # No flip level, no error figure: the row on it fails as not measured
        print(f"judge_bench: no flip level, so judge_edge_error_db is not printed: {error}", file=sys.stderr)
        return

    levels = {key: edges[key[0]] * 10 ** (value / 20) for key, value in errors.items()}
    worst, signed = judge_meas.edge_errors({edge: [levels[(edge, phase)] for phase in range(PHASES)]
                                            for edge in judge_meas.EDGES})
    print(f"judge_edge_error_db = {worst:.3f}")
    print(f"lower_edge_error_db = {signed['lower']:.3f}")
    print(f"upper_edge_error_db = {signed['upper']:.3f}")
    print(f"flip_interpolation_db = {max(abs(flips[key] - estimated[key]) for key in flips):.3f}")
    print(f"flips_by_decision = {len(flips)}")
    print(f"probe_rounds = {rounds}")
    for edge in judge_meas.EDGES:
        for phase in range(PHASES):
            print(f"flip_{edge}_p{PHASE_STEP_DEG * phase:03d}_mvpp = {levels[(edge, phase)]:.2f}")


def print_stops(folder):
    """Print how many of the run's simulations stopped on a too small time step, each run once more."""
    logs = sorted(glob.glob(os.path.join(folder, "judge_*.log")))
    print(f"time_step_stops = {vga_meas.time_step_stops(logs)}")


def command():
    """Exit status: 1 when a simulation or a reading fails, 0 otherwise, flip level or none."""
    try:
        main()
        print_stops(os.environ["SIGNOFF_DIR"])
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"judge_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(command())
