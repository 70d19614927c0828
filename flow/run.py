#!/usr/bin/env python3
"""Runs flaband_ctrl through the stock ihp-sg13g2 flow and prints its slack and routing figures."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "flaband_ctrl"
CORNERS = ("slow", "fast")
FILL_PREFIX = "sg13g2_fill_"

# Worst slack per corner from the final database, SDC and SPEF
STA_SCRIPT = """
define_corners {corners}
{liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
{spef}
foreach corner {{{corners}}} {{
  foreach delay {{max min}} {{
    set ends [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack -group_path_count 1]
    if {{[llength $ends] == 0}} {{
      puts stderr "no $delay paths at $corner"
      exit 1
    }}
    set worst [expr {{1e30}}]
    foreach path_end $ends {{
      set worst [expr {{min($worst, [$path_end slack])}}]
    }}
    puts [format "figure %s_%s %.6f" $delay $corner [expr {{$worst * 1e9}}]]
  }}
}}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
  if {{![string match {fill}* [[$inst getMaster] getName]]}} {{ incr cells }}
}}
puts "figure cells $cells"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


def make_command(work):
    return ["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=2"]


def flow_variables(work, env, names):
    command = make_command(work) + ["-s"] + [f"print-{name}" for name in names]
    output = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    if output.returncode:
        fail(f"make print failed: {output.stderr.strip()}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"flow variables not set: {' '.join(missing)}")
    return values


def read_json_figure(path, key):
    try:
        return json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        fail("give a work folder or set SIGNOFF_DIR")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", PDK="ihp-sg13g2", FLOW_HOME=FLOW_HOME)
    if not Path(FLOW_HOME, "Makefile").is_file():
        fail(f"no flow in {FLOW_HOME}")

    # Fresh run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(make_command(work), cwd=work, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        fail(f"the flow stopped with exit code {status}, see {work / 'flow.log'}")

    variables = flow_variables(work, env, ["RESULTS_DIR", "LOG_DIR"]
                               + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    results = Path(variables["RESULTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")
    violations = read_json_figure(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    # Timing at each corner
    liberty = "\n".join(f"read_liberty -corner {corner} {path}" for corner in CORNERS
                        for path in variables[f"{corner.upper()}_LIB_FILES"])
    spef = "\n".join(f"read_spef -corner {corner} {results}/6_final.spef" for corner in CORNERS)
    script = work / "slack.tcl"
    script.write_text(STA_SCRIPT.format(corners=" ".join(CORNERS), liberty=liberty,
                                        results=results, spef=spef, fill=FILL_PREFIX))
    sta = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=work, env=env,
                         capture_output=True, text=True)
    (work / "slack.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode:
        fail(f"openroad stopped with exit code {sta.returncode}, see {work / 'slack.log'}")
    figures = {}
    for line in sta.stdout.splitlines():
        if line.startswith("figure "):
            _, name, value = line.split()
            figures[name] = float(value)
    expected = [f"{delay}_{corner}" for delay in ("max", "min") for corner in CORNERS] + ["cells"]
    missing = [name for name in expected if name not in figures]
    if missing:
        fail(f"openroad gave no {' '.join(missing)}, see {work / 'slack.log'}")

    print(f"setup_slack_ns = {min(figures[f'max_{corner}'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[f'min_{corner}'] for corner in CORNERS):.4f}")
    print(f"route_violations = {int(violations)}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'max_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'min_{corner}']:.4f}")
    print(f"cells = {int(figures['cells'])}")


if __name__ == "__main__":
    main()
