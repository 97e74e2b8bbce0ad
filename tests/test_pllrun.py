import os
import re
import subprocess
import sys
from pathlib import Path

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


def test_every_run_enters_the_ledger_and_a_failed_one_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(pllrun, "LEDGER", [])
    deck = "rc\nv1 a 0 pulse(0 1 0 1n 1n 50n 100n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1n 2u\n.endc\n.end\n"
    pllrun.ngspice(deck, tmp_path, "first")
    pllrun.ngspice(deck, tmp_path, "second")
    assert [name for name, _ in pllrun.LEDGER] == ["first", "second"]
    assert all(cpu >= 0 for _, cpu in pllrun.LEDGER)
    assert pllrun.cpu_total() == pytest.approx(sum(cpu for _, cpu in pllrun.LEDGER))
    with pytest.raises(pllrun.RunError, match="broken"):
        pllrun.ngspice("broken\nv1 a 0 1\nm1 a a 0 0 nomodel\n.control\ntran 1n 10n\n.endc\n.end\n", tmp_path, "broken")
    assert [name for name, _ in pllrun.LEDGER] == ["first", "second", "broken"]


def test_pfd_residual_window_ends():
    time = np.arange(0, 50e-9, 1e-12)
    pfd = np.arange(1e-9, 45e-9, 10e-9)
    lags = np.array([5e-12, 5e-12, 40e-12, 40e-12, 40e-12])
    columns = {"time": time, "v(pfd_reference)": square(time, pfd, 5e-9),
               "v(divided)": square(time, pfd + lags, 5e-9)}
    assert pllrun.pfd_residual(columns, VDD, 0.0, 15e-9) == pytest.approx(5e-12, abs=0.2e-12)
    assert pllrun.pfd_residual(columns, VDD, 15e-9) == pytest.approx(40e-12, abs=0.2e-12)


def test_open_frequency_reads_the_last_30_ns():
    # 3.19 GHz for the first 100 ns, then 3.21 GHz: only the settled part counts, and vctrl with it
    time = np.arange(0, 150e-9, 2e-12)
    phase = np.where(time < 100e-9, 3.19e9 * time, 3.19e9 * 100e-9 + 3.21e9 * (time - 100e-9))
    columns = {"time": time, "v(sb_p)": 0.2 * np.sin(2 * np.pi * phase), "v(sb_n)": -0.2 * np.sin(2 * np.pi * phase),
               "v(vctrl)": np.where(time < 110e-9, 0.70, 0.61)}
    found, vctrl = pllrun.open_frequency(columns)
    assert found == pytest.approx(3.21e9, rel=2e-5)
    assert vctrl == pytest.approx(0.61, abs=1e-3)


def test_open_frequency_with_the_sides_swapped_is_unchanged():
    time = np.arange(0, 60e-9, 2e-12)
    wave = 0.2 * np.sin(2 * np.pi * 3.2e9 * time)
    columns = {"time": time, "v(sb_p)": -wave, "v(sb_n)": wave, "v(vctrl)": np.full_like(time, 0.6)}
    assert pllrun.open_frequency(columns)[0] == pytest.approx(3.2e9, rel=2e-5)


def test_open_frequency_without_oscillation_fails():
    time = np.arange(0, 60e-9, 2e-12)
    columns = {"time": time, "v(sb_p)": np.full_like(time, 0.6), "v(sb_n)": np.full_like(time, 0.5),
               "v(vctrl)": np.full_like(time, 0.6)}
    with pytest.raises(pllrun.RunError):
        pllrun.open_frequency(columns)


