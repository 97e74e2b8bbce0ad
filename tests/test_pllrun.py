import numpy as np
import pytest

import pllrun

VDD = 1.2
PERIOD = pllrun.VCO_PERIOD


def square(time, rises, width, rise=20e-12):
    """0 to VDD pulses starting at rises, each width long, with linear edges."""
    values = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - width) / rise, 0, 1)
        values = np.maximum(values, VDD * (up - down))
    return values


def open_loop_columns(to_sample, to_pfd, phase, residual, stop=60e-9, step=2e-12):
    """An open loop whose delays, oscillator phase and PFD residual are known."""
    time = np.arange(0, stop, step)
    edges = np.arange(2e-9, stop - 5e-9, 10e-9)
    crossing = lambda t: np.sin(2 * np.pi * (t - phase) / PERIOD)
    sample = VDD - square(time, edges + to_sample, 5e-9)
    pfd = square(time, edges + to_pfd, 5e-9)
    # A divided edge that meets pfd_reference once the sampler sits on the crossing at phase.
    divided_edges = phase + 40 * PERIOD + np.arange(0, 5) * 32 * PERIOD - to_sample + to_pfd + residual - 10e-12
    columns = {
        "time": time,
        "v(ref_in)": square(time, edges, 5e-9),
        "v(sample_clock)": sample,
        "v(pfd_reference)": pfd,
        "v(divided)": square(time, divided_edges, 5e-9),
        "v(sb_p)": VDD / 2 + 0.2 * crossing(time),
        "v(sb_n)": VDD / 2 - 0.2 * crossing(time),
    }
    return columns, edges


def sampling_error(columns, first, to_sample):
    """Time from the sampling instant of an edge whose ramp starts at first to the next rising crossing."""
    instant = first + 10e-12 + to_sample
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]
    phase_time = columns["time"][np.argmin(np.abs(columns["time"] - instant))]
    crossings = pllrun.lockmeter.crossings(columns["time"], difference, 0.0, rising=True)
    # extrapolate the crossings at their own period past the end of the data
    count = np.ceil((instant - crossings[0]) / PERIOD - 0.5)
    return crossings[0] + count * PERIOD - instant, phase_time


@pytest.mark.parametrize("offset", [60e-12, -60e-12, 312.5e-12])
def test_alignment_puts_the_sampler_offset_before_the_crossing(offset):
    columns, edges = open_loop_columns(to_sample=150e-12, to_pfd=410e-12, phase=37e-12, residual=12e-12)
    first, residual = pllrun.alignment(columns, VDD, edges, offset)
    error, _ = sampling_error(columns, first, 150e-12)
    assert error == pytest.approx(offset if abs(offset) < PERIOD / 2 else offset - PERIOD, abs=0.5e-12)
    assert residual == pytest.approx(12e-12, abs=0.5e-12)
    assert first > edges[-1] + 5e-9


def test_alignment_residual_keeps_its_sign():
    columns, edges = open_loop_columns(to_sample=150e-12, to_pfd=410e-12, phase=37e-12, residual=-30e-12)
    _, residual = pllrun.alignment(columns, VDD, edges, 0.0)
    assert residual == pytest.approx(-30e-12, abs=0.5e-12)


def test_alignment_lands_on_the_divided_edge():
    # With the sampler on its crossing, pfd_reference must fall within the residual of a divided edge.
    columns, edges = open_loop_columns(to_sample=150e-12, to_pfd=410e-12, phase=37e-12, residual=5e-12)
    first, _ = pllrun.alignment(columns, VDD, edges, 0.0)
    divided = pllrun.rising_edges(columns, "v(divided)", VDD)
    gap = np.mod(first + 10e-12 + 410e-12 - divided[-1], 32 * PERIOD)
    assert min(gap, 32 * PERIOD - gap) == pytest.approx(5e-12, abs=0.5e-12)


def test_alignment_without_edges_fails():
    columns, edges = open_loop_columns(to_sample=150e-12, to_pfd=410e-12, phase=37e-12, residual=0)
    columns["v(pfd_reference)"] = np.zeros_like(columns["time"])
    with pytest.raises(pllrun.RunError):
        pllrun.alignment(columns, VDD, edges, 0.0)


def test_frequency_of_known_crossings():
    crossings = np.arange(100) / 3.21e9 + 1e-9
    assert pllrun.frequency(crossings, 0, 1) == pytest.approx(3.21e9, rel=1e-9)


def test_frequency_needs_enough_crossings():
    with pytest.raises(pllrun.RunError):
        pllrun.frequency(np.arange(10) * PERIOD, 0, 1)


@pytest.mark.parametrize("lag", [7e-12, -7e-12])
def test_pfd_residual_sign(lag):
    time = np.arange(0, 50e-9, 1e-12)
    pfd = np.arange(1e-9, 45e-9, 10e-9)
    columns = {"time": time, "v(pfd_reference)": square(time, pfd, 5e-9),
               "v(divided)": square(time, pfd + lag, 5e-9)}
    assert pllrun.pfd_residual(columns, VDD, 0.0) == pytest.approx(lag, abs=0.2e-12)


