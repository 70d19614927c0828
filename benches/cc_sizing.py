#!/usr/bin/env python3
"""CC by pole-zero cancellation: Cout = PSR(0) Cdd, from the IP's own .op and .ac figures."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flaband import spice  # noqa: E402
from flaband.measure import MeasureError, load_columns, rejection_db  # noqa: E402

LOAD_F = 5e-12
CC_UNIT_F = 1.355e-12       # cap_cmim 30 um x 30 um
MID_HZ = 1e5                # below the ripple zero and far below the gate and base poles


def sweep(folder, name):
    frequency, real, imaginary = load_columns(folder / name, 3)
    return frequency, real + 1j * imaginary


def at(frequency, values, hertz):
    return np.interp(np.log10(hertz), np.log10(frequency), values.real) + \
        1j * np.interp(np.log10(hertz), np.log10(frequency), values.imag)


def without_cc(netlist, folder):
    text = Path(netlist).read_text()
    # CC is every cap_cmim on VREF, named CC_n in the schematic and renumbered when
    # extracted; the start-up's own cap_cmim (XCD) stays
    stripped, count = re.subn(r"^X\S+ (VREF \S+|\S+ VREF) cap_cmim\b.*\n", "", text, flags=re.M)
    if count == 0:
        raise MeasureError(f"{netlist}: no CC units to remove")
    path = folder / "cells_without_cc.spice"
    path.write_text(stripped)
    return path, count


def measure(header, netlist, folder, name):
    """Runs benches/cc_parts.sp in its own folder and reads back its two sweeps."""
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    spice.run(spice.deck(name, header, netlist, "cc_parts.sp", {"ripple": 1}), run_folder, name)
    frequency, gain = sweep(run_folder, "rejection.txt")
    _, impedance = sweep(run_folder, "impedance.txt")
    return frequency, gain, 1 / impedance


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    bare_netlist, units = without_cc(netlist, folder)
    frequency, gain_bare, admittance_bare = measure(header, bare_netlist, folder, "without_cc")
    _, gain_cc, admittance_cc = measure(header, netlist, folder, "with_cc")

    # Norton current v_dd (1/ro + s Cdd) that the ripple drives into VREF
    ripple = gain_bare * admittance_bare
    low = frequency[0]
    ro = 1 / at(frequency, ripple, low).real
    cdd = at(frequency, ripple, MID_HZ).imag / (2 * math.pi * MID_HZ)

    # output admittance Gm + s Cout with the supply quiet
    gm = at(frequency, admittance_bare, low).real
    c_bare = at(frequency, admittance_bare, MID_HZ).imag / (2 * math.pi * MID_HZ)
    c_with = at(frequency, admittance_cc, MID_HZ).imag / (2 * math.pi * MID_HZ)

    psr0 = gm * ro
    cout_needed = psr0 * cdd
    cc_needed = cout_needed - c_bare
    print(f"gm_us = {gm * 1e6:.4g}")
    print(f"ro_megohm = {ro / 1e6:.4g}")
    print(f"psr0_db = {20 * math.log10(psr0):.4g}")
    print(f"cdd_ff = {cdd * 1e15:.4g}")
    print(f"zero_khz = {1 / (2 * math.pi * ro * cdd) / 1e3:.4g}")
    print(f"cout_needed_pf = {cout_needed * 1e12:.4g}")
    print(f"cout_bare_pf = {c_bare * 1e12:.4g}")
    print(f"cout_pf = {c_with * 1e12:.4g}")
    print(f"cc_needed_pf = {cc_needed * 1e12:.4g}")
    print(f"cc_units_needed = {max(0, math.ceil(cc_needed / CC_UNIT_F - 0.25))}")
    print(f"cc_units = {units}")
    pole = gm / (2 * math.pi * c_with)
    zero = 1 / (2 * math.pi * ro * cdd)
    print(f"pole_khz = {pole / 1e3:.4g}")
    print(f"pole_to_zero = {pole / zero:.4g}")

    psr_bare = rejection_db(gain_bare)
    psr_cc = rejection_db(gain_cc)
    np.savetxt(folder / "rejection_curves.txt", np.column_stack([frequency, psr_bare, psr_cc]),
               header="frequency_hz rejection_without_cc_db rejection_with_cc_db")
    band = frequency <= 1e6
    print(f"min_bare_db = {psr_bare[band].min():.4g}")
    print(f"min_cc_db = {psr_cc[band].min():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError, OSError) as error:
        print(f"cc_sizing: {error}", file=sys.stderr)
        sys.exit(1)
