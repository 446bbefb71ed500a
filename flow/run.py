#!/usr/bin/env python3
# ============================================================================
# run.py   Stock OpenROAD flow and routed timing of ocola_cal
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/ocola_cal.sv", "flow/config.mk", "flow/constraint.sdc", "flow/sta.tcl"]
OUTPUTS = ["objects", "results", "logs", "reports"]
CORNERS = ["slow", "fast"]


class FlowError(Exception):
    pass


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def run(command, work, log, env):
    with open(work / log, "w") as stream:
        status = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {work / log}\n"
                        + tail(work / log))
    return (work / log).read_text(errors="replace")


def last_number(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def prepare(work):
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, work / Path(source).name)


def flow_variables(work, env, names):
    make = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={work / 'config.mk'}"]
    text = run(make + [f"print-{name}" for name in names], work, "variables.log", env)
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"flow variables not set: {' '.join(missing)}")
    return {name: values[name].strip() for name in names}


def count_violations(report, log):
    # The report holds one marker for each violation, and the router's last
    # summary must agree with it.
    markers = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and markers == 0:
        raise FlowError("the routing report has text but no violation could be read")
    summary = int(last_number(r"Number of violations = (\d+)", log, "routing summary"))
    if summary != markers:
        raise FlowError(f"the routing report lists {markers} violations, the router {summary}")

    antennas = int(last_number(r"ANT-0002\] Found (\d+) net violations", log, "antenna check"))
    return markers + antennas


def violations(work, where):
    report = work / where["REPORTS_DIR"] / "5_route_drc.rpt"
    log = work / where["LOG_DIR"] / "5_2_route.log"
    for path in [report, log]:
        if not path.exists():
            raise FlowError(f"{path} is missing")
    return count_violations(report.read_text(errors="replace"), log.read_text(errors="replace"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def slacks(work, where, corner, env):
    results = work / where["RESULTS_DIR"]
    env = dict(env, LIBERTY=where[f"{corner.upper()}_LIB_FILES"],
               ODB=str(results / "6_final.odb"), SDC="constraint.sdc",
               SPEF=str(results / "6_final.spef"), REPORT=f"sta_{corner}.rpt")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "sta.tcl"]
    text = run(command, work, f"sta_{corner}.log", env)
    if re.search(r"unconstrained endpoint", text):
        raise FlowError(f"unconstrained endpoints at {corner}, see {work}/sta_{corner}.log")

    return {"setup": worst_slack(text, "max"), "hold": worst_slack(text, "min")}


def worst_slack(text, kind):
    value = last_number(rf"(?m)^worst slack {kind} (\S+)$", text, f"{kind} slack")
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"{kind} slack reads '{value}'") from None
    if abs(slack) > 1e3:
        raise FlowError(f"{kind} slack reads {value}, so nothing was timed")
    return slack


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/flow")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else default).resolve()
    env = dict(os.environ, TMPDIR="/tmp")
    if not env.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ["make", "yosys", "openroad", "klayout"]:
        if shutil.which(tool, path=env["PATH"]) is None:
            raise FlowError(f"{tool} is not installed")
    if not Path(env["FLOW_HOME"], "Makefile").exists():
        raise FlowError(f"no OpenROAD flow in {env['FLOW_HOME']}")

    prepare(work)
    where = flow_variables(work, env, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                       "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={work / 'config.mk'}"],
        work, "flow.log", env)
    for name in ["6_final.odb", "6_final.gds", "6_final.spef"]:
        if not (work / where["RESULTS_DIR"] / name).exists():
            raise FlowError(f"the flow left no {name}")

    count = violations(work, where)
    timing = {corner: slacks(work, where, corner, env) for corner in CORNERS}

    print(f"violations = {count}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
