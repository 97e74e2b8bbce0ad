import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sspd_measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD = 1.2
VCO = 3.2e9
PERIOD = 1 / VCO
REFERENCE = 32 / VCO
EDGE = 20e-12
STEP = 5e-12
SETTLE = 2
OFFSETS = (0.0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12)
DISABLED = 2
PER_LEVEL = 1 + len(OFFSETS) + DISABLED
RANGE = tuple(30e-12 + step * 1e-12 for step in range(125, 215, 10))   # 125 to 205 ps after the zero

SAMPLER_DELAY = 30e-12       # the average current is zero this far after the tank crossing
HELD_PEAK = 0.5              # held voltage is HELD_PEAK sin(phase), 10.05 mV/ps at the crossing
GM = 7e-6
PULSE_START = 50e-12
BUFFER_DELAY = 16e-12
BUFFER_CM, BUFFER_SWING = 0.92, 0.28
TANK_OHM = 100.0
TANK_LOAD, SSPD_LOAD = 15e-15, 48e-15
PRECHARGE_FAST, PRECHARGE_SLOW = 10e-9, 30e-9   # vctrl and C1 node time constants
RELEASE_STEP = 0.2e-3
SUPPLY = {"i_sampler_buffer": 1.43e-3, "i_sampler_buffer_ref": 1.42e-3, "i_sspd": 141e-6, "i_loop_filter": 0.0}

# The bench's levels: (vctrl, tank peak a side, held peak), in its order.
LEVELS = {"low": (0.3, 0.5, HELD_PEAK), "mid": (0.6, 0.5, HELD_PEAK), "high": (0.9, 0.5, HELD_PEAK),
          "small": (0.6, 0.3, 0.45), "large": (0.6, 0.7, 0.55), "range": (0.6, 0.5, HELD_PEAK)}


def schedule(levels):
    """(vctrl, tank peak, held peak, offset, enabled) for each sampling instant after the settling ones."""
    rows = []
    for name, (vctrl, tank, held) in levels.items():
        if name == "range":
            rows += [(vctrl, tank, held, offset, True) for offset in (RANGE[0],) + RANGE]
        else:
            rows.append((vctrl, tank, held, OFFSETS[0], True))
            rows += [(vctrl, tank, held, offset, True) for offset in OFFSETS]
            rows += [(vctrl, tank, held, OFFSETS[-1], False)] * DISABLED
    return rows


def waveforms(sign=1.0, rising_sample=False, disabled_charge=None, kicks=None, levels=LEVELS, held_offset=0.0):
    """Bench columns with a known answer: sampling on the falling edge of sample_clock, pump in the low phase.

    Returns the time, the columns, the start time and the time and span of the levels."""
    assert len(RANGE) + 1 == PER_LEVEL
    rows = schedule(levels)
    rows = [rows[0]] * SETTLE + rows
    time = np.arange(0, (len(rows) + 0.5) * REFERENCE, STEP)
    instants = REFERENCE * (0.5 + np.arange(len(rows)))
    index = np.clip(np.floor((time - instants[0]) / REFERENCE + 0.45).astype(int), 0, len(rows) - 1)
    vctrl, tank, peak, offset, enabled = (np.array([rows[i][column] for i in index]) for column in range(5))
    enabled = enabled.astype(bool)
    nearest = instants[index]
    phase = 2 * np.pi * VCO * (time - nearest + offset)

    from_instant = (time - instants[0]) % REFERENCE
    low = from_instant < REFERENCE / 2
    clock = np.interp(from_instant, [0, EDGE, REFERENCE / 2, REFERENCE / 2 + EDGE, REFERENCE], [VDD, 0, 0, VDD, VDD])
    clock = np.where(time < instants[0] - EDGE, VDD, clock)
    clock = np.interp(time, time - EDGE / 2, clock)
    if rising_sample:
        clock = VDD - clock

    sampled = peak * np.sin(2 * np.pi * VCO * (offset - SAMPLER_DELAY)) + held_offset
    track = peak * np.sin(phase - 2 * np.pi * VCO * SAMPLER_DELAY) + held_offset
    holding = low & (time >= instants[0])
    held = np.where(holding, sampled, track)
    pulse = holding & (from_instant > PULSE_START)
    pump = np.where(pulse & enabled, -sign * GM * sampled, 0.0)
    if disabled_charge:
        for level, charge in disabled_charge.items():
            spot = (~enabled) & (vctrl == level) & (from_instant > 1e-9) & (from_instant <= 1e-9 + 100 * STEP)
            pump = np.where(spot, charge / (100 * STEP), pump)

    for level, kick in (kicks or {}).items():
        width = 10 * STEP
        here = pulse & enabled & (vctrl == level)
        out = here & (from_instant > 0.1e-9) & (from_instant <= 0.1e-9 + width)
        back = here & (from_instant > 2e-9) & (from_instant <= 2e-9 + width)
        pump = pump + np.where(out, kick / width, 0.0) - np.where(back, kick / width, 0.0)

    buffer = BUFFER_SWING * np.sin(phase - 2 * np.pi * VCO * BUFFER_DELAY)
    in_p = VDD + tank * np.sin(phase)
    rate = tank * 2 * np.pi * VCO * np.cos(phase)
    columns = {
        "v(sample_clock)": clock, "tank": 2 * (in_p - VDD), "held": held, "pump": pump,
        "v(sb_p)": BUFFER_CM + buffer, "v(sb_n)": BUFFER_CM - buffer,
        "v(enable)": np.where(enabled, VDD, 0.0), "v(vctrl)": vctrl,
        "v(tank_p)": in_p + TANK_OHM * 2 * TANK_LOAD * rate, "v(in_p)": in_p,
        "sspd_in": SSPD_LOAD * BUFFER_SWING * 2 * np.pi * VCO * np.cos(phase - 2 * np.pi * VCO * BUFFER_DELAY),
    }
    rise, fall = 20e-9, time[-1] - 80e-9
    charging = np.clip(time - rise, 0, None)
    columns["v(precharge_check)"] = np.where((time > rise) & (time < fall), VDD, 0.0)
    columns["v(vmid_check)"] = np.full_like(time, VDD / 2)
    columns["v(vctrl_check)"] = VDD / 2 * (1 - np.exp(-charging / PRECHARGE_FAST)) + np.where(time > fall, RELEASE_STEP, 0.0)
    columns["v(xlfc.zero)"] = VDD / 2 * (1 - np.exp(-charging / PRECHARGE_SLOW))
    columns.update({name: np.full_like(time, value) for name, value in SUPPLY.items()})
    return time, columns, instants[SETTLE] - 1e-9, instants[SETTLE] - REFERENCE / 2, PER_LEVEL * REFERENCE


