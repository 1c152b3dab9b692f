"""OP1dB of the core and of C6 alone from the stepped transient of compression.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import vga_meas

# Equal to the .param line of compression.sp
FREQ = 2e6
PERIODS = 6
STEPS = 16
SETTLE_PERIODS = 2


def step_amplitudes(time, signal):
    amplitudes = []
    for step in range(STEPS):
        start = (step * PERIODS + SETTLE_PERIODS) / FREQ
        stop = (step + 1) * PERIODS / FREQ
        amplitudes.append(vga_meas.fourier_amplitude(time, signal, FREQ, start, stop))
    return np.array(amplitudes)


def main():
    table = vga_meas.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "compression_tran.txt"))
    time = table["time"]

    for name, output, source in (("op1db_mvpp", "out_diff", "in_diff"),
                                 ("c6_op1db_mvpp", "c6_out_diff", "c6_in_diff")):
        out_amp = step_amplitudes(time, table[output])
        in_amp = step_amplitudes(time, table[source])
        print(f"{name} = {2e3 * vga_meas.op1db(in_amp, out_amp):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"compression_post: {error}", file=sys.stderr)
        sys.exit(1)
