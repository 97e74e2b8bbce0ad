from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import bench
import loop_model
from pllrun import RunError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 10e-9


# RELEASE OF THE TRANSISTOR LOOP

def test_the_drift_before_enable_gives_the_frequency_offset():
    instants = 5e-6 + REFERENCE * np.arange(60)
    enabled = instants[20] - 1e-9
    # 100 ppm fast: every crossing comes 1 ps earlier than the one before it
    errors = 60e-12 - 100e-6 * (instants - instants[0])
    errors[20:] = np.linspace(errors[20], -30e-12, 40)
    after, frequency = bench.transistor_step(instants, errors, enabled)
    assert frequency == pytest.approx(100e-6 * 3.2e9, rel=1e-6)
    assert after[0] == pytest.approx(errors[20])
    assert len(after) == 40


def test_a_slow_oscillator_reads_a_negative_offset():
    instants = REFERENCE * np.arange(60)
    errors = 20e-12 + 50e-6 * instants
    _, frequency = bench.transistor_step(instants, errors, instants[10] + 1e-9)
    assert frequency == pytest.approx(-50e-6 * 3.2e9, rel=1e-6)


def test_too_few_cycles_on_either_side_of_the_enable_fail():
    instants = REFERENCE * np.arange(30)
    errors = np.zeros(30)
    with pytest.raises(RunError):
        bench.transistor_step(instants, errors, instants[3])
    with pytest.raises(RunError):
        bench.transistor_step(instants, errors, instants[15])


# AGREEMENT

def test_identical_trajectories_agree_exactly():
    trajectory = np.linspace(60e-12, -20e-12, 50)
    assert bench.agreement_pct(trajectory, trajectory, -20e-12) == 0.0


@pytest.mark.parametrize("where", [3, 40])
def test_the_largest_difference_counts_wherever_it_falls(where):
    transistors = np.linspace(60e-12, -20e-12, 50)
    model = transistors.copy()
    model[where] += 8e-12
    model[45 - where] -= 2e-12
    assert bench.agreement_pct(model, transistors, -20e-12) == pytest.approx(10.0)


def test_the_share_is_of_the_step_to_the_zero_on_either_side():
    down = np.linspace(-100e-12, -20e-12, 20)
    assert bench.agreement_pct(down + 4e-12, down, -20e-12) == pytest.approx(5.0)
    up = np.linspace(60e-12, -20e-12, 20)
    assert bench.agreement_pct(up + 4e-12, up, -20e-12) == pytest.approx(5.0)


def test_no_step_or_unequal_lengths_fail():
    with pytest.raises(RunError):
        bench.agreement_pct(np.zeros(10), np.full(10, -18e-12), -20e-12)
    with pytest.raises(RunError):
        bench.agreement_pct(np.zeros(9), np.zeros(10), -20e-12)


def test_the_step_is_the_error_at_the_sspd_first_sample():
    # released 8 ps from the zero, the free drift brings the phase 40 ps from it by the SSPD's enable
    drifting = -20e-12 + np.linspace(8e-12, 40e-12, 17, endpoint=False)
    transistors = np.concatenate([drifting, np.linspace(20e-12, -20e-12, 40)])
    model = transistors.copy()
    model[30] += 4e-12
    assert bench.agreement_pct(model, transistors, -20e-12, enabled=17) == pytest.approx(10.0)
    assert bench.agreement_pct(model, transistors, -20e-12) == pytest.approx(50.0)


def test_an_enable_outside_the_trajectories_fails():
    trajectory = np.linspace(60e-12, -20e-12, 20)
    for enabled in (-1, 20):
        with pytest.raises(RunError):
            bench.agreement_pct(trajectory, trajectory, -20e-12, enabled)


# The measured typical loop (model bench, schematic), released 60 ps late.
MEASURED = loop_model.Loop(slope=10.89e9, gm=7.29e-6, pump_ratio=0.538, resistor=9937, c1=80.07e-12,
                           c2=3.98e-12, kvco=106e6)
ZERO = -84e-12


def measured_step(gain=1.0):
    loop = replace(MEASURED, slope=MEASURED.slope * gain)
    return loop_model.phase_step(loop, 120, ZERO + 60e-12, zero=ZERO)


def test_a_dead_sspd_misses_the_agreement_limit():
    stuck = np.full(120, ZERO + 60e-12)
    assert bench.agreement_pct(measured_step(), stuck, ZERO) > 100


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_a_halved_or_doubled_gain_misses_the_agreement_limit(gain):
    assert bench.agreement_pct(measured_step(), measured_step(gain), ZERO) > 30
    assert bench.agreement_pct(measured_step(gain), measured_step(), ZERO) > 30


def test_a_small_gain_error_stays_within_the_limit():
    assert bench.agreement_pct(measured_step(), measured_step(1.1), ZERO) < 20


# REAL-NUMBER PARAMETERS

def test_the_oscillator_control_inverts_its_table():
    table = np.array([[3.1e9, 3.2e9, 3.25e9]] * 16)
    oscillator = SimpleNamespace(controls=[0.3, 0.6, 0.9], table=table)
    assert bench.control_for(oscillator, 5, 3.2e9) == pytest.approx(0.6)
    assert bench.control_for(oscillator, 5, 3.15e9) == pytest.approx(0.45)
    assert bench.control_for(oscillator, 5, 3.225e9) == pytest.approx(0.75)


def test_parameters_are_written_as_name_and_value(tmp_path):
    path = tmp_path / "model.parameters"
    bench.write_parameters(path, {"filter_r": 9930.0, "vco_points": 5})
    assert path.read_text().split("\n")[:2] == ["filter_r 9930", "vco_points 5"]


