"""Datasheet plots from bench runs.

Usage: python3 -m flaband.plots rejection|temperature|corners|wake|trim RUN_FOLDER PNG
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from flaband.measure import MeasureError, load_columns  # noqa: E402

CORNERS = [("tt_27c_3v3", "tt, 27 C, 3.3 V"), ("ss_m40c_3v0", "ss, -40 C, 3.0 V"),
           ("ff_85c_3v6", "ff, 85 C, 3.6 V")]
COLOURS = {"tt_27c_3v3": "tab:blue", "ss_m40c_3v0": "tab:green", "ff_85c_3v6": "tab:red"}
EN_RISE_S = 0.5e-6          # benches/model.py, TIMES["t_en"]
EN_FALL_S = 9e-6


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


def corner_run(folder, corner, name):
    """One file of the model bench's run at a corner."""
    path = Path(folder) / "spec" / "model" / corner / name
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path


def rows(path, pattern, columns):
    found = [tuple(float(value) for value in match) for match in re.findall(pattern, path.read_text(), re.M)]
    if len(found) < 10:
        raise MeasureError(f"{path}: {len(found)} rows")
    return [np.array(column) for column in zip(*found)][:columns]


def small_figure():
    return plt.subplots(figsize=(5, 3.2), dpi=100)


def finish(figure, axis, png, **legend):
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(**(legend or {"fontsize": 8}))
    figure.tight_layout()
    figure.savefig(png)


def temperature(folder, png):
    figure, axis = small_figure()
    for corner, label in CORNERS:
        sweep = corner_run(folder, corner, "sweep.log")
        temp, vref = rows(sweep, r"^temp (\S+) vref (\S+) b \S+\s*$", 2)
        axis.plot(temp, vref * 1e3, color=COLOURS[corner], label=label)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF after trim, extracted fb_core (model bench)", fontsize=9)
    finish(figure, axis, png)


def corners(folder, png):
    figure, axis = small_figure()
    for corner, label in CORNERS:
        frequency, model, extracted = np.loadtxt(corner_run(folder, corner, "model_rejection_curves.txt"),
                                                 unpack=True)
        axis.semilogx(frequency, extracted, color=COLOURS[corner], label=f"{label}, transistors")
        axis.semilogx(frequency, model, color=COLOURS[corner], linestyle="--", linewidth=0.9,
                      label=f"{label}, model")
    axis.axhline(38, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(1e6, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylim(0, 70)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("VDDA through 10 ohm to VREF, 5 pF, extracted fb_core", fontsize=9)
    finish(figure, axis, png, fontsize=6, loc="lower left")


def wake(folder, png):
    figure, axis = small_figure()
    for corner, label in CORNERS:
        for name, style, kind in (("enable/enable.txt", "-", "transistors"),
                                  ("model_enable/enable.txt", "--", "model")):
            time, vref = load_columns(corner_run(folder, corner, name), 2)
            shown = (time >= EN_RISE_S - 0.5e-6) & (time <= EN_FALL_S)
            axis.plot((time[shown] - EN_RISE_S) * 1e6, vref[shown], color=COLOURS[corner], linestyle=style,
                      linewidth=1.0 if kind == "transistors" else 0.8, label=f"{label}, {kind}")
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("Wake-up from EN, supply settled, 5 pF", fontsize=9)
    finish(figure, axis, png, fontsize=6, loc="lower right")


def trim(folder, png):
    figure, axis = small_figure()
    for corner, label in CORNERS:
        code, vref = rows(corner_run(folder, corner, "corner.log"), r"^code (\d+) vref (\S+)\s*$", 2)
        axis.plot(code, vref * 1e3, marker="o", markersize=3, color=COLOURS[corner], label=label)
    axis.axhline(1200, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("TRIM[3:0]")
    axis.set_ylabel("VREF at 27 C (mV)")
    axis.set_title("VREF against trim code at 27 C, extracted fb_core", fontsize=9)
    finish(figure, axis, png)


PLOTS = {"rejection": rejection, "temperature": temperature, "corners": corners, "wake": wake, "trim": trim}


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
