"""Runs the project's own ngspice decks for the command benches."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"^(Error|.*simulation\(s\) aborted|.*[Tt]imestep too small|.*singular matrix.*aborted)", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed less than it should."""


def deck(title, header, netlist, body, parameters=None):
    """A deck of the corner's header, the cells, the IP and a bench body from benches/."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value}")
    text = (ROOT / "benches" / body).read_text()
    if not text.startswith("*"):
        raise SpiceError(f"{body}: no title line")
    lines.append(text.split("\n", 1)[1].replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    """Writes the deck to folder/name.sp, runs ngspice there and returns what it printed."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ))
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    failure = FAILURES.search(output)
    if failure:
        raise SpiceError(f"{name}: {failure.group(0).strip()}")
    return output


def header_at(header, folder, name, temperature=None, mismatch=True):
    """A copy of the corner's header at another temperature, or without mismatch.

    The no-mismatch twin takes the same corner's plain library sections, so it
    is the typical circuit beside a mismatch sample.
    """
    text = Path(header).read_text()
    if temperature is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temperature}", text, flags=re.M)
        if count != 1:
            raise SpiceError(f"{header}: {count} .temp lines")
    if not mismatch:
        text = re.sub(r"^(\.lib \S+ \S+?)_mismatch$", r"\1", text, flags=re.M)
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path
