# ================================================================================================
# plot_ac.py -- datasheet plot of the front-end response
# ================================================================================================
"""Draws doc/img/front_end_ac.png from the ac.csv files that the curves bench writes at each corner
(`make curves`): V(AOUT) per % of 20 nA modulation, and its phase, against frequency."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aroquad.frontend import read_sweep  # noqa: E402

IPH = 20e-9
CORNERS = ("tt", "ss_cold", "ff_hot")


def main(folder, target):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for corner in CORNERS:
        rows = read_sweep(Path(folder) / corner / "ac" / "ac.csv")
        frequency = [row[0] for row in rows]
        top.loglog(frequency, [1e3 * row[1] * IPH * 0.01 for row in rows], label=corner)
        bottom.semilogx(frequency, [row[2] for row in rows], label=corner)
    for axis in (top, bottom):
        for harmonic in (1, 2, 3):
            axis.axvline(harmonic * 100e3, color="0.8", linewidth=0.8, zorder=0)
        axis.grid(True, which="both", linewidth=0.3)
    top.set_ylabel("AOUT, mV per %")
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz (lines at 1f, 2f, 3f)")
    top.legend(fontsize=8)
    top.set_title("Pixel and amplifier, schematic, 20 nA (curves bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
