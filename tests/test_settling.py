import types

import numpy as np
import pytest

import lockmeter
import pllrun
import settling

VDD = 1.2
PERIOD = pllrun.REFERENCE_PERIOD
STEP = 2e-12
RELEASE = 100e-9
ENABLE = RELEASE + 17 * PERIOD + PERIOD / 2


def square(time, period, start, edge=40e-12):
    """A clock of period rising from start, with linear edges so that crossings interpolate exactly."""
    phase = (time - start) % period
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def enable_column(time, when):
    return np.where(time >= when, VDD, 0.0) if when is not None else np.zeros_like(time)


def divided_columns(error_ppm, enable=ENABLE, cycles=30):
    """A divided clock of an oscillator error_ppm off 3.2 GHz (fast positive) and sspd_enable rising at enable."""
    time = np.arange(0, RELEASE + cycles * PERIOD, STEP)
    cycle = pllrun.DIVIDE_RATIO / (pllrun.TARGET_FREQUENCY * (1 + error_ppm * 1e-6))
    return {"time": time, "v(divided)": square(time, cycle, RELEASE), "v(sspd_enable)": enable_column(time, enable)}


# HAND-OVER ERROR

@pytest.mark.parametrize("error", [250.0, -250.0, 500.0, -40.0])
def test_handover_error_reads_the_divided_cycle_with_its_sign(error):
    assert settling.handover_error(divided_columns(error), VDD, RELEASE) == pytest.approx(error, abs=1.0)


def test_handover_error_takes_the_cycle_around_the_enable():
    # Fast cycles on both sides of a slow one that holds the enable.
    fast, slow = (pllrun.DIVIDE_RATIO / (pllrun.TARGET_FREQUENCY * (1 + error * 1e-6)) for error in (300.0, -300.0))
    before = RELEASE + np.arange(18) * fast
    edges = np.concatenate([before, before[-1] + slow + np.arange(10) * fast])
    columns = divided_columns(0.0)
    time = columns["time"]
    cycle = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    phase = np.where(time >= edges[0], time - edges[cycle], PERIOD)
    half = np.diff(edges)[cycle] / 2
    columns["v(divided)"] = VDD * (np.clip(phase / 40e-12, 0, 1) - np.clip((phase - half) / 40e-12, 0, 1))
    columns["v(sspd_enable)"] = enable_column(time, before[-1] + slow / 2)
    assert settling.handover_error(columns, VDD, RELEASE) == pytest.approx(-300.0, abs=1.0)


def test_handover_error_without_an_enable_fails():
    with pytest.raises(pllrun.RunError, match="never rises"):
        settling.handover_error(divided_columns(100.0, enable=None), VDD, RELEASE)


def test_handover_error_ignores_an_enable_before_release():
    with pytest.raises(pllrun.RunError, match="never rises"):
        settling.handover_error(divided_columns(100.0, enable=RELEASE / 2), VDD, RELEASE)


def test_handover_error_without_the_divided_column_fails():
    columns = divided_columns(100.0)
    del columns["v(divided)"]
    with pytest.raises(pllrun.RunError, match="v\\(divided\\)"):
        settling.handover_error(columns, VDD, RELEASE)


def test_handover_error_needs_an_edge_after_the_enable():
    columns = divided_columns(100.0)
    columns["v(divided)"] = np.where(columns["time"] > ENABLE, 0.0, columns["v(divided)"])
    with pytest.raises(pllrun.RunError, match="both sides"):
        settling.handover_error(columns, VDD, RELEASE)


# HELD VOLTAGE

SLOPE = 1.8e9                       # V/s, 1.8 mV/ps


def held_columns(errors, slope=SLOPE):
    """sample_clock falling 1 ns after each reference edge from RELEASE, and the SSPD holding
    -slope times each error (ps) from there to the next sample."""
    time = np.arange(0, RELEASE + len(errors) * PERIOD, 10e-12)
    instants = RELEASE + 1e-9 + np.arange(len(errors)) * PERIOD
    clock = np.where(((time - RELEASE - 1e-9) % PERIOD) < PERIOD / 2, 0.0, VDD)
    index = np.searchsorted(instants, time, side="right") - 1
    held = np.where(index >= 0, -slope * np.array(errors)[np.clip(index, 0, None)] * 1e-12, 0.0)
    return {"time": time, "v(sample_clock)": clock, settling.HELD[0]: VDD / 2 + held / 2,
            settling.HELD[1]: VDD / 2 - held / 2}, instants


def test_held_errors_reads_each_sample_in_ps():
    errors = [40.0, -12.5, 3.0, 0.0]
    columns, instants = held_columns(errors)
    found, held = settling.held_errors(columns, VDD, RELEASE, SLOPE)
    assert found == pytest.approx(instants, abs=10e-12)
    assert held == pytest.approx(errors, abs=0.01)