def open_run(frequencies, controls, held):
    """An open loop whose oscillator runs at frequencies[i] and vctrl at controls[i] in run i."""
    runs = iter(zip(frequencies, controls))

    def run(self, name, preroll=pllrun.PREROLL):
        found, vctrl = next(runs)
        time = np.arange(0, preroll, 2e-12)
        wave = 0.2 * np.sin(2 * np.pi * found * time)
        return ({"time": time, "v(sb_p)": wave, "v(sb_n)": -wave, "v(vctrl)": np.full_like(time, vctrl),
                 f"v(xpll.xlf.{pllrun.FILTER_NODE})": np.full_like(time, held)}, [])
    return run


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_goes_by_the_vctrl_that_c1_will_hold(monkeypatch, sign):
    # The window sees vctrl 10 mV above C1, so the oscillator will settle 1.3 MHz lower than it reads.
    gain = 130e6
    read = 3.2e9 + sign * 400e3 + gain * 0.010
    monkeypatch.setattr(pllrun.Loop, "open", open_run([read, 3.2e9 + 50e3], [0.610, 0.600], 0.600))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.600)
    loop.settle_frequency(gain, lambda text: None)
    assert loop.vctrl == pytest.approx(0.600 - sign * 400e3 / gain, abs=1e-6)
    assert loop.aligned == "open_1"


def test_trim_that_never_arrives_fails_after_two_trims(monkeypatch):
    monkeypatch.setattr(pllrun.Loop, "open", open_run([3.21e9] * 3, [0.6] * 3, 0.6))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.6)
    with pytest.raises(pllrun.RunError, match="after 2 trims"):
        loop.settle_frequency(130e6, lambda text: None)
    assert loop.aligned == "open_2"


def linear_open(gain, names=None):
    """An open loop at 3.2 GHz from 0.60 V with gain, whatever its preset; names collects the run names."""
    def run(self, name, preroll=pllrun.PREROLL):
        if names is not None:
            names.append(name)
        found = 3.2e9 + gain * (self.vctrl - 0.60)
        time = np.arange(0, preroll, 2e-12)
        wave = 0.2 * np.sin(2 * np.pi * found * time)
        return ({"time": time, "v(sb_p)": wave, "v(sb_n)": -wave, "v(vctrl)": np.full_like(time, self.vctrl),
                 f"v(xpll.xlf.{pllrun.FILTER_NODE})": np.full_like(time, self.vctrl)}, [])
    return run


def test_second_trim_goes_by_the_gain_between_the_runs(monkeypatch):
    # The tuning's gain is 130 MHz/V where the loop's is 100: the first trim overshoots 0.2 V by 30 %.
    monkeypatch.setattr(pllrun.Loop, "open", linear_open(100e6))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.70)
    loop.settle_frequency(130e6, lambda text: None)
    assert loop.aligned == "open_2"
    assert loop.vctrl == pytest.approx(0.60, abs=2e-4)


@pytest.mark.parametrize("error", [+60e3, -60e3])
def test_no_trim_within_the_tolerance_and_the_error_is_kept(monkeypatch, error):
    monkeypatch.setattr(pllrun.Loop, "open", open_run([3.2e9 + error, 3.3e9], [0.6, 0.6], 0.6))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.6)
    loop.settle_frequency(130e6, lambda text: None)
    assert loop.aligned == "open_0"
    assert loop.frequency_error == pytest.approx(error, abs=2e3)


def test_error_left_after_the_trim_is_accepted_and_kept(monkeypatch):
    # 200 ppm low, trimmed with a gain 20 % short of the loop's, lands 40 ppm high.
    monkeypatch.setattr(pllrun.Loop, "open", open_run([3.2e9 - 640e3, 3.2e9 + 128e3], [0.6, 0.6], 0.6))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.6)
    loop.settle_frequency(130e6, lambda text: None, tolerance=25e-6)
    assert loop.aligned == "open_1"
    assert loop.vctrl == pytest.approx(0.6 + 640e3 / 130e6, abs=1e-6)
    assert loop.frequency_error == pytest.approx(128e3, abs=2e3)


@pytest.mark.parametrize("shift", [-0.03, 0.02])
def test_known_shift_sets_the_first_preset(monkeypatch, shift):
    monkeypatch.setattr(pllrun.Loop, "open", open_run([3.2e9], [0.6], 0.6))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.6)
    loop.settle_frequency(130e6, lambda text: None, shift)
    assert loop.vctrl == pytest.approx(0.6 + shift)



