"""Routed SAR on sky130hd"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sar_cal.sdc"
THREADS = 2

# report_checks prints three decimals and report_worst_slack four
SLACK_AGREEMENT = 0.0015


class FlowError(Exception):
    pass


@dataclass
class Slack:
    text: str
    value: float
    path: str


def progress(message):
    print(f"sar_flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no count of {what} found")
    return int(counts[-1])


def drc_violations(route_log, drc_report):
    """Count the detailed router's violations, from its log and its report, which must agree."""
    logged = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log,
                        "violations in the route log")
    listed = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type: "):
            listed += 1
        elif line.strip() and not re.match(r"^\s+(srcs:|bbox = |congestion information:)", line):
            raise FlowError(f"unreadable line in the DRC report: {line!r}")
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the route log {logged}")
    return logged


def antenna_violations(text):
    """Read the net count of check_antennas, which must appear exactly once."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.MULTILINE)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas gave no single net and pin count")
    return int(nets[0]), int(pins[0])


def section(text, name):
    match = re.search(rf"^{name} begin\n(.*?)^{name} end$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise FlowError(f"the timing log has no {name} section")
    return match.group(1)


def worst_slack(text, check):
    """Worst setup or hold slack of one corner's timing log, with the path that sets it."""
    limit = {"setup": "max", "hold": "min"}[check]
    paths = [part for part in re.split(r"^(?=Startpoint: )", section(text, f"{check} path"), flags=re.MULTILINE)
             if part.startswith("Startpoint: ")]
    if not paths:
        raise FlowError(f"the timing log has no {check} path")
    slacks = []
    for path in paths:
        found = re.findall(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"a {check} path has no single slack line")
        slacks.append(float(found[0]))
    worst = re.findall(rf"^worst slack {limit} (-?\d+\.\d+)\s*$", text, re.MULTILINE)
    if len(worst) != 1:
        raise FlowError(f"the timing log has no single worst {check} slack")
    value = float(worst[0])
    index = min(range(len(paths)), key=lambda i: slacks[i])
    if abs(slacks[index] - value) > SLACK_AGREEMENT:
        raise FlowError(f"worst {check} slack {value} differs from its worst path's {slacks[index]}")
    return Slack(worst[0], value, paths[index].rstrip())


def worst_corner(slacks):
    """Corner and slack of the smallest of {corner: Slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name].value)
    return corner, slacks[corner]


def check_setup_clean(text):
    lines = [line for line in section(text, "check_setup").splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup reports:\n" + "\n".join(lines))


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    text = read_text(log)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-25:])
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")
    if re.search(r"^(\[ERROR |Error: )", text, re.MULTILINE):
        raise FlowError(f"{command[0]} reported an error, see {log}")
    return text


def flow_variables(make, names):
    text = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True,
                          text=True).stdout
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", text, re.MULTILINE)
        if match is None or not match.group(1).strip():
            raise FlowError(f"the flow does not define {name}")
        values[name] = match.group(1).strip()
    return values


def openroad(script, log, **variables):
    env = dict(os.environ, **variables)
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, env)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]

    # Ask the flow for its folders and corners
    folders = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS"])
    corners = folders["CORNERS"].split()
    libraries = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = Path(folders["RESULTS_DIR"])

    # Run the flow from RTL to GDS
    progress(f"running OpenROAD-flow-scripts into {work} ({THREADS} threads)")
    run(make, work / "flow.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        read_text(results / name)
    area = re.findall(r"^Design area .*$", read_text(Path(folders["LOG_DIR"]) / "6_report.log"),
                      re.MULTILINE)
    progress(area[-1] if area else "the final report gives no design area")

    # Count routing and antenna violations
    drc = drc_violations(read_text(Path(folders["LOG_DIR"]) / "5_2_route.log"),
                         read_text(Path(folders["REPORTS_DIR"]) / "5_route_drc.rpt"))
    progress(f"detailed routing leaves {drc} DRC violations")
    antenna_log = openroad(FLOW / "sar_antennas.tcl", work / "antennas.log", SAR_ODB=str(results / "6_final.odb"))
    antenna_nets, antenna_pins = antenna_violations(antenna_log)
    progress(f"check_antennas finds {antenna_nets} nets ({antenna_pins} pins) in violation")

    # Time each corner alone
    setup, hold = {}, {}
    for corner in corners:
        progress(f"timing the {corner} corner")
        log = openroad(FLOW / "sar_sta.tcl", work / f"sta_{corner}.log",
                       SAR_LIBERTY=libraries[f"{corner.upper()}_LIB_FILES"], SAR_ODB=str(results / "6_final.odb"),
                       SAR_SDC=str(SDC), SAR_SPEF=str(results / "6_final.spef"))
        check_setup_clean(log)
        setup[corner] = worst_slack(log, "setup")
        hold[corner] = worst_slack(log, "hold")
        progress(f"{corner}: setup {setup[corner].text} ns, hold {hold[corner].text} ns")

    # Report the paths that set the figures
    setup_corner, worst_setup = worst_corner(setup)
    hold_corner, worst_hold = worst_corner(hold)
    progress(f"worst setup path, {setup_corner} corner:\n{worst_setup.path}")
    progress(f"worst hold path, {hold_corner} corner:\n{worst_hold.path}")
    times = os.times()
    progress(f"tools' CPU time {times.children_user + times.children_system:.1f} s")

    print(f"violations = {drc + antenna_nets}")
    print(f"setup_slack_ns = {worst_setup.text}")
    print(f"hold_slack_ns = {worst_hold.text}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