def test_held_errors_scales_with_the_slope():
    columns, _ = held_columns([10.0, -10.0])
    _, held = settling.held_errors(columns, VDD, RELEASE, SLOPE / 2)
    assert held == pytest.approx([20.0, -20.0], abs=0.01)


def test_held_errors_starts_at_release():
    columns, instants = held_columns([5.0, 6.0, 7.0])
    found, held = settling.held_errors(columns, VDD, instants[1], SLOPE)
    assert len(found) == 2 and held == pytest.approx([6.0, 7.0], abs=0.01)


def test_held_errors_without_the_hold_nodes_fails():
    columns, _ = held_columns([5.0, 6.0])
    del columns[settling.HELD[1]]
    with pytest.raises(pllrun.RunError, match="hold_n"):
        settling.held_errors(columns, VDD, RELEASE, SLOPE)


def test_held_errors_refuses_a_slope_of_the_wrong_sign():
    columns, _ = held_columns([5.0, 6.0])
    with pytest.raises(pllrun.RunError, match="not positive"):
        settling.held_errors(columns, VDD, RELEASE, -SLOPE)


# STEP COMPARISON

def window(held, from_zero=2.0, drift=0.5, handover=37):
    held = np.asarray(held, float)
    return settling.Window(RELEASE + np.arange(len(held)) * PERIOD, held, from_zero, drift, handover)


def test_compare_passes_equal_windows():
    fine = window([30.0, 10.0, 3.0])
    assert settling.compare(fine, window([30.0, 10.0, 3.0])) == {
        "held_diff_ps": 0.0, "from_zero_diff_ps": 0.0, "drift_diff_ppm": 0.0, "handover_diff_cycles": 0, "step_ok": 1}


def test_compare_reports_the_coarse_step_less_the_fine_one():
    differences = settling.compare(window([30.0, 10.0], from_zero=2.0, drift=0.5),
                                   window([30.4, 9.2], from_zero=2.5, drift=0.3))
    assert differences["held_diff_ps"] == pytest.approx(0.8)
    assert differences["from_zero_diff_ps"] == pytest.approx(0.5)
    assert differences["drift_diff_ppm"] == pytest.approx(-0.2)
    assert differences["step_ok"] == 1


@pytest.mark.parametrize("coarse", [
    window([30.0, 11.2]),
    window([30.0, 10.0], from_zero=3.2),
    window([30.0, 10.0], drift=0.9),
    window([30.0, 10.0], drift=0.1),
    window([30.0, 10.0], handover=38),
])
def test_compare_fails_past_a_tenth_of_a_bound(coarse):
    assert settling.compare(window([30.0, 10.0]), coarse)["step_ok"] == 0


def test_compare_fails_on_windows_of_different_length():
    with pytest.raises(pllrun.RunError, match="sampling instants"):
        settling.compare(window([30.0, 10.0]), window([30.0, 10.0, 3.0]))


# SETTLING RUN

def test_run_length_is_fixed_by_count():
    assert settling.SETTLE_CYCLES * pllrun.REFERENCE_PERIOD == pytest.approx(3.40e-6)
    assert settling.STEP == pytest.approx(15e-12)


def test_sspd_runs_go_into_the_bench_ledger():
    assert settling.blocks.pllrun is pllrun


def loop_columns(enable):
    """A loop sitting on the zero from release, 3.2 GHz, no discriminator output, sspd_enable at enable."""
    time = np.arange(0, RELEASE + 40 * PERIOD, STEP)
    crossing = np.sin(2 * np.pi * pllrun.TARGET_FREQUENCY * (time - RELEASE - 1e-9 + 20e-12))
    clock = np.where(((time - RELEASE - 1e-9) % PERIOD) < PERIOD / 2, 0.0, VDD)
    divided = square(time, PERIOD, RELEASE)
    quiet = np.zeros_like(time)
    return {"time": time, "v(sample_clock)": clock, "v(sb_p)": crossing / 2, "v(sb_n)": -crossing / 2,
            "v(divided)": divided, "v(pfd_reference)": divided, "v(up_out)": quiet, "v(dn_out)": quiet,
            "v(vctrl)": quiet, "v(sspd_enable)": enable_column(time, enable)}


def fake_setup(monkeypatch, columns=None, data="settling.txt"):
    monkeypatch.setattr(settling, "SETTLE_CYCLES", 40)
    if columns is not None:
        monkeypatch.setattr(pllrun, "waveforms", lambda data, probes: columns)
    monkeypatch.setattr(pllrun, "cpu_total", lambda: 12.5)
    loop = types.SimpleNamespace(closed=lambda *arguments: data)
    corner = types.SimpleNamespace(name="typ", vdd=VDD)
    sspd = types.SimpleNamespace(zero_buffer=-20e-12, slope=SLOPE)
    return settling.Setup(corner, loop, [], RELEASE, 0.0, sspd)


