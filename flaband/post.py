"""Figures from the waveforms that a bench run leaves in $SIGNOFF_DIR.

Usage: python3 -m flaband.post BENCH
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from flaband.measure import (MeasureError, falling_crossings, high_while, least_rejection_db,
                             load_columns, phase_margin_deg, rejection_at_db, rejection_db,
                             settling_time, tian_loop_gain, unity_frequency)

BAND = 1.2e-3
CLOCK_PERIOD = 20e-9
CORE_OK_SUPPLY = 2.5        # CORE_OK must stay low below this VDDA
LOGIC_FLOOR = 1.0           # below this VDDA the start-up's gates do not switch
RTL = Path(__file__).resolve().parent.parent / "rtl" / "flaband_ctrl.sv"


def ready_latency():
    """CORE_OK to READY at the nominal clock: two synchroniser stages, then the count."""
    found = re.search(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", RTL.read_text())
    if not found:
        raise MeasureError(f"{RTL}: no WAKE_CYCLES parameter")
    return (int(found.group(1)) + 2) * CLOCK_PERIOD


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def complex_sweep(path):
    frequency, real, imaginary = load_columns(path, 3)
    return frequency, real + 1j * imaginary


def rejection(folder):
    frequency, gain = complex_sweep(folder / "rejection.txt")
    psr = rejection_db(gain)
    figure("min_db", least_rejection_db(frequency, psr, 1e6))
    figure("at_1meg_db", rejection_at_db(frequency, psr, 1e6))
    figure("at_20meg_db", rejection_at_db(frequency, psr, 20e6))
    figure("dc_db", psr[0])


def start_up(time, vref, vdda, kick, mg_over, run, core_ok=None, vddd=None):
    """Figures of the start-up over one power-up: where the kick lets go, MG, CORE_OK.

    The kick lets go for good when the RUN latch sets, taken as RUN rising
    through half of VDDA. Before that it may pause while VREF is above VOK.
    Edges count only while VDDA is above the floor where the start-up's gates
    switch. CORE_OK counts as early if it is high while VDDA is below 2.5 V or
    before RUN has set.
    """
    def counted(edges):
        return edges[np.interp(edges, time, vdda) > LOGIC_FLOOR]

    releases = counted(falling_crossings(time, -run, -vdda / 2))
    if not len(releases):
        raise MeasureError("the RUN latch never sets: the kick never lets go")
    figure("release_vref_v", np.interp(releases, time, vref).min())
    figure("releases", len(releases))
    pauses = counted(falling_crossings(time, kick, vdda / 2))
    if len(pauses):
        figure("kick_stop_vref_v", np.interp(pauses, time, vref).min())
    figure("kick_stops", len(pauses))
    figure("mg_over_vdda_v", mg_over.max())
    if core_ok is not None:
        early = high_while(core_ok, vddd / 2, (vdda < CORE_OK_SUPPLY) | (run < vdda / 2))
        figure("core_ok_early", int(early))


def ramp(folder):
    time, vref, vce_max, vce_min, core_ok, vdda, vddd, kick, mg_over, run = load_columns(folder / "ramp.txt", 10)
    start = load_columns(folder / "start.txt", 1)[0][0]
    figure("settle_us", settling_time(time, vref, start, BAND) * 1e6)
    figure("vref_final_v", vref[-1])
    figure("vref_peak_mv", (vref.max() - vref[-1]) * 1e3)
    figure("vce_max_v", vce_max.max())
    figure("vce_min_settled_v", vce_min[-1])
    start_up(time, vref, vdda, kick, mg_over, run, core_ok, vddd)

    # The ramps run without a clock, so READY is placed where the logic would
    # raise it: the latency after CORE_OK's first rise to half of VDDD.
    high = np.nonzero(core_ok > vddd / 2)[0]
    if not len(high) or core_ok[-1] <= vddd[-1] / 2:
        raise MeasureError("ramp: CORE_OK never rises")
    ready = time[high[0]] + ready_latency()
    if ready > time[-1]:
        raise MeasureError("ramp: READY would rise after the end of the run")
    figure("core_ok_us", time[high[0]] * 1e6)
    figure("core_ok_vdda_v", vdda[high[0]])
    figure("ready_us", ready * 1e6)
    figure("ready_error_mv", abs(np.interp(ready, time, vref) - vref[-1]) * 1e3)


def wake(folder):
    time, vref, vce_max, vce_min, vdda, kick, mg_over, run = load_columns(folder / "wake.txt", 8)
    starts, stops = load_columns(folder / "windows.txt", 2)
    if len(starts) != 2:
        raise MeasureError(f"wake: {len(starts)} wake windows, expected a long and a short power-down")
    worst = 0.0
    peak = 0.0
    for label, start, stop in zip(("long", "short"), starts, stops):
        # from the last sample at or before the EN edge, since the time points
        # near it need not fall on the edge exactly
        first = time[max(np.searchsorted(time, start, side="right") - 1, 0)]
        window = (time >= first) & (time <= stop)
        # each wake settles to the last value of its own window
        seconds = settling_time(time[window], vref[window], start, BAND)
        figure(f"settle_{label}_us", seconds * 1e6)
        figure(f"vref_{label}_v", vref[window][-1])
        worst = max(worst, seconds)
        peak = max(peak, vref[window].max() - vref[window][-1])
    figure("settle_us", worst * 1e6)
    figure("vref_peak_mv", peak * 1e3)
    figure("vce_max_v", vce_max[time >= starts[0]].max())
    figure("vce_min_settled_v", vce_min[-1])
    awake = time >= starts[0]
    start_up(time[awake], vref[awake], vdda[awake], kick[awake], mg_over[awake], run[awake])


def loop(folder):
    frequency, driven = complex_sweep(folder / "loop_voltage.txt")
    other, current = complex_sweep(folder / "loop_current.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise MeasureError("loop: the two runs differ in frequency")
    gain = tian_loop_gain(driven, current)
    figure("phase_margin_deg", phase_margin_deg(frequency, gain))
    figure("unity_khz", unity_frequency(frequency, gain) / 1e3)
    figure("dc_gain_db", 20 * np.log10(abs(gain[0])))


BENCHES = {"loop": loop, "rejection": rejection, "ramp": ramp, "wake": wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m flaband.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_dir())
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
