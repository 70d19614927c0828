#!/usr/bin/env python3
"""Types out xschem/fb_startup.sch, the start-up, its bias and the CORE_OK detector."""
from pathlib import Path

from schematic import Sheet

P, N = "sg13_hv_pmos", "sg13_hv_nmos"

PORTS = [("iopin", "VDDA"), ("iopin", "VSS"), ("iopin", "MG"), ("iopin", "VC"), ("ipin", "VREF"),
         ("ipin", "ENB_HV"), ("opin", "CORE_OK_HV")]

# rhigh segments of 0.5u/115u, about 340 kohm each at 27 C
SEGMENT = dict(w="0.5u", l="115u")
ROOT_SEGMENTS = 8                     # bias root, about 1 uA
DIVIDER_TOP = 8                       # VDDA divider: TD = 6/14 VDDA, about 0.7 uA
DIVIDER_BOTTOM = 6

COLUMNS = [
    ("bias", [
        (P, "MBS", "0.3u", "0.5u", dict(D="BS", G="ENB_HV", S="VDDA", B="VDDA"),
         "enable switch of the root, open in power-down"),
        (N, "MNB", "1u", "4u", dict(D="NB", G="NB", S="VSS", B="VSS"),
         "bias diode, about 1 uA from the rhigh root; every sink below copies it"),
        (N, "MNBR", "0.3u", "0.5u", dict(D="NB", G="ENB_HV", S="VSS", B="VSS"),
         "holds NB at VSS in power-down"),
    ]),
    ("kick", [
        (N, "MK", "0.3u", "0.6u", dict(D="MG", G="NB", S="KS", B="VSS"),
         "kick current, about 2 uA copied from NB. Narrow, because its drain "
         "capacitance on MG reaches VREF eight times over"),
        (N, "MKS", "0.3u", "0.5u", dict(D="KS", G="KICK", S="VSS", B="VSS"),
         "switch at MK's source, so KICK's edges never couple into MG"),
        (N, "MCK", "1u", "0.5u", dict(D="VC", G="KICK", S="VCK", B="VSS"),
         "VC clamp, on only while kicking. It holds the cascode gates near 1.6 V, so "
         "no collector can rise 1.5 V above an emitter that is still at VSS"),
        (N, "MCD1", "1u", "1u", dict(D="VCK", G="VCK", S="VCD", B="VSS"), "clamp diode"),
        (N, "MCD2", "1u", "1u", dict(D="VCD", G="VCD", S="VSS", B="VSS"), "clamp diode"),
    ]),
    ("core current sense", [
        (P, "MPSN", "0.3u", "9.6u", dict(D="SNS", G="MG", S="VDDA", B="VDDA"),
         "one eighth of a mirror unit (0.6u/2.4u): copies MP2's current over 8"),
        (N, "MNSS", "0.3u", "12u", dict(D="SNS", G="NB", S="VSS", B="VSS"),
         "about 0.1 uA, so SNS rises once MP2 carries about 0.8 uA"),
        (N, "MNSR", "0.3u", "0.5u", dict(D="SNS", G="ENB_HV", S="VSS", B="VSS"), "reset in power-down"),
    ]),
    ("VREF detector", [
        (N, "MNV", "0.3u", "3.3u", dict(D="PX", G="VREF", S="VL", B="VSS"),
         "trips once VREF passes 0.92 to 0.96 V (static), above the level where the core holds "
         "itself up at every corner and temperature (0.58 to 0.74 V)"),
        (N, "MNVL", "0.3u", "2u", dict(D="VL", G="NB", S="VSS", B="VSS"),
         "caps MNV at about 0.6 uA once VREF is well above the trip"),
        (P, "MPX", "0.3u", "2u", dict(D="PX", G="PX", S="VDDA", B="VDDA"), "mirror diode"),
        (P, "MPY", "0.3u", "2u", dict(D="VOK", G="PX", S="VDDA", B="VDDA"), "copy of MPX"),
        (N, "MNYS", "0.3u", "4u", dict(D="VOK", G="NB", S="VSS", B="VSS"), "about 0.3 uA, MNV's trip current; fast enough to follow VREF at 1 V/us"),
        (N, "MNYR", "0.3u", "0.5u", dict(D="VOK", G="ENB_HV", S="VSS", B="VSS"), "reset in power-down"),
    ]),
    ("VOK held", [
        (P, "MPDL", "0.3u", "0.5u", dict(D="XD", G="VOK", S="VDDA", B="VDDA"),
         "resets the delay at once when VOK falls"),
        (N, "MNDL", "0.3u", "0.5u", dict(D="XD", G="VOK", S="XS", B="VSS"), "starts the delay when VOK rises"),
        (N, "MNDC", "0.3u", "4.8u", dict(D="XS", G="NB", S="VSS", B="VSS"),
         "about 0.25 uA into CD: VOKD follows VOK by 0.2 to 1.3 us, by which time VREF has "
         "settled to within a few percent and DOK's comparison with VREF holds"),
        (P, "MPDI", "0.3u", "1u", dict(D="VOKD", G="XD", S="VDDA", B="VDDA"),
         "inverter; L of 1u keeps its crowbar current small on XD's slow edge"),
        (N, "MNDI", "0.3u", "1u", dict(D="VOKD", G="XD", S="VSS", B="VSS"), "as MPDI"),
    ]),
    ("VDDA detector", [
        (P, "MPI", "0.3u", "0.5u", dict(D="EN", G="ENB_HV", S="VDDA", B="VDDA"), "EN inverter"),
        (N, "MNI", "0.3u", "0.5u", dict(D="EN", G="ENB_HV", S="VSS", B="VSS"), "EN inverter"),
        (N, "MND1", "1u", "1u", dict(D="L1", G="VREF", S="T", B="VSS"), "input pair, 1u/1u for low offset"),
        (N, "MND2", "1u", "1u", dict(D="O", G="TD", S="T", B="VSS"),
         "TD is 6/14 of VDDA, so DOK needs VDDA above 2.33 VREF, 2.80 V once VREF is settled"),
        (N, "MNT", "0.3u", "6u", dict(D="T", G="NB", S="VSS", B="VSS"), "about 0.2 uA tail"),
        (P, "MPL1", "0.3u", "2u", dict(D="L1", G="L1", S="VDDA", B="VDDA"), "load diode"),
        (P, "MPL2", "0.3u", "2u", dict(D="O", G="L1", S="VDDA", B="VDDA"), "copy of MPL1"),
        (P, "MPOR", "0.3u", "0.5u", dict(D="O", G="EN", S="VDDA", B="VDDA"),
         "holds O high in power-down so MPD draws nothing"),
        (P, "MPD", "0.3u", "2u", dict(D="DOK", G="O", S="VDDA", B="VDDA"), "second stage for a rail-to-rail DOK"),
        (N, "MNDS", "0.3u", "4u", dict(D="DOK", G="NB", S="VSS", B="VSS"), "about 0.3 uA sink"),
        (N, "MNDR", "0.3u", "0.5u", dict(D="DOK", G="ENB_HV", S="VSS", B="VSS"), "reset in power-down"),
    ]),
    ("run latch and kick", [
        (N, "MO1", "0.3u", "1u", dict(D="RUNB", G="SNS", S="RO", B="VSS"),
         "RUN latch: set by SNS with VOKD and DOK, cleared only when SNS falls, so a running "
         "core is not kicked again when VREF or VDDA dips. DOK keeps RUN from setting before "
         "the bias is near its working level. L of 1u keeps the crowbar current small while "
         "SNS is analog"),
        (N, "MO2", "0.3u", "1u", dict(D="RO", G="VOKD", S="RD", B="VSS"), "as MO1"),
        (N, "MO4", "0.3u", "1u", dict(D="RD", G="DOK", S="VSS", B="VSS"), "as MO1"),
        (N, "MO3", "0.3u", "1u", dict(D="RO", G="RUN", S="VSS", B="VSS"), "as MO1"),
        (P, "MPO1", "0.3u", "1u", dict(D="RUNB", G="SNS", S="VDDA", B="VDDA"), "as MO1"),
        (P, "MPO2", "0.3u", "1u", dict(D="RP", G="VOKD", S="VDDA", B="VDDA"), "as MO1"),
        (P, "MPO4", "0.3u", "1u", dict(D="RP", G="DOK", S="VDDA", B="VDDA"), "as MO1"),
        (P, "MPO3", "0.3u", "1u", dict(D="RUNB", G="RUN", S="RP", B="VDDA"), "as MO1"),
        (P, "MPRI", "0.3u", "0.5u", dict(D="RUN", G="RUNB", S="VDDA", B="VDDA"), "RUN inverter"),
        (N, "MNRI", "0.3u", "0.5u", dict(D="RUN", G="RUNB", S="VSS", B="VSS"), "RUN inverter"),
        (P, "MPK1", "0.3u", "0.5u", dict(D="KB", G="ENB_HV", S="VDDA", B="VDDA"),
         "NOR3: KICK while enabled, not RUN and VREF below VOK. Below the DOK level the "
         "kick only pauses at VOK, so it never drives VREF past its final value"),
        (P, "MPK2", "0.3u", "0.5u", dict(D="KC", G="RUN", S="KB", B="VDDA"), "as MPK1"),
        (P, "MPK3", "0.3u", "0.5u", dict(D="KICK", G="VOK", S="KC", B="VDDA"), "as MPK1"),
        (N, "MNK1", "0.3u", "0.5u", dict(D="KICK", G="ENB_HV", S="VSS", B="VSS"), "as MPK1"),
        (N, "MNK2", "0.3u", "0.5u", dict(D="KICK", G="RUN", S="VSS", B="VSS"), "as MPK1"),
        (N, "MNK3", "0.3u", "0.5u", dict(D="KICK", G="VOK", S="VSS", B="VSS"), "as MPK1"),
    ]),
    ("CORE_OK_HV logic", [
        (P, "MPN1", "0.3u", "0.5u", dict(D="Y", G="RUN", S="VDDA", B="VDDA"), "NAND3"),
        (P, "MPN2", "0.3u", "0.5u", dict(D="Y", G="VOKD", S="VDDA", B="VDDA"), "as MPN1"),
        (P, "MPN3", "0.3u", "0.5u", dict(D="Y", G="DOK", S="VDDA", B="VDDA"), "as MPN1"),
        (N, "MNN1", "0.3u", "0.5u", dict(D="Y", G="RUN", S="N1", B="VSS"), "as MPN1"),
        (N, "MNN2", "0.3u", "0.5u", dict(D="N1", G="VOKD", S="N2", B="VSS"), "as MPN1"),
        (N, "MNN3", "0.3u", "0.5u", dict(D="N2", G="DOK", S="VSS", B="VSS"), "as MPN1"),
        (P, "MPR1", "0.3u", "0.5u", dict(D="R1", G="ENB_HV", S="VDDA", B="VDDA"),
         "NOR2 output stage; drives about 5 fF, so minimum size"),
        (P, "MPR2", "0.3u", "0.5u", dict(D="CORE_OK_HV", G="Y", S="R1", B="VDDA"), "as MPR1"),
        (N, "MNR1", "0.3u", "0.5u", dict(D="CORE_OK_HV", G="Y", S="VSS", B="VSS"), "as MPR1"),
        (N, "MNR2", "0.3u", "0.5u", dict(D="CORE_OK_HV", G="ENB_HV", S="VSS", B="VSS"), "as MPR1"),
    ]),
]

