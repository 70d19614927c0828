#!/usr/bin/env python3
"""Trim search of one mismatch sample against its no-mismatch typical twin, at 27 C."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flaband import spice, trim_search  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # the twin's header is the sample's own with the mismatch sections swapped for plain ones
    twin_header = spice.header_at(header, folder, "twin_header", temperature=27, mismatch=False)
    sample_header = spice.header_at(header, folder, "sample_header", temperature=27)
    twin = trim_search.sweep(twin_header, netlist, folder, "twin")
    sample = trim_search.sweep(sample_header, netlist, folder, "sample")

    target = trim_search.typical_trimmed_output(twin)
    code = trim_search.nearest(sample, target)
    print(f"twin_code = {trim_search.nearest(twin, trim_search.TYPICAL_TARGET)}")
    print(f"target_v = {target:.6f}")
    print(f"code = {code}")
    print(f"offset_mv = {(sample[8] - twin[8]) * 1e3:.4f}")
    print(f"error_mv = {abs(sample[code] - target) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, KeyError, OSError) as error:
        print(f"trim_mc: {error}", file=sys.stderr)
        sys.exit(1)
