#!/usr/bin/env python3
"""Copies an extracted netlist, giving each npn13G2 the model settings of the schematic.

Magic's extraction knows nothing of selft=0, which the schematic sets on every
npn13G2 because the kit's thermal node returns NaN at zero current and stalls
every start-up (see the note on HBT self-heating). Without it the extracted
core would be simulated with a different HBT model from its schematic.
"""
import re
import sys
from pathlib import Path

HBT = re.compile(r"^(X\S+(?: \S+){4} npn13g2\b[^\n]*?)\s*$", re.M | re.I)


def main(source, target):
    text = Path(source).read_text()
    patched, count = HBT.subn(lambda found: found.group(1) if "selft=" in found.group(1).lower()
                              else found.group(1) + " selft=0", text)
    if count == 0:
        sys.exit(f"extracted_model: no npn13G2 in {source}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(patched)
    print(f"extracted_model: selft=0 on {count} npn13G2 in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extracted_model.py EXTRACTED.spice TARGET.spice")
    main(*sys.argv[1:])
