import shutil
import subprocess
from pathlib import Path

import pytest

from test_rtl_units import bench_result

ROOT = Path(__file__).resolve().parents[1]


def run_model_bench(folder, model=ROOT / "model/sspd_model.sv"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so the SSPD model cannot run")
    compiled = folder / "sspd_model_tb.vvp"
    sources = [ROOT / "model/analog_model_pkg.sv", model, ROOT / "tests/rtl/sspd_model_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sspd_model_tb", "-o", str(compiled), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return bench_result(run.stdout + run.stderr)


def test_the_held_voltage_is_a_clipped_ramp(tmp_path):
    assert run_model_bench(tmp_path)["failures"] == 0


@pytest.mark.parametrize("old, new", [
    ("ramp = slope * (period / 2.0 - away);", "ramp = slope * (away - period / 2.0);"),
    ("if (ramp > swing) ramp = swing;", ""),
    ("else ramp = slope * away;", "else ramp = 2.0 * slope * away;"),
])
def test_a_wrong_characteristic_fails(tmp_path, old, new):
    text = (ROOT / "model/sspd_model.sv").read_text()
    assert old in text
    broken = tmp_path / "sspd_model.sv"
    broken.write_text(text.replace(old, new, 1))
    assert run_model_bench(tmp_path, broken)["failures"] > 0
