"""The trim procedure: VREF at every code at 27 C, and the code nearest a target."""
import re
from pathlib import Path

from flaband import spice

CODE_LINE = re.compile(r"^code (\d+) vref ([-+0-9.eE]+)\s*$", re.M)
SWEEP_LINE = re.compile(r"^temp ([-+0-9.eE]+) vref ([-+0-9.eE]+) b ([-+0-9.eE]+)\s*$", re.M)
TYPICAL_TARGET = 1.200
LEAST_TEMPERATURES = 20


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


def corner_code(header, netlist, folder):
    """The code this corner's part takes, and the target it was chosen against.

    The target comes from the typical circuit at 27 C; the part takes the code
    whose VREF at 27 C lies nearest it.
    """
    folder = Path(folder)
    typical = re.sub(r"_(ss|ff|sf|fs)\b", "_tt", Path(header).read_text())
    typical = re.sub(r"(res|cap|hbt)_(wcs|bcs)\b", r"\1_typ", typical)
    (folder / "typical_source.spice").write_text(typical)
    typical_header = spice.header_at(folder / "typical_source.spice", folder, "typical_header", temperature=27)
    target = typical_trimmed_output(sweep(typical_header, netlist, folder, "typical"))
    corner_header = spice.header_at(header, folder, "corner_header", temperature=27)
    return nearest(sweep(corner_header, netlist, folder, "corner"), target), target


def temperature_sweep(header, netlist, folder, code, name="sweep"):
    """Rows of (temperature, VREF, B) from -40 to 85 C at one code, from benches/drift_sweep.sp."""
    bits = {f"code_bit{bit}": (code >> bit) & 1 for bit in range(4)}
    output = spice.run(spice.deck("drift", header, netlist, "drift_sweep.sp", bits), folder, name)
    rows = [tuple(map(float, row)) for row in SWEEP_LINE.findall(output)]
    if len(rows) < LEAST_TEMPERATURES:
        raise spice.SpiceError(f"{name}: printed {len(rows)} temperatures, expected at least {LEAST_TEMPERATURES}")
    return rows
