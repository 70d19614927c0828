#!/usr/bin/env python3
"""Types out xschem/fb_core.sch, the Brokaw core, from the unit counts below."""
from pathlib import Path

from schematic import Sheet

# rppd unit: every resistor of the core is a series or parallel group of it, so the
# head resistance (35 ohm um/w, -950 ppm/K) is the same share of each and ratios hold
UNIT = dict(w="1u", l="12u")          # 3.15 kohm at 27 C
R2_UNITS = 10                         # IC2 = dVBE / R2, about 3.4 uA; puts the trim step near 5.7 mV
R1A_GROUPS = [1, 1, 4]                # 2 U + U/4: zero TC at code 8
SEGMENTS = [("T3", "T2", 2), ("T2", "T1", 4), ("T1", "T0", 8), ("T0", "VSS", 16)]
R3_UNITS = 20                         # VREF / B = 1 + R3 / R4, about 1.208
R4_UNITS = 96                         # sets code 8 at 1.200 V; R3 + R4 draws about 3.3 uA
CC_UNITS = 11                         # cc_sizing at tt: Cout = PSR(0) Cdd = 18.9 pF, so CC about 14 pF
CC_SIZE = "30u"                       # 1.355 pF; Magic draws cap_cmim up to 30 um a side
MIRROR = dict(w="0.6u", l="2.4u")     # strong inversion (gm/Id 2.5/V); ratio error goes as 1/L, PSR(0) 59 dB
MP1_UNITS = 8
Q2_UNITS = 8

PORTS = [("iopin", "VDDA"), ("iopin", "VSS"), ("opin", "VREF"), ("iopin", "MG"),
         ("iopin", "B"), ("iopin", "BDIV"), ("iopin", "C1"), ("iopin", "C2"), ("iopin", "T3"),
         ("iopin", "T2"), ("iopin", "T1"), ("iopin", "T0")]



def resistor(sheet, name, x, y, top, bottom):
    sheet.rppd(name, x, y, UNIT["w"], UNIT["l"], P=top, M=bottom)


def series(sheet, prefix, y, top, bottom, count, per_row=24):
    nodes = [top] + [f"{prefix.lower()}_{i}" for i in range(1, count)] + [bottom]
    for i in range(count):
        resistor(sheet, f"{prefix}_{i + 1}", 60 * (i % per_row), y + 100 * (i // per_row), nodes[i], nodes[i + 1])


def parallel(sheet, prefix, x, y, top, bottom, count):
    for i in range(count):
        resistor(sheet, f"{prefix}_{i + 1}", x + 60 * i, y, top, bottom)


def main():
    sheet = Sheet("xschem/gen_fb_core.py")
    for kind, net in PORTS:
        sheet.port(kind, net)

    # mirror
    pmos = dict(model="sg13_hv_pmos", w=MIRROR["w"], l=MIRROR["l"])
    sheet.mos(name="MP2", x=0, y=-400, D="MG", G="MG", S="VDDA", B="VDDA", **pmos)
    sheet.text(40, -440, f"MP2 {MIRROR['w']}/{MIRROR['l']}: strong inversion, ratio error 1/L, L sets ro, PSR(0) near 59 dB")
    for i in range(MP1_UNITS):
        sheet.mos(name=f"MP1_{i + 1}", x=200 + 100 * i, y=-400, D="VREF", G="MG", S="VDDA", B="VDDA", **pmos)
    sheet.text(200, -450, "MP1: eight units of MP2, IC1 + I_div = 8 IC2")

    # HBTs
    sheet.npn("Q1", 0, -200, C="C1", B="B", E="E")
    sheet.text(40, -240, "Q1: one npn13G2, about 24 uA")
    for i in range(Q2_UNITS):
        sheet.npn(f"Q2_{i + 1}", 200 + 100 * i, -200, C="C2", B="B", E="E2")
    sheet.text(200, -250, "Q2: eight npn13G2 instances, dVBE = UT ln(8 IC1/IC2)")

    # PTAT resistor
    series(sheet, "R2", 0, "E2", "E", R2_UNITS)
    sheet.text(0, -50, f"R2: {R2_UNITS} units in series, IC2 about 3.4 uA")

    # R1a as series groups of parallel units
    x = 0
    nodes = ["E"] + [f"r1a_{i}" for i in range(1, len(R1A_GROUPS))] + ["T3"]
    for group, count in enumerate(R1A_GROUPS):
        parallel(sheet, f"R1A{group + 1}", x, 200, nodes[group], nodes[group + 1], count)
        x += 60 * count + 40
    sheet.text(0, 150, "R1a: 2 U + U/4, puts code 8 at the zero-TC level")

    # trim segments, Ru = U/16
    y = 400
    for top, bottom, count in SEGMENTS:
        weight = 16 // count
        parallel(sheet, f"RS{weight}", 0, y, top, bottom, count)
        sheet.text(0, y - 50, f"segment {weight} Ru: {count} units in parallel")
        y += 150

    # divider
    series(sheet, "R3", 1000, "VREF", "BDIV", R3_UNITS)
    sheet.text(0, 950, f"R3: {R3_UNITS} units, VREF / B = 1 + R3/R4")
    sheet.text(0, 920, "the tap BDIV meets the bases B outside the cell, where the loop bench breaks the loop")
    series(sheet, "R4", 1150, "BDIV", "VSS", R4_UNITS)
    sheet.text(0, 1100, f"R4: {R4_UNITS} units, I_div about 3.3 uA")

    # output capacitor
    for i in range(CC_UNITS):
        sheet.cmim(f"CC_{i + 1}", 200 * i, 1700, CC_SIZE, P="VREF", M="VSS")
    sheet.text(0, 1640, "CC: pole-zero cancellation, Cout = PSR(0) Cdd")
    sheet.text(0, 1600, "no wire loads: fb_core is drawn, and its extracted netlist carries the wiring")

    sheet.write(Path(__file__).with_name("fb_core.sch"))


if __name__ == "__main__":
    main()
