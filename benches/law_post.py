"""Figures of the law bench from the tables that law.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import vga_meas


def main():
    folder = os.environ["SIGNOFF_DIR"]
    gain = vga_meas.read_table(os.path.join(folder, "law_gain.txt"))
    vocm = vga_meas.read_table(os.path.join(folder, "law_vocm.txt"))
    at_top = vga_meas.read_table(os.path.join(folder, "law_top.txt"))
    vctrl = gain["vctrl"]

    found = vga_meas.linear_range(vctrl, gain["gain_db"])
    top = int(np.argmin(np.abs(vctrl - found["top_v"])))

    # The deck sweeps the top that it found with the same finder, so its gain there must agree
    if len(at_top["bw_hz"]) != 1:
        raise ValueError("law_top.txt must hold one row")
    if abs(at_top["gain_db"][0] - gain["gain_db"][top]) > 1e-3:
        raise ValueError(f"the top sweep's gain {at_top['gain_db'][0]:.4f} dB is not the range's top "
                         f"{gain['gain_db'][top]:.4f} dB")

    # A -3 dB search that failed leaves -1
    bandwidth = at_top["bw_hz"][0]
    if bandwidth <= 0:
        raise ValueError(f"no -3 dB point at vctrl = {vctrl[top]:.4f} V")

    print(f"range_db = {found['range_db']:.3f}")
    print(f"gain_top_db = {found['top_gain_db']:.3f}")
    print(f"bw_top_mhz = {bandwidth / 1e6:.3f}")
    print(f"top_vctrl_v = {found['top_v']:.4f}")
    print(f"supply_sens_db_per_mv = {at_top['gain_hi_db'][0] - at_top['gain_db'][0]:.3f}")

    sweep = vocm["v-sweep"]
    if not sweep[0] <= found["top_v"] <= sweep[-1]:
        raise ValueError("the common-mode sweep does not reach the top of the range")
    for cell in (2, 3, 4, 5):
        level = np.interp(found["top_v"], sweep, vocm[f"vocm_c{cell}"])
        print(f"vocm_c{cell}_v = {level:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"law_post: {error}", file=sys.stderr)
        sys.exit(1)
