#!/usr/bin/env python3
"""Datasheet curves from the law bench's tables of a signoff run (make plots)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())
from meas import vga_meas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/vga/spec", help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc/gain_law.png")
    arguments = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        table = vga_meas.read_table(os.path.join(arguments.run, "law", corner, "law_gain.txt"))
        found = vga_meas.linear_range(table["vctrl"], table["gain_db"])
        axis.plot(table["vctrl"], table["gain_db"], label=f"{corner}: {found['range_db']:.1f} dB range")
        axis.plot([found["lo"], found["hi"]],
                  [table["gain_db"][table["vctrl"] == found["lo"]][0], table["gain_db"][table["vctrl"] == found["hi"]][0]],
                  "k.", markersize=4)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("gain at 1 MHz (dB)")
    axis.set_title("Gain law, schematic, 100 fF loads (dots: ends of the dB-linear range)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
