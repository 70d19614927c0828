"""Runs the short benches at the crossings of the specification's ranges and writes their table.

Usage: python3 -m flaband.crossings OUTPUT.rst
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/flaband_crossings.toml"
RUNS = ROOT / "build" / "crossings"
WORKERS = 4

CASES = [
    ("slow and cold at 3.6 V", "ss_m40c_3v0", ["vdd=3.6", "vddd=1.32"]),
    ("fast and hot at 3.0 V", "ff_85c_3v6", ["vdd=3.0", "vddd=1.08"]),
    ("slow and hot", "ss_m40c_3v0", ["temp=85"]),
    ("fast and cold", "ff_85c_3v6", ["temp=-40"]),
    ("typical MOS, bcs passives, wcs HBTs", "tt_passives_bcs_hbt_wcs", []),
    ("slow MOS, bcs passives, wcs HBTs", "ss_passives_bcs_hbt_wcs", []),
    ("fast MOS, wcs passives and HBTs", "ff_passives_wcs", []),
]

# the shortest bench of each block, and the whole IP's
BENCHES = ["top", "trim", "rejection", "loop", "cout", "cc_sizing", "ramp_1us", "ramp_10us", "wake",
           "current", "fb_ls_tb", "dok_trip"]

# settings a bench keeps at its own value: the trim rows are stated at 27 C, the
# unpowered cout deck has no VDDD, and dok_trip sweeps VDDA alone
KEPT = {"trim": ("temp",), "cout": ("vddd", "vdd"), "dok_trip": ("vddd",)}

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*?)(?: at \S+.*)?$")


def command(bench, corner, settings):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in settings:
        if setting.split("=")[0] not in KEPT.get(bench, ()):
            words += ["--at", setting]
    return words


def run(case):
    label, corner, settings, bench = case
    folder = RUNS / re.sub(r"\W+", "_", label).strip("_") / bench
    words = command(bench, corner, settings) + ["--out", str(folder)]
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(result.stdout + result.stderr)
    rows = []
    for line in result.stdout.splitlines():
        found = ROW.match(line)
        if found:
            rows.append(found.groups())
    first = result.stdout.splitlines()[0] if result.stdout else result.stderr.strip()
    return label, bench, " ".join(command(bench, corner, settings)), rows, first, result.returncode


def table(results):
    lines = [
        "Crossings",
        "=========",
        "",
        "The short benches were run once at the crossings of the specification's ranges by",
        "``make crossings``, on the whole IP with the extracted fb_core and the other blocks",
        "as schematics. Each case names the command that made its figures. A row that",
        "missed is listed as missed, with its figure. Note that function_typical holds the",
        "typical corner alone to 10 mV; away from it, function_corners (30 mV) is the row",
        "that applies, and it is listed too.",
        "",
    ]
    for label, corner, settings in CASES:
        lines += [label, "-" * len(label), ""]
        lines += [".. list-table::", "   :header-rows: 1", "   :widths: 14 24 20 10 32", "",
                  "   * - Bench", "     - Row", "     - Figure", "     - Status", "     - Run"]
        for result in results:
            if result[0] != label:
                continue
            _, bench, words, rows, first, code = result
            if not rows:
                lines += [f"   * - {bench}", "     - (no row)", f"     - {first[:120]}",
                          "     - failed" if code else "     - ran", f"     - ``{words}``"]
            for name, status, figure in rows:
                lines += [f"   * - {bench}", f"     - {name}", f"     - {figure}", f"     - {status}",
                          f"     - ``{words}``"]
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flaband.crossings OUTPUT.rst", file=sys.stderr)
        return 2
    cases = [(label, corner, settings, bench) for label, corner, settings in CASES for bench in BENCHES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, cases))
    Path(argv[1]).write_text(table(results))
    missed = sum(1 for result in results for row in result[3] if row[1] != "met")
    failed = sum(1 for result in results if result[5] and not result[3])
    print(f"crossings: {len(results)} runs, {missed} rows not met, {failed} runs with no row")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
