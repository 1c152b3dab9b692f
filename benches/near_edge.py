"""Near-edge bench: the whole circuit with each step's tone placed from this corner's own step gains."""

import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from benches import whole_post  # noqa: E402
from meas import vga_meas  # noqa: E402
from model.model_bench import BenchError, run_deck  # noqa: E402

STEPS = 8
TONE_HZ = 1e6
EDGE_OFFSET_DB = 1.5
PLACEMENT_TOLERANCE_DB = 0.5
CHECK_ROUNDS = 4
CHECK_TOLERANCE_DB = 0.1

# Slope of output level against tone, in dB per dB, that the correction assumes
# at most and at least. At ss_cold the lowest step is already 1.4 dB into
# compression at the lower edge, so the slope is measured rather than taken as 1.
MIN_SLOPE = 0.25
MAX_SLOPE = 1.0

# The coupling networks settle for about 2 us after the check tone starts, so
# the level is read from 2 to 6 us. The whole circuit reads each step later and
# comes out 0.03 dB higher at ss_cold (0.01 dB at tt).
CHECK_START_S = 2e-6
CHECK_STOP_S = 6e-6

# A whole run that stops on a too small time step runs once more with the
# relaxed tolerances (vga_meas.RELAXED_TOLERANCES). CI on 817f815 stopped the
# whole run at ff_hot 9 ns into a lower strobe, naming one of the judge
# reference's HBTs, as a judge probe had done at a crossing (design failures,
# "Probe run stopping in the reference's HBTs").
RELAXED_OPTIONS = f".options {vga_meas.RELAXED_TOLERANCES}"

# The log of a whole run that stopped, kept beside its rerun's
STOPPED_LOG = "near_edge_whole_stopped.log"

STEPS_DECK = "benches/near_edge_steps.sp"
WHOLE_DECK = "benches/whole.sp"
TOP_CELL = "cells/helvane_vga.spice"
TONE_INCLUDE = ".include tests/cases/whole_tones.inc"
TOP_INCLUDE = ".include cells/helvane_vga.spice"


# tone placement

def step_targets(gains_db, offset_db=EDGE_OFFSET_DB):
    """Output level of each step in mVpp, the upper edge on the four steps with the most gain.

    In order of falling gain the steps go above and below the upper edge twice,
    then above and below the lower edge twice. The steps with the least gain
    saturate below the upper edge at ss_cold (the lowest near 158 mVpp), so no
    tone could place them above it.
    """
    gains = _finite_list(gains_db, "gains")
    lower, upper = vga_meas.window_edges()
    factor = 10 ** (offset_db / 20)
    by_rank = [upper * factor, upper / factor] * 2 + [lower * factor, lower / factor] * 2
    order = sorted(range(STEPS), key=lambda k: (-gains[k], k))
    targets = [0.0] * STEPS
    for rank, k in enumerate(order):
        targets[k] = by_rank[rank]
    return targets


def _finite_list(values, name, length=STEPS):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from error
    if len(values) != length:
        raise BenchError(f"{name}: {len(values)} values, {length} expected")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{name}: every value must be finite")
    return values


def _positive_list(values, name, length=STEPS):
    values = _finite_list(values, name, length)
    if not all(value > 0 for value in values):
        raise BenchError(f"{name}: every value must be positive and finite")
    return values


def place_tones(gains_db, targets_mvpp):
    """Source tone of each step in Vpp differential, from its gain in dB and its output target in mVpp."""
    targets = _positive_list(targets_mvpp, "targets")
    gains = _finite_list(gains_db, "gains", len(targets))
    return [target * 1e-3 / 10 ** (gain / 20) for gain, target in zip(gains, targets)]


