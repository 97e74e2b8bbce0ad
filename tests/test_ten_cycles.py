import numpy as np
import pytest

import pllrun
import ten_cycles


def test_schedule_steps_the_reference_both_ways():
    edges = np.array(ten_cycles.schedule(100e-9))
    grid = 100e-9 + np.arange(len(edges)) * pllrun.REFERENCE_PERIOD
    shift = edges - grid
    assert len(edges) == ten_cycles.CYCLES + 2 * ten_cycles.STEP_CYCLES
    assert np.allclose(shift[:ten_cycles.CYCLES], 0)
    # A reference that comes earlier leaves the oscillator crossing later after the sampling instant.
    assert np.allclose(shift[ten_cycles.CYCLES:ten_cycles.CYCLES + ten_cycles.STEP_CYCLES], -ten_cycles.STEP)
    assert np.allclose(shift[ten_cycles.CYCLES + ten_cycles.STEP_CYCLES:], ten_cycles.STEP)


def filter_columns(first, rates, lift=0.0):
    """C1 ramping at rates[i] volts a cycle in each window, vctrl lift above it with a 6.4 GHz ripple."""
    period = pllrun.REFERENCE_PERIOD
    time = np.arange(0, first + 21 * period, 5e-12)
    slope = np.select([time < first + 10 * period, time < first + 15 * period], rates[:2], rates[2]) / period
    held = 0.6 + np.cumsum(slope) * 5e-12
    ripple = 0.02 * np.sin(2 * np.pi * 6.4e9 * time)
    return {"time": time, f"v(xpll.xlf.{pllrun.FILTER_NODE})": held, "v(vctrl)": held + lift + ripple}


@pytest.mark.parametrize("rates", [(0.0, 2e-3, -3e-3), (1e-4, -2e-3, 3e-3)])
def test_filter_moves_reads_each_window(rates):
    held, late, early = ten_cycles.filter_moves(filter_columns(100e-9, rates), 100e-9, 80e-12, 4e-12)
    expected = np.array(rates) * ten_cycles.STEP_CYCLES
    assert [held, late, early] == pytest.approx(expected, abs=3e-5)


def test_filter_moves_weighs_charge_left_on_c2():
    # vctrl falling 1 mV onto C1 in the late window moves no charge: the weighted move is C2's share.
    first = 100e-9
    columns = filter_columns(first, (0.0, 0.0, 0.0))
    time = columns["time"]
    columns["v(vctrl)"] = columns["v(vctrl)"] + np.where(time < first + 10 * pllrun.REFERENCE_PERIOD, 1e-3, 0.0)
    held, late, early = ten_cycles.filter_moves(columns, first, 80e-12, 4e-12)
    assert late == pytest.approx(-1e-3 * 4 / 84, rel=1e-3)
    assert held == pytest.approx(0.0, abs=1e-9)
    assert early == pytest.approx(0.0, abs=1e-9)


def test_filter_moves_without_samples_fails():
    columns = filter_columns(100e-9, (0.0, 0.0, 0.0))
    columns = {name: values[::400] for name, values in columns.items()}
    with pytest.raises(pllrun.RunError):
        ten_cycles.filter_moves(columns, 100e-9, 80e-12, 4e-12)


def test_expected_move_of_a_known_pump():
    # 10 mV/ps x 20 ps = 0.2 V held, x 7.5 uS = 1.5 uA, for 0.47 x 10 ns = 7.05 fC a cycle;
    # five cycles into 80 pF move C1 by 0.44 mV.
    move = ten_cycles.expected_move(10e-3 / 1e-12, 7.5e-6, 0.47, 80e-12)
    assert move == pytest.approx(5 * 7.05e-15 / 80e-12, rel=1e-9)


@pytest.mark.parametrize("held", [0.0, 0.1e-3, -0.1e-3])
def test_sign_check_passes_moves_of_the_expected_size(held):
    ok, raised, lowered = ten_cycles.sign_check(held, held + 0.35e-3, held - 0.5e-3, 0.44e-3)
    assert ok
    assert raised == pytest.approx(0.35 / 0.44)
    assert lowered == pytest.approx(0.5 / 0.44)


@pytest.mark.parametrize("late, early", [(0.1e-3, -0.4e-3), (0.4e-3, -0.1e-3)])
def test_sign_check_fails_a_step_under_half_the_expected_move(late, early):
    assert not ten_cycles.sign_check(0.0, late, early, 0.44e-3)[0]


def test_sign_check_fails_swapped_signs():
    ok, raised, lowered = ten_cycles.sign_check(0.0, -0.4e-3, 0.4e-3, 0.44e-3)
    assert not ok
    assert raised < 0 and lowered < 0


def test_sign_check_without_an_expected_move_fails():
    with pytest.raises(pllrun.RunError):
        ten_cycles.sign_check(0.0, 0.4e-3, -0.4e-3, 0.0)