@pytest.mark.parametrize("correction", [+320e3, -320e3])
def test_trim_aims_the_corrected_estimate_at_3_2_ghz(monkeypatch, correction):
    # The free cycles run 100 ppm away from the open runs' estimate, so the trim moves the preset by that.
    monkeypatch.setattr(pllrun.Loop, "open", linear_open(100e6))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.60)
    loop.settle_frequency(100e6, lambda text: None, tolerance=10e-6, accepted=10e-6, correction=correction)
    assert loop.vctrl == pytest.approx(0.60 - correction / 100e6, abs=1e-6)
    assert loop.estimate == pytest.approx(3.2e9 - correction, abs=2e3)
    assert abs(loop.frequency_error) < 2e3


# THE OSCILLATOR'S START

def start_columns(frequency_at, stop=pllrun.START_RUN, lift_at=lambda time: 0.0, held=0.60, step=5e-12):
    """A start run whose tank runs at frequency_at(time), with C1 at held and vctrl lift_at(time) above it."""
    time = np.arange(0, stop + step / 2, step)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency_at(time[1:]) + frequency_at(time[:-1])) * step)])
    wave = 0.3 * np.sin(2 * np.pi * phase)
    return {"time": time, "v(tank_p)": wave, "v(tank_n)": -wave, "v(sb_p)": wave, "v(sb_n)": -wave,
            "v(vctrl)": held + lift_at(time) + 0 * time, pllrun.C1_PROBE: np.full_like(time, held)}


def stepped(before, after, at):
    return lambda time: np.where(time < at, before, after)


def test_start_correction_is_the_free_cycles_less_the_estimate():
    # 3.2001 GHz through the open runs' window, 3.1999 GHz from 46 ns on; the twin 15 mV up runs 2 MHz faster.
    columns = start_columns(stepped(3.2001e9, 3.1999e9, 46e-9))
    twin = start_columns(stepped(3.2021e9, 3.2019e9, 46e-9), stop=45e-9, held=0.615)
    start = pllrun.read_start(0.60, columns, twin, 90e6)
    assert start.gain == pytest.approx(2e6 / 0.015, rel=1e-3)
    assert start.estimate == pytest.approx(3.2001e9, abs=1e3)
    assert start.free_frequency(50e-9) == pytest.approx(3.1999e9, abs=1e3)
    assert start.correction(50e-9) == pytest.approx(-200e3, abs=2e3)


def test_free_cycles_run_from_two_cycles_after_release_to_the_last_before_the_enable():
    # Only 70 to 210 ns runs at 3.1995 GHz for a release at 50 ns; 10 MHz more outside shows in any wider window.
    def frequency_at(time):
        return np.where((time >= 70e-9) & (time <= 210e-9), 3.1995e9, 3.2095e9)

    columns = start_columns(frequency_at)
    twin = start_columns(lambda time: frequency_at(time) + 2e6, stop=45e-9, held=0.615)
    start = pllrun.read_start(0.60, columns, twin, 130e6)
    assert start.free_frequency(50e-9) == pytest.approx(3.1995e9, abs=1e3)
    assert start.free_frequency(45e-9) - 3.1995e9 > 10e3
    assert start.free_frequency(55e-9) - 3.1995e9 > 10e3


@pytest.mark.parametrize("lift", [0.010, -0.006])
def test_start_estimate_takes_vctrl_to_c1_so_a_lift_alone_needs_no_correction(lift):
    # vctrl sits lift above C1 until 46 ns and on it after; the tank follows vctrl at 130 MHz/V.
    def frequency_at(time, offset=0.0):
        return 3.2e9 + 130e6 * (np.where(time < 46e-9, lift, 0.0) + offset)

    columns = start_columns(frequency_at, lift_at=stepped(lift, 0.0, 46e-9))
    twin = start_columns(lambda time: frequency_at(time, 0.015), stop=45e-9, held=0.615,
                         lift_at=stepped(lift, 0.0, 46e-9))
    start = pllrun.read_start(0.60, columns, twin, 90e6)
    assert start.gain == pytest.approx(130e6, rel=1e-3)
    assert start.estimate == pytest.approx(3.2e9, abs=1e3)
    assert start.correction(50e-9) == pytest.approx(0.0, abs=2e3)


