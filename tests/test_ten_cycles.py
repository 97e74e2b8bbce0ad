import numpy as np
import pytest

import pllrun
import ten_cycles

FIRST = 100e-9
PERIOD = pllrun.REFERENCE_PERIOD


def test_schedule_holds_exactly_ten_cycles():
    edges = ten_cycles.schedule(FIRST)
    assert len(edges) == 10 == ten_cycles.TOTAL_CYCLES
    assert ten_cycles.CYCLES == 4 and ten_cycles.STEP_CYCLES == 3


def test_schedule_steps_the_reference_both_ways():
    edges = np.array(ten_cycles.schedule(FIRST))
    shift = edges - (FIRST + np.arange(len(edges)) * PERIOD)
    cycles, steps = ten_cycles.CYCLES, ten_cycles.STEP_CYCLES
    assert np.allclose(shift[:cycles], 0, atol=1e-15)
    # A reference that comes earlier leaves the oscillator crossing later after the sampling instant.
    assert np.allclose(shift[cycles:cycles + steps], -20e-12, atol=1e-15)
    assert np.allclose(shift[cycles + steps:], 20e-12, atol=1e-15)


def test_windows_are_as_long_as_each_step():
    marks = np.array(ten_cycles.window_marks(FIRST))
    assert np.allclose(np.diff(marks), ten_cycles.STEP_CYCLES * PERIOD)
    assert marks[0] == pytest.approx(FIRST + PERIOD)
    assert marks[-1] == pytest.approx(FIRST + 10 * PERIOD)


def filter_columns(rates, lift=0.0):
    """C1 ramping at rates[i] volts a cycle in each window, vctrl lift above it with a 6.4 GHz ripple."""
    # Samples sit between the window edges, so every window holds the same ripple phases.
    time = (np.arange(round((FIRST + 10 * PERIOD) / 5e-12) + 1) + 0.5) * 5e-12
    slope = np.select([time < FIRST + 4 * PERIOD, time < FIRST + 7 * PERIOD], rates[:2], rates[2]) / PERIOD
    held = 0.6 + np.cumsum(slope) * 5e-12
    ripple = 0.02 * np.sin(2 * np.pi * 6.4e9 * time)
    return {"time": time, f"v(xpll.xlf.{pllrun.FILTER_NODE})": held, "v(vctrl)": held + lift + ripple}


@pytest.mark.parametrize("rates", [(0.0, 2e-3, -3e-3), (1e-4, -2e-3, 3e-3)])
def test_filter_moves_reads_each_window(rates):
    held, late, early = ten_cycles.filter_moves(filter_columns(rates), FIRST, 80e-12, 4e-12)
    expected = np.array(rates) * 3
    assert [held, late, early] == pytest.approx(expected, abs=3e-5)


def test_filter_moves_reads_the_trend_after_the_first_cycle():
    # A jump within the first cycle in lock is the start, not the trend.
    columns = filter_columns((0.0, 0.0, 0.0))
    time = columns["time"]
    jump = np.where(time > FIRST + 0.5 * PERIOD, 5e-3, 0.0)
    columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"] = columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"] + jump
    columns["v(vctrl)"] = columns["v(vctrl)"] + jump
    moves = ten_cycles.filter_moves(columns, FIRST, 80e-12, 4e-12)
    assert moves == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_filter_moves_weighs_charge_left_on_c2():
    # vctrl falling 1 mV onto C1 in the late window moves no charge: the weighted move is C2's share.
    columns = filter_columns((0.0, 0.0, 0.0))
    time = columns["time"]
    columns["v(vctrl)"] = columns["v(vctrl)"] + np.where(time < FIRST + 4 * PERIOD, 1e-3, 0.0)
    held, late, early = ten_cycles.filter_moves(columns, FIRST, 80e-12, 4e-12)
    assert late == pytest.approx(-1e-3 * 4 / 84, rel=1e-3)
    assert held == pytest.approx(0.0, abs=1e-9)
    assert early == pytest.approx(0.0, abs=1e-9)


