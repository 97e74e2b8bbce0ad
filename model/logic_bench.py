#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "model/typical.parameters"

# The logic bench's cases; phase_step is an entry point of the model bench and judges nothing.
CASES = ("cold_start", "band_centre", "divider_states", "calibration_fail_low", "calibration_fail_high",
         "stopped_clock", "stopped_in_lock", "reference_lost_in_lock", "parked_helper_up", "parked_helper_down",
         "parked_helper_runts", "band_step", "frequency_step", "frequency_tolerance", "lock_hold",
         "clear_round_trip")
DIVIDED_CLOCKS = ("running", "stopped_low", "stopped_high")

# Cases that run on the gate netlist of the logic, with its flops behind a clock tree.
NETLIST_CASES = ("clear_round_trip",)
CLOCK_INSERTION_PS = 500

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CASE_LINE = re.compile(r"^case (\w+): (pass|fail)(?: \((.*)\))?$")


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# SOURCES

def model_sources():
    package = ROOT / "model/analog_model_pkg.sv"
    return [package, *sorted(ROOT.glob("model/*_model.sv"))]


def rtl_sources():
    package = ROOT / "rtl/pll_control_pkg.sv"
    return [package, *sorted(path for path in ROOT.glob("rtl/*.sv") if path != package)]


def compile_bench(folder, top, sources):
    """Compile one testbench with Icarus into folder; returns the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return compiled


def compile_logic_bench(folder):
    return compile_bench(folder, "pll_bench", [*model_sources(), *rtl_sources(), ROOT / "model/pll_bench.sv"])


def compile_reset_test(folder):
    return compile_bench(folder, "reset_test", [*rtl_sources(), ROOT / "model/reset_test.sv"])


# GATE NETLIST
# Yosys writes each flop of a flat netlist as "always @(EDGE clock[, EDGE reset])", followed by an if
# on the reset, and each gate as an assign. An escaped name ends in a space.
ALWAYS = re.compile(r"^(\s*)always @\((.*)\)\s*$")
EVENT = re.compile(r"\s*(posedge|negedge)\s+(\\\S+ |[A-Za-z_][\w$]*)\s*(,|$)")


def events(text, number):
    """The (edge, signal) pairs of one event list."""
    found = []
    position = 0
    while position < len(text):
        match = EVENT.match(text, position)
        if not match:
            raise BenchError(f"netlist line {number}: an event list that can't be read: ({text})")
        found.append(match.group(1, 2))
        position = match.end()
    return found


def mentions(line, signal):
    if signal.startswith("\\"):
        return signal in line
    return re.search(rf"(?<![\w$\\.]){re.escape(signal)}(?![\w$])", line) is not None


def tree_name(signal):
    """The clock tree's net for a clock net."""
    return f"{signal[:-1]}_tree " if signal.startswith("\\") else f"{signal}_tree"


def delay_clocks(netlist, insertion_ps):
    """The netlist with every flop clocked through a clock tree of insertion_ps, while the gates keep
    the clock nets themselves. Each clock gets one delayed net."""
    lines = netlist.splitlines()
    modules = [number for number, line in enumerate(lines) if line.startswith("module ")]
    ends = [number for number, line in enumerate(lines) if line.strip() == "endmodule"]
    if len(modules) != 1 or len(ends) != 1:
        raise BenchError("the netlist must hold exactly one module")
    clocks = []
    for number, line in enumerate(lines):
        match = ALWAYS.match(line)
        if not match:
            if re.search(r"\balways\b", line):
                raise BenchError(f"netlist line {number + 1} is not a flop that can be read: {line.strip()}")
            continue
        pairs = events(match.group(2), number + 1)
        following = lines[number + 1].strip() if number + 1 < len(lines) else ""
        if len(pairs) == 1:
            clock = 0
        elif len(pairs) == 2 and following.startswith("if ("):
            tested = [mentions(following.split(")")[0], signal) for _, signal in pairs]
            if tested.count(True) != 1:
                raise BenchError(f"netlist line {number + 1}: no single reset among ({match.group(2)})")
            clock = tested.index(False)
        else:
            raise BenchError(f"netlist line {number + 1}: no clock and reset in ({match.group(2)})")
        edge, signal = pairs[clock]
        pairs[clock] = (edge, tree_name(signal))
        if signal not in clocks:
            clocks.append(signal)
        lines[number] = f"{match.group(1)}always @({', '.join(f'{edge} {signal}' for edge, signal in pairs)})"
    if not clocks:
        raise BenchError("the netlist holds no flop")
    header = next((number for number in range(modules[0], ends[0]) if lines[number].rstrip().endswith(");")), None)
    if header is None:
        raise BenchError("the netlist's module header has no end")
    wires = [f"  wire {tree_name(signal)};" for signal in clocks]
    trees = [f"  assign #{insertion_ps} {tree_name(signal)} = {signal};" for signal in clocks]
    return "\n".join(["`timescale 1ps / 1ps", *lines[:header + 1], *wires, *lines[header + 1:ends[0]], *trees,
                      *lines[ends[0]:]]) + "\n"


