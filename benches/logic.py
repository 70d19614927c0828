#!/usr/bin/env python3
"""flaband_ctrl in Icarus: the self-checking bench and the reset test."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "flaband_ctrl.sv", ROOT / "rtl" / "flaband_clock_gate.sv"]
BENCHES = ROOT / "benches" / "logic"

# bench, its sources besides the RTL, and the figures its last lines print, last one last
RUNS = [
    ("flaband_ctrl_tb", ["analog_ip.sv", "flaband_ctrl_tb.sv"], ["checks", "failures"]),
    ("reset_tb", ["reset_tb.sv"], ["unknown_outputs"]),
]


class BenchError(Exception):
    pass


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figures(name, output, names):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    tail = lines[-len(names):]
    if len(tail) < len(names):
        raise BenchError(f"{name}: ended before its last line")
    values = {}
    for line, figure in zip(tail, names):
        match = re.fullmatch(rf"{figure} = (\d+)", line)
        if not match:
            raise BenchError(f"{name}: expected '{figure} = N', read '{line}'")
        values[figure] = int(match.group(1))
    return values


def bench(folder, name, sources, names):
    vvp = folder / f"{name}.vvp"
    vvp.unlink(missing_ok=True)
    files = [str(path) for path in RTL] + [str(BENCHES / source) for source in sources]
    run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + files, folder, f"{name}_compile.log")
    if not vvp.is_file():
        raise BenchError(f"{name}: iverilog wrote no {vvp.name}")
    return figures(name, run(["vvp", "-n", str(vvp)], folder, f"{name}.log"), names)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {}
        for name, sources, names in RUNS:
            results.update(bench(folder, name, sources, names))
        if results["checks"] == 0:
            raise BenchError("flaband_ctrl_tb: ran no checks")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in results.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
