"""Bits, wrong decisions and supply currents of the judge bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import vga_meas  # noqa: E402

# Timing of judge.sp
T0 = 1e-6
STEP = 40e-6
CLOCK = 250e-9
LOWER_SAMPLE = 81 * CLOCK
UPPER_SAMPLE = 145 * CLOCK
ACTIVE_START = T0 + 2e-6
IDLE_WINDOW = 5e-6

# Case n is level n // 4 at phase n % 4, the last one carries the offset
LEVELS = ["a095", "a134", "a190", "a269"]
PHASES = ["p000", "p090", "p180", "p270"]
EXPECTED = [0, 1, 1, 0]
CASES = [(f"{LEVELS[n // 4]}_{PHASES[n % 4]}", EXPECTED[n // 4]) for n in range(16)]
CASES.append(("a095_offset", 0))


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    table = vga_meas.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "judge.dat"))
    time = table["time"]
    cmp = table["v(cmp)"]
    supply = table["i(Vpath)"]
    vctrl_current = table["i(Vvctrl)"]
    active_stop = T0 + len(CASES) * STEP
    if time[-1] < active_stop + IDLE_WINDOW + 20e-6:
        raise ValueError("the transient stopped early")
    vdd = float(np.max(cmp))
    if vdd < 0.9:
        raise ValueError("cmp never went high")

    # Decisions, sampled at the sequencer's clock edges
    wrong = 0
    bits = []
    for number, (name, expected) in enumerate(CASES):
        start = T0 + number * STEP
        lower = np.interp(start + LOWER_SAMPLE, time, cmp) > vdd / 2
        upper = np.interp(start + UPPER_SAMPLE, time, cmp) > vdd / 2
        bit = int(lower and not upper)
        bits.append((name, bit))
        wrong += bit != expected

    # Currents
    active = mean_over(time, supply, ACTIVE_START, active_stop)
    idle_start = time[-1] - IDLE_WINDOW
    idle = mean_over(time, supply, idle_start, time[-1])
    leak = abs(mean_over(time, vctrl_current, idle_start, time[-1]))

    print(f"wrong_decisions = {wrong}")
    for name, bit in bits:
        print(f"bit_{name} = {bit}")
    print(f"itest_path_ua = {active * 1e6:.3f}")
    print(f"idle_path_na = {idle * 1e9:.3f}")
    print(f"mux_leak_na = {leak * 1e9:.4f}")


if __name__ == "__main__":
    main()
