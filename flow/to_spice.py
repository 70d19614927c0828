#!/usr/bin/env python3
"""Types the flow's final gate netlist out as a SPICE subcircuit over the kit's standard cells."""
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SUBCKT = "flaband_ctrl_cells"
CELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Subcircuit pins in the order of flaband_ctrl_cosim, from each Verilog port bit
PINS = [
    ("VDDD", None), ("VSS", None),
    ("CLK", ("clk", 0)), ("RST_N", ("rst_n", 0)), ("EN", ("en", 0)),
    ("TRIM3", ("trim", 3)), ("TRIM2", ("trim", 2)), ("TRIM1", ("trim", 1)), ("TRIM0", ("trim", 0)),
    ("CORE_OK", ("core_ok", 0)), ("CORE_EN", ("core_en", 0)),
    ("TRIMQ3", ("trim_q", 3)), ("TRIMQ2", ("trim_q", 2)), ("TRIMQ1", ("trim_q", 1)),
    ("TRIMQ0", ("trim_q", 0)), ("READY", ("ready", 0)),
]
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}

# Physical-only cells carry no logic
DROPPED = re.compile(r"^sg13g2_(fill|decap)_\d+$")

# Output pins that the netlist may leave open
OPEN_OUTPUTS = {"Q", "Q_N", "X", "Y", "L_HI", "L_LO"}


def fail(message):
    print(f"to_spice: {message}", file=sys.stderr)
    sys.exit(1)


def cell_ports(path):
    text = path.read_text().replace("\n+", " ")
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        fail(f"no subcircuits in {path}")
    return ports


def read_netlist(verilog):
    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "netlist.json"
        command = ["yosys", "-q", "-p", f"read_verilog {verilog}; write_json {json_path}"]
        status = subprocess.run(command, capture_output=True, text=True)
        if status.returncode:
            fail(f"yosys could not read {verilog}: {status.stderr.strip()}")
        modules = json.loads(json_path.read_text())["modules"]
    if list(modules) != ["flaband_ctrl"]:
        fail(f"expected the one module flaband_ctrl, found {sorted(modules)}")
    return modules["flaband_ctrl"]


def spice_name(name):
    name = name.lstrip("\\").replace("[", "_").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}
    ports = module["ports"]
    for pin, source in PINS:
        if source is None:
            continue
        port, index = source
        if port not in ports:
            fail(f"the netlist has no port {port}")
        bit = ports[port]["bits"][index]
        if bit in names:
            fail(f"ports {names[bit]} and {pin} share one net")
        names[bit] = pin
    known = {bit for port in ports.values() for bit in port["bits"]}
    if known != set(names):
        fail("the netlist's ports differ from the subcircuit's pins")

    # Internal nets keep their Verilog names
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = spice_name(name) + suffix

    taken = {}
    for bit, name in names.items():
        key = name.lower()
        if key in taken or key in {"vddd", "vss", "0"}:
            fail(f"net name {name} is not unique in SPICE")
        taken[key] = bit
    return names


def wire_loads(spef, module, names):
    """Each net's total capacitance from the flow's SPEF, in farads, by SPICE node."""
    text = spef.read_text()
    unit = re.search(r"^\*C_UNIT (\S+) (PF|FF)\s*$", text, re.M)
    if not unit:
        fail(f"{spef}: no *C_UNIT in PF or FF")
    farads = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15}[unit.group(2)]
    aliases = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    nodes = {}
    for port, net in module["ports"].items():
        for index, bit in enumerate(net["bits"]):
            key = port if len(net["bits"]) == 1 else f"{port}[{index}]"
            nodes[key] = names[bit]
    for name, net in module["netnames"].items():
        if len(net["bits"]) == 1 and isinstance(net["bits"][0], int):
            nodes.setdefault(name.lstrip("\\"), names.get(net["bits"][0]))
    loads = {}
    for reference, value in re.findall(r"^\*D_NET (\S+) (\S+)", text, re.M):
        name = aliases.get(reference.lstrip("*"), reference) if reference.startswith("*") else reference
        node = nodes.get(name.replace("\\", ""))
        if node is None:
            fail(f"{spef}: net {name} is not in the netlist")
        loads[node] = loads.get(node, 0.0) + float(value) * farads
    if not loads:
        fail(f"{spef}: no D_NET sections")
    return loads


def chunked(words, size):
    return [words[start:start + size] for start in range(0, len(words), size)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="the flow's 6_final.v")
    parser.add_argument("output", type=Path)
    parser.add_argument("--spef", type=Path, help="the flow's 6_final.spef, for each net's wire load")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ports = cell_ports(Path(CELL_SPICE.replace("$PDK_ROOT", pdk_root)))
    module = read_netlist(args.verilog)
    names = net_names(module)

    # Instances in name order
    lines = []
    instances = set()
    counts = {}
    for name, cell in sorted(module["cells"].items(), key=lambda item: spice_name(item[0])):
        master = cell["type"]
        if DROPPED.match(master):
            continue
        if master not in ports:
            fail(f"{name}: no subcircuit {master} in the kit's cell netlist")
        instance = "x" + spice_name(name)
        if instance.lower() in instances:
            fail(f"instance name {instance} is not unique in SPICE")
        instances.add(instance.lower())
        unknown = set(cell["connections"]) - set(ports[master])
        if unknown:
            fail(f"{name}: {master} has no pin {' '.join(sorted(unknown))}")

        nodes = []
        for pin in ports[master]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    fail(f"{name}.{pin} is tied to a constant or a bus: {bits}")
                nodes.append(names[bits[0]])
            elif pin in OPEN_OUTPUTS:
                nodes.append(f"{instance}_{pin}_open")
            else:
                fail(f"{name}.{pin} of {master} is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {master}")
        counts[master] = counts.get(master, 0) + 1
    if not lines:
        fail("no cells in the netlist")

    # Wire loads of the routed nets, so no node switches with its pins' capacitance alone
    wires = []
    if args.spef:
        for node, farads in sorted(wire_loads(args.spef, module, names).items()):
            wires.append(f"cw_{node} {node} VSS {farads:.4g}")

    digest = hashlib.sha1(args.verilog.read_bytes()).hexdigest()
    pins = [pin for pin, _ in PINS]
    header = [
        "* Flaband control logic, gate netlist of the stock ihp-sg13g2 flow over the kit's cells",
        "* Generated by flow/to_spice.py from 6_final.v of the stock flow (flow/config.mk)",
        f"* 6_final.v sha1 {digest}, do not edit",
        f"* {len(lines)} cells" + (f", wire loads of {len(wires)} nets from 6_final.spef" if wires else ""),
    ]
    header += ["* " + " ".join(chunk) for chunk in chunked(
        [f"{master}:{count}" for master, count in sorted(counts.items())], 5)]
    header += [
        "",
        f".include {CELL_SPICE}",
        "",
        f".subckt {SUBCKT} {' '.join(pins[:10])}",
        f"+ {' '.join(pins[10:])}",
    ]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + lines + wires + [f".ends {SUBCKT}", ""]))


if __name__ == "__main__":
    main()
