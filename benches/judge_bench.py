"""Judge bench: the test path on the real core, bits at 1.5 dB from each window edge and the flip levels."""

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
EDGE = 1e-9

TONE_HZ = 1e6
ENABLE_AT = 1e-6
FIRST_STEP = 3e-6
IDLE_WAIT = 25e-6
IDLE_WINDOW = 5e-6
MAX_STEP = 50e-9

PHASES = 8
MARGIN_DB = 1.5
PROBE_DB = 0.1
MAX_ROUNDS = 3
OFFSET_V = 17e-3
LEVEL_TOLERANCE_DB = 0.3

# Analog value ahead of each strobe: the second stage input, after the stored offset
X2P = "v(xdut.xcomparator.x2p)"
X2N = "v(xdut.xcomparator.x2n)"
VECTORS = ["v(cmp)", "v(outp)", "v(outn)", X2P, X2N, "i(vpath)", "i(vvctrl)"]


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
            cases.append(dict(name=f"a{level * 10:04.0f}_p{45 * phase:03d}", lower_target=level, upper_target=level,
                              phase=phase, offset=0.0))
    cases.append(dict(name="offset", lower_target=levels[0], upper_target=levels[0], phase=0, offset=OFFSET_V))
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


def pulse_line(name, cases, first_clock, clocks, vdd):
    """A line high for `clocks` clocks from clock first_clock of every step."""
    points = [(0.0, 0.0)]
    for number in range(len(cases)):
        rise = step_start(number) + first_clock * CLOCK + 0.2e-9
        fall = rise + clocks * CLOCK - EDGE
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return [f"V{name} {name}_s 0 {pwl(points)}", f"R{name} {name}_s {name} 200"]


