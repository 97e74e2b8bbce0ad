import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lockmeter
import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD = 1.2
OSCILLATOR = 3.2e9
PERIOD = 1 / OSCILLATOR
REFERENCE = 32 * PERIOD
EDGE = 60e-12
LOW_PHASE = 4.6e-9          # the rising edge of sample_clock would read a different phase
STEP = 15.1e-12
DURATION = 0.6e-6
FIRST = 100 * PERIOD + 7 * REFERENCE   # the first sampling instant after release, within an offset
RELEASE = FIRST - 1e-9
LAST = 100 * PERIOD + (int((DURATION - 100 * PERIOD) / REFERENCE) - 2) * REFERENCE
ZERO = -20.0                # ps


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


def write_waveforms(path, duration=DURATION, offset=37.3e-12, sampling_shift=None, divided_shift=None,
                    pulses=(), extra=None, inside=None, phase=None):
    """Oscillator crossings on k * PERIOD, sampling instants offset before a crossing every reference cycle."""
    time = np.arange(0, duration, STEP)
    angle = 2 * np.pi * OSCILLATOR * time
    sb_p = VDD / 2 + 0.15 * np.sin(angle)
    sb_n = VDD / 2 - 0.15 * np.sin(angle)

    cycles = int((duration - 100 * PERIOD) / REFERENCE) - 1
    instants = 100 * PERIOD + np.arange(cycles) * REFERENCE - offset
    if phase:
        # phase(when) is the error in ps that the instant at when must read
        instants = instants + np.array([offset - phase(when) * 1e-12 for when in instants])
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


def settling(released=60.0, final=ZERO, tau=0.02e-6, drift=0.0):
    """A phase error in ps that holds released until RELEASE, decays to final with tau, and drifts at drift ppm."""
    def phase(when):
        after = max(when - FIRST - 0.2e-9, 0.0)
        return final + (released - final) * np.exp(-after / tau) + drift * (when - DURATION) * 1e6
    return phase


def figures(path, *options, zero=ZERO, release=RELEASE, release_error=None):
    supplies = [item for item in options if item.startswith("i(")]
    columns = wrdata.read(path, list(lockmeter.SIGNALS) + supplies, lockmeter.LockmeterError)
    return lockmeter.assess(columns, VDD, release, zero, release_error, supplies)


def settled(tmp_path, **keywords):
    return write_waveforms(tmp_path / "run.txt", offset=ZERO * 1e-12, phase=settling(), **keywords)


# PHASE ERROR

@pytest.mark.parametrize("released, final", [(60.0, -20.0), (-60.0, 20.0), (-41.3, -23.9)])
def test_settling_to_the_zero_reads_locked_with_its_errors(tmp_path, released, final):
    path = write_waveforms(tmp_path / "run.txt", offset=final * 1e-12, phase=settling(released, final))
    result = figures(path, zero=final)
    assert result["locked"] == 1
    assert result["release_error_ps"] == pytest.approx(released, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(final, abs=0.05)
    assert result["moved_pct"] == pytest.approx(100, abs=0.2)
    assert abs(result["drift_ppm"]) < 0.05


def test_settling_time_follows_the_decay(tmp_path):
    # 80 ps decaying with 20 ns falls under 3 ps after 20 ns x ln(80 / 3), 66 ns, so at the eighth
    # instant, 70 ns after the first and 71 ns after the release.
    result = figures(settled(tmp_path))
    assert result["settled_us"] == pytest.approx(0.071, abs=0.001)


def test_steady_run_has_exact_counts(tmp_path):
    result = figures(settled(tmp_path))
    assert result["cycles_min"] == result["cycles_max"] == 32
    assert result["divided_cycles"] >= 19
    assert result["discriminator_outputs"] == 0
    assert result["phase_span_ps"] < 0.05


@pytest.mark.parametrize("shift", [4e-12, -4e-12])
def test_phase_excursion_in_the_last_window_unlocks(tmp_path, shift):
    path = settled(tmp_path, sampling_shift=lambda when: shift if 0.52e-6 < when < 0.535e-6 else 0)
    result = figures(path)
    assert result["locked"] == 0
    assert result["phase_span_ps"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("shift", [2e-12, -2e-12])
def test_phase_excursion_inside_tolerance_stays_locked(tmp_path, shift):
    # one instant at the middle of the window, where it leaves the fitted drift alone
    path = settled(tmp_path, sampling_shift=lambda when: shift if 0.485e-6 < when < 0.495e-6 else 0)
    assert figures(path)["locked"] == 1


# THE WINDOW

def test_the_tail_reads_the_last_window_alone():
    instants = 10e-9 * np.arange(80)
    errors = np.where(instants < 0.5e-6, 50.0, 5.0 - 2.0 * (instants - 0.79e-6) * 1e6)
    final, span, drift = lockmeter.tail(instants, errors, length=0.195e-6)
    assert final == pytest.approx(5.0, rel=1e-9)
    assert drift == pytest.approx(-2.0, rel=1e-9)
    assert span == pytest.approx(0.38, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, -2.0), (-2.0, 1.0)])