def next_tone(history, target_mvpp):
    """Tone for the next check of one step, from its (tone, level) pairs so far.

    The first correction scales the tone by target over level. Later ones follow
    the slope between the last two checks in dB per dB.
    """
    if not history:
        raise BenchError("no check of the step to correct from")
    tones = _positive_list([tone for tone, _ in history], "tones", len(history))
    levels = _positive_list([level for _, level in history], "levels", len(history))
    target = _positive_list([target_mvpp], "target", 1)[0]
    slope = 1.0
    if len(history) >= 2 and tones[-1] != tones[-2]:
        slope = math.log(levels[-1] / levels[-2]) / math.log(tones[-1] / tones[-2])
        slope = min(max(slope, MIN_SLOPE), MAX_SLOPE)
    return tones[-1] * (target / levels[-1]) ** (1 / slope)


def placement_db(level_mvpp, target_mvpp):
    return 20 * math.log10(level_mvpp / target_mvpp)


def edge_margin_db(level_mvpp):
    """dB from the nearer window edge, positive inside the window and negative outside."""
    try:
        level_mvpp = float(level_mvpp)
    except (TypeError, ValueError) as error:
        raise BenchError(f"level: {error}") from error
    if not (math.isfinite(level_mvpp) and level_mvpp > 0):
        raise BenchError(f"level {level_mvpp} mVpp is not positive and finite")
    lower, upper = vga_meas.window_edges()
    return min(20 * math.log10(level_mvpp / lower), 20 * math.log10(upper / level_mvpp))


def wrong_decisions(levels_mvpp, bits, judged, steps_judged):
    """Judged steps whose bit disagrees with the side of the window that the level lies on, plus every step not judged."""
    if steps_judged == 0:
        return STEPS
    wrong = 0
    for k in judged:
        if not (0 <= k < len(levels_mvpp) and k < len(bits)):
            raise BenchError(f"step {k} is judged but has no level or bit")
        if bits[k] not in (0, 1):
            raise BenchError(f"step {k} is judged without a clean bit")
        if bits[k] != int(edge_margin_db(levels_mvpp[k]) >= 0):
            wrong += 1
    return wrong + STEPS - steps_judged


def worst_placement(levels_mvpp, targets_mvpp):
    """Step whose measured level lies furthest from its target, and that distance in dB."""
    if not levels_mvpp:
        raise BenchError("no step has a measured level")
    levels = _positive_list(levels_mvpp, "levels", len(levels_mvpp))
    targets = _positive_list(targets_mvpp[:len(levels)], "targets", len(levels))
    errors = [20 * math.log10(level / target) for level, target in zip(levels, targets)]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return worst, errors[worst]


# decks

def write_tones(path, tones):
    with open(path, "w") as handle:
        handle.write("* near-edge tone of each step, V peak to peak differential at the source\n")
        for k, tone in enumerate(tones):
            handle.write(f".param tone{k} = {tone:.6e}\n")


def tap_lines(step, supply):
    return [f"alter vtap{k} dc = {supply if k == step else 0}" for k in range(STEPS)]


def step_gains(root, folder, supply):
    """Gain at 1 MHz from the source to outp-outn with each tap selected, in dB."""
    control = [".control", "save outp outn", "let gains = vector(8)"]
    for step in range(STEPS):
        control += tap_lines(step, supply)
        control += ["op", "ac lin 1 1meg 1meg", "let gain = vdb(outp,outn)",
                    f"let const.gains[{step}] = gain", "destroy $curplot", "setplot const"]
    control += ["setplot new", "let step = vector(8)", "let gain_db = const.gains",
                "set wr_singlescale", "set wr_vecnames", "wrdata near_edge_gains.txt gain_db", ".endc", ".end"]
    (table,) = _run(root, folder, "near_edge_gains", control, ("near_edge_gains.txt",))
    if "gain_db" not in table or len(table["gain_db"]) != STEPS:
        raise BenchError("near_edge_gains.txt does not hold one gain for each step")
    return [float(gain) for gain in table["gain_db"]]


