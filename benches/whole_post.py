"""Step levels, bits and judgement of the whole-circuit test run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import vga_meas  # noqa: E402

TONE_HZ = 1e6
STEPS = 8
SETTLE_S = 1e-6


def edges(time, level, threshold, rising=True):
    """Times at which level crosses threshold in one direction, interpolated."""
    above = level > threshold
    crossings = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if above[index + 1] != rising:
            continue
        fraction = (threshold - level[index]) / (level[index + 1] - level[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return crossings


def logic_level(value, supply):
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    return None


def step_windows(table, supply):
    """Acquire windows of each step, from reset release to the lower strobe."""
    time = table["time"]
    releases = edges(time, table["rst"], supply / 2, rising=False)
    strobes = edges(time, table["strobe"], supply / 2, rising=True)
    windows = []
    for release in releases:
        following = [edge for edge in strobes if edge > release]
        if following:
            windows.append((release + SETTLE_S, following[0]))
    return windows, len(strobes)


def measure_steps(table, supply):
    """Level, gain and bit of each step, and the steps that the run judged."""
    for name in ["time", "vout", "vin", "rst", "strobe", "done"] + [f"word{k}" for k in range(STEPS)]:
        if name not in table:
            raise ValueError(f"whole.dat has no vector {name}")

    windows, strobe_count = step_windows(table, supply)
    time = table["time"]
    levels, gains = [], []
    for start, stop in windows[:STEPS]:
        out_amp = vga_meas.fourier_amplitude(time, table["vout"], TONE_HZ, start, stop)
        in_amp = vga_meas.fourier_amplitude(time, table["vin"], TONE_HZ, start, stop)
        levels.append(2 * out_amp * 1e3)
        gains.append(20 * np.log10(out_amp / in_amp))

    done = logic_level(table["done"][-1], supply)
    bits = [logic_level(table[f"word{k}"][-1], supply) for k in range(STEPS)]

    # A step is judged when it ran whole and its bit is a clean level once done is asserted
    judged = [k for k in range(len(levels)) if done == 1 and bits[k] is not None]
    runs_whole = len(windows) >= STEPS and strobe_count >= 2 * STEPS
    return dict(levels=levels, gains=gains, bits=bits, judged=judged, steps_judged=len(judged) if runs_whole else 0)


def figures(steps):
    """Printed figures of a measured run, in order: each step's level, gain and bit, then the counts."""
    levels, gains, bits, judged = steps["levels"], steps["gains"], steps["bits"], steps["judged"]
    steps_judged = steps["steps_judged"]
    passed = sum(1 for k in judged if bits[k] == 1)
    misjudged = vga_meas.judge_steps([levels[k] for k in judged], [bits[k] for k in judged]) if judged else []

    lines = []
    for k, (level, gain) in enumerate(zip(levels, gains)):
        lines += [(f"level_step{k}_mvpp", f"{level:.2f}"), (f"gain_step{k}_db", f"{gain:.3f}"),
                  (f"bit_step{k}", f"{-1 if bits[k] is None else bits[k]}")]
    lines += [("steps_passed", f"{passed}"), ("steps_judged", f"{steps_judged}"),
              ("misjudged_steps", f"{len(misjudged) + (STEPS - steps_judged)}")]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    table = vga_meas.read_table(os.path.join(folder, "whole.dat"))
    for name, value in figures(measure_steps(table, supply)):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError) as error:
        print(f"whole_post: {error}", file=sys.stderr)
        sys.exit(1)