def test_the_span_is_the_largest_distance_either_side(first, second):
    errors = np.zeros(40)
    errors[-10], errors[-5] = first, second
    _, span, _ = lockmeter.tail(10e-9 * np.arange(40), errors)
    assert span == 2.0


@pytest.mark.parametrize("index, span", [(14, 4.0), (13, 0.0)])
def test_the_window_starts_exactly_its_length_before_the_last_instant(index, span):
    step = 2.0 ** -27                   # s, so that the instants and the window are exact
    errors = np.zeros(40)
    errors[index] = 4.0
    assert lockmeter.tail(step * np.arange(40), errors, length=25 * step)[1] == span


def test_a_tail_shorter_than_three_instants_fails():
    with pytest.raises(lockmeter.LockmeterError, match="fewer than three"):
        lockmeter.tail(10e-9 * np.arange(5), np.zeros(5), length=15e-9)


# A LOOP THAT NEVER LOCKED

def test_dead_loop_drifting_10_ppm_is_unlocked(tmp_path):
    dead = lambda when: 60.0 + 10.0 * (when - RELEASE) * 1e6
    result = figures(write_waveforms(tmp_path / "run.txt", offset=60e-12, phase=dead))
    assert result["phase_span_ps"] < 3
    assert result["drift_ppm"] == pytest.approx(10.0, abs=0.05)
    assert result["locked"] == 0


def test_steady_error_of_140_ps_is_unlocked(tmp_path):
    result = figures(write_waveforms(tmp_path / "run.txt", offset=140e-12), release_error=140.0)
    assert result["phase_error_ps"] == pytest.approx(140.0, abs=0.05)
    assert result["phase_span_ps"] < 0.05
    assert result["moved_pct"] == pytest.approx(0, abs=0.1)
    assert result["locked"] == 0


@pytest.mark.parametrize("drift, locked", [(5.0, 0), (-5.0, 0), (2.0, 1), (-2.0, 1)])
def test_drift_over_the_window_is_fitted(tmp_path, drift, locked):
    path = write_waveforms(tmp_path / "run.txt", offset=ZERO * 1e-12, phase=settling(drift=drift))
    result = figures(path)
    assert result["drift_ppm"] == pytest.approx(drift, abs=0.05)
    assert result["phase_span_ps"] < 3
    assert result["locked"] == locked


def test_loop_still_on_its_slow_tail_is_unlocked(tmp_path):
    # 12 ps at the window's first instant decaying with 0.72 us: span and bound pass, the drift does not.
    window = LAST - lockmeter.PHASE_WINDOW - 1e-9
    tail = lambda when: ZERO + 12.0 * np.exp(-(when - window) / 0.72e-6) if when > RELEASE else 60.0
    result = figures(write_waveforms(tmp_path / "run.txt", offset=ZERO * 1e-12, phase=tail))
    assert result["phase_span_ps"] < 3
    assert abs(result["from_zero_ps"]) < lockmeter.ZERO_BOUND
    assert -12.0 / 0.72 < result["drift_ppm"] < -12.0 * np.exp(-0.2 / 0.72) / 0.72
    assert result["locked"] == 0


