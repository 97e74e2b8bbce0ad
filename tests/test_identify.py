from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

import identify
import loop_model
import pllrun

CASES = Path(__file__).resolve().parent / "cases"
TANK = 3.2e9
REFERENCE = 10e-9
STEP = 5e-12
PULSE = 5.4e-9

# The typical loop of the model bench, schematic, 2026-12-24.
TYPICAL = loop_model.Loop(slope=8.60e9, gm=7.28e-6, pump_ratio=0.543, resistor=11.42e3, c1=80.07e-12,
                          c2=2.473e-12, kvco=114.8e6)
ZERO = -83.8e-12


def tank_phase(time, steps=()):
    """Cycles of a tank at 3.2 GHz that moves by ppm at each (time, ppm) of steps, phase continuous."""
    phase = TANK * time
    for start, ppm in steps:
        phase = phase + ppm * 1e-6 * TANK * np.clip(time - start, 0, None)
    return phase


def pulse(time, start, width, area, edge=50e-12):
    """A trapezoid of the given area whose ramps are centred on start and start + width."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return area / width * (rise - fall)


def run(charges, helper=None, steps=(), ripple=1e-3, cycles=None, vctrl=None, c1=None):
    """Waveforms of a closed run: the tank, a sampling instant every 10 ns, an SSPD pulse of charges[n]
    after each instant under a ripple at twice the tank frequency, and helper pulses."""
    cycles = cycles or len(charges) + 1
    time = np.arange(0, (cycles + 1.5) * REFERENCE, STEP)
    phase = tank_phase(time, steps)
    tank = np.sin(2 * np.pi * phase)
    instants = 3e-9 + REFERENCE * np.arange(cycles)
    sspd = ripple * np.sin(4 * np.pi * phase)
    for instant, charge in zip(instants, charges):
        sspd += pulse(time, instant + 0.1e-9, PULSE, charge)
    fll = np.zeros_like(time)
    for index, charge in (helper or {}).items():
        fll += pulse(time, instants[index] + 0.45e-9, 0.2e-9, charge)
    vctrl = 0.65 + 0.018 * np.sin(4 * np.pi * phase) if vctrl is None else vctrl
    c1 = np.full_like(time, 0.65) if c1 is None else c1
    errors = np.zeros(cycles)
    return time, tank, instants, errors, sspd, fll, vctrl, c1


def rows_of(waves, enabled=np.inf):
    time, tank, instants, errors, sspd, fll, vctrl, c1 = waves
    return identify.cycle_rows(time, tank, instants, errors, sspd, fll, vctrl, c1, enabled, instants[0])


# CHARGE AND FREQUENCY PER CYCLE

def test_each_cycle_holds_its_own_pulse_under_the_ripple():
    charges = [7e-15, -3.5e-15, 0.4e-15, 12e-15, -0.2e-15]
    rows = rows_of(run(charges, helper={2: -2e-15}, steps=[(0.0, 300)]))
    assert rows["sspd_fc"][:5] == pytest.approx([7, -3.5, 0.4, 12, -0.2], abs=0.01)
    assert rows["fll_fc"][:5] == pytest.approx([0, 0, -2, 0, 0], abs=0.001)


def test_the_ripple_alone_leaves_no_charge():
    rows = rows_of(run([0.0] * 6, ripple=5e-3, steps=[(0.0, -450)]))
    assert np.max(np.abs(rows["sspd_fc"])) < 0.01


def test_frequency_of_each_cycle_follows_a_known_step():
    # +150 ppm, then -220 ppm from 45.3 ns: every whole window reads its own, the window across the
    # step reads the mean of the periods that it holds.
    steps = [(0.0, 150), (45.3e-9, -370)]
    waves = run([0.0] * 9, steps=steps)
    rows = rows_of(waves)
    ppm = rows["frequency_ppm"]
    assert ppm[:4] == pytest.approx([150] * 4, abs=0.3)
    assert ppm[5:] == pytest.approx([-220] * (len(ppm) - 5), abs=0.3)
    assert -220 < ppm[4] < 150
    assert rows["window_ns"][:4] == pytest.approx([32 / (TANK * (1 + 150e-6)) * 1e9] * 4, rel=1e-6)


def test_vctrl_and_c1_are_means_over_whole_periods_and_c1_starts_at_the_window():
    time = np.arange(0, 9.5 * REFERENCE, STEP)
    ramp = 0.6 + 1e6 * time                          # 1 mV a ns
    vctrl = ramp + 0.018 * np.sin(4 * np.pi * tank_phase(time))
    rows = rows_of(run([0.0] * 7, cycles=8, vctrl=vctrl, c1=ramp))
    time, tank, instants, *_ = run([0.0] * 7, cycles=8)
    crossings = pllrun.lockmeter.crossings(time, tank, 0.0, rising=True)
    starts = crossings[np.searchsorted(crossings, instants) - 1]
    middles = 0.5 * (starts[:-1] + starts[1:])
    assert rows["vctrl_v"] == pytest.approx(0.6 + 1e6 * middles, abs=2e-6)
    assert rows["c1_v"] == pytest.approx(0.6 + 1e6 * middles, abs=1e-9)
    assert rows["c1_start_v"] == pytest.approx(0.6 + 1e6 * starts[:-1], abs=1e-9)
    assert rows["vctrl_start_v"] == pytest.approx(0.6 + 1e6 * (starts[:-1] - 1 / TANK), abs=2e-6)


def test_the_enable_marks_the_cycles_after_it():
    time, tank, instants, errors, sspd, fll, vctrl, c1 = run([0.0] * 6)
    rows = identify.cycle_rows(time, tank, instants, errors + 5e-12, sspd, fll, vctrl, c1, instants[3] - 1e-9,
                               instants[0])
    assert list(rows["sspd_on"]) == [0, 0, 0, 1, 1, 1]
    assert rows["error_ps"] == pytest.approx([5.0] * 6)
    assert rows["time_ns"] == pytest.approx([0, 10, 20, 30, 40, 50])


def test_a_probe_that_is_not_finite_or_a_dead_tank_fails():
    waves = list(run([1e-15] * 4))
    broken = waves.copy()
    broken[4] = waves[4].copy()
    broken[4][100] = np.nan
    with pytest.raises(identify.IdentifyError):
        identify.cycle_rows(*broken, np.inf, 0.0)
    dead = waves.copy()
    dead[1] = np.zeros_like(waves[1])
    with pytest.raises(identify.IdentifyError):
        identify.cycle_rows(*dead, np.inf, 0.0)
    short = waves.copy()
    short[5] = waves[5][:-1]
    with pytest.raises(identify.IdentifyError):
        identify.cycle_rows(*short, np.inf, 0.0)


# TABLE FILE

def test_the_table_reads_back(tmp_path):
    rows = rows_of(run([2e-15 * k for k in range(10)]))
    identify.write_table(tmp_path / "cycles.txt", rows)
    again = identify.read_table(tmp_path / "cycles.txt")
    for name in identify.COLUMNS:
        assert again[name] == pytest.approx(rows[name], rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("name", ["identify_table_garbled.txt", "identify_table_missing_column.txt",
                                  "identify_table_short.txt", "no_such_table.txt"])
def test_a_garbled_short_or_missing_table_fails(name):
    with pytest.raises(identify.IdentifyError):
        identify.read_table(CASES / name)


# DETECTOR AND PUMP

def track(sign, cycles=53):
    return loop_model.phase_step(TYPICAL, cycles, ZERO + sign * 20e-12, zero=ZERO) * 1e12


def charges_of(errors, gains, constant=0.1, curvature=0.0, zero=ZERO * 1e12):
    charges = np.zeros_like(errors)
    for n in range(2, len(errors)):
        charges[n] = (gains[0] * errors[n] + gains[1] * errors[n - 1] + gains[2] * errors[n - 2] + constant
                      + curvature * (errors[n] - zero) ** 2)
    return charges


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("gains", [(0.33, 0.02, 0.005), (0.33, 0.005, 0.02), (0.36, -0.015, 0.01)])
def test_the_charge_fit_recovers_gain_and_memory(sign, gains):
    errors = track(sign)
    fit = identify.charge_fit(errors, charges_of(errors, gains), np.arange(2, len(errors)))
    assert fit.gains == pytest.approx(gains, abs=1e-6)
    assert fit.constant == pytest.approx(0.1, abs=1e-4)
    assert fit.memory(1) == pytest.approx(gains[1] / sum(gains), abs=1e-5)
    assert fit.zero == pytest.approx(-0.1 / sum(gains), abs=1e-3)


@pytest.mark.parametrize("curvature", [0.004, -0.004])
def test_the_curved_fit_recovers_the_square_term(curvature):
    errors = track(1)
    charges = charges_of(errors, (0.33, 0.02, 0.005), curvature=curvature)
    fit = identify.charge_fit(errors, charges, np.arange(2, len(errors)), zero=ZERO * 1e12)
    assert fit.curvature == pytest.approx(curvature, abs=1e-6)
    assert fit.gains == pytest.approx((0.33, 0.02, 0.005), abs=1e-5)


def test_the_charge_fit_refuses_too_few_cycles_flat_errors_or_a_gap():
    errors = track(1)
    charges = charges_of(errors, (0.33, 0.02, 0.005))
    with pytest.raises(identify.IdentifyError):
        identify.charge_fit(errors, charges, np.arange(2, 7))
    with pytest.raises(identify.IdentifyError):
        identify.charge_fit(np.full(30, 3.0), np.full(30, 1.0), np.arange(2, 30))
    with pytest.raises(identify.IdentifyError):
        identify.charge_fit(errors, charges, np.arange(0, 30))
    charges[10] = np.nan
    with pytest.raises(identify.IdentifyError):
        identify.charge_fit(errors, charges, np.arange(12, 40))


def detector_rows(sign, squeeze):
    """Rows of a run whose SSPD comes on at cycle 17, its first cycle moving squeeze of the linear charge."""
    errors = np.concatenate([np.full(17, ZERO * 1e12 + sign * 20), track(sign)])
    charges = charges_of(errors, (0.33, 0.015, 0.005))
    charges[:17] = 0.0
    charges[17] *= squeeze
    return {"error_ps": errors, "sspd_fc": charges, "sspd_on": (np.arange(len(errors)) >= 17).astype(float),
            "cycle": np.arange(len(errors), dtype=float)}


@pytest.mark.parametrize("sign, squeeze", [(1, 0.8), (-1, 1.25)])
def test_the_first_cycle_is_read_apart_as_compression(sign, squeeze):
    _, _, release = identify.detector(detector_rows(sign, squeeze), ZERO * 1e12)
    assert release[0] == pytest.approx(squeeze, abs=1e-6)
    assert release[1] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_detector_fits_every_cycle_with_the_sspd_on(sign):
    plain, curved, release = identify.detector(detector_rows(sign, 1.0), ZERO * 1e12)
    assert plain.gains == pytest.approx((0.33, 0.015, 0.005), abs=1e-6)
    assert plain.count == 53
    assert curved.curvature == pytest.approx(0.0, abs=1e-7)
    assert release[0] == pytest.approx(1.0, abs=1e-6)


def test_a_run_whose_sspd_never_comes_on_fails():
    rows = detector_rows(1, 1.0)
    rows["sspd_on"][:] = 0
    with pytest.raises(identify.IdentifyError):
        identify.detector(rows, ZERO * 1e12)


def sweep_records(gain, memory, curvature=0.0):
    """Coarse points far off, then fine points each sampled twice, with one cycle of memory."""
    zero = ZERO
    points = [zero + 150e-12, zero - 120e-12, zero - 8e-12, zero - 8e-12, zero - 8e-12, zero + 1e-12, zero + 1e-12,
              zero + 9e-12, zero + 9e-12, zero + 17e-12, zero + 17e-12]

    def settled(error):
        shifted = (error - zero) * 1e12
        return (gain * shifted + curvature * shifted ** 2) * 1e-15

    records = []
    for index, error in enumerate(points):
        before = points[index - 1] if index else error
        # the memory's share of the gain is still on the point before
        charge = settled(error) + memory * gain * (before - error) * 1e12 * 1e-15
        records.append({"tank_error": error, "charge": charge})
    return records


@pytest.mark.parametrize("memory", [0.05, -0.03])
def test_the_block_sweep_gives_gain_curvature_and_memory(memory):
    gain, curvature, release, found = identify.block_detector(sweep_records(0.34, memory, 0.004), ZERO, 22e-12, 20.0)
    assert gain == pytest.approx(0.34, rel=1e-6)
    assert curvature == pytest.approx(0.004, rel=1e-6)
    assert release == pytest.approx(1 + 0.004 * 20 / 0.34, rel=1e-6)
    assert found == pytest.approx(memory, rel=1e-6)


def test_a_sweep_without_repeated_points_fails():
    records = [{"tank_error": ZERO + k * 4e-12, "charge": 0.34e-15 * k * 4} for k in range(-3, 4)]
    with pytest.raises(identify.IdentifyError):
        identify.block_detector(records, ZERO, 22e-12, 20.0)


# OSCILLATOR

def control_track(cycles=70):
    """vctrl of a loop released at cycle 17: flat, then a damped swing."""
    n = np.arange(cycles)
    after = np.clip(n - 17, 0, None)
    return 0.66 + np.where(n >= 17, 4e-3 * (1 - np.exp(-after / 6) * np.cos(after / 5)), 0.0)


@pytest.mark.parametrize("share, lag", [(0.0, 50e-9), (0.3, 40e-9), (0.08, 60e-9)])
def test_kvco_fit_finds_the_gain_and_a_lag_where_there_is_one(share, lag):
    vctrl = control_track()
    hertz = 120e6 * ((1 - share) * vctrl + share * identify.lagged(vctrl, REFERENCE, lag))
    ppm = (hertz - 120e6 * 0.66) / TANK * 1e6 + 12.0
    fit = identify.kvco_fit(vctrl, ppm)
    assert fit.lag_kvco == pytest.approx(120e6, rel=0.01)
    assert fit.lag_share == pytest.approx(share, abs=0.01)
    if share:
        assert fit.lag_time == pytest.approx(lag, rel=0.1)
        assert fit.lag_rms < 0.1 * fit.rms
    else:
        assert fit.kvco == pytest.approx(120e6, rel=1e-6)


def test_the_loop_kvco_starts_at_the_enable():
    vctrl = control_track()
    ppm = (120e6 * (vctrl - 0.66)) / TANK * 1e6
    ppm[:17] += 30.0
    rows = {"vctrl_v": vctrl, "frequency_ppm": ppm, "sspd_on": (np.arange(70) >= 17).astype(float)}
    assert identify.loop_kvco(rows).kvco == pytest.approx(120e6, rel=1e-6)


def test_kvco_fit_needs_vctrl_to_move():
    with pytest.raises(identify.IdentifyError):
        identify.kvco_fit(np.full(40, 0.66), np.zeros(40))
    with pytest.raises(identify.IdentifyError):
        identify.kvco_fit(control_track(5), np.zeros(5))


# LOOP FILTER

def filtered_run(resistor, c1, c2, charges):
    """vctrl and C1 of R and C1 across C2, driven by one pump pulse of charges[n] after each instant."""
    time, tank, instants, errors, sspd, fll, _, _ = run(charges, ripple=0.0)
    dynamics = np.array([[-1 / (resistor * c1), 1 / (resistor * c1)], [1 / (resistor * c2), -1 / (resistor * c2)]])
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = dynamics
    augmented[1, 2] = 1 / c2
    step = linalg.expm(augmented * STEP)
    state = np.array([0.65, 0.65])
    states = np.empty((len(time), 2))
    for index in range(len(time)):
        states[index] = state
        current = 0.5 * (sspd[index] + sspd[min(index + 1, len(time) - 1)])
        state = step[:2, :2] @ state + step[:2, 2] * current
    vctrl = states[:, 1] + 0.018 * np.sin(4 * np.pi * tank_phase(time))
    return time, tank, instants, errors, sspd, fll, vctrl, states[:, 0]


@pytest.mark.parametrize("resistor, c1", [(11.4e3, 80e-12), (8e3, 100e-12)])
def test_filter_fit_recovers_r_and_c1(resistor, c1):
    charges = [6e-15 * 0.85 ** n * np.cos(0.6 * n) for n in range(24)]
    rows = rows_of(filtered_run(resistor, c1, 2.5e-12, charges))
    fit = identify.filter_fit(rows)
    assert fit.resistor == pytest.approx(resistor, rel=0.02)
    assert fit.c1 == pytest.approx(c1, rel=0.02)
    assert fit.c2 == pytest.approx(2.5e-12, rel=0.1)


def test_filter_fit_of_a_still_filter_fails():
    rows = rows_of(run([0.0] * 12, ripple=0.0))
    with pytest.raises(identify.IdentifyError):
        identify.filter_fit(rows)


# THE LOOP'S OWN STEP RESPONSE

@pytest.mark.parametrize("gain, shift", [(1.3, 0.8e-12), (0.7, -1.5e-12)])
def test_step_fit_recovers_the_bandwidth_of_a_known_loop(gain, shift):
    truth = replace(TYPICAL, slope=TYPICAL.slope * gain)
    errors = loop_model.phase_step(truth, 53, ZERO + 18e-12, frequency_error=20e3, zero=ZERO + shift)
    fit = identify.step_fit(TYPICAL, errors, 20e3, ZERO)
    assert fit.gain == pytest.approx(gain, rel=1e-3)
    assert fit.zero_shift == pytest.approx(shift, abs=0.01e-12)
    assert loop_model.bandwidth(fit.loop) == pytest.approx(loop_model.bandwidth(truth), rel=1e-3)
    assert fit.rms < 1e-15


def test_step_fit_of_a_short_or_broken_track_fails():
    with pytest.raises(identify.IdentifyError):
        identify.step_fit(TYPICAL, np.zeros(5), 0.0, ZERO)
    errors = loop_model.phase_step(TYPICAL, 30, ZERO + 18e-12, zero=ZERO)
    errors[4] = np.inf
    with pytest.raises(identify.IdentifyError):
        identify.step_fit(TYPICAL, errors, 0.0, ZERO)


# THE METERED TOP LEVEL

def test_each_pump_reaches_vctrl_through_its_own_ammeter(tmp_path):
    path = pllrun.metered_top_level(tmp_path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    by_name = {words[0].lower(): words for words in lines}
    assert by_name["xsspd"][-2] == "vctrl_sspd" and "vctrl" not in by_name["xsspd"]
    assert "vctrl_fll" in by_name["xfll"] and "vctrl" not in by_name["xfll"]
    assert by_name["vsspd_meter"][1:] == ["vctrl_sspd", "vctrl", "0"]
    assert by_name["vfll_meter"][1:] == ["vctrl_fll", "vctrl", "0"]
    assert "vctrl" in by_name["xvco"] and "vctrl" in by_name["xlf"]
    assert sum(words[0].lower().startswith("v") for words in lines) == 2