def test_pfd_residual_without_edges_fails():
    time = np.arange(0, 50e-9, 1e-12)
    columns = {"time": time, "v(pfd_reference)": np.zeros_like(time), "v(divided)": np.zeros_like(time)}
    with pytest.raises(pllrun.RunError):
        pllrun.pfd_residual(columns, VDD, 0.0)


@pytest.mark.parametrize("positive, negative", [(0.40, 0.35), (0.35, 0.40)])
def test_swing_is_the_differential_peak(positive, negative):
    time = np.arange(0, 5e-9, 1e-12)
    wave = np.sin(2 * np.pi * 3.2e9 * time)
    columns = {"time": time, "v(clk_out_p)": 0.8 + positive * wave, "v(clk_out_n)": 0.8 - negative * wave}
    assert pllrun.swing(columns, 0.0) == pytest.approx(positive + negative, rel=1e-3)


def test_swing_without_samples_fails():
    columns = {"time": np.array([0.0, 1e-9]), "v(clk_out_p)": np.zeros(2), "v(clk_out_n)": np.zeros(2)}
    with pytest.raises(pllrun.RunError):
        pllrun.swing(columns, 2e-9)


def test_reference_source_edges():
    text = pllrun.reference_source(VDD, [2e-9, 12e-9], 20e-9)
    numbers = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == sorted(times)
    rise = times[levels.index(VDD)]
    assert rise == pytest.approx(2e-9 + pllrun.REFERENCE_EDGE)
    assert levels[-1] == 0


def test_band_outside_the_code_fails():
    with pytest.raises(pllrun.RunError):
        pllrun.band_bits(16)
    assert pllrun.band_bits(5) == [
        "rband0 band0 high 2k", "rband1 band1 0 2k", "rband2 band2 high 2k", "rband3 band3 0 2k"]


def test_cpu_time_is_read_and_its_absence_fails():
    assert pllrun.cpu_seconds("Transient time = 12.5\nTransient time = 1.5\n") == 14.0
    with pytest.raises(pllrun.RunError):
        pllrun.cpu_seconds("no analysis here")


def test_pfd_residual_window_ends():
    time = np.arange(0, 50e-9, 1e-12)
    pfd = np.arange(1e-9, 45e-9, 10e-9)
    lags = np.array([5e-12, 5e-12, 40e-12, 40e-12, 40e-12])
    columns = {"time": time, "v(pfd_reference)": square(time, pfd, 5e-9),
               "v(divided)": square(time, pfd + lags, 5e-9)}
    assert pllrun.pfd_residual(columns, VDD, 0.0, 15e-9) == pytest.approx(5e-12, abs=0.2e-12)
    assert pllrun.pfd_residual(columns, VDD, 15e-9) == pytest.approx(40e-12, abs=0.2e-12)


def test_open_frequency_reads_the_last_30_ns():
    # 3.19 GHz for the first 100 ns, then 3.21 GHz: only the settled part counts
    time = np.arange(0, 150e-9, 2e-12)
    phase = np.where(time < 100e-9, 3.19e9 * time, 3.19e9 * 100e-9 + 3.21e9 * (time - 100e-9))
    columns = {"time": time, "v(sb_p)": 0.2 * np.sin(2 * np.pi * phase), "v(sb_n)": -0.2 * np.sin(2 * np.pi * phase)}
    assert pllrun.open_frequency(columns) == pytest.approx(3.21e9, rel=2e-5)


def test_open_frequency_with_the_sides_swapped_is_unchanged():
    time = np.arange(0, 60e-9, 2e-12)
    wave = 0.2 * np.sin(2 * np.pi * 3.2e9 * time)
    columns = {"time": time, "v(sb_p)": -wave, "v(sb_n)": wave}
    assert pllrun.open_frequency(columns) == pytest.approx(3.2e9, rel=2e-5)


def test_open_frequency_without_oscillation_fails():
    time = np.arange(0, 60e-9, 2e-12)
    columns = {"time": time, "v(sb_p)": np.full_like(time, 0.6), "v(sb_n)": np.full_like(time, 0.5)}
    with pytest.raises(pllrun.RunError):
        pllrun.open_frequency(columns)


@pytest.mark.parametrize("logic", [True, False])
def test_helper_release_follows_the_first_aligned_edge(monkeypatch, logic):
    seen = {}
    monkeypatch.setattr(pllrun.Loop, "run", lambda self, *args, **keywords: (seen.update(keywords), 0.0))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.6, logic=logic)
    loop.closed([2e-9, 12e-9], [20e-9, 30e-9], 40e-9, "closed", [])
    assert seen["release"] == pytest.approx(20e-9 + 2e-9)
