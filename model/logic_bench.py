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
         "parked_helper_runts", "band_step", "frequency_step", "frequency_tolerance", "lock_hold")
DIVIDED_CLOCKS = ("running", "stopped_low", "stopped_high")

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
        bench = compile_logic_bench(folder)
        reset = compile_reset_test(folder) if not arguments.case else None

        total = 0
        for case in arguments.case or CASES:
            failures, found, text = run_case(bench, parameters, case)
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
