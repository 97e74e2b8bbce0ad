from dataclasses import replace

import numpy as np
import pytest

import loop_model
from loop_model import Loop

VCO = 3.2e9
PLAN = Loop(slope=10e-3 / 1e-12, gm=7.5e-6, pump_ratio=0.47, resistor=10e3, c1=80e-12, c2=1.5e-12, kvco=130e6)


def second_order(natural, damping, c1=80e-12, kvco=100e6, gm=10e-6, ratio=0.5, period=1e-10):
    """A loop with C2 negligible and sampling far above its bandwidth, so it is the textbook type-II loop
    with omega_n^2 = K_pd 2 pi K_VCO / C1 and 2 zeta omega_n = K_pd 2 pi K_VCO R."""
    omega = 2 * np.pi * natural
    product = omega ** 2 * c1
    kpd = product / (2 * np.pi * kvco)
    return Loop(slope=kpd * 2 * np.pi * VCO / (gm * ratio), gm=gm, pump_ratio=ratio,
                resistor=2 * damping / (omega * c1), c1=c1, c2=c1 * 1e-5, kvco=kvco, reference_period=period)


def textbook_bandwidth(natural, damping):
    factor = 1 + 2 * damping ** 2
    return natural * np.sqrt(factor + np.sqrt(factor ** 2 + 1))


def textbook_gain(frequency, natural, damping):
    s = 2j * np.pi * np.asarray(frequency)
    omega = 2 * np.pi * natural
    return (2 * damping * omega * s + omega ** 2) / (s ** 2 + 2 * damping * omega * s + omega ** 2)


# KNOWN ANSWERS

def test_detector_gain_is_the_plan_figure():
    # 0.50 V per radian times 7.5 uS times 0.47
    assert loop_model.detector_gain(PLAN) == pytest.approx(10e9 / (2 * np.pi * VCO) * 7.5e-6 * 0.47, rel=1e-12)
    assert loop_model.detector_gain(PLAN) == pytest.approx(1.753e-6, rel=1e-3)


def test_filter_zero_and_pole_of_the_plan():
    assert loop_model.zero_frequency(PLAN) == pytest.approx(0.199e6, rel=1e-2)
    assert loop_model.pole_frequency(PLAN) == pytest.approx(10.8e6, rel=1e-2)


@pytest.mark.parametrize("damping", [0.5, 0.707, 1.2])
def test_bandwidth_of_the_textbook_loop(damping):
    natural = 1e6
    loop = second_order(natural, damping)
    assert loop_model.bandwidth(loop) == pytest.approx(textbook_bandwidth(natural, damping), rel=2e-3)


@pytest.mark.parametrize("damping", [0.5, 0.707, 1.2])
def test_peaking_of_the_textbook_loop(damping):
    natural = 1e6
    loop = second_order(natural, damping)
    grid = np.geomspace(1e4, 1e8, 200001)
    expected = 20 * np.log10(np.max(np.abs(textbook_gain(grid, natural, damping))))
    assert loop_model.peaking_db(loop) == pytest.approx(expected, abs=0.02)


def test_step_response_of_the_textbook_loop():
    natural, damping, error = 1e6, 0.707, 60e-12
    loop = second_order(natural, damping)
    errors = loop_model.phase_step(loop, 40000, error)
    time = np.arange(40000) * loop.reference_period
    omega = 2 * np.pi * natural
    ringing = omega * np.sqrt(1 - damping ** 2)
    expected = error * np.exp(-damping * omega * time) * (np.cos(ringing * time)
                                                          - damping * omega / ringing * np.sin(ringing * time))
    assert np.max(np.abs(errors - expected)) < 0.01 * error


def test_plan_loop_is_three_megahertz():
    assert loop_model.bandwidth(PLAN) / 1e6 == pytest.approx(3.13, abs=0.02)
    assert loop_model.peaking_db(PLAN) == pytest.approx(0.61, abs=0.02)


def test_sampled_loop_agrees_with_the_continuous_approximation():
    grid = np.geomspace(1e4, 4e7, 4000)
    gain = loop_model.continuous_open_loop(PLAN, grid)
    closed = 20 * np.log10(np.abs(gain / (1 + gain)))
    continuous = grid[np.flatnonzero(closed < -3.0103)[0]]
    assert loop_model.bandwidth(PLAN) == pytest.approx(continuous, rel=5e-3)


# FACTORS OF TWO

def test_slope_and_gm_enter_as_a_product():
    swapped = replace(PLAN, slope=2 * PLAN.slope, gm=PLAN.gm / 2)
    assert loop_model.bandwidth(swapped) == pytest.approx(loop_model.bandwidth(PLAN), rel=1e-6)


def test_doubling_the_slope_equals_doubling_kvco():
    faster = loop_model.bandwidth(replace(PLAN, slope=2 * PLAN.slope))
    assert loop_model.bandwidth(replace(PLAN, kvco=2 * PLAN.kvco)) == pytest.approx(faster, rel=1e-6)


def test_doubling_the_loop_gain_moves_the_textbook_loop():
    # Twice the gain gives sqrt(2) times omega_n and sqrt(2) times zeta; half gives the inverse.
    loop = second_order(1e6, 0.707)
    faster = replace(loop, kvco=2 * loop.kvco)
    slower = replace(loop, gm=loop.gm / 2)
    root = np.sqrt(2)
    assert loop_model.bandwidth(faster) == pytest.approx(textbook_bandwidth(root * 1e6, root * 0.707), rel=2e-3)
    assert loop_model.bandwidth(slower) == pytest.approx(textbook_bandwidth(1e6 / root, 0.707 / root), rel=2e-3)


