"""Long records of the behavioural model alone: supply ripple, and a wake-up every frame.

Usage: python3 -m flaband.model_records PARAMETERS FOLDER PNG

PARAMETERS is the model_parameters.txt that the model bench leaves at a corner.
"""
import math
import sys
from pathlib import Path

import numpy as np

from flaband import model, spice
from flaband.measure import MeasureError, load_columns, rising_crossings, settling_time

RIPPLE = {"ripple": 0.05, "low_hz": 30e3, "high_hz": 1e6, "t_end": 10e-3, "t_step": 10e-9}
FRAMES = {"frame": 1e-3, "gap": 50e-6, "frames": 5}
SKIP = 0.1e-3               # leaves out the first cycles of the record
BAND = 1.2e-3
WAKE_VIEW = 8e-6


def ripple_record(osdi, parameters, settings, folder):
    spice.run(model.deck("model ripple record", osdi, parameters, settings, "model_va_ripple.sp", RIPPLE),
              folder, "ripple")
    time, vref, vdda = load_columns(folder / "ripple.txt", 3)
    if time[-1] < RIPPLE["t_end"] * 0.999:
        raise MeasureError(f"ripple: the record ends at {time[-1]:g} s")
    kept = time >= SKIP
    vref_pp = np.ptp(vref[kept])
    vdda_pp = np.ptp(vdda[kept])
    if vref_pp <= 0:
        raise MeasureError("ripple: VREF does not move")
    return time, vref, vref_pp, vdda_pp


def frame_record(osdi, parameters, settings, folder):
    spice.run(model.deck("model frame record", osdi, parameters, settings, "model_va_frames.sp", FRAMES),
              folder, "frames")
    time, vref, en = load_columns(folder / "frames.txt", 3)
    rises = rising_crossings(time, en, settings["vddd"] / 2)
    if len(rises) != FRAMES["frames"]:
        raise MeasureError(f"frames: EN rose {len(rises)} times, expected {FRAMES['frames']}")
    settles = []
    for index, rise in enumerate(rises):
        # each frame settles to its own last value before EN falls again
        stop = (index + 1) * FRAMES["frame"]
        window = (time >= time[max(np.searchsorted(time, rise, side="right") - 1, 0)]) & (time < stop)
        settles.append(settling_time(time[window], vref[window], rise, BAND))
    return time, vref, rises, settles


def envelope(time, value, bins=1500):
    """Lower and upper envelope of a long record, so the plot stays small."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    lower = np.full(bins, np.inf)
    upper = np.full(bins, -np.inf)
    np.minimum.at(lower, index, value)
    np.maximum.at(upper, index, value)
    filled = np.isfinite(lower)
    centres = (edges[:-1] + edges[1:]) / 2
    return centres[filled], lower[filled], upper[filled]


def plot(path, ripple, frames, settings):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, vref, vref_pp, vdda_pp = ripple
    mean = vref[time >= SKIP].mean()
    frame_time, frame_vref, rises, settles = frames

    figure, axes = plt.subplots(2, 2, figsize=(10, 6.4), dpi=80)
    title = (f"Flaband model at {settings['temperature']:g} C, VDDA {settings['vdd']:g} V through 10 ohm, "
             f"5 pF on VREF (flaband.model_records)")
    figure.suptitle(title, fontsize=10)

    # ripple over the record
    axis = axes[0, 0]
    centres, lower, upper = envelope(time, (vref - mean) * 1e6, bins=200)
    axis.fill_between(centres * 1e3, lower, upper, color="tab:blue", edgecolor="tab:blue", linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("VREF - mean (uV)")
    axis.set_title(f"{RIPPLE['ripple'] * 1e3:g} mV at 30 kHz and 1 MHz: {vref_pp * 1e6:.0f} uV peak to peak",
                   fontsize=9)
    axis.grid(True, alpha=0.3)

    # ripple, one slow cycle
    axis = axes[0, 1]
    view = (time >= 5e-3) & (time <= 5e-3 + 1 / RIPPLE["low_hz"])
    axis.plot((time[view] - 5e-3) * 1e6, (vref[view] - mean) * 1e6, color="tab:blue", linewidth=0.6)
    axis.set_xlabel("time from 5 ms (us)")
    axis.set_ylabel("VREF - mean (uV)")
    axis.set_title("one 30 kHz cycle", fontsize=9)
    axis.grid(True, alpha=0.3)

    # wake-ups over the frames
    axis = axes[1, 0]
    centres, lower, upper = envelope(frame_time, frame_vref)
    axis.plot(centres * 1e3, upper, centres * 1e3, lower, color="tab:green", linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("VREF (V)")
    axis.set_title(f"EN low for {FRAMES['gap'] * 1e6:g} us at the start of every "
                   f"{FRAMES['frame'] * 1e3:g} ms frame", fontsize=9)
    axis.grid(True, alpha=0.3)

    # each wake-up from its EN edge
    axis = axes[1, 1]
    final = frame_vref[-1]
    for index, rise in enumerate(rises):
        view = (frame_time >= rise - 0.5e-6) & (frame_time <= rise + WAKE_VIEW)
        axis.plot((frame_time[view] - rise) * 1e6, (frame_vref[view] - final) * 1e3, linewidth=0.8,
                  label=f"frame {index + 1}: {settles[index] * 1e6:.2f} us")
    axis.axhspan(-BAND * 1e3, BAND * 1e3, color="0.85")
    axis.set_ylim(-20, 5)
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("VREF - final (mV)")
    axis.set_title("settling to 1.2 mV", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100e3:
        raise MeasureError(f"{path}: {size / 1e3:.0f} kB, more than 100 kB")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m flaband.model_records PARAMETERS FOLDER PNG", file=sys.stderr)
        return 2
    parameters, settings = model.read_parameters(argv[1])
    folder = Path(argv[2]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = model.compile_model(folder)

    ripple = ripple_record(osdi, parameters, settings, folder)
    _, _, vref_pp, vdda_pp = ripple
    print(f"vdda_ripple_mv = {vdda_pp * 1e3:.4g}")
    print(f"vref_ripple_uv = {vref_pp * 1e6:.4g}")
    print(f"ripple_rejection_db = {20 * math.log10(vdda_pp / vref_pp):.4g}")

    frames = frame_record(osdi, parameters, settings, folder)
    for index, settle in enumerate(frames[3]):
        print(f"frame {index + 1} settle_us = {settle * 1e6:.4g}")
    plot(argv[3], ripple, frames, settings)
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SpiceError, MeasureError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
