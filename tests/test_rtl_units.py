import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PACKAGE = ROOT / "rtl" / "pll_control_pkg.sv"

TESTBENCHES = [
    "window_count_tb",
    "band_search_tb",
    "frequency_monitor_tb",
    "register_port_tb",
    "reference_watchdog_tb",
    "sequencer_tb",
    "pll_control_tb",
]


class BenchError(Exception):
    pass


def rtl_sources():
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)
    return [PACKAGE, *others]


def bench_result(log):
    """The figures a testbench printed, checked against its FAIL lines and its last line."""
    if "testbench finished" not in log:
        raise BenchError("the testbench did not finish")
    figures = {}
    for name, value in re.findall(r"(?m)^(failures|unknown_outputs) = (.*)$", log):
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)
    if "failures" not in figures:
        raise BenchError("no failures line")
    fail_lines = len(re.findall(r"(?m)^FAIL", log))
    if fail_lines and not any(figures.values()):
        raise BenchError(f"{fail_lines} FAIL lines but every count is 0")
    return figures


def run_testbench(name, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so {name} cannot run")
    compiled = folder / f"{name}.vvp"
    sources = [*rtl_sources(), ROOT / "tests/rtl/divider_stand_in.sv", ROOT / f"tests/rtl/{name}.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(compiled), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    return log


@pytest.mark.parametrize("name", TESTBENCHES)
def test_rtl_unit(name, tmp_path):
    log = run_testbench(name, tmp_path)
    figures = bench_result(log)
    assert all(value == 0 for value in figures.values()), log


# LOG READER

def test_passing_log_reads_zero():
    assert bench_result((CASES / "rtl_log_passing.txt").read_text()) == {"failures": 0, "unknown_outputs": 0}


def test_failing_log_reads_its_count():
    assert bench_result((CASES / "rtl_log_failing.txt").read_text()) == {"failures": 3}


@pytest.mark.parametrize("case", ["rtl_log_unfinished.txt", "rtl_log_garbled.txt", "rtl_log_no_count.txt",
                                  "rtl_log_fail_line_zero.txt", "rtl_log_twice.txt"])
def test_bad_log_is_refused(case):
    with pytest.raises(BenchError):
        bench_result((CASES / case).read_text())


def test_empty_log_is_refused():
    with pytest.raises(BenchError):
        bench_result("")