# estimated wire loads (fF)
WIRES = [("NB", 3), ("BS", 1), ("KS", 0.5), ("VCK", 0.5), ("VCD", 0.5), ("SNS", 2),
         ("PX", 1), ("VL", 0.5), ("VOK", 2), ("XS", 0.5), ("XD", 1), ("VOKD", 2), ("EN", 2), ("TD", 2),
         ("L1", 1), ("T", 1), ("O", 1), ("DOK", 2),
         ("RO", 0.5), ("RD", 0.5), ("RP", 0.5), ("RUNB", 1), ("RUN", 2), ("KB", 0.5), ("KC", 0.5),
         ("KICK", 2), ("Y", 1),
         ("N1", 0.5), ("N2", 0.5), ("R1", 0.5)]


def string(sheet, prefix, x, nodes):
    for i in range(len(nodes) - 1):
        sheet.rhigh(f"{prefix}_{i + 1}", x, -600 + 80 * i, SEGMENT["w"], SEGMENT["l"], P=nodes[i], M=nodes[i + 1])


def main():
    sheet = Sheet("xschem/gen_fb_startup.py")
    for kind, net in PORTS:
        sheet.port(kind, net)

    # bias root: a resistor, so the bias is there as soon as VDDA passes one VGS
    string(sheet, "RB", -200, ["BS"] + [f"RB{i}" for i in range(1, ROOT_SEGMENTS)] + ["NB"])
    sheet.text(-200, -680, "root: rhigh in eight segments, about 1 uA. A resistor has no threshold and no "
               "channel charge, so NB is valid within about 50 ns on the fastest supply ramp")

    # VDDA divider: one rhigh segment size throughout, so the ratio holds over corners
    taps = ["BS"] + [f"RT{i}" for i in range(1, DIVIDER_TOP)] + ["TD"] + \
        [f"RD{i}" for i in range(1, DIVIDER_BOTTOM)] + ["VSS"]
    string(sheet, "RDIV", -400, taps)
    sheet.text(-400, -720, "VDDA divider for DOK, 6/14")

    for column, (title, devices) in enumerate(COLUMNS):
        x = 1000 * column
        sheet.text(x - 40, -780, title, size=0.3)
        for row, (model, name, w, l, nets, note) in enumerate(devices):
            y = -600 + 160 * row
            sheet.mos(model, name, x, y, w, l, **nets)
            sheet.text(x + 90, y - 20, note)

    sheet.cmim("CD", 1000, 400, "7u", P="XD", M="VSS")
    sheet.text(1040, 380, "CD: 75 fF for the VOK delay")

    x = 1000 * len(COLUMNS)
    sheet.text(x, -780, "estimated wire loads", size=0.3)
    for i, (net, femto) in enumerate(WIRES):
        sheet.wire_load(f"C{i + 1}", x, -600 + 120 * i, net, femto)

    sheet.write(Path(__file__).with_name("fb_startup.sch"))


if __name__ == "__main__":
    main()
