#!/usr/bin/env python3
"""Types out xschem/flaband_top.sym, the integrators' symbol of the delivered IP."""
from pathlib import Path

WIDTH, HEIGHT = 140, 110

# pins in the order of the flaband_top subcircuit, which @pinlist follows
PINS = [
    ("VDDA", "inout", "top", -40), ("VDDD", "inout", "top", 40), ("VSS", "inout", "bottom", 0),
    ("VREF", "out", "right", -40),
    ("CLK", "in", "left", -80), ("RST_N", "in", "left", -55), ("EN", "in", "left", -30),
    ("TRIM3", "in", "left", -5), ("TRIM2", "in", "left", 20), ("TRIM1", "in", "left", 45),
    ("TRIM0", "in", "left", 70),
    ("READY", "out", "right", 40),
]


def pin(name, direction, side, offset):
    if side in ("top", "bottom"):
        y = -HEIGHT - 20 if side == "top" else HEIGHT + 20
        stub = (offset, y, offset, y + 20) if side == "top" else (offset, y - 20, offset, y)
        label = f"T {{{name}}} {offset} {y + 24 if side == 'top' else y - 36} 0 0 0.2 0.2 {{hcenter=true}}"
        x = offset
    else:
        x = -WIDTH - 20 if side == "left" else WIDTH + 20
        y = offset
        stub = (x, y, x + 20, y) if side == "left" else (x - 20, y, x, y)
        label = (f"T {{{name}}} {x + 25} {y} 0 0 0.2 0.2 {{vcenter=true}}" if side == "left"
                 else f"T {{{name}}} {x - 25} {y} 0 1 0.2 0.2 {{vcenter=true}}")
    return [f"L 4 {stub[0]} {stub[1]} {stub[2]} {stub[3]} {{}}",
            f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}",
            label]


def main():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@spiceprefix@name @pinlist @symname"', 'template="name=x1 spiceprefix=X"', "}",
             "V {}", "S {}", "E {}"]
    w, h = WIDTH, HEIGHT
    lines += [f"L 4 -{w} -{h} {w} -{h} {{}}", f"L 4 {w} -{h} {w} {h} {{}}",
              f"L 4 -{w} {h} {w} {h} {{}}", f"L 4 -{w} -{h} -{w} {h} {{}}"]
    for name, direction, side, offset in PINS:
        lines += pin(name, direction, side, offset)
    lines += ["T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}",
              f"T {{@name}} -{w} -{h + 18} 0 0 0.2 0.2 {{}}"]
    Path(__file__).with_name("flaband_top.sym").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
