#!/usr/bin/env python3
"""Types out xschem/fb_trim.sch, the binary-weighted trim switches of R1."""
from pathlib import Path

from schematic import Sheet

# one switch unit: 175 ohm at VDDD = 1.2 V, a tenth of the 1 Ru segment's 16 units per unit
SWITCH = dict(model="sg13_lv_nmos", w="4u", l="0.13u", ng=2)
# bit: segment ends and units; Ron follows the segment, so every code step is Ru - Ru||Ron
BITS = [(3, "T3", "T2", 1), (2, "T2", "T1", 2), (1, "T1", "T0", 4), (0, "T0", "VSS", 8)]


def main():
    sheet = Sheet("xschem/gen_fb_trim.py")
    for net in ["VDDD", "VSS", "T3", "T2", "T1", "T0"]:
        sheet.port("iopin", net)
    for bit in (3, 2, 1, 0):
        sheet.port("ipin", f"TRIM{bit}")

    for row, (bit, top, bottom, units) in enumerate(BITS):
        y = 200 * row
        gate = f"G{bit}"

        # driver: a high bit opens the switch and puts the segment into R1
        sheet.mos("sg13_lv_pmos", f"MD{bit}P", 0, y - 40, "1u", "0.13u", D=gate, G=f"TRIM{bit}", S="VDDD", B="VDDD")
        sheet.mos("sg13_lv_nmos", f"MD{bit}N", 0, y + 40, "0.5u", "0.13u", D=gate, G=f"TRIM{bit}", S="VSS", B="VSS")
        sheet.text(-200, y - 80, "inverter: drives the gates in a few ns")

        # switch units
        for unit in range(units):
            sheet.mos(name=f"MS{bit}_{unit + 1}", x=200 + 100 * unit, y=y, D=top, G=gate, S=bottom, B="VSS", **SWITCH)
        sheet.text(200, y - 50, f"switch {bit}: {units} unit(s) across {top}-{bottom}")
        sheet.wire_load(f"CW_{gate}", 1100, y, gate, 2)

    sheet.write(Path(__file__).with_name("fb_trim.sch"))


if __name__ == "__main__":
    main()
