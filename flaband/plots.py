"""Datasheet plots from bench runs.

Usage: python3 -m flaband.plots rejection RUN_FOLDER PNG
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from flaband.measure import MeasureError  # noqa: E402


def only(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} files named {name}, expected one")
    return found[0]


def rejection(folder, png):
    frequency, bare, with_cc = np.loadtxt(only(folder, "rejection_curves.txt"), unpack=True)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, bare, label="CC removed")
    axis.semilogx(frequency, with_cc, label="with CC")
    axis.axhline(38, color="grey", linestyle="--", linewidth=0.8, label="38 dB limit")
    axis.axvline(1e6, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("VDDA to VREF, extracted fb_core, tt 27 C 3.3 V", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


PLOTS = {"rejection": rejection}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
