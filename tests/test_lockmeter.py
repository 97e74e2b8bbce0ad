import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lockmeter

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD = 1.2
OSCILLATOR = 3.2e9
PERIOD = 1 / OSCILLATOR
REFERENCE = 32 * PERIOD
EDGE = 60e-12
LOW_PHASE = 4.6e-9          # the rising edge of sample_clock would read a different phase
STEP = 15.1e-12


def ramps(time, rising_edges, falling_edges):
    """A 0 to VDD clock with linear edges of EDGE centred on the given times."""
    corners = []
    for when in rising_edges:
        corners += [(when - EDGE / 2, 0.0), (when + EDGE / 2, VDD)]
    for when in falling_edges:
        corners += [(when - EDGE / 2, VDD), (when + EDGE / 2, 0.0)]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(time, (time[0], *times), (levels[0], *levels))


def write_waveforms(path, duration=0.3e-6, offset=37.3e-12, sampling_shift=None, divided_shift=None,
                    pulses=(), extra=None, inside=None):
    """Oscillator crossings on k * PERIOD, sampling instants offset before a crossing every reference cycle."""
    time = np.arange(0, duration, STEP)
    phase = 2 * np.pi * OSCILLATOR * time
    sb_p = VDD / 2 + 0.15 * np.sin(phase)
    sb_n = VDD / 2 - 0.15 * np.sin(phase)

    cycles = int((duration - 100 * PERIOD) / REFERENCE) - 1
    instants = 100 * PERIOD + np.arange(cycles) * REFERENCE - offset
    if sampling_shift:
        instants = instants + np.array([sampling_shift(when) for when in instants])
    sample_clock = ramps(time, instants + LOW_PHASE, instants)

    divided_edges = 100 * PERIOD + np.arange(cycles) * REFERENCE + 150e-12
    if divided_shift:
        index, shift = divided_shift
        divided_edges[index] += shift
    divided = ramps(time, divided_edges, divided_edges + REFERENCE / 2)

    columns = {"v(sample_clock)": sample_clock, "v(sb_p)": sb_p, "v(sb_n)": sb_n, "v(divided)": divided,
               "v(up_out)": np.zeros_like(time), "v(dn_out)": np.zeros_like(time), "v(vdd)": np.full_like(time, VDD)}
    for name, start, width in pulses:
        columns[name] = ramps(time, [start], [start + width])
    for name, waveform in (extra or {}).items():
        columns[name] = waveform(time)

    if inside:
        columns = {f"v({inside}.{name[2:]}" if name in inside_names else name: values for name, values in columns.items()}
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments="", fmt="%.10e")
    return path


inside_names = ("v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(up_out)", "v(dn_out)")


def figures(path, *options):
    columns = lockmeter.read_waveforms(path, list(lockmeter.SIGNALS) + [item for item in options if item.startswith("i(")])
    return lockmeter.assess(columns, VDD, [item for item in options if item.startswith("i(")])


# PHASE ERROR

