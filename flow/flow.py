#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
DESIGN = "pll_control"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
CLOCK_PORT = "reference"
FLOW_FOLDERS = ("results", "logs", "reports", "objects")
UNTIMED_NS = 1e6

SECTION = re.compile(r"^== (.+)$")
WORST = r"worst slack (max|min) (\S+)"
RELEASE = r"pin (\S+) net (\S+)"
DRC_TYPE = re.compile(r"^\s*violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s*srcs: .*$")
DRC_BOX = re.compile(r"^\s*bbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+$")

# The routing checks run in a session of their own on the final database. In the flow's final
# session, after extraction, the router's checker read thousands of shorts and area faults that a
# fresh session of the same database does not show.
ROUTING_CHECKS = """read_db {database}
drt::check_drc -output_file {drc}
set out [open {figures} a]
puts $out "== antenna"
puts $out "nets [check_antennas -report_file {antennas}]"
close $out
"""


class FlowError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# REPORTS

def sections(text):
    """The report's sections by name, each a list of its non-blank lines."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line)
        if match:
            current = match.group(1).strip()
            if current in found:
                raise FlowError(f"the section {current} is there twice")
            found[current] = []
        elif line.strip():
            if current is None:
                raise FlowError(f"line {number} stands before any section: {line.strip()}")
            found[current].append(line.strip())
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the report has no section {name}")
    return found[name]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} is not a count: {text}")
    return int(text)


def one_line(found, name, pattern):
    lines = section(found, name)
    if len(lines) != 1:
        raise FlowError(f"the section {name} holds {len(lines)} lines, not one")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise FlowError(f"the section {name} can't be read: {lines[0]}")
    return match


def slacks(found):
    """{(check, corner): worst slack in ns} for setup and hold at every corner."""
    result = {}
    for corner in CORNERS:
        for check, side in CHECKS:
            name = f"{check} {corner}"
            match = one_line(found, name, WORST)
            if match.group(1) != side:
                raise FlowError(f"the section {name} gives the {match.group(1)} slack, not the {side}")
            value = number(match.group(2), f"the {check} slack at {corner}")
            # OpenSTA gives 1e30 s where no path is timed.
            if abs(value) >= UNTIMED_NS:
                raise FlowError(f"no {check} path is timed at {corner}")
            result[check, corner] = value
    return result


def worst(values):
    """The worst (least) slack and the check and corner that set it."""
    if not values:
        raise FlowError("no slack to judge")
    key = min(values, key=values.get)
    return values[key], key


def unclocked(found):
    match = one_line(found, "unclocked", r"registers (\S+) of (\S+)")
    registers = count(match.group(2), "the register count")
    if registers == 0:
        raise FlowError("the design has no registers")
    return count(match.group(1), "the unclocked register count")


def release_pins(found, clock_net=CLOCK_PORT):
    """The release gate's stopped pins; each must still hang on the clock port's net."""
    lines = section(found, "release")
    if not lines:
        raise FlowError("the SDC stops the reference at no pin")
    pins = []
    for line in lines:
        match = re.fullmatch(RELEASE, line)
        if not match:
            raise FlowError(f"a release line can't be read: {line}")
        if match.group(2) != clock_net:
            raise FlowError(f"the release pin {match.group(1)} hangs on {match.group(2)}, not on {clock_net}")
        pins.append(match.group(1))
    return pins


def antenna_nets(found):
    return count(one_line(found, "antenna", r"nets (\S+)").group(1), "the antenna count")


def size(found):
    lines = section(found, "size")
    values = {}
    for line in lines:
        match = re.fullmatch(r"(cells|area_um2|core_um2) (\S+)", line)
        if not match or match.group(1) in values:
            raise FlowError(f"a size line can't be read: {line}")
        values[match.group(1)] = match.group(2)
    missing = {"cells", "area_um2", "core_um2"} - set(values)
    if missing:
        raise FlowError(f"the size section lacks {', '.join(sorted(missing))}")
    return {"cells": count(values["cells"], "the cell count"),
            "area_um2": number(values["area_um2"], "the cell area"),
            "core_um2": number(values["core_um2"], "the core area")}


def drc_violations(text):
    """The markers of a detailed router DRC report; every marker has three lines."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"the DRC report has {len(lines)} lines, not three for each marker")
    for start in range(0, len(lines), 3):
        for line, pattern in zip(lines[start:start + 3], (DRC_TYPE, DRC_SOURCES, DRC_BOX)):
            if not pattern.match(line):
                raise FlowError(f"a DRC marker can't be read: {line.strip()}")
    return len(lines) // 3


def figures(report_text, drc_text):
    found = sections(report_text)
    values = slacks(found)
    worst_slack, (check, corner) = worst(values)
    release_pins(found)
    missing = unclocked(found)
    if missing:
        raise FlowError(f"{missing} registers have no clock, so their slack is not timed")
    drc = drc_violations(drc_text)
    antenna = antenna_nets(found)
    result = {f"{name}_{where}_ns": value for (name, where), value in values.items()}
    result.update(slack_ns=worst_slack, worst=f"{check} at {corner}", drc_violations=drc,
                  antenna_violations=antenna, violations=drc + antenna, **size(found))
    return result


# RUN

def run_flow(folder, cores):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={cores}"]
    with open(folder / "flow.log", "w") as transcript:
        done = subprocess.run(command, cwd=folder, stdout=transcript, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode} (see {folder / 'flow.log'})")


def check_routing(folder):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    script = folder / "routing_checks.tcl"
    script.write_text(ROUTING_CHECKS.format(database=results / "6_final.odb", drc=reports / "final_drc.rpt",
                                            figures=reports / "figures.rpt", antennas=reports / "final_antennas.log"))
    (reports / "final_drc.rpt").unlink(missing_ok=True)
    with open(folder / "routing_checks.log", "w") as transcript:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder, stdout=transcript,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the routing checks stopped with exit code {done.returncode} (see {folder / 'routing_checks.log'})")


def read(path, what):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {what} ({path})")
    return path.read_text()


def measure(folder):
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    return figures(read(reports / "figures.rpt", "figure report"), read(reports / "final_drc.rpt", "DRC report"))


def show(found):
    for corner in CORNERS:
        for check, _ in CHECKS:
            print(f"{check}_{corner}_ns = {found[f'{check}_{corner}_ns']:.4f}")
    print(f"slack_ns = {found['slack_ns']:.4f}")
    print(f"drc_violations = {found['drc_violations']}")
    print(f"antenna_violations = {found['antenna_violations']}")
    print(f"violations = {found['violations']}")
    print(f"cells = {found['cells']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"core_area_um2 = {found['core_um2']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The control logic through the kit's stock OpenROAD flow.")
    parser.add_argument("--folder", type=Path, default=None, help="work folder (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        folder = arguments.folder.resolve()
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        folder = ROOT / "build/flow"

    try:
        start = time.monotonic()
        run_flow(folder, arguments.cores)
        check_routing(folder)
        wall = time.monotonic() - start
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = measure(folder)
    except FlowError as error:
        log(f"flow: {error}")
        return 2

    log(f"worst slack {found['slack_ns']:.4f} ns, {found['worst']}")
    show(found)
    print(f"flow_minutes = {wall / 60:.2f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
