import shutil
import subprocess
from pathlib import Path

import pytest

from test_rtl_units import bench_result

ROOT = Path(__file__).resolve().parents[1]


def run_model_bench(folder, share, model=ROOT / "model/vco_core_model.sv"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so the oscillator model cannot run")
    compiled = folder / "vco_core_model_tb.vvp"
    sources = [ROOT / "model/analog_model_pkg.sv", model, ROOT / "tests/rtl/vco_core_model_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "vco_core_model_tb", "-o", str(compiled),
                            *map(str, sources)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled), f"+share={share}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return bench_result(run.stdout + run.stderr)


@pytest.mark.parametrize("share", [0.0, 0.25, -0.2])
def test_the_phase_follows_a_vctrl_step_through_its_lag(tmp_path, share):
    assert run_model_bench(tmp_path, share)["failures"] == 0


@pytest.mark.parametrize("old, new", [
    ("lagging = steady + (lagging - steady) * fading;", "lagging = steady;"),
    ("steady + lag_share * (lagging - steady) * lag_time", "steady - lag_share * (lagging - steady) * lag_time"),
    ("fading = $exp(-interval / lag_time);", "fading = $exp(-interval / lag_time / 2.0);"),
])
def test_a_wrong_lag_fails(tmp_path, old, new):
    text = (ROOT / "model/vco_core_model.sv").read_text()
    assert old in text
    broken = tmp_path / "vco_core_model.sv"
    broken.write_text(text.replace(old, new, 1))
    assert run_model_bench(tmp_path, 0.25, broken)["failures"] > 0