def test_filter_moves_without_samples_fails():
    columns = {name: values[::400] for name, values in filter_columns((0.0, 0.0, 0.0)).items()}
    with pytest.raises(pllrun.RunError):
        ten_cycles.filter_moves(columns, FIRST, 80e-12, 4e-12)


def test_filter_moves_of_a_short_run_fails():
    columns = filter_columns((0.0, 0.0, 0.0))
    short = columns["time"] < FIRST + 8 * PERIOD
    with pytest.raises(pllrun.RunError):
        ten_cycles.filter_moves({name: values[short] for name, values in columns.items()}, FIRST, 80e-12, 4e-12)


def test_filter_moves_without_the_filter_node_fails():
    columns = filter_columns((0.0, 0.0, 0.0))
    del columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"]
    with pytest.raises(KeyError):
        ten_cycles.filter_moves(columns, FIRST, 80e-12, 4e-12)


def test_expected_move_of_a_known_pump():
    # 10 mV/ps x 20 ps = 0.2 V held, x 7.5 uS = 1.5 uA, for 0.47 x 10 ns = 7.05 fC a cycle;
    # three cycles into 80 pF move the filter by 0.264 mV.
    move = ten_cycles.expected_move(10e-3 / 1e-12, 7.5e-6, 0.47, 80e-12)
    assert move == pytest.approx(3 * 7.05e-15 / 80e-12, rel=1e-9)


def test_expected_move_follows_the_window_length():
    five = ten_cycles.expected_move(10e-3 / 1e-12, 7.5e-6, 0.47, 80e-12, cycles=5)
    three = ten_cycles.expected_move(10e-3 / 1e-12, 7.5e-6, 0.47, 80e-12)
    assert five / three == pytest.approx(5 / 3)


@pytest.mark.parametrize("held", [0.0, 0.1e-3, -0.1e-3])
def test_sign_check_passes_moves_of_the_expected_size(held):
    ok, raised, lowered = ten_cycles.sign_check(held, held + 0.2e-3, held - 0.264e-3, 0.264e-3)
    assert ok
    assert raised == pytest.approx(0.2 / 0.264)
    assert lowered == pytest.approx(1.0)


@pytest.mark.parametrize("late, early", [(0.1e-3, -0.264e-3), (0.264e-3, -0.1e-3)])
def test_sign_check_fails_a_step_under_half_the_expected_move(late, early):
    assert not ten_cycles.sign_check(0.0, late, early, 0.264e-3)[0]


def test_sign_check_catches_a_prediction_twice_too_large():
    # Moves of 0.6 of the expected pass; against twice the expected they are 0.3 and fail.
    assert ten_cycles.sign_check(0.0, 0.6, -0.6, 1.0)[0]
    assert not ten_cycles.sign_check(0.0, 0.6, -0.6, 2.0)[0]


def test_sign_check_fails_swapped_signs():
    ok, raised, lowered = ten_cycles.sign_check(0.0, -0.264e-3, 0.264e-3, 0.264e-3)
    assert not ok
    assert raised < 0 and lowered < 0


def test_sign_check_measures_against_the_trend():
    # Both steps ride a rising trend: the early step still lowers the filter against it.
    ok, raised, lowered = ten_cycles.sign_check(0.3e-3, 0.6e-3, 0.0, 0.264e-3)
    assert ok
    assert lowered == pytest.approx(0.3 / 0.264)


def test_sign_check_without_an_expected_move_fails():
    with pytest.raises(pllrun.RunError):
        ten_cycles.sign_check(0.0, 0.4e-3, -0.4e-3, 0.0)


def test_sign_check_with_a_missing_move_fails():
    with pytest.raises(pllrun.RunError):
        ten_cycles.sign_check(0.0, float("nan"), -0.4e-3, 0.264e-3)


def test_count_check_passes_nine_cycles_of_32():
    assert ten_cycles.count_check([32] * 9)
    assert ten_cycles.count_check([32] * 10)


@pytest.mark.parametrize("counts", [[32] * 8, [32] * 4 + [31] + [32] * 4, [16] * 9, [64] * 9, []])
def test_count_check_fails_a_short_run_or_a_wrong_count(counts):
    assert not ten_cycles.count_check(counts)