def test_the_plan_loop_follows_its_gain():
    bandwidth = loop_model.bandwidth(PLAN)
    assert loop_model.bandwidth(replace(PLAN, kvco=0.7 * PLAN.kvco)) / 1e6 == pytest.approx(2.10, abs=0.02)
    assert loop_model.bandwidth(replace(PLAN, kvco=1.5 * PLAN.kvco)) / 1e6 == pytest.approx(5.03, abs=0.03)
    assert loop_model.bandwidth(replace(PLAN, kvco=2 * PLAN.kvco)) > 2 * bandwidth


def test_impedance_scaling_of_the_filter_leaves_the_loop():
    scaled = replace(PLAN, resistor=PLAN.resistor / 2, c1=2 * PLAN.c1, c2=2 * PLAN.c2, kvco=2 * PLAN.kvco)
    assert loop_model.bandwidth(scaled) == pytest.approx(loop_model.bandwidth(PLAN), rel=1e-6)
    assert loop_model.peaking_db(scaled) == pytest.approx(loop_model.peaking_db(PLAN), abs=1e-6)


def test_halving_c1_raises_the_peaking():
    assert loop_model.peaking_db(replace(PLAN, c1=PLAN.c1 / 2)) > loop_model.peaking_db(PLAN) + 0.2


def test_a_larger_c2_raises_the_peaking():
    assert loop_model.peaking_db(replace(PLAN, c2=3 * PLAN.c2)) > loop_model.peaking_db(PLAN) + 0.2


# SIGNS

def test_a_late_oscillator_is_pulled_towards_the_zero():
    errors = loop_model.phase_step(PLAN, 300, 60e-12, zero=-20e-12)
    assert errors[0] == pytest.approx(60e-12)
    assert errors[1] < errors[0]
    assert abs(errors[-1] + 20e-12) < 1e-12


def test_an_early_oscillator_is_pulled_back():
    errors = loop_model.phase_step(PLAN, 300, -80e-12)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 1e-12


def test_a_fast_oscillator_crosses_earlier_before_the_loop_catches_it():
    errors = loop_model.phase_step(PLAN, 400, 0.0, frequency_error=100e3)
    assert errors[1] < 0
    assert np.argmin(errors) > 1
    assert abs(errors[-1]) < 0.05 * abs(errors.min())


def test_a_slow_oscillator_crosses_later():
    errors = loop_model.phase_step(PLAN, 50, 0.0, frequency_error=-100e3)
    assert errors[1] > 0


# BAD INPUT

@pytest.mark.parametrize("name, value", [("slope", 0.0), ("gm", -1e-6), ("kvco", np.nan), ("c2", np.inf),
                                         ("pump_ratio", 0.0), ("leak", -1e-9)])
def test_a_bad_parameter_is_refused(name, value):
    with pytest.raises(ValueError):
        replace(PLAN, **{name: value})


def test_a_pump_pulse_beyond_the_period_is_refused():
    with pytest.raises(ValueError):
        replace(PLAN, pump_ratio=0.9, pump_delay=2e-9)


def test_an_unstable_loop_has_no_bandwidth():
    unstable = replace(PLAN, kvco=400 * PLAN.kvco)
    assert not loop_model.stable(unstable)
    with pytest.raises(ValueError):
        loop_model.bandwidth(unstable)
    with pytest.raises(ValueError):
        loop_model.peaking_db(unstable)


# OSCILLATOR LAG

def test_a_lag_that_is_over_at_once_is_no_lag():
    quick = replace(PLAN, lag_share=0.4, lag_time=1e-15)
    assert loop_model.bandwidth(quick) == pytest.approx(loop_model.bandwidth(PLAN), rel=1e-6)
    assert loop_model.phase_step(quick, 60, 20e-12) == pytest.approx(loop_model.phase_step(PLAN, 60, 20e-12), abs=1e-18)


def test_a_lag_far_slower_than_the_loop_takes_its_share_of_the_gain():
    slow = replace(PLAN, lag_share=0.3, lag_time=1.0)
    reduced = replace(PLAN, kvco=0.7 * PLAN.kvco)
    assert loop_model.bandwidth(slow) == pytest.approx(loop_model.bandwidth(reduced), rel=1e-3)


@pytest.mark.parametrize("share", [0.1, -0.1])
def test_a_lag_slows_the_first_cycles_and_a_negative_share_speeds_them(share):
    plain = loop_model.phase_step(PLAN, 30, 20e-12)
    lagged = loop_model.phase_step(replace(PLAN, lag_share=share, lag_time=8e-9), 30, 20e-12)
    assert plain[0] == lagged[0]
    assert np.sign(lagged[3] - plain[3]) == np.sign(share)


def test_the_lag_in_continuous_time_agrees_with_the_sampled_loop():
    loop = replace(PLAN, lag_share=0.2, lag_time=20e-9)
    grid = np.geomspace(1e4, 2e5, 20)
    open_loop = loop_model.continuous_open_loop(loop, grid)
    closed = open_loop / (1 + open_loop)
    assert np.abs(loop_model.closed_loop(loop, grid)) == pytest.approx(np.abs(closed), rel=2e-3)


@pytest.mark.parametrize("share, time", [(1.0, 5e-9), (0.1, 0.0), (-1.2, 5e-9)])
def test_a_lag_beyond_the_oscillator_is_refused(share, time):
    with pytest.raises(ValueError):
        replace(PLAN, lag_share=share, lag_time=time)