def step_levels(root, folder, supply, tones, round_number):
    """Output level in mVpp of each step in tones (step: tone), from a short transient with the tap held."""
    name = f"near_edge_check{round_number}"
    steps = sorted(tones)
    tables = [f"{name}_step{step}.txt" for step in steps]
    control = [".control", "save outp outn", "set wr_singlescale", "set wr_vecnames"]
    for step, table in zip(steps, tables):
        tone = tones[step]
        control += tap_lines(step, supply)
        control += [f"alter @vsp[sin] = [ 0 {tone / 4:.6e} {TONE_HZ:g} ]",
                    f"alter @vsn[sin] = [ 0 {-tone / 4:.6e} {TONE_HZ:g} ]",
                    f"tran 10n {CHECK_STOP_S:g} 0 50n", "let vout = v(outp) - v(outn)",
                    f"wrdata {table} vout", "destroy $curplot"]
    control += [".endc", ".end"]
    levels = {}
    for step, table, found in zip(steps, tables, _run(root, folder, name, control, tables)):
        if "vout" not in found:
            raise BenchError(f"{table} has no vector vout")
        try:
            amplitude = vga_meas.fourier_amplitude(found["time"], found["vout"], TONE_HZ, CHECK_START_S, CHECK_STOP_S)
        except ValueError as error:
            raise BenchError(f"{table}: {error}") from error
        levels[step] = 2 * amplitude * 1e3
    return levels


def settle_tones(root, folder, supply, tones, targets):
    """Check and correct the tones until every step lies within CHECK_TOLERANCE_DB of its target.

    Each round checks only the steps not yet there. Each step keeps the checked
    tone that came nearest its target, and one that is still more than
    PLACEMENT_TOLERANCE_DB away after CHECK_ROUNDS fails the bench before the
    whole circuit runs.
    """
    histories = {k: [] for k in range(STEPS)}
    pending = {k: tones[k] for k in range(STEPS)}
    for round_number in range(CHECK_ROUNDS):
        levels = step_levels(root, folder, supply, pending, round_number)
        if sorted(levels) != sorted(pending):
            raise BenchError(f"check {round_number} returned steps {sorted(levels)}, not {sorted(pending)}")
        for k, level in levels.items():
            histories[k].append((pending[k], level))
        pending = {k: next_tone(histories[k], targets[k]) for k in levels
                   if abs(placement_db(levels[k], targets[k])) > CHECK_TOLERANCE_DB}
        if not pending:
            break

    best = {}
    for k, history in histories.items():
        best[k] = min(history, key=lambda pair: abs(placement_db(pair[1], targets[k])))
        error_db = placement_db(best[k][1], targets[k])
        if abs(error_db) > PLACEMENT_TOLERANCE_DB:
            raise BenchError(f"step {k} stays {error_db:+.2f} dB from its target of {targets[k]:.1f} mVpp "
                             f"after {len(history)} checks")
    return [best[k][0] for k in range(STEPS)], [len(histories[k]) for k in range(STEPS)]


def _run(root, folder, name, control, tables):
    with open(os.path.join(root, STEPS_DECK)) as handle:
        deck = handle.read().rstrip("\n").splitlines()
    source = os.path.join(folder, f"{name}_source.sp")
    with open(source, "w") as handle:
        handle.write("\n".join(deck + control) + "\n")
    found = run_deck(source, name, folder, tables=tables)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        if re.search(r"transient op", handle.read(), re.IGNORECASE):
            raise BenchError(f"{name}: an operating point failed and fell back to a transient one")
    return found


