from pathlib import Path

import numpy as np
import pytest

import alignment_measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD = 1.2
VCO = 3.2e9
REFERENCE = 10e-9
STEP = 2e-12
EDGE = 20e-12
CYCLES = 16
FIRST_OFFSET = 60e-12        # sampling instant after the tank crossing in the first cycle
SLIDE = 5e-12                # the crossing comes this much later each cycle
SSPD_ZERO = 22e-12           # the pump charge is zero at this offset
REPLICA_ZERO = 18e-12        # the locked edge pair crosses this long before the sampling instant
REFERENCE_DELAY = 400e-12    # sampling instant to pfd_reference
DIVIDER_DELAY = 450e-12      # tank crossing to divided, modulo one VCO period
GM = 0.2e-6 / 1e-12          # pump current per second of offset


def pulse_train(time, rises, width, vdd=VDD):
    """A CMOS signal that rises at each of rises and falls width later, with EDGE ramps."""
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.interp(time, [rise - EDGE / 2, rise + EDGE / 2, rise + width, rise + width + EDGE],
                                            [0, vdd, vdd, 0], left=0, right=0))
    return value


def waveforms(charge_sign=1.0, divider_delay=DIVIDER_DELAY, sspd_zero=SSPD_ZERO, replica_zero=REPLICA_ZERO):
    time = np.arange(0, (CYCLES + 1) * REFERENCE, STEP)
    instants = REFERENCE * (0.5 + np.arange(CYCLES))
    offsets = FIRST_OFFSET - SLIDE * np.arange(CYCLES)
    crossings = instants - offsets

    # The tank crossing slides by SLIDE a cycle, so the phase is pieced together cycle by cycle.
    index = np.clip(np.floor((time - instants[0]) / REFERENCE + 0.5).astype(int), 0, CYCLES - 1)
    difference = 0.5 * np.sin(2 * np.pi * VCO * (time - crossings[index]))
    clock = pulse_train(time, instants - REFERENCE / 2 - EDGE / 2, REFERENCE / 2)
    pump = np.zeros_like(time)
    for instant, offset in zip(instants, offsets):
        hold = (time > instant + 0.1e-9) & (time < instant + REFERENCE / 2)
        pump[hold] = -charge_sign * GM * (offset - sspd_zero) * REFERENCE / (REFERENCE / 2 - 0.1e-9)
    edge = pulse_train(time, instants - replica_zero, REFERENCE / 2)
    references = pulse_train(time, instants + REFERENCE_DELAY, REFERENCE / 2)
    divided = pulse_train(time, crossings + divider_delay, REFERENCE / 2)
    return {
        "time": time,
        "v(sample_clock)": clock,
        "v(sb_p)": 0.9 + difference / 2,
        "v(sb_n)": 0.9 - difference / 2,
        "pump_current": pump,
        "v(divided)": divided,
        "v(pfd_reference)": references,
        "v(xref.edge_p)": edge,
        "v(xref.edge_n)": VDD - edge,
    }


def write(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    return path


def test_known_answer():
    figures = alignment_measure.measure(waveforms(), 0.0, VDD)
    assert figures["sspd_zero_ps"] == pytest.approx(SSPD_ZERO * 1e12, abs=0.3)
    assert figures["replica_zero_ps"] == pytest.approx(REPLICA_ZERO * 1e12, abs=0.3)
    assert figures["zero_gap_ps"] == pytest.approx((SSPD_ZERO - REPLICA_ZERO) * 1e12, abs=0.5)
    # divided comes DIVIDER_DELAY after the crossing, which is SSPD_ZERO before the instant.
    assert figures["pfd_error_ps"] == pytest.approx((DIVIDER_DELAY - SSPD_ZERO - REFERENCE_DELAY) * 1e12, abs=0.5)
    assert figures["replica_spread_ps"] < 0.5
    assert figures["cycles"] == CYCLES


def test_zero_and_error_follow_the_sampler():
    figures = alignment_measure.measure(waveforms(sspd_zero=40e-12), 0.0, VDD)
    assert figures["sspd_zero_ps"] == pytest.approx(40, abs=0.3)
    assert figures["pfd_error_ps"] == pytest.approx(450 - 40 - 400, abs=0.5)


def test_error_is_taken_modulo_one_period():
    late = alignment_measure.measure(waveforms(divider_delay=DIVIDER_DELAY + 312.5e-12), 0.0, VDD)
    assert late["pfd_error_ps"] == pytest.approx((DIVIDER_DELAY - SSPD_ZERO - REFERENCE_DELAY) * 1e12, abs=0.5)
    early = alignment_measure.measure(waveforms(divider_delay=DIVIDER_DELAY - 100e-12), 0.0, VDD)
    assert early["pfd_error_ps"] == pytest.approx((DIVIDER_DELAY - 100e-12 - SSPD_ZERO - REFERENCE_DELAY) * 1e12, abs=0.5)


def test_rising_charge_is_the_unstable_point():
    with pytest.raises(alignment_measure.BenchError, match="fall through zero"):
        alignment_measure.measure(waveforms(charge_sign=-1.0), 0.0, VDD)


def test_sweep_that_misses_the_zero_fails():
    with pytest.raises(alignment_measure.BenchError, match="fall through zero"):
        alignment_measure.measure(waveforms(sspd_zero=200e-12), 0.0, VDD)


def test_start_after_the_run_fails():
    with pytest.raises(alignment_measure.BenchError, match="sampling instants"):
        alignment_measure.measure(waveforms(), 1e-6, VDD)


def test_missing_edge_pair_fails():
    waves = waveforms()
    waves["v(xref.edge_p)"] = np.zeros_like(waves["time"])
    with pytest.raises(alignment_measure.BenchError, match="locked edge"):
        alignment_measure.measure(waves, 0.0, VDD)


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "waves.txt", waveforms())
    assert alignment_measure.main([str(path), "--start", "0", "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "sspd_zero_ps = " in out and "pfd_error_ps = " in out


@pytest.mark.parametrize("case", ["alignment_waves_garbled.txt", "alignment_waves_missing_column.txt"])
def test_bad_file_fails(case, capsys):
    assert alignment_measure.main([str(CASES / case), "--start", "0", "--vdd", str(VDD)]) == 1
    assert "Error: alignment_measure" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert alignment_measure.main([str(tmp_path / "none.txt"), "--start", "0", "--vdd", str(VDD)]) == 1
    assert "cannot read" in capsys.readouterr().out