@pytest.mark.parametrize("twin_shift", [0.0, -2e6])
def test_start_keeps_the_given_gain_where_the_twin_shows_none(twin_shift):
    columns = start_columns(lambda time: np.full_like(time, 3.2e9))
    twin = start_columns(lambda time: np.full_like(time, 3.2e9 + twin_shift), stop=45e-9, held=0.615)
    assert pllrun.read_start(0.60, columns, twin, 90e6).gain == 90e6


def test_start_run_too_short_for_the_release_fails():
    columns = start_columns(lambda time: np.full_like(time, 3.2e9), stop=200e-9)
    twin = start_columns(lambda time: np.full_like(time, 3.202e9), stop=45e-9, held=0.615)
    start = pllrun.read_start(0.60, columns, twin, 130e6)
    with pytest.raises(pllrun.RunError, match="free cycles"):
        start.correction(50e-9)


def test_start_run_without_oscillation_or_c1_fails():
    columns = start_columns(lambda time: np.full_like(time, 3.2e9))
    twin = start_columns(lambda time: np.full_like(time, 3.202e9), stop=45e-9, held=0.615)
    stopped = {**columns, "v(sb_p)": np.full_like(columns["time"], 0.6), "v(sb_n)": np.full_like(columns["time"], 0.5)}
    with pytest.raises(pllrun.RunError, match="did not start"):
        pllrun.read_start(0.60, stopped, twin, 130e6)
    without = {name: values for name, values in columns.items() if name != pllrun.C1_PROBE}
    with pytest.raises(pllrun.RunError, match="no column"):
        pllrun.read_start(0.60, without, twin, 130e6)


def fake_start_runs(monkeypatch, text_for):
    """ngspice replaced by a writer of each run's wrdata file, text_for(vctrl preset, stop) giving its text."""
    def ngspice(deck, folder, name):
        preset = float(re.search(r"(?m)^vctrl_source vctrl_source 0 (\S+)", deck).group(1))
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
        (folder / f"{name}.txt").write_text(text_for(preset, stop))
        return ""
    monkeypatch.setattr(pllrun, "ngspice", ngspice)


def wrdata_text(columns, names):
    table = np.column_stack([columns["time"], *(columns[name] for name in names)])
    return "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table) + "\n"


