#!/usr/bin/env python3
"""Drift after trim: the code nearest the typical trimmed output at 27 C, then -40 to 85 C."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flaband import spice, trim_search  # noqa: E402
from flaband.measure import MeasureError, box_drift_ppm  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    code, target = trim_search.corner_code(header, netlist, folder)
    rows = trim_search.temperature_sweep(header, netlist, folder, code)
    temperature, vref, base = zip(*rows)
    for t, v, b in rows:
        print(f"sweep {t:6.1f} C  VREF {v:.5f} V  B {b:.5f} V")

    print(f"code = {code}")
    print(f"target_v = {target:.6f}")
    print(f"box_ppm = {box_drift_ppm(temperature, vref):.4f}")
    print(f"b_box_ppm = {box_drift_ppm(temperature, base):.4f}")
    print(f"vref_27c_v = {vref[temperature.index(27.0)]:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError, OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
