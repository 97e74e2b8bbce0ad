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
REFERENCE = 32 / VCO
EDGE = 20e-12
STEP = 5e-12
SETTLE = 2
OFFSETS = (0.0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12)
DISABLED = 2
PER_LEVEL = 1 + len(OFFSETS) + DISABLED
LEVELS = (0.3, 0.6, 0.9)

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


def schedule():
    """(vctrl, offset, enabled) for each sampling instant after the settling ones."""
    rows = []
    for level in LEVELS:
        rows.append((level, OFFSETS[0], True))
        rows += [(level, offset, True) for offset in OFFSETS]
        rows += [(level, OFFSETS[-1], False)] * DISABLED
    return rows


def waveforms(sign=1.0, rising_sample=False, disabled_charge=None, kicks=None):
    """Bench columns with a known answer: sampling on the falling edge of sample_clock, pump in the low phase."""
    rows = [(LEVELS[0], OFFSETS[0], True)] * SETTLE + schedule()
    time = np.arange(0, (len(rows) + 0.5) * REFERENCE, STEP)
    instants = REFERENCE * (0.5 + np.arange(len(rows)))
    index = np.clip(np.floor((time - instants[0]) / REFERENCE + 0.45).astype(int), 0, len(rows) - 1)
    vctrl = np.array([rows[i][0] for i in index])
    offset = np.array([rows[i][1] for i in index])
    enabled = np.array([rows[i][2] for i in index])
    nearest = instants[index]
    phase = 2 * np.pi * VCO * (time - nearest + offset)

    from_instant = (time - instants[0]) % REFERENCE
    low = from_instant < REFERENCE / 2
    clock = np.interp(from_instant, [0, EDGE, REFERENCE / 2, REFERENCE / 2 + EDGE, REFERENCE], [VDD, 0, 0, VDD, VDD])
    clock = np.where(time < instants[0] - EDGE, VDD, clock)
    clock = np.interp(time, time - EDGE / 2, clock)
    if rising_sample:
        clock = VDD - clock

    sampled = HELD_PEAK * np.sin(2 * np.pi * VCO * (offset - SAMPLER_DELAY))
    track = HELD_PEAK * np.sin(phase - 2 * np.pi * VCO * SAMPLER_DELAY)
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
    in_p = VDD + 0.5 * np.sin(phase)
    rate = 0.5 * 2 * np.pi * VCO * np.cos(phase)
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
    return time, columns, instants[SETTLE] - 1e-9


def write(path, time, columns):
    names = ["time", *columns]
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=" ".join(names), comments="", fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    time, columns, start = waveforms()
    path = write(tmp_path_factory.mktemp("sspd") / "waves.txt", time, columns)
    return sspd_measure.measure(sspd_measure.read_waves(path), start, VCO, VDD, TANK_OHM)


def test_phase_detector_gain(known):
    tp = (REFERENCE / 2 - PULSE_START) / REFERENCE
    kpd = -GM * HELD_PEAK * tp * 1e6
    for suffix in ("", "_low", "_high"):
        assert known["offset_ps" + suffix] == pytest.approx(SAMPLER_DELAY * 1e12, abs=0.5)
        assert known["kpd_ua_per_rad" + suffix] == pytest.approx(kpd, rel=0.01)
        assert known["gm_us" + suffix] == pytest.approx(GM * 1e6, rel=0.01)
        assert known["tp_ratio" + suffix] == pytest.approx(tp, rel=0.02)
        assert known["slope_mv_per_ps" + suffix] == pytest.approx(HELD_PEAK * 2 * np.pi * VCO * 1e-9, rel=0.01)
        assert known["held_slope_mv_per_ps" + suffix] == pytest.approx(HELD_PEAK * 2 * np.pi * VCO * 1e-9, rel=0.01)
    assert known["kpd_spread_pct"] == pytest.approx(0, abs=0.5)
    assert known["offset_spread_ps"] == pytest.approx(0, abs=0.5)
    assert known["disabled_charge_fc"] == pytest.approx(0, abs=1e-6)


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
    time, columns, start = waveforms(kicks=kicks)
    figures = sspd_measure.measure(sspd_measure.read_waves(write(tmp_path / "w.txt", time, columns)),
                                   start, VCO, VDD, TANK_OHM)
    assert figures["kick_charge_fc"] == pytest.approx(3.0, rel=0.02)
    assert figures["offset_ps"] == pytest.approx(SAMPLER_DELAY * 1e12, abs=0.5)


@pytest.mark.parametrize("charges", [{0.3: 2e-15, 0.9: -0.5e-15}, {0.3: 0.5e-15, 0.9: -2e-15}])
def test_disabled_charge_takes_the_largest(tmp_path, charges):
    time, columns, start = waveforms(disabled_charge=charges)
    figures = sspd_measure.measure(sspd_measure.read_waves(write(tmp_path / "w.txt", time, columns)),
                                   start, VCO, VDD, TANK_OHM)
    assert figures["disabled_charge_fc"] == pytest.approx(2.0, rel=0.02)


def test_pump_of_the_wrong_sign_fails(tmp_path):
    time, columns, start = waveforms(sign=-1.0)
    with pytest.raises(sspd_measure.BenchError, match="does not fall through zero"):
        sspd_measure.measure(sspd_measure.read_waves(write(tmp_path / "w.txt", time, columns)), start, VCO, VDD, TANK_OHM)


def test_sampling_on_the_other_edge_reads_another_offset(tmp_path, known):
    time, columns, start = waveforms(rising_sample=True)
    try:
        figures = sspd_measure.measure(sspd_measure.read_waves(write(tmp_path / "w.txt", time, columns)),
                                       start, VCO, VDD, TANK_OHM)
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
                           "--start", "0", "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")