def test_a_parameter_that_is_not_finite_is_refused(tmp_path):
    with pytest.raises(RunError):
        bench.write_parameters(tmp_path / "model.parameters", {"sspd_swing": float("nan")})


def measured_blocks():
    table = np.linspace(2.9e9, 3.5e9, 16)[:, None] + np.linspace(0, 60e6, 5)[None, :]
    return bench.Blocks(
        bias=SimpleNamespace(vmid=0.6, startup_time=40e-9, cpu=1.0),
        oscillator=SimpleNamespace(controls=[0.3, 0.45, 0.6, 0.75, 0.9], table=table, startup_time=5e-9,
                                   band=8, vlock=0.62, kvco=120e6, amplitude=0.46, cpu=1.0),
        loop_filter=SimpleNamespace(resistor=9.9e3, c1=80e-12, c2=1.9e-12, leak=5e-10, precharge_resistance=480,
                               cpu=1.0),
        helper=SimpleNamespace(up=101e-6, down=103e-6, leak=45e-12, compliance=0.15, cpu=1.0),
        discriminator=SimpleNamespace(dead_zone={"up": 80e-12, "down": 82e-12},
                                      lol_threshold={"up": 60e-12, "down": 65e-12},
                                      activity_threshold={"up": 73e-12, "down": 78e-12},
                                      reset_pulse=250e-12, flop_delay=40e-12, cpu=1.0),
        divider=SimpleNamespace(cml_delay=61e-12, converter_delay=130e-12,
                                stage_delays=[270e-12, 250e-12, 260e-12, 280e-12],
                                retime_delay=260e-12, cpu=1.0),
        sspd=SimpleNamespace(slope=9.2e9, swing=0.4, zero=-37e-12, buffer_delay=18e-12, gm=7.2e-6,
                             pump_ratio=0.54, pump_delay=0.1e-9, sample_delay=190e-12, replica_delay=645e-12, cpu=1.0),
        step=SimpleNamespace(vctrl=0.6, kvco=150e6, lag_share=0.1, lag_time=7e-9, tank_delay=22e-12, cpu=1.0))


def test_every_name_that_the_real_number_models_read_is_written():
    typical = ROOT / "model/typical.parameters"
    names = {line.split()[0] for line in typical.read_text().splitlines() if line.strip() and not line.startswith("#")}
    written = bench.model_parameters(measured_blocks(), 1.2)
    table = ("vco_vctrl_", "vco_frequency_")
    assert {name for name in written if not name.startswith(table)} == {name for name in names if not name.startswith(table)}
    points = written["vco_points"]
    assert points == 5
    expected = {f"vco_vctrl_{point}" for point in range(points)}
    expected |= {f"vco_frequency_{band}_{point}" for band in range(16) for point in range(points)}
    assert {name for name in written if name.startswith(table)} == expected


def test_the_sspd_offset_is_taken_at_the_buffer_output():
    written = bench.model_parameters(measured_blocks(), 1.2)
    assert written["sspd_offset"] == pytest.approx(-37e-12 + 18e-12)
    assert written["sspd_pulse_width"] == pytest.approx(5.4e-9)
    assert written["helper_current"] == pytest.approx(102e-6)


# THE OSCILLATOR STEP'S TERMS

def test_the_zero_is_moved_to_the_real_tank_by_the_delay_difference():
    measured = measured_blocks()
    # the SSPD deck's zero at its stand-in, plus the stand-in's delay, less the real tank's
    assert measured.tank_zero == pytest.approx(-37e-12 + 18e-12 - 22e-12)
    measured.step.tank_delay = 14e-12
    assert measured.tank_zero == pytest.approx(-33e-12)


def test_the_real_number_models_take_the_real_tank_delay_and_the_lag():
    written = bench.model_parameters(measured_blocks(), 1.2)
    assert written["sampler_buffer_delay"] == pytest.approx(22e-12)
    assert written["sspd_offset"] - written["sampler_buffer_delay"] == pytest.approx(-41e-12)
    assert (written["vco_lag_share"], written["vco_lag_time"]) == (0.1, 7e-9)


def test_the_lock_band_takes_the_step_gain_where_it_runs_at_3_2_ghz():
    measured = measured_blocks()
    measured.oscillator.table[8] = 3.14e9 + 100e6 * np.array(measured.oscillator.controls)
    oscillator = measured.model_oscillator
    lock = bench.control_for(oscillator, 8, 3.2e9)
    assert lock == pytest.approx(0.6)
    slope = (bench.control_for(oscillator, 8, 3.2e9 + 1.5e6) - bench.control_for(oscillator, 8, 3.2e9 - 1.5e6)) / 3e6
    assert 1 / slope == pytest.approx(150e6)
    assert oscillator.table[7] == pytest.approx(measured.oscillator.table[7])
    assert measured.oscillator.table[8, 2] == pytest.approx(3.2e9)


def test_a_row_or_gain_that_falls_is_refused():
    with pytest.raises(RunError):
        bench.scaled_row([0.3, 0.6, 0.9], [3.3e9, 3.2e9, 3.1e9], 120e6)
    with pytest.raises(RunError):
        bench.scaled_row([0.3, 0.6, 0.9], [3.1e9, 3.2e9, 3.3e9], -120e6)


def test_the_linear_loop_takes_the_step_gain_and_lag():
    loop = bench.linear_loop(measured_blocks())
    assert (loop.kvco, loop.lag_share, loop.lag_time) == (150e6, 0.1, 7e-9)