@pytest.mark.parametrize("offset", [37.3e-12, -61.7e-12, 140.2e-12])
def test_phase_error_has_sign_and_size_of_the_offset(tmp_path, offset):
    result = figures(write_waveforms(tmp_path / "run.txt", offset=offset))
    assert result["phase_error_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert result["locked"] == 1


def test_steady_run_is_locked_with_exact_counts(tmp_path):
    result = figures(write_waveforms(tmp_path / "run.txt"))
    assert result["locked"] == 1
    assert result["cycles_min"] == result["cycles_max"] == 32
    assert result["divided_cycles"] >= 19
    assert result["discriminator_outputs"] == 0
    assert result["phase_span_ps"] < 0.05


@pytest.mark.parametrize("shift", [4e-12, -4e-12])
def test_phase_excursion_in_the_last_window_unlocks(tmp_path, shift):
    path = write_waveforms(tmp_path / "run.txt", sampling_shift=lambda when: shift if 0.22e-6 < when < 0.235e-6 else 0)
    result = figures(path)
    assert result["locked"] == 0
    assert result["phase_span_ps"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("shift", [2e-12, -2e-12])
def test_phase_excursion_inside_tolerance_stays_locked(tmp_path, shift):
    path = write_waveforms(tmp_path / "run.txt", sampling_shift=lambda when: shift if 0.22e-6 < when < 0.235e-6 else 0)
    assert figures(path)["locked"] == 1


def test_error_before_the_window_sets_the_settling_time(tmp_path):
    path = write_waveforms(tmp_path / "run.txt", sampling_shift=lambda when: -20e-12 if when < 0.05e-6 else 0)
    result = figures(path)
    assert result["locked"] == 1
    assert result["settled_us"] == pytest.approx(0.05, abs=0.011)


# OSCILLATOR COUNTS

@pytest.mark.parametrize("shift, first", [(PERIOD, 33), (-PERIOD, 31)])
def test_a_skipped_cycle_unlocks_in_either_order(tmp_path, shift, first):
    path = write_waveforms(tmp_path / "run.txt", divided_shift=(-5, shift))
    result = figures(path)
    assert result["locked"] == 0
    assert result["cycles_min"] == 31
    assert result["cycles_max"] == 33
    columns = lockmeter.read_waveforms(path, [])
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]
    edges, counts = lockmeter.oscillator_cycles(columns["time"], columns["v(divided)"], difference, VDD / 2, 0.0)
    assert list(counts[-5:-3]) == [first, 64 - first]


# DISCRIMINATOR OUTPUTS

@pytest.mark.parametrize("name", ["v(up_out)", "v(dn_out)"])
def test_a_late_discriminator_pulse_unlocks(tmp_path, name):
    path = write_waveforms(tmp_path / "run.txt", pulses=[(name, 0.27e-6, 80e-12)])
    result = figures(path)
    assert result["locked"] == 0
    assert result["discriminator_outputs"] == 1


def test_an_output_already_high_in_the_window_unlocks(tmp_path):
    path = write_waveforms(tmp_path / "run.txt", pulses=[("v(dn_out)", 0.05e-6, 1e-6)])
    result = figures(path)
    assert result["locked"] == 0
    assert result["discriminator_outputs"] == 1


def test_a_pulse_before_the_window_is_not_counted(tmp_path):
    path = write_waveforms(tmp_path / "run.txt", pulses=[("v(up_out)", 0.05e-6, 80e-12)])
    result = figures(path)
    assert result["locked"] == 1
    assert result["discriminator_outputs"] == 0


# SSPD ENABLE

@pytest.mark.parametrize("start, expected", [(0.05e-6, 1), (0.25e-6, 0)])
def test_enable_must_hold_over_the_lock_window(tmp_path, start, expected):
    enable = {"v(sspd_enable)": lambda time: np.where(time >= start, VDD, 0.0)}
    done = run(write_waveforms(tmp_path / "run.txt", extra=enable), "--enable", "v(sspd_enable)")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert (lines["locked"], lines["sspd_enabled"]) == (str(expected), str(expected))


def test_missing_enable_column_fails(tmp_path):
    done = run(write_waveforms(tmp_path / "run.txt"), "--enable", "v(sspd_enable)")
    assert done.returncode != 0
    assert "v(sspd_enable)" in done.stderr


# POWER

def test_power_of_two_supplies(tmp_path):
    supplies = {"i(vdd)": lambda time: np.full_like(time, -10e-3),
                "i(vbuffer)": lambda time: -2.5e-3 * (1 + np.sin(2 * np.pi * 100e6 * time))}
    path = write_waveforms(tmp_path / "run.txt", extra=supplies)
    result = figures(path, "i(vdd)", "i(vbuffer)")
    assert result["power_mw"] == pytest.approx(15.0, abs=0.05)


def test_power_window(tmp_path):
    supplies = {"i(vdd)": lambda time: np.where(time < 0.1e-6, -20e-3, -5e-3)}
    columns = lockmeter.read_waveforms(write_waveforms(tmp_path / "run.txt", extra=supplies), ["i(vdd)"])
    assert lockmeter.assess(columns, VDD, ["i(vdd)"], (0.0, 0.09e-6))["power_mw"] == pytest.approx(24.0, abs=0.01)
    assert lockmeter.assess(columns, VDD, ["i(vdd)"], (0.15e-6, 0.25e-6))["power_mw"] == pytest.approx(6.0, abs=0.01)


# COMMAND LINE AND BAD INPUT

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "lockmeter.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line_prints_figures(tmp_path):
    supplies = {"i(vdd)": lambda time: np.full_like(time, -10e-3)}
    done = run(write_waveforms(tmp_path / "run.txt", extra=supplies), "--supply", "i(vdd)")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["locked"] == "1"
    assert float(lines["phase_error_ps"]) == pytest.approx(37.3, abs=0.05)
    assert float(lines["power_mw"]) == pytest.approx(12.0, abs=0.01)


def test_signals_inside_an_instance(tmp_path):
    path = write_waveforms(tmp_path / "run.txt", offset=-23.9e-12, inside="xpll")
    done = run(path, "--instance", "xpll")
    assert done.returncode == 0, done.stderr
    assert float(dict(line.split(" = ") for line in done.stdout.splitlines())["phase_error_ps"]) == pytest.approx(-23.9, abs=0.05)
    done = run(path)
    assert done.returncode != 0
    assert "v(sb_p)" in done.stderr


@pytest.mark.parametrize("name", ["lockmeter_garbled.txt", "lockmeter_missing_column.txt",
                                  "lockmeter_no_header.txt", "lockmeter_short_row.txt"])
def test_bad_files_fail(name):
    done = run(CASES / name)
    assert done.returncode != 0
    assert "locked" not in done.stdout
    assert "lockmeter:" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "locked" not in done.stdout


def test_missing_supply_column_fails(tmp_path):
    done = run(write_waveforms(tmp_path / "run.txt"), "--supply", "i(vdd)")
    assert done.returncode != 0
    assert "i(vdd)" in done.stderr


def test_too_few_cycles_fail(tmp_path):
    done = run(write_waveforms(tmp_path / "run.txt", duration=0.15e-6))
    assert done.returncode != 0
    assert "locked" not in done.stdout
