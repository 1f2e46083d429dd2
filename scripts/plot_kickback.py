#!/usr/bin/env python3
# ==============================================================================
# plot_kickback.py          Summing node at the comparator edge to a PNG
# ==============================================================================
"""Draw the summing node and VINT around the first comparator edge of a run.

Usage: plot_kickback.py RAW PNG [TITLE]

RAW is a binary ngspice file that holds phase, xcore.fire, xcore.vx,
xcore.vint, xcore.vcm, xcore.xint.p1e, xcore.xint.p2e and xcore.xint.topx.
"""

import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_conversion  # noqa: E402

NAMES = ("phase", "xcore.fire", "xcore.vx", "xcore.vint", "xcore.vcm",
         "xcore.xint.p1e", "xcore.xint.p2e", "xcore.xint.topx")


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    plot_conversion.NAMES = NAMES
    vectors = plot_conversion.read_raw(argv[0])
    time = vectors["time"]
    vdd = vectors["xcore.fire"].max()
    if vdd < 0.9:
        raise SystemExit(f"{argv[0]}: FIRE never rises")
    fire = plot_conversion.crossing(time, vectors["xcore.fire"], 0.5 * vdd)

    # Window from 5 ns before the edge to 40 ns after it
    window = (time > fire - 5e-9) & (time < fire + 40e-9)
    if window.sum() < 20:
        raise SystemExit(f"{argv[0]}: too few points around the edge")
    shown = (time[window] - fire) * 1e9
    vcm = vectors["xcore.vcm"][window]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(shown, 1e3 * (vectors["xcore.vx"][window] - vcm), label="VX - VCM")
    top.plot(shown, 1e3 * (vectors["xcore.vint"][window] - vcm), label="VINT - VCM")
    top.set_ylabel("mV")
    top.legend(loc="best", fontsize=8)
    top.grid(True, alpha=0.3)
    for name, label in (("xcore.fire", "FIRE"), ("xcore.xint.p1e", "early phase 1"),
                        ("xcore.xint.p2e", "early phase 2"), ("xcore.xint.topx", "top plates on VX")):
        bottom.plot(shown, vectors[name][window], label=label)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from the FIRE edge (ns)")
    bottom.legend(loc="best", fontsize=8)
    bottom.grid(True, alpha=0.3)
    if len(argv) == 3:
        figure.suptitle(argv[2], fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    print(f"FIRE at {fire * 1e6:.4f} us; VX - VCM spans "
          f"{1e3 * np.ptp(vectors['xcore.vx'][window] - vcm):.2f} mV in the window")


if __name__ == "__main__":
    main(sys.argv[1:])