def write(path, time, columns):
    names = ["time", *columns]
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=" ".join(names), comments="", fmt="%.9e")
    return path


def measured(folder, **options):
    time, columns, start, level_time, level_span = waveforms(**options)
    path = write(folder / "waves.txt", time, columns)
    return sspd_measure.measure(sspd_measure.read_waves(path), start, VCO, VDD, TANK_OHM, level_time, level_span)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return measured(tmp_path_factory.mktemp("sspd"))


def test_phase_detector_gain(known):
    tp = (REFERENCE / 2 - PULSE_START) / REFERENCE
    for suffix, level in (("", "mid"), ("_low", "low"), ("_high", "high"), ("_small", "small"), ("_large", "large")):
        peak = LEVELS[level][2]
        assert known["offset_ps" + suffix] == pytest.approx(SAMPLER_DELAY * 1e12, abs=0.5)
        assert known["kpd_ua_per_rad" + suffix] == pytest.approx(-GM * peak * tp * 1e6, rel=0.01)
        assert known["gm_us" + suffix] == pytest.approx(GM * 1e6, rel=0.01)
        assert known["tp_ratio" + suffix] == pytest.approx(tp, rel=0.02)
        assert known["slope_mv_per_ps" + suffix] == pytest.approx(peak * 2 * np.pi * VCO * 1e-9, rel=0.01)
        assert known["held_slope_mv_per_ps" + suffix] == pytest.approx(peak * 2 * np.pi * VCO * 1e-9, rel=0.01)
    assert known["kpd_spread_pct"] == pytest.approx(0, abs=0.5)
    assert known["offset_spread_ps"] == pytest.approx(0, abs=0.5)
    assert known["disabled_charge_fc"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("small, large", [(0.45, 0.55), (0.55, 0.45)])
def test_amplitude_spread_takes_the_extremes_in_either_order(tmp_path, small, large):
    levels = dict(LEVELS, small=(0.6, 0.3, small), large=(0.6, 0.7, large))
    figures = measured(tmp_path, levels=levels)
    assert figures["slope_amplitude_spread_pct"] == pytest.approx((0.55 / 0.45 - 1) * 100, rel=0.02)
    assert figures["tank_amplitude_v_small"] == pytest.approx(0.3, rel=0.01)
    assert figures["tank_amplitude_v_large"] == pytest.approx(0.7, rel=0.01)
    assert figures["tank_amplitude_v"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("levels", [dict(LEVELS, high=LEVELS["mid"]), dict(LEVELS, large=LEVELS["small"])])
def test_a_level_that_does_not_step_fails(tmp_path, levels):
    with pytest.raises(sspd_measure.BenchError, match="do not step"):
        measured(tmp_path, levels=levels)


def test_zero_after_the_buffer_crossing(known):
    assert known["sb_offset_ps"] == pytest.approx((SAMPLER_DELAY - BUFFER_DELAY) * 1e12, abs=0.7)


def test_correct_sign_range_of_a_sine_is_half_a_period_each_way(known):
    assert known["correct_sign_high_ps"] == pytest.approx(PERIOD / 2 * 1e12, abs=1.0)
    assert known["correct_sign_low_ps"] == pytest.approx(-PERIOD / 2 * 1e12, abs=1.0)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_correct_sign_range_follows_an_offset_of_the_held_voltage(tmp_path, shift):
    # A held voltage of peak sin(x) + c is zero at x = -asin(c/peak) and at pi + asin(c/peak).
    turn = np.arcsin(shift)
    figures = measured(tmp_path, held_offset=shift * HELD_PEAK)
    high = (np.pi + 2 * turn) / (2 * np.pi * VCO) * 1e12
    assert figures["offset_ps"] == pytest.approx((SAMPLER_DELAY - turn / (2 * np.pi * VCO)) * 1e12, abs=0.5)
    assert figures["correct_sign_high_ps"] == pytest.approx(high, abs=1.5)
    assert figures["correct_sign_low_ps"] == pytest.approx(high - PERIOD * 1e12, abs=1.5)


def test_unstable_zero_needs_one_rising_current():
    period = 300.0
    assert sspd_measure.unstable_zero([130, 150, 170], [-1.0, -1.0, 1.0], 0.0, period) == pytest.approx(160)
    assert sspd_measure.unstable_zero([-110, 150, 170], [1.0, -1.0, -1.0], 20.0, period) == pytest.approx(160)
    with pytest.raises(sspd_measure.BenchError):
        sspd_measure.unstable_zero([130, 150, 170], [1.0, -1.0, -2.0], 0.0, period)
    with pytest.raises(sspd_measure.BenchError):
        sspd_measure.unstable_zero([30, 150, 170], [-1.0, -1.0, 1.0], 0.0, period)


def test_buffer_loads_and_supplies(known):
    assert known["buffer_delay_ps"] == pytest.approx(BUFFER_DELAY * 1e12, abs=0.5)
    assert known["buffer_cm_v"] == pytest.approx(BUFFER_CM, abs=0.005)
    assert known["buffer_swing_v"] == pytest.approx(BUFFER_SWING, rel=0.02)
    assert known["buffer_diff_peak_v"] == pytest.approx(2 * BUFFER_SWING, rel=0.02)
    assert known["tank_load_ff"] == pytest.approx(TANK_LOAD * 1e15, rel=0.02)
    assert known["sspd_load_hold_ff"] == pytest.approx(SSPD_LOAD * 1e15, rel=0.02)
    assert known["sspd_load_track_ff"] == pytest.approx(SSPD_LOAD * 1e15, rel=0.02)
    assert known["current_sampler_buffer_ua"] == pytest.approx(1430, rel=1e-3)
    assert known["power_sspd_mw"] == pytest.approx(141e-6 * VDD * 1e3, rel=1e-3)


def test_precharge(known):
    assert known["precharge_settle_ns"] == pytest.approx(PRECHARGE_SLOW * np.log(VDD / 2 / 5e-3) * 1e9, abs=0.2)
    assert known["precharge_error_mv"] == pytest.approx(0, abs=0.01)
    assert known["release_step_mv"] == pytest.approx(RELEASE_STEP * 1e3, abs=0.01)


@pytest.mark.parametrize("kicks", [{0.3: -3e-15, 0.6: 1e-15}, {0.6: 1e-15, 0.9: 3e-15}])
def test_kick_is_the_largest_charge_out_and_back(tmp_path, kicks):
    figures = measured(tmp_path, kicks=kicks)
    assert figures["kick_charge_fc"] == pytest.approx(3.0, rel=0.02)
    assert figures["offset_ps"] == pytest.approx(SAMPLER_DELAY * 1e12, abs=0.5)


@pytest.mark.parametrize("charges", [{0.3: 2e-15, 0.9: -0.5e-15}, {0.3: 0.5e-15, 0.9: -2e-15}])
def test_disabled_charge_takes_the_largest(tmp_path, charges):
    figures = measured(tmp_path, disabled_charge=charges)
    assert figures["disabled_charge_fc"] == pytest.approx(2.0, rel=0.02)


def test_pump_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(sspd_measure.BenchError, match="does not fall through zero"):
        measured(tmp_path, sign=-1.0)


def test_sampling_on_the_other_edge_reads_another_offset(tmp_path, known):
    try:
        figures = measured(tmp_path, rising_sample=True)
    except sspd_measure.BenchError:
        return
    assert abs(figures["offset_ps"] - known["offset_ps"]) > 5


def test_zero_crossing_needs_a_falling_current():
    assert sspd_measure.zero_crossing([0, 10, 20], [2.0, 1.0, -1.0]) == pytest.approx(15)
    assert sspd_measure.zero_crossing([20, 0, 10], [-1.0, 2.0, 1.0]) == pytest.approx(15)
    with pytest.raises(sspd_measure.BenchError):
        sspd_measure.zero_crossing([0, 10, 20], [-1.0, 1.0, 2.0])
    with pytest.raises(sspd_measure.BenchError):
        sspd_measure.zero_crossing([0, 10, 20, 30], [1.0, -1.0, 1.0, -1.0])


@pytest.mark.parametrize("name", ["sspd_waves_garbled.txt", "sspd_waves_missing_column.txt", "absent.txt"])
def test_bad_input_fails(name):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "sspd_measure.py"), str(CASES / name),
                           "--start", "0", "--vdd", "1.2", "--level-time", "0", "--level-span", "1e-7"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")