def test_oscillator_start_reads_both_runs_by_their_probes(monkeypatch, tmp_path):
    # Each run's tank follows its preset at 130 MHz/V and falls 100 ppm at 46 ns.
    def text_for(preset, stop):
        columns = start_columns(lambda time: np.where(time < 46e-9, 3.2e9, 3.19968e9) + 130e6 * (preset - 0.60),
                                stop=stop, held=preset, step=10e-12)
        columns["v(xlf.zero)"] = columns.pop(pllrun.C1_PROBE)
        return wrdata_text(columns, list(pllrun.START_PROBES))

    fake_start_runs(monkeypatch, text_for)
    corner = pllrun.Corner("typ", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    start = pllrun.oscillator_start(corner, 8, 0.60, {}, 90e6)
    assert start.vctrl == 0.60
    assert start.gain == pytest.approx(130e6, rel=2e-3)
    assert start.estimate == pytest.approx(3.2e9, abs=2e3)
    assert start.correction(52e-9) == pytest.approx(-320e3, abs=3e3)


@pytest.mark.parametrize("case", ["start_run_garbled.txt", "start_run_missing_column.txt"])
def test_oscillator_start_with_a_bad_run_file_fails(monkeypatch, tmp_path, case):
    text = (Path(__file__).parent / "cases" / case).read_text()
    fake_start_runs(monkeypatch, lambda preset, stop: text)
    corner = pllrun.Corner("typ", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(pllrun.RunError):
        pllrun.oscillator_start(corner, 8, 0.60, {}, 90e6)


@pytest.mark.parametrize("free", [3.1995e9, 3.2008e9])
def test_first_open_run_starts_where_the_start_run_puts_the_free_cycles_at_3_2_ghz(monkeypatch, free):
    # The start run at 0.60 V reads 3.2 GHz in the open runs' window and free below or above it; the loop
    # follows its preset at 128 MHz/V as the start pair shows, so one open run lands on 3.2 GHz.
    crossings = np.arange(0, pllrun.START_RUN, 1 / free)
    start = pllrun.Start(0.60, crossings, 3.2e9, 128e6)
    monkeypatch.setattr(pllrun, "oscillator_start", lambda *arguments: start)
    starts = []

    def run(self, name, preroll=pllrun.PREROLL):
        starts.append((name, self.vctrl))
        return linear_open(128e6)(self, name, preroll)

    monkeypatch.setattr(pllrun.Loop, "open", run)
    tuning = pllrun.Tuning(band=8, vctrl=0.62, gain=110e6, tank=None)
    prepared = pllrun.prepare_loop(None, tuning, {}, shift=-0.02, log=lambda text: None)
    assert starts[0] == ("open_0", pytest.approx(0.60 - (free - 3.2e9) / 128e6, abs=1e-6))
    assert prepared.loop.aligned == "open_0"
    assert prepared.loop.frequency_error == pytest.approx(0.0, abs=2e3)
    assert prepared.start is start

# TUNING

@pytest.mark.parametrize("low, high", [(3, 12), (12, 3)])
def test_band_for_a_straight_line_of_inverse_square(low, high):
    # 1/f^2 falls by 1.7e-21 s^2 a code from 3.0 GHz at code 0, so 3.2 GHz lies at code 7.9.
    line = lambda code: (3.0e9 ** -2 - 1.7e-21 * code) ** -0.5
    band, per_code = pllrun.band_for({low: line(low), high: line(high)})
    assert band == 8
    assert per_code == pytest.approx(-1.7e-21, rel=1e-9)


def test_band_for_clips_to_the_bank():
    line = lambda code: (3.5e9 ** -2 - 1.7e-21 * code) ** -0.5
    assert pllrun.band_for({3: line(3), 12: line(12)})[0] == 0


def test_band_for_equal_frequencies_fails():
    with pytest.raises(pllrun.RunError):
        pllrun.band_for({3: 3.2e9, 12: 3.2e9})


def fake_tank(line, gain, lift=0.0):
    """A tank whose frequency is line(band) + gain * (vctrl - 0.6), measured with vctrl lifted."""
    calls = []

    def tank(corner, band, vctrl, name, presets, stop=20e-9):
        calls.append((band, round(vctrl, 4)))
        held = vctrl + lift
        return pllrun.Tank(line(band) + gain * (held - 0.6), 0.46, 1.8e10, held)
    return tank, calls


class Vdd:
    vdd = 1.2


@pytest.mark.parametrize("lift", [0.0, 0.010])
def test_tune_finds_band_vctrl_and_gain_in_four_runs(monkeypatch, lift):
    line = lambda code: (3.0e9 ** -2 - 1.7e-21 * code) ** -0.5
    tank, calls = fake_tank(line, 140e6, lift)
    monkeypatch.setattr(pllrun, "tank", tank)
    tuning = pllrun.tune(Vdd, lambda text: None, {})
    assert tuning.band == 8
    assert tuning.gain == pytest.approx(140e6, rel=1e-6)
    assert line(8) + 140e6 * (tuning.vctrl - 0.6) == pytest.approx(3.2e9, rel=1e-9)
    assert len(calls) == 4


def test_tune_takes_the_nearer_neighbour(monkeypatch):
    # The line puts 3.2 GHz at code 7.9, but band 8 sits 30 MHz high and band 7 nearer.
    line = lambda code: (3.0e9 ** -2 - 1.7e-21 * code) ** -0.5 + (30e6 if code == 8 else 0)
    tank, calls = fake_tank(line, 140e6)
    monkeypatch.setattr(pllrun, "tank", tank)
    tuning = pllrun.tune(Vdd, lambda text: None, {})
    assert tuning.band == 7
    assert tuning.gain == pytest.approx(140e6, rel=1e-6)
    assert len(calls) == 6


def test_tune_runs_a_probe_band_once_when_it_is_picked(monkeypatch):
    # 3.2 GHz lies in band 3, a probe band, whose point at vdd/2 is then not run again.
    line = lambda code: (3.2e9 ** -2 - 1.7e-21 * (code - 3)) ** -0.5
    tank, calls = fake_tank(line, 140e6)
    monkeypatch.setattr(pllrun, "tank", tank)
    tuning = pllrun.tune(Vdd, lambda text: None, {})
    assert tuning.band == 3
    assert len(calls) == len(set(calls)) == 3
    assert line(3) + 140e6 * (tuning.vctrl - 0.6) == pytest.approx(3.2e9, rel=1e-9)


def test_tune_out_of_reach_fails(monkeypatch):
    tank, _ = fake_tank(lambda code: 3.0e9, 140e6)
    monkeypatch.setattr(pllrun, "tank", tank)
    with pytest.raises(pllrun.RunError):
        pllrun.tune(Vdd, lambda text: None, {})


@pytest.mark.parametrize("logic", [True, False])
def test_helper_release_follows_the_first_aligned_edge(monkeypatch, logic):
    seen = {}
    monkeypatch.setattr(pllrun.Loop, "run", lambda self, *args, **keywords: seen.update(keywords))
    loop = pllrun.Loop(corner=None, band=8, vctrl=0.6, logic=logic)
    loop.closed([2e-9, 12e-9], [20e-9, 30e-9], 40e-9, "closed", [])
    assert seen["release"] == pytest.approx(20e-9 + 2e-9)


# PREPARATION IN PARALLEL

def test_parallel_keeps_the_order_and_the_worker_limit(monkeypatch):
    import threading
    import time
    monkeypatch.setattr(pllrun, "WORKERS", 2)
    running, most, lock = [0], [0], threading.Lock()

    def call(value, pause):
        def run():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(pause)
            with lock:
                running[0] -= 1
            return value
        return run
    assert pllrun.parallel(call("slow", 0.2), call("fast", 0.0), call("last", 0.05)) == ["slow", "fast", "last"]
    assert most[0] == 2


def test_parallel_raises_a_failed_call():
    def fails():
        raise pllrun.RunError("deck failed")
    with pytest.raises(pllrun.RunError, match="deck failed"):
        pllrun.parallel(lambda: 1, fails)


def test_concurrent_runs_each_log_their_own_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(pllrun, "LEDGER", [])
    long = "rc\nv1 a 0 pulse(0 1 0 1n 1n 50n 100n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 0.1n 40u\n.endc\n.end\n"
    short = long.replace("40u", "0.4u")
    pllrun.parallel(lambda: pllrun.ngspice(long, tmp_path, "long"), lambda: pllrun.ngspice(short, tmp_path, "short"))
    cpu = dict(pllrun.LEDGER)
    assert cpu["long"] > 5 * cpu["short"] > 0



def test_accounted_counts_its_own_runs_and_not_another_threads(tmp_path, monkeypatch):
    monkeypatch.setattr(pllrun, "LEDGER", [])
    deck = "rc\nv1 a 0 pulse(0 1 0 1n 1n 50n 100n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 0.1n 4u\n.endc\n.end\n"
    other = deck.replace("4u", "40u")

    def own():
        return pllrun.parallel(lambda: pllrun.ngspice(deck, tmp_path, "first"),
                               lambda: pllrun.ngspice(deck, tmp_path, "second"))

    (_, cpu), _ = pllrun.parallel(lambda: pllrun.accounted(own), lambda: pllrun.ngspice(other, tmp_path, "other"))
    runs = dict(pllrun.LEDGER)
    assert cpu == pytest.approx(runs["first"] + runs["second"])
    assert runs["other"] > 2 * cpu > 0

# THE RELEASE

def linear_loop(gm=7.3e-6):
    return pllrun.loop_model.Loop(slope=1.09e10, gm=gm, pump_ratio=0.54, resistor=9.94e3, c1=80e-12, c2=4e-12,
                                  kvco=115e6, pump_delay=0.5e-9)


def test_predicted_window_reads_the_last_twenty_cycles_of_the_run():
    # One ps a cycle is 100 ppm; a run of 60 cycles ends on the track's index 60 - 1 - 17.
    track = np.arange(100.0)
    drift, last = pllrun.predicted_window(track, 60)
    assert drift == pytest.approx(100.0)
    assert last == 42.0


LOL = {"up": 60e-12, "down": 55e-12}
RANGES = (200e-12, 110e-12)


@pytest.mark.parametrize("residual, step", [(-12e-12, 20e-12), (12e-12, -20e-12)])
def test_release_step_takes_the_side_towards_the_pfd_zero(residual, step):
    release = pllrun.release_error(0.0, residual, 0.0, LOL, RANGES)
    assert release.step == pytest.approx(step)
    assert release.offset == pytest.approx(step)
    assert release.pfd == pytest.approx(residual + step)
    assert abs(release.pfd) < abs(residual - step)


@pytest.mark.parametrize("ppm", [-10.0, 10.0])
def test_release_leads_the_drift_before_the_enable(ppm):
    # A fast oscillator moves its crossing earlier by 10 ppm x 170 ns = 1.7 ps before the SSPD's first sample.
    release = pllrun.release_error(-5.0, -20e-12, ppm * 1e-6 * 3.2e9, LOL, RANGES)
    assert release.offset - (-5e-12 + release.step) == pytest.approx(ppm * 1e-6 * 170e-9, rel=1e-6)


def test_release_is_twenty_picoseconds_from_the_zero():
    release = pllrun.release_error(-10.0, 0.0, 0.0, LOL, RANGES)
    assert release.offset == pytest.approx(-10e-12 + 20e-12)
    assert release.step == pytest.approx(20e-12)


@pytest.mark.parametrize("residual, side", [(50e-12, "up"), (-50e-12, "down")])
def test_release_past_the_lol_threshold_of_its_side_fails(residual, side):
    # Residual 50 ps plus a zero of 22 ps leaves 52 ps on the PFD after the step, past 50 on either side.
    lol = {"up": 100e-12, "down": 100e-12, side: 50e-12}
    zero = 22.0 if residual > 0 else -22.0
    with pytest.raises(pllrun.RunError, match="loss-of-lock"):
        pllrun.release_error(zero, residual, 0.0, lol, RANGES)
    other = {"up": 50e-12, "down": 100e-12} if side == "down" else {"up": 100e-12, "down": 50e-12}
    assert abs(pllrun.release_error(zero, residual, 0.0, other, RANGES).pfd) == pytest.approx(52e-12)


def test_release_outside_half_the_correct_sign_range_fails():
    with pytest.raises(pllrun.RunError, match="correct-sign"):
        pllrun.release_error(0.0, -12e-12, 0.0, LOL, (200e-12, 30e-12))


def test_preset_clears_follow_the_reference_source_not_ref_in():
    corner = pllrun.Corner("typ", VDD, None, None, None)
    lines = pllrun.harness(corner, 8, [2e-9], 20e-9, logic=False, release=5e-9, sspd_on=6e-9)
    clears = [line.split() for line in lines if line.startswith("xclear")]
    assert [words[1] for words in clears] == ["activity_clear", "lol_clear"]
    assert all(words[2] == "ref_source" for words in clears)


def test_children_cpu_counts_a_finished_child_and_not_its_wall_time():
    before = pllrun.children_cpu()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.3)"], check=True)
    used = pllrun.children_cpu() - before
    assert 0.25 < used < 0.55


# PRIORITY

def test_runs_in_the_background_run_nicer_in_parallel_too(tmp_path, monkeypatch):
    monkeypatch.setattr(pllrun, "LEDGER", [])
    # The shell that ngspice starts prints its niceness, which it inherits, as the log's first line.
    deck = "nice\nv1 a 0 1\nr1 a 0 1k\n.control\nshell nice\nop\n.endc\n.end\n"

    def run(name):
        return int(pllrun.ngspice(deck, tmp_path, name).split()[0])

    base = os.nice(0)
    assert run("foreground") == base
    inner = pllrun.in_background(lambda: pllrun.parallel(lambda: run("first"), lambda: run("second")), 7)
    assert inner == [base + 7, base + 7]
    assert run("after") == base