def stimulus(cases, vdd, idle):
    """Sequencer lines, tone lines and the control section for one run."""
    count = len(cases)
    stop = step_start(count)
    end = stop + (IDLE_WAIT + IDLE_WINDOW if idle else 0.5e-6)
    lines = ["* written by judge_bench.py"]

    enable = [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + EDGE, vdd), (stop, vdd), (stop + EDGE, 0)]
    lines += [f"Vten ten_s 0 {pwl(enable)}", "Rten ten_s ten 200"]
    lines += [f"Vtenb tenb_s 0 {pwl([(time, vdd - value) for time, value in enable])}", "Rtenb tenb_s tenb 200"]
    lines += pulse_line("rst", cases, 0, RESET_CLOCKS, vdd)
    lines += pulse_line("thsel", cases, UPPER_SELECT, UPPER_STROBE + 1 - UPPER_SELECT, vdd)
    strobe = [(0.0, 0.0)]
    for number in range(count):
        for clock in (LOWER_STROBE, UPPER_STROBE):
            rise = step_start(number) + clock * CLOCK + 0.2e-9
            strobe += [(rise, 0.0), (rise + EDGE, vdd), (rise + CLOCK - EDGE, vdd), (rise + CLOCK, 0.0)]
    lines += [f"Vstrobe strobe_s 0 {pwl(strobe)}", "Rstrobe strobe_s strobe 200"]
    for tap in range(8):
        points = [(0.0, 0.0)]
        for number in range(tap, count, 8):
            start = step_start(number)
            points += [(start, 0.0), (start + EDGE, vdd), (start + STEP - EDGE, vdd), (start + STEP, 0.0)]
        lines += [f"Vtap{tap} tap{tap}_s 0 {pwl(points)}", f"Rtap{tap} tap{tap}_s tap{tap} 200"]

    # Tone: the level changes at the start of each step and after the lower strobe
    starts, amps, phases, refs, offsets = [], [], [], [], []
    for number, case in enumerate(cases):
        start = step_start(number)
        starts += [start, start + UPPER_SELECT * CLOCK]
        amps += [case["lower_target"] / 2e3, case["upper_target"] / 2e3]
        phase = 2 * math.pi * case["phase"] / PHASES
        phases += [phase, phase]
        release = start + RESET_CLOCKS * CLOCK
        refs += [release, release]
        offsets += [case["offset"], case["offset"]]
    lines += [f"Vamp amp 0 {pwl(held(amps, starts, 0.0))}",
              f"Vphase phase 0 {pwl(held(phases, starts, 0.0))}",
              f"Vtref tref 0 {pwl(held(refs, starts, 0.0))}",
              f"Voffset offset 0 {pwl(held(offsets, starts, 0.0))}"]

    # Control: output impedance first, then the transient
    lines += [
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let ztone = mag(v(outp) - v(outn))",
        "ac lin 1 1e3 1e3",
        "let zdc = mag(v(outp) - v(outn))",
        "let tone_scale = 1/ac1.ztone",
        "let offset_scale = 1/zdc",
        "alter vtone_scale dc = $&tone_scale",
        "alter voffset_scale dc = $&offset_scale",
        f"tran 2n {end:.9g} 0 {MAX_STEP:.3g}",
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


def simulate(deck, folder, cases, vdd, idle, tag):
    with open(os.path.join(folder, "judge_steps.inc"), "w") as handle:
        handle.write(stimulus(cases, vdd, idle))
    data = os.path.join(folder, "judge.dat")
    if os.path.exists(data):
        os.remove(data)
    log = os.path.join(folder, f"judge_{tag}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "judge_done" not in text or not os.path.exists(data):
        raise BenchError(f"ngspice failed in run {tag}, see {log}")
    os.replace(data, os.path.join(folder, f"judge_{tag}.dat"))
    return vga_meas.read_table(os.path.join(folder, f"judge_{tag}.dat"))


def read_steps(table, cases, vdd):
    """Measured levels, decisions and analog values of each step."""
    time = table["time"]
    vdiff = table["v(outp)"] - table["v(outn)"]
    x2 = table[X2P] - table[X2N]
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
            target = case[f"{edge}_target"]
            if abs(judge_meas.db(step[f"{edge}_level"] / target)) > LEVEL_TOLERANCE_DB:
                raise BenchError(f"step {number} measures {step[f'{edge}_level']:.1f} mVpp against {target:.1f}")
        step["lower"] = judge_meas.decision(time, table["v(cmp)"], lower_at + CLOCK + 0.2e-9, vdd)
        step["upper"] = judge_meas.decision(time, table["v(cmp)"], upper_at + CLOCK + 0.2e-9, vdd)
        step["lower_x2"] = float(np.interp(lower_at - 5e-9, time, x2))
        step["upper_x2"] = float(np.interp(upper_at - 5e-9, time, x2))
        steps.append(step)
    return steps


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start} and {stop}")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def estimates(steps):
    """Flip level of each edge at each phase, from the analog values 1.5 dB either side."""
    found = {}
    for edge in judge_meas.EDGES:
        for phase in range(PHASES):
            pair = []
            for target in targets()[edge]:
                match = [step for step in steps if step["offset"] == 0 and step["phase"] == phase
                         and math.isclose(step[f"{edge}_target"], target)]
                if len(match) != 1:
                    raise BenchError(f"{len(match)} steps at {target:.1f} mVpp and phase {phase}")
                pair.append(match[0])
            low, high = pair
            found[(edge, phase)] = judge_meas.flip_level(low[f"{edge}_level"], low[f"{edge}_x2"],
                                                         high[f"{edge}_level"], high[f"{edge}_x2"])
    return found


def probe_cases(centres, phases):
    """Two steps for each phase, with both edges' probes PROBE_DB / 2 below, then above, each centre."""
    edges = judge_meas.edge_levels()
    cases = []
    for phase in phases:
        for side, sign in (("below", -1), ("above", 1)):
            levels = {edge: edges[edge] * 10 ** ((centres[(edge, phase)] + sign * PROBE_DB / 2) / 20)
                      for edge in judge_meas.EDGES}
            cases.append(dict(name=f"probe_{side}_p{45 * phase:03d}", lower_target=levels["lower"],
                              upper_target=levels["upper"], phase=phase, offset=0.0, side=side))
    return cases


def worst_open(errors, verified):
    """Phases whose edge error is the worst of its edge and not yet shown by decisions."""
    phases = set()
    for edge in judge_meas.EDGES:
        keys = [key for key in errors if key[0] == edge]
        worst = max(keys, key=lambda key: abs(errors[key]))
        if worst not in verified:
            phases.add(worst[1])
    return sorted(phases)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = run_deck(root, folder)
    edges = judge_meas.edge_levels()

    # Bits at 1.5 dB either side of each edge, and the currents
    cases = bit_cases()
    table = simulate(deck, folder, cases, vdd, idle=True, tag="bits")
    steps = read_steps(table, cases, vdd)
    wrong = 0
    for step in steps:
        step["bit"] = judge_meas.bit(step["lower"], step["upper"])
        wrong += step["bit"] != judge_meas.expected_bit(step["lower_target"])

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
    # decisions 0.1 dB apart at the worst phase of each edge until it holds
    estimated = {key: judge_meas.db(level / edges[key[0]]) for key, level in estimates(steps).items()}
    errors = dict(estimated)
    centres = dict(estimated)
    verified = set()
    for number in range(MAX_ROUNDS):
        phases = worst_open(errors, verified)
        if not phases:
            break
        cases = probe_cases(centres, phases)
        probes = read_steps(simulate(deck, folder, cases, vdd, idle=False, tag=f"probe{number}"), cases, vdd)
        for phase in phases:
            below, above = [step for step in probes if step["phase"] == phase]
            for edge in judge_meas.EDGES:
                key = (edge, phase)
                if key in verified:
                    continue
                shifted = judge_meas.next_bracket(centres[key], below[edge], above[edge], PROBE_DB)
                if shifted is None:
                    verified.add(key)
                    level = math.sqrt(below[f"{edge}_level"] * above[f"{edge}_level"])
                    errors[key] = judge_meas.db(level / edges[edge])
                else:
                    centres[key] = shifted

        # The estimates share most of their error, so the open ones move by
        # the mean error of those that the decisions have shown
        if verified:
            bias = float(np.mean([errors[key] - estimated[key] for key in verified]))
            for key in errors:
                if key not in verified and not any(key[1] == phase for phase in phases):
                    errors[key] = estimated[key] + bias
                    centres[key] = errors[key]
    # An undecided edge prints no error figure, so the row on it fails as not measured
    estimate, _ = judge_meas.edge_errors({edge: [edges[edge] * 10 ** (estimated[(edge, phase)] / 20)
                                                 for phase in range(PHASES)] for edge in judge_meas.EDGES})
    print(f"judge_edge_estimate_db = {estimate:.3f}")
    undecided = worst_open(errors, verified)
    if undecided:
        print(f"judge_edge_undecided = {len(undecided)}")
        print(f"judge_bench: the worst flip levels are not bracketed by decisions in {MAX_ROUNDS} rounds",
              file=sys.stderr)
        return
    flips = {key: edges[key[0]] * 10 ** (value / 20) for key, value in errors.items()}
    interpolation = max(abs(errors[key] - estimated[key]) for key in verified)

    worst, signed = judge_meas.edge_errors({edge: [flips[(edge, phase)] for phase in range(PHASES)]
                                            for edge in judge_meas.EDGES})

    print(f"judge_edge_error_db = {worst:.3f}")
    print(f"lower_edge_error_db = {signed['lower']:.3f}")
    print(f"upper_edge_error_db = {signed['upper']:.3f}")
    print(f"flip_interpolation_db = {interpolation:.3f}")
    print(f"flips_by_decision = {len(verified)}")
    for edge in judge_meas.EDGES:
        for phase in range(PHASES):
            print(f"flip_{edge}_p{45 * phase:03d}_mvpp = {flips[(edge, phase)]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"judge_bench: {error}", file=sys.stderr)
        sys.exit(1)
