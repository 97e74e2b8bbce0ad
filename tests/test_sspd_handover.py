import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sspd_handover_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so the hand-over bench cannot run")

    compiled = tmp_path / "sspd_handover_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(compiled),
         str(ROOT / "tests/rtl/sspd_handover_tb.sv"), str(ROOT / "rtl/sspd_handover.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "testbench finished" in log, log
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", log))
    assert figures.get("failures") == "0", log
    assert figures.get("unknown_outputs") == "0", log
    assert "FAIL" not in log, log
