#!/usr/bin/env python3
"""Drift after trim: the code nearest the typical trimmed output at 27 C, then -40 to 85 C."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flaband import spice, trim_search  # noqa: E402
from flaband.measure import MeasureError, box_drift_ppm  # noqa: E402

SWEEP_LINE = re.compile(r"^temp ([-+0-9.eE]+) vref ([-+0-9.eE]+) b ([-+0-9.eE]+)\s*$", re.M)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # target from the typical circuit, then this corner's part takes the nearest code
    typical = re.sub(r"_(ss|ff|sf|fs)\b", "_tt", Path(header).read_text())
    typical = re.sub(r"(res|cap|hbt)_(wcs|bcs)\b", r"\1_typ", typical)
    (folder / "typical_source.spice").write_text(typical)
    typical_header = spice.header_at(folder / "typical_source.spice", folder, "typical_header", temperature=27)
    target = trim_search.typical_trimmed_output(trim_search.sweep(typical_header, netlist, folder, "typical"))
    corner_header = spice.header_at(header, folder, "corner_header", temperature=27)
    code = trim_search.nearest(trim_search.sweep(corner_header, netlist, folder, "corner"), target)

    bits = {f"code_bit{bit}": (code >> bit) & 1 for bit in range(4)}
    output = spice.run(spice.deck("drift", header, netlist, "drift_sweep.sp", bits), folder, "sweep")
    rows = [tuple(map(float, row)) for row in SWEEP_LINE.findall(output)]
    if len(rows) < 20:
        raise MeasureError(f"sweep printed {len(rows)} temperatures")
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