def test_counts_of_a_known_run():
    # A 3.2 GHz sine and divided edges every 32 of its periods, from the first edge on.
    time = np.arange(0, FIRST + 10.5 * PERIOD, 2e-12)
    difference = np.sin(2 * np.pi * 3.2e9 * (time - 7e-12))
    divided = np.where(np.mod(time - 3e-9, PERIOD) < PERIOD / 2, 1.2, 0.0)
    _, counts = ten_cycles.lockmeter.oscillator_cycles(time, divided, difference, 0.6, FIRST)
    assert ten_cycles.count_check(counts)
    _, halved = ten_cycles.lockmeter.oscillator_cycles(time, divided, np.sin(2 * np.pi * 1.6e9 * time), 0.6, FIRST)
    assert not ten_cycles.count_check(halved)


def test_open_frequency_of_a_known_oscillator():
    time = np.arange(0, 25e-9, 2e-12)
    columns = {"time": time, "v(sb_p)": np.sin(2 * np.pi * 3.2032e9 * time), "v(sb_n)": np.zeros_like(time),
               "v(vctrl)": np.full_like(time, 0.55)}
    found, vctrl = pllrun.open_frequency(columns, ten_cycles.FREQUENCY_WINDOW)
    assert found == pytest.approx(3.2032e9, rel=2e-5)
    assert vctrl == pytest.approx(0.55)


def test_open_frequency_of_a_stopped_oscillator_fails():
    time = np.arange(0, 25e-9, 2e-12)
    columns = {"time": time, "v(sb_p)": np.full_like(time, 0.1), "v(sb_n)": np.zeros_like(time),
               "v(vctrl)": np.full_like(time, 0.55)}
    with pytest.raises(pllrun.RunError):
        pllrun.open_frequency(columns, ten_cycles.FREQUENCY_WINDOW)


class FakeLoop:
    """An open loop at 3.2 GHz plus gain x (vctrl - lock), whose C1 ends at the preset vctrl."""

    def __init__(self, vctrl, lock=0.6, gain=130e6, trim_error=None):
        self.vctrl, self.lock, self.gain, self.trim_error, self.runs = vctrl, lock, gain, trim_error, []

    def open(self, name, preroll):
        self.runs.append((name, preroll))
        found = 3.2e9 + self.gain * (self.vctrl - self.lock)
        if self.trim_error is not None and len(self.runs) > 1:
            found = 3.2e9 * (1 + self.trim_error)
        time = np.arange(0, 25e-9, 2e-12)
        level = np.full_like(time, self.vctrl)
        columns = {"time": time, "v(sb_p)": np.sin(2 * np.pi * found * time), "v(sb_n)": np.zeros_like(time),
                   "v(vctrl)": level, f"v(xpll.xlf.{pllrun.FILTER_NODE})": level}
        return columns, [2e-9, 12e-9, 22e-9]


def test_open_loop_near_3_2_ghz_runs_once(monkeypatch):
    monkeypatch.setattr(ten_cycles, "log", lambda text: None)
    loop = FakeLoop(0.6 + 3.2e9 * 100e-6 / 130e6)
    _, _, error = ten_cycles.open_loop(loop, 130e6)
    assert error == pytest.approx(100e-6, abs=5e-6)
    assert loop.runs == [("open_0", ten_cycles.PREROLL)]


def test_open_loop_trims_once_by_the_gain(monkeypatch):
    monkeypatch.setattr(ten_cycles, "log", lambda text: None)
    loop = FakeLoop(0.6 - 3.2e9 * 400e-6 / 130e6)
    _, _, error = ten_cycles.open_loop(loop, 130e6)
    assert len(loop.runs) == 2
    assert loop.vctrl == pytest.approx(0.6, abs=2e-4)
    assert abs(error) < 10e-6


def test_open_loop_still_far_after_its_trim_fails(monkeypatch):
    monkeypatch.setattr(ten_cycles, "log", lambda text: None)
    loop = FakeLoop(0.6 + 3.2e9 * 400e-6 / 130e6, trim_error=500e-6)
    with pytest.raises(pllrun.RunError):
        ten_cycles.open_loop(loop, 130e6)
    assert len(loop.runs) == 2
