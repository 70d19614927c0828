"""The trim procedure: VREF at every code at 27 C, and the code nearest a target."""
import re

from flaband import spice

CODE_LINE = re.compile(r"^code (\d+) vref ([-+0-9.eE]+)\s*$", re.M)
TYPICAL_TARGET = 1.200


def sweep(header, netlist, folder, name):
    """VREF of codes 0 to 15 from benches/trim.sp, as a list."""
    output = spice.run(spice.deck(name, header, netlist, "trim.sp"), folder, name)
    values = {int(code): float(value) for code, value in CODE_LINE.findall(output)}
    if sorted(values) != list(range(16)):
        raise spice.SpiceError(f"{name}: printed codes {sorted(values)}, expected 0 to 15")
    return [values[code] for code in range(16)]


def nearest(vref, target):
    """The code whose VREF lies nearest the target."""
    return min(range(16), key=lambda code: abs(vref[code] - target))


def typical_trimmed_output(vref):
    """The trim target: the typical circuit's VREF at the code nearest 1.200 V."""
    return vref[nearest(vref, TYPICAL_TARGET)]