def test_settle_prints_the_hand_over(monkeypatch):
    figures = settling.settle(fake_setup(monkeypatch, loop_columns(ENABLE)))
    assert figures["sspd_enabled_us"] == pytest.approx((ENABLE - RELEASE) * 1e6, abs=1e-3)
    assert figures["handover_error_ppm"] == pytest.approx(0.0, abs=1.0)
    assert figures["run_us"] == pytest.approx(0.40)
    assert figures["cpu_s"] == 12.5
    assert {"locked", "from_zero_ps", "drift_ppm", "phase_span_ps", "settled_us"} <= set(figures)


def test_settle_without_a_hand_over_reads_unlocked(monkeypatch):
    figures = settling.settle(fake_setup(monkeypatch, loop_columns(None)))
    assert figures["locked"] == 0
    assert np.isnan(figures["sspd_enabled_us"]) and np.isnan(figures["handover_error_ppm"])


def test_settle_with_a_missing_column_fails(monkeypatch, tmp_path):
    columns = loop_columns(ENABLE)
    names = [probe for probe in settling.PROBES if probe != "v(sspd_enable)"]
    by_column = {column: deck for column, deck in pllrun.PROBES.items()}
    table = np.column_stack([columns["time"], *(columns[column] for column, deck in by_column.items()
                                                 if deck in names)])
    path = tmp_path / "settling.txt"
    np.savetxt(path, table[::50], header=" ".join(["time", *names]), comments="")
    with pytest.raises(pllrun.RunError, match="no column v\\(sspd_enable\\)"):
        settling.settle(fake_setup(monkeypatch, data=path))


def test_lock_meter_bounds_behind_the_step_check():
    assert settling.HELD_BOUND == pytest.approx(lockmeter.ZERO_BOUND / 10)
    assert settling.DRIFT_BOUND == pytest.approx(0.3)


# THE FITTED OSCILLATOR

def oscillator_columns(tmp_path, name, table, vctrl, delay, rise, amplitude=0.46, stop=40e-9):
    """The fitted oscillator alone in ngspice at a fixed vctrl, with tank_p, tank_n and divided."""
    tank = types.SimpleNamespace(amplitude=amplitude)
    model = settling.oscillator_model(VDD, table, tank, delay, rise)
    probes = ["v(tank_p)", "v(tank_n)", "v(divided)"]
    deck = (f"fitted oscillator\n{model}\nvdd vdd 0 {VDD}\nvctrl vctrl 0 {vctrl}\n"
            "xosc vdd 0 tank_p tank_n vctrl 0 0 0 0 ibias divided s3 s2 s1 s0 oscillator_model\n"
            ".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 2p {stop} 0 2p\nwrdata {name}.txt {' '.join(probes)}\n.endc\n.end\n")
    pllrun.ngspice(deck, tmp_path, name)
    return pllrun.waveforms(tmp_path / f"{name}.txt", probes)


FLAT = [(0.0, 3.2e9), (1.2, 3.2e9)]


@pytest.mark.parametrize("delay", [60e-12, 250e-12])
def test_fitted_oscillator_keeps_the_period_amplitude_delay_and_rise(tmp_path, delay):
    rise = 50e-12
    columns = oscillator_columns(tmp_path, "flat", FLAT, 0.6, delay, rise)
    time, difference = columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"]
    crossings = lockmeter.crossings(time, difference, 0.0, rising=True)
    assert np.mean(np.diff(crossings)) == pytest.approx(1 / 3.2e9, rel=1e-5)
    assert np.max(columns["v(tank_p)"]) - VDD == pytest.approx(0.46, rel=1e-3)
    edges = lockmeter.crossings(time, columns["v(divided)"], VDD / 2, rising=True)
    assert np.mean(np.diff(edges)) == pytest.approx(10e-9, rel=1e-5)
    before = crossings[np.searchsorted(crossings, edges) - 1]
    assert np.mod(edges - before, 1 / 3.2e9) == pytest.approx(delay, abs=0.2e-12)
    low = lockmeter.crossings(time, columns["v(divided)"], 0.1 * VDD, rising=True)
    high = lockmeter.crossings(time, columns["v(divided)"], 0.9 * VDD, rising=True)
    assert high[-1] - low[-1] == pytest.approx(rise, rel=0.03)


def test_fitted_oscillator_follows_the_table_against_vctrl(tmp_path):
    # 3.1 GHz at 0 V to 3.3 GHz at 1 V: 0.25 V reads 3.15 GHz, and the other side reads higher
    table = [(0.0, 3.1e9), (1.0, 3.3e9), (1.2, 3.34e9)]
    found = {}
    for vctrl in (0.25, 1.1):
        columns = oscillator_columns(tmp_path, f"table_{vctrl}", table, vctrl, 100e-12, 50e-12, stop=20e-9)
        crossings = lockmeter.crossings(columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"], 0.0, rising=True)
        found[vctrl] = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    assert found[0.25] == pytest.approx(3.15e9, rel=1e-4)
    assert found[1.1] == pytest.approx(3.32e9, rel=1e-4)