def whole_run(root, folder, tones):
    """Run the whole-circuit deck with the near-edge tones, or the tester's with tones None, and return its table."""
    if tones is None:
        tones_path = os.path.join(root, TONE_INCLUDE.split()[1])
    else:
        tones_path = os.path.join(folder, "near_edge_tones.inc")
        write_tones(tones_path, tones)

    # The top cell names its kit cells by file and the sequencer by $ROOT. The
    # kit cells come from the netlist here, so we drop the first and fill in the second.
    with open(os.path.join(root, TOP_CELL)) as handle:
        top = [line for line in handle.read().splitlines()
               if not re.match(r"\s*\.include\s+\S*sg13g2_stdcell\.spice", line, re.IGNORECASE)]
    top_path = os.path.join(folder, "helvane_vga.spice")
    with open(top_path, "w") as handle:
        handle.write("\n".join(top).replace("$ROOT", root) + "\n")

    with open(os.path.join(root, WHOLE_DECK)) as handle:
        deck = handle.read().splitlines()
    for include in (TONE_INCLUDE, TOP_INCLUDE):
        if sum(1 for line in deck if line.strip() == include) != 1:
            raise BenchError(f"{WHOLE_DECK} must hold the line '{include}' once")
    replaced = {TONE_INCLUDE: f".include {tones_path}", TOP_INCLUDE: f".include {top_path}"}
    deck = ["Helvane near-edge tones on the whole circuit"] + [replaced.get(line.strip(), line) for line in deck[1:]]
    source = os.path.join(folder, "near_edge_whole_source.sp")
    with open(source, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    try:
        (table,) = run_deck(source, "near_edge_whole", folder, tables=("whole.dat",))
    except BenchError:
        if not stopped_on_time_step(os.path.join(folder, "near_edge_whole.log")):
            raise
        print(f"near_edge: the whole run stopped on a too small time step, run again with '{RELAXED_OPTIONS}'",
              file=sys.stderr)
        os.replace(os.path.join(folder, "near_edge_whole.log"), os.path.join(folder, STOPPED_LOG))
        with open(source, "w") as handle:
            handle.write("\n".join(deck[:1] + [RELAXED_OPTIONS] + deck[1:]) + "\n")
        (table,) = run_deck(source, "near_edge_whole", folder, tables=("whole.dat",))
    return table


def stopped_on_time_step(log):
    """True when the ngspice log at log shows a transient that stopped on a too small time step."""
    try:
        with open(log) as handle:
            return vga_meas.stopped_on_time_step(handle.read())
    except OSError:
        return False


def whole_time_step_stops(folder):
    """Count of the whole runs in folder that stopped on a too small time step; each ran once more."""
    path = os.path.join(folder, STOPPED_LOG)
    return vga_meas.time_step_stops([path]) if os.path.exists(path) else 0


def figures(root, folder, supply):
    """Printed figures of the near-edge run: placement, levels, bits and the wrong decisions, with the run's steps."""
    gains = step_gains(root, folder, supply)
    targets = step_targets(gains)
    tones, checks = settle_tones(root, folder, supply, place_tones(gains, targets), targets)

    table = whole_run(root, folder, tones)
    try:
        steps = whole_post.measure_steps(table, supply)
    except ValueError as error:
        raise BenchError(f"whole.dat: {error}") from error
    levels, bits = steps["levels"], steps["bits"]
    wrong = wrong_decisions(levels, bits, steps["judged"], steps["steps_judged"])
    worst, error_db = worst_placement(levels, targets)

    lines = []
    for k in range(STEPS):
        lines += [(f"gain_step{k}_db", f"{gains[k]:.3f}"), (f"target_step{k}_mvpp", f"{targets[k]:.2f}"),
                  (f"tone_step{k}_mvpp", f"{tones[k] * 1e3:.5f}"), (f"checks_step{k}", f"{checks[k]}")]
        if k < len(levels):
            lines += [(f"level_step{k}_mvpp", f"{levels[k]:.2f}"), (f"edge_step{k}_db", f"{edge_margin_db(levels[k]):.3f}")]
        lines.append((f"bit_step{k}", f"{-1 if bits[k] is None else bits[k]}"))
    lines += [("placement_error_db", f"{abs(error_db):.3f}"), ("steps_judged", f"{steps['steps_judged']}"),
              ("wrong_decisions", f"{wrong}"), ("time_step_stops", f"{whole_time_step_stops(folder)}")]

    # A step that missed its place would be judged against an edge that it was never meant to test
    if abs(error_db) > PLACEMENT_TOLERANCE_DB:
        for name, value in lines:
            print(f"{name} = {value}")
        raise BenchError(f"step {worst} lies {error_db:+.2f} dB from its target level")
    return lines, steps


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    lines, _ = figures(root, folder, supply)
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"near_edge: {error}", file=sys.stderr)
        sys.exit(1)
