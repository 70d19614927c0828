#!/usr/bin/env python3
"""Types out xschem/fb_pwr.sch, the switched supply of the control logic and its always-on gates."""
from pathlib import Path

from schematic import Sheet

# lv gates at the kit's unit sizes (sg13g2_nand2_1, sg13g2_inv_1)
NMOS = dict(w="0.74u", l="0.13u")
PMOS = dict(w="1.12u", l="0.13u")


def nand2(sheet, name, x, y, a, b, out):
    sheet.mos("sg13_lv_pmos", f"M{name}PA", x, y - 60, **PMOS, D=out, G=a, S="VDDD", B="VDDD")
    sheet.mos("sg13_lv_pmos", f"M{name}PB", x + 100, y - 60, **PMOS, D=out, G=b, S="VDDD", B="VDDD")
    sheet.mos("sg13_lv_nmos", f"M{name}NA", x, y + 20, **NMOS, D=out, G=a, S=f"{name}_S", B="VSS")
    sheet.mos("sg13_lv_nmos", f"M{name}NB", x, y + 100, **NMOS, D=f"{name}_S", G=b, S="VSS", B="VSS")


def inverter(sheet, name, x, y, a, out):
    sheet.mos("sg13_lv_pmos", f"M{name}P", x, y - 60, **PMOS, D=out, G=a, S="VDDD", B="VDDD")
    sheet.mos("sg13_lv_nmos", f"M{name}N", x, y + 20, **NMOS, D=out, G=a, S="VSS", B="VSS")


def main():
    sheet = Sheet("xschem/gen_fb_pwr.py")
    for net in ["VDDD", "VSS", "VDDL"]:
        sheet.port("iopin", net)
    for net in ["EN", "RST_N", "READY_IN"]:
        sheet.port("ipin", net)
    for net in ["CORE_EN", "READY"]:
        sheet.port("opin", net)

    # core enable, always on: EN and RST_N reach the shifter with the logic unpowered
    nand2(sheet, "EN", 0, 0, "EN", "RST_N", "ENB")
    inverter(sheet, "ENI", 300, 0, "ENB", "CORE_EN")
    sheet.text(0, -140, "always-on core enable; ENB also switches the header")

    # Header: thick oxide, so it leaks picoamps when off where lv cells leak
    # about 8 nA each at ff and 85 C. 50 um carries the clocked logic with
    # tens of millivolts of drop at ss, 1.08 V.
    sheet.mos("sg13_hv_pmos", "MHEAD", 600, 0, "50u", "0.45u", ng=10, D="VDDL", G="ENB", S="VDDD", B="VDDD")
    sheet.text(600, -140, "header: VDDL follows VDDD while CORE_EN is high")

    # VDDL pulled to VSS in power-down. Left to the logic's leakage it took up to
    # 0.7 ms to fall, and TRIMQ near mid-supply then drove fb_trim's inverters
    # into crowbar current (35 uA at ff, 85 C). At 2 um it empties the 5.4 pF in
    # nanoseconds and leaks only while the logic is powered.
    sheet.mos("sg13_lv_nmos", "MPULL", 700, 200, "2u", "0.13u", D="VDDL", G="ENB", S="VSS", B="VSS")
    sheet.text(700, 120, "VDDL discharge while powered down")

    # decoupling of VDDL for the clock edges, about 0.3 pC each
    for unit in range(4):
        sheet.cmim(f"CDEC_{unit + 1}", 800 + 100 * unit, 0, "30u", P="VDDL", M="VSS")
    sheet.text(800, -140, "VDDL decoupling, 4 x 1.36 pF")

    # READY held low while the logic is unpowered
    nand2(sheet, "RDY", 0, 300, "READY_IN", "CORE_EN", "READYB")
    inverter(sheet, "RDYI", 300, 300, "READYB", "READY")
    sheet.text(0, 160, "READY isolation")

    # wiring
    sheet.wire_load("CW_ENB", 1300, 0, "ENB", 3)
    sheet.wire_load("CW_EN", 1400, 0, "CORE_EN", 2)
    sheet.wire_load("CW_RDY", 1500, 0, "READYB", 1)

    sheet.write(Path(__file__).with_name("fb_pwr.sch"))


if __name__ == "__main__":
    main()