def synthesise_logic(folder):
    """A flat gate netlist of pll_control with its flops behind the clock tree; returns its path."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    plain = folder / "pll_control_gates.v"
    sources = " ".join(map(str, rtl_sources()))
    done = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources} --top pll_control; "
                           "hierarchy -check -top pll_control; synth -flatten -top pll_control; "
                           f"write_verilog -noattr {plain}"], capture_output=True, text=True)
    if done.returncode != 0 or not plain.is_file():
        raise BenchError(f"yosys failed on pll_control:\n{done.stdout}{done.stderr}")
    delayed = folder / "pll_control_tree.v"
    delayed.write_text(delay_clocks(plain.read_text(), CLOCK_INSERTION_PS))
    return delayed


def compile_netlist_bench(folder):
    """The logic bench with pll_control as a gate netlist. The preset drive still takes the hand-over's
    RTL, which the flat netlist does not hold."""
    netlist = synthesise_logic(folder / "netlist")
    return compile_bench(folder / "netlist", "pll_bench", [*model_sources(), netlist, ROOT / "rtl/sspd_handover.sv",
                                                           ROOT / "model/pll_bench.sv"])


def run(compiled, plusargs):
    """One Icarus run; returns its transcript and exit code. Every run is bounded by the cycle counts of
    its own testbench."""
    done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    return done.stdout + done.stderr, done.returncode


# TRANSCRIPTS

def figures(text):
    """Every "name = value" line of a transcript, the value as a number; a name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    return found


def count(found, name):
    if name not in found:
        raise BenchError(f"the transcript prints no {name}")
    value = found[name]
    if value < 0 or value != int(value):
        raise BenchError(f"{name} = {value:g} is not a count")
    return int(value)


def case_result(text, name):
    """The failures of one case's transcript, with its figures and its reasons.

    The transcript must name the case once, and its verdict must agree with its failure count and
    with any model error that it prints."""
    verdicts = [match for match in map(CASE_LINE.match, (line.strip() for line in text.splitlines())) if match]
    if len(verdicts) != 1:
        raise BenchError(f"{len(verdicts)} verdict lines where one was expected")
    case, verdict, reasons = verdicts[0].groups()
    if case != name:
        raise BenchError(f"the transcript is of case {case}, not {name}")
    found = figures(text)
    failures = count(found, "failures")
    if (verdict == "pass") != (failures == 0):
        raise BenchError(f"the verdict {verdict} disagrees with failures = {failures}")
    if "MODEL ERROR" in text and failures == 0:
        raise BenchError("a model error is printed, yet no failure is counted")
    return failures, found, reasons or ""


def reset_result(text):
    return count(figures(text), "unknown_outputs")


# BENCH

def run_case(compiled, parameters, case, plusargs=()):
    """Run one case of the logic bench; returns (failures, figures, transcript). A run that stops
    without its verdict counts as one failure."""
    text, code = run(compiled, [f"+parameters={parameters}", f"+case={case}", *plusargs])
    try:
        failures, found, reasons = case_result(text, case)
    except BenchError as error:
        return 1, {}, f"{text}\ncase {case} did not finish (exit code {code}): {error}"
    if code != 0:
        return max(failures, 1), found, f"{text}\ncase {case} ended with exit code {code}"
    return failures, found, text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of the control logic around the models, and its reset test.")
    parser.add_argument("--parameters", type=Path, default=TYPICAL, help="model parameter file")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases, and no reset test")
    parser.add_argument("--folder", type=Path, default=None, help="build folder (default: $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    parameters = arguments.parameters.resolve()

    try:
        if not parameters.is_file():
            raise BenchError(f"no parameter file {parameters}")
        cases = arguments.case or CASES
        bench = compile_logic_bench(folder)
        netlist_bench = compile_netlist_bench(folder) if any(case in NETLIST_CASES for case in cases) else None
        reset = compile_reset_test(folder) if not arguments.case else None

        total = 0
        for case in cases:
            failures, found, text = run_case(netlist_bench if case in NETLIST_CASES else bench, parameters, case)
            (folder / f"{case}.log").write_text(text)
            total += failures
            shown = ", ".join(f"{name} {value:g}" for name, value in found.items() if name != "failures")
            log(f"case {case}: {'pass' if failures == 0 else f'{failures} failures'}{f' ({shown})' if shown else ''}")
            for line in text.splitlines():
                if line.startswith(("FAIL", "MODEL ERROR")) or "did not finish" in line or "ended with exit code" in line:
                    log(f"  {line}")
        print(f"failures = {total}")

        if reset:
            unknown = 0
            for clock in DIVIDED_CLOCKS:
                text, code = run(reset, [f"+divided={clock}"])
                (folder / f"reset_{clock}.log").write_text(text)
                if code != 0:
                    raise BenchError(f"the reset test with the divided clock {clock} ended with exit code {code}")
                found = reset_result(text)
                unknown += found
                log(f"reset test, divided clock {clock}: {found} unknown outputs")
                for line in text.splitlines():
                    if line.startswith("unknown:"):
                        log(f"  {line}")
            print(f"unknown_outputs = {unknown}")
    except BenchError as error:
        log(f"logic bench: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