@pytest.mark.parametrize("away, locked", [(12.0, 0), (-12.0, 0), (8.0, 1), (-8.0, 1)])
def test_final_error_must_be_near_the_zero(tmp_path, away, locked):
    path = write_waveforms(tmp_path / "run.txt", offset=(ZERO + away) * 1e-12, phase=settling(final=ZERO + away))
    result = figures(path)
    assert result["from_zero_ps"] == pytest.approx(away, abs=0.05)
    assert result["locked"] == locked


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("left, locked", [(9.0, 0), (7.0, 1)])
def test_phase_must_move_half_way_to_the_zero(tmp_path, sign, left, locked):
    released, final = ZERO + sign * 16.0, ZERO + sign * left
    path = write_waveforms(tmp_path / "run.txt", offset=final * 1e-12, phase=settling(released, final))
    result = figures(path)
    assert result["moved_pct"] == pytest.approx(100 * (16.0 - left) / 16.0, abs=0.3)
    assert result["locked"] == locked


def test_release_at_the_zero_fails(tmp_path):
    with pytest.raises(lockmeter.LockmeterError, match="cannot show"):
        figures(write_waveforms(tmp_path / "run.txt", offset=ZERO * 1e-12))


# ONE OSCILLATOR PERIOD OFF

@pytest.mark.parametrize("final, locked", [(ZERO, 1), (ZERO + lockmeter.VCO_PERIOD, 0)])
def test_release_a_period_off_is_tracked_through_the_wrap(tmp_path, final, locked):
    released = lockmeter.VCO_PERIOD + 5.0
    path = write_waveforms(tmp_path / "run.txt", offset=final * 1e-12, phase=settling(released, final))
    result = figures(path, release_error=released)
    assert result["release_error_ps"] == pytest.approx(released, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(final, abs=0.05)
    assert result["locked"] == locked


def test_release_a_period_off_without_its_error_reads_the_neighbour(tmp_path):
    released = lockmeter.VCO_PERIOD + 5.0
    path = write_waveforms(tmp_path / "run.txt", offset=ZERO * 1e-12, phase=settling(released, ZERO))
    result = figures(path)
    assert result["release_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(ZERO - lockmeter.VCO_PERIOD, abs=0.05)
    assert result["locked"] == 0


# OSCILLATOR COUNTS

@pytest.mark.parametrize("shift, first", [(PERIOD, 33), (-PERIOD, 31)])
def test_a_skipped_cycle_unlocks_in_either_order(tmp_path, shift, first):
    path = settled(tmp_path, divided_shift=(-5, shift))
    result = figures(path)
    assert result["locked"] == 0
    assert result["cycles_min"] == 31
    assert result["cycles_max"] == 33
    columns = wrdata.read(path, [], lockmeter.LockmeterError)
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]
    edges, counts = lockmeter.oscillator_cycles(columns["time"], columns["v(divided)"], difference, VDD / 2, 0.0)
    assert list(counts[-5:-3]) == [first, 64 - first]


# DISCRIMINATOR OUTPUTS

@pytest.mark.parametrize("name", ["v(up_out)", "v(dn_out)"])
def test_a_late_discriminator_pulse_unlocks(tmp_path, name):
    result = figures(settled(tmp_path, pulses=[(name, 0.57e-6, 80e-12)]))
    assert result["locked"] == 0
    assert result["discriminator_outputs"] == 1


def test_an_output_already_high_in_the_window_unlocks(tmp_path):
    result = figures(settled(tmp_path, pulses=[("v(dn_out)", 0.05e-6, 1e-6)]))
    assert result["locked"] == 0
    assert result["discriminator_outputs"] == 1


def test_a_pulse_before_the_window_is_not_counted(tmp_path):
    result = figures(settled(tmp_path, pulses=[("v(up_out)", 0.05e-6, 80e-12)]))
    assert result["locked"] == 1
    assert result["discriminator_outputs"] == 0


# SSPD ENABLE

@pytest.mark.parametrize("start, expected", [(0.05e-6, 1), (0.55e-6, 0)])
def test_enable_must_hold_over_the_lock_window(tmp_path, start, expected):
    enable = {"v(sspd_enable)": lambda time: np.where(time >= start, VDD, 0.0)}
    done = run(settled(tmp_path, extra=enable), *RUN, "--enable", "v(sspd_enable)")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert (lines["locked"], lines["sspd_enabled"]) == (str(expected), str(expected))


def test_missing_enable_column_fails(tmp_path):
    done = run(settled(tmp_path), *RUN, "--enable", "v(sspd_enable)")
    assert done.returncode != 0
    assert "v(sspd_enable)" in done.stderr


# POWER

def test_power_of_two_supplies(tmp_path):
    supplies = {"i(vdd)": lambda time: np.full_like(time, -10e-3),
                "i(vbuffer)": lambda time: -2.5e-3 * (1 + np.sin(2 * np.pi * 100e6 * time))}
    result = figures(settled(tmp_path, extra=supplies), "i(vdd)", "i(vbuffer)")
    assert result["power_mw"] == pytest.approx(15.0, abs=0.05)


def test_power_window(tmp_path):
    supplies = {"i(vdd)": lambda time: np.where(time < 0.1e-6, -20e-3, -5e-3)}
    columns = wrdata.read(settled(tmp_path, extra=supplies), ["i(vdd)"], lockmeter.LockmeterError)
    assess = lambda window: lockmeter.assess(columns, VDD, RELEASE, ZERO, None, ["i(vdd)"], window)["power_mw"]
    assert assess((0.0, 0.09e-6)) == pytest.approx(24.0, abs=0.01)
    assert assess((0.15e-6, 0.25e-6)) == pytest.approx(6.0, abs=0.01)


# COMMAND LINE AND BAD INPUT

RUN = ("--release", RELEASE, "--zero", ZERO)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "lockmeter.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line_prints_figures(tmp_path):
    supplies = {"i(vdd)": lambda time: np.full_like(time, -10e-3)}
    done = run(settled(tmp_path, extra=supplies), *RUN, "--supply", "i(vdd)")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["locked"] == "1"
    assert float(lines["phase_error_ps"]) == pytest.approx(ZERO, abs=0.05)
    assert float(lines["release_error_ps"]) == pytest.approx(60.0, abs=0.05)
    assert float(lines["power_mw"]) == pytest.approx(12.0, abs=0.01)


def test_command_line_release_error_anchors_the_track(tmp_path):
    released = lockmeter.VCO_PERIOD + 5.0
    path = write_waveforms(tmp_path / "run.txt", offset=ZERO * 1e-12, phase=settling(released, ZERO))
    done = run(path, *RUN, "--release-error", released)
    assert done.returncode == 0, done.stderr
    assert dict(line.split(" = ") for line in done.stdout.splitlines())["locked"] == "1"


def test_signals_inside_an_instance(tmp_path):
    path = write_waveforms(tmp_path / "run.txt", offset=-23.9e-12, phase=settling(final=-23.9), inside="xpll")
    done = run(path, "--release", RELEASE, "--zero", -23.9, "--instance", "xpll")
    assert done.returncode == 0, done.stderr
    assert float(dict(line.split(" = ") for line in done.stdout.splitlines())["phase_error_ps"]) == pytest.approx(-23.9, abs=0.05)
    done = run(path, "--release", RELEASE, "--zero", -23.9)
    assert done.returncode != 0
    assert "v(sb_p)" in done.stderr


@pytest.mark.parametrize("missing", ["--release", "--zero"])
def test_command_line_without_release_or_zero_fails(tmp_path, missing):
    arguments = list(RUN)
    del arguments[arguments.index(missing):arguments.index(missing) + 2]
    done = run(settled(tmp_path), *arguments)
    assert done.returncode != 0
    assert "locked" not in done.stdout
    assert missing in done.stderr


@pytest.mark.parametrize("name", ["lockmeter_garbled.txt", "lockmeter_missing_column.txt",
                                  "lockmeter_no_header.txt", "lockmeter_short_row.txt"])
def test_bad_files_fail(name):
    done = run(CASES / name, *RUN)
    assert done.returncode != 0
    assert "locked" not in done.stdout
    assert "lockmeter:" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt", *RUN)
    assert done.returncode != 0
    assert "locked" not in done.stdout


def test_missing_supply_column_fails(tmp_path):
    done = run(settled(tmp_path), *RUN, "--supply", "i(vdd)")
    assert done.returncode != 0
    assert "i(vdd)" in done.stderr


def test_too_few_cycles_after_release_fail(tmp_path):
    done = run(settled(tmp_path), "--release", DURATION - 0.15e-6, "--zero", ZERO)
    assert done.returncode != 0
    assert "locked" not in done.stdout


def test_release_after_the_run_fails(tmp_path):
    done = run(settled(tmp_path), "--release", 2 * DURATION, "--zero", ZERO)
    assert done.returncode != 0
    assert "release" in done.stderr
