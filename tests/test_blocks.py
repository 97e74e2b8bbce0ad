from pathlib import Path

import numpy as np
import pytest

import blocks
from pllrun import RunError

CASES = Path(__file__).resolve().parent / "cases"
VCO = 3.2e9
PERIOD = 1 / VCO
REFERENCE = 10e-9
VDD = 1.2


# READING

def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time  a  b\n 0 1 2\n 1e-9 3 4\n")
    columns = blocks.read_columns(path, ["a", "b"])
    assert columns["b"].tolist() == [2.0, 4.0]


@pytest.mark.parametrize("name", ["blocks_waves_garbled.txt", "blocks_waves_missing_column.txt", "no_such_file.txt"])
def test_a_bad_waveform_file_fails(name):
    with pytest.raises(RunError):
        blocks.read_columns(CASES / name, ["time", "tank"])


def test_a_deck_figure_that_is_not_a_number_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.pllrun, "ngspice", lambda text, folder, name: "figure vmid = nan\n")
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    (tmp_path / "h").write_text("")
    with pytest.raises(RunError):
        blocks.simulate(corner, "bias")


def test_a_run_counts_its_own_cpu_alone(tmp_path, monkeypatch):
    def ngspice(text, folder, name):
        blocks.pllrun.LEDGER.append((name, 12.5))
        blocks.pllrun.LEDGER.append(("quiet", 300.0))
        return "figure vmid = 0.6\n"

    monkeypatch.setattr(blocks.pllrun, "LEDGER", [])
    monkeypatch.setattr(blocks.pllrun, "ngspice", ngspice)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    assert blocks.simulate(corner, "bias").cpu == 12.5
    with pytest.raises(RunError):
        blocks.run_cpu("divider")


def fake_ngspice(monkeypatch, waves=None):
    """An ngspice that keeps the decks it is given and writes waves as the run's wrdata file."""
    decks = {}

    def ngspice(text, folder, name):
        decks[name] = text
        blocks.pllrun.LEDGER.append((name, 0.5))
        if waves is not None:
            (folder / f"{name}.txt").write_text(waves)
        return ""

    monkeypatch.setattr(blocks.pllrun, "LEDGER", [])
    monkeypatch.setattr(blocks.pllrun, "ngspice", ngspice)
    return decks


def test_a_control_block_takes_the_place_of_the_deck_own(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    blocks.simulate(corner, "discriminator", {"vlock": 0.69}, tag="short", control=[".control", "tran 1p 2p", ".endc"])
    text = decks["short"]
    assert "xdisc vdd 0 up dn" in text and ".param vlock=0.69" in text
    assert text.count(".control") == 1 and "tran 1p 2p" in text and "foreach" not in text
    assert text.rstrip().endswith(".end")


def test_a_deck_without_a_control_block_cannot_take_another(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch)
    (tmp_path / "plain.sp").write_text("Plain deck\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(RunError):
        blocks.simulate(corner, "plain", control=[".control", "op", ".endc"])


def test_the_starting_state_is_the_first_row_of_node_voltages(tmp_path, monkeypatch):
    waves = (" time xpfd.up_qb lol vdd#branch n.xm1.nsg13_lv_nmos#gp\n"
             " 0 1.2 0.004 -1e-5 0.3\n 1e-12 0.9 0.5 -2e-5 0.4\n 2e-12 0.8 0.6 -3e-5 0.5\n")
    decks = fake_ngspice(monkeypatch, waves)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    state, cpu = blocks.starting_state(corner, "discriminator", {"vlock": 0.69})
    assert state == {"xpfd.up_qb": 1.2, "lol": 0.004}
    assert cpu == 0.5
    assert "wrdata discriminator_start.txt all" in decks["discriminator_start"]


@pytest.mark.parametrize("waves", [" time vdd#branch\n 0 -1e-5\n 2e-12 -2e-5\n", None])
def test_a_start_run_without_node_voltages_fails(tmp_path, monkeypatch, waves):
    fake_ngspice(monkeypatch, waves)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(RunError):
        blocks.starting_state(corner, "discriminator", {"vlock": 0.69})


def test_a_figure_missing_from_a_deck_fails():
    run = blocks.Run({"vmid": 0.6}, 1.0, Path("."), {})
    with pytest.raises(RunError):
        blocks.need(run, "bias", "vmid", "vcm")


# LOOP FILTER

def test_the_filter_fit_returns_the_network():
    frequency = np.geomspace(1e3, 1e9, 121)
    truth = (9.7e3, 81e-12, 2.3e-12, 4e-10)
    values, worst = blocks.fit_filter(frequency, blocks.filter_impedance(frequency, *truth))
    assert np.allclose(values, truth, rtol=1e-4)
    assert worst < 1e-6


def test_the_filter_fit_tells_c1_from_c2():
    frequency = np.geomspace(1e3, 1e9, 121)
    values, _ = blocks.fit_filter(frequency, blocks.filter_impedance(frequency, 10e3, 40e-12, 3e-12, 1e-12))
    assert values[1] == pytest.approx(40e-12, rel=1e-4)
    assert values[2] == pytest.approx(3e-12, rel=1e-4)


# SSPD

def s_curve(error, zero=-35e-12, peak=0.4, swing=0.3):
    """Held voltage of a limited sine: negative for a late crossing."""
    return -swing * np.tanh(peak * np.sin(2 * np.pi * VCO * (error - zero)) / swing)


def test_the_stable_and_unstable_points_of_a_sweep():
    errors = np.arange(-4, 4) * PERIOD / 8 - 30e-12
    charges = -s_curve(errors) * 1e-14
    stable, unstable = blocks.rising_zero(errors, charges)
    assert stable == pytest.approx(-35e-12, abs=3e-12)
    assert (unstable - stable) % PERIOD == pytest.approx(PERIOD / 2, abs=6e-12)


def test_a_detector_of_the_wrong_sign_has_no_stable_point():
    errors = np.arange(-4, 4) * PERIOD / 8
    charges = s_curve(errors) * 1e-14
    stable, unstable = blocks.rising_zero(errors, charges)
    assert stable == pytest.approx(-35e-12 + PERIOD / 2, abs=3e-12)


def test_a_sweep_that_never_changes_sign_fails():
    with pytest.raises(RunError):
        blocks.rising_zero(np.arange(8) * 30e-12, np.ones(8))


def test_the_ramp_clips_at_the_highest_held_voltage():
    assert blocks.ramp_limit(8e9, 0.43) == pytest.approx(0.43)
    assert blocks.ramp_limit(8e9, 0.62) == pytest.approx(0.62)


@pytest.mark.parametrize("slope, highest", [(8e9, 0.64), (4e9, 0.43), (8e9, 0.0), (-8e9, 0.43)])
def test_a_held_voltage_beyond_the_ramp_fails(slope, highest):
    with pytest.raises(RunError):
        blocks.ramp_limit(slope, highest)


def pump_record(held, start=0.4e-9, width=5e-9, kick=3e-6):
    """Pump current -gm held for width after start, and a kick common to every record at the instant."""
    shape = np.where((blocks.SHAPE >= start) & (blocks.SHAPE < start + width), -7e-6 * held, 0.0)
    shape = shape + kick * np.exp(-((blocks.SHAPE - 0.1e-9) / 50e-12) ** 2)
    return {"held": held, "shape": shape}


def test_the_pump_timing_ignores_the_common_kick():
    records = [pump_record(held) for held in (0.3, -0.1, -0.3, 0.2)]
    width, start = blocks.pump_timing(records, -7e-6 * 5e-9, -7e-6)
    assert width == pytest.approx(5e-9, rel=1e-9)
    assert start == pytest.approx(0.4e-9, abs=0.03e-9)


def test_a_pump_that_does_not_follow_the_held_voltage_fails():
    records = [{"held": held, "shape": np.zeros_like(blocks.SHAPE)} for held in (0.3, -0.3)]
    with pytest.raises(RunError):
        blocks.pump_timing(records, -1e-14, -7e-6)


def sspd_waves(errors, zero=-35e-12, delay=17e-12, gm=7e-6, instant=0.3e-9):
    """Waveforms of the SSPD deck with a known answer: a tank crossing errors[k] after the k-th sampling
    instant, a buffer delay, a held voltage on the S-curve and a pump of -gm held during the hold phase."""
    step = 2e-12
    time = np.arange(0, len(errors) * REFERENCE + 0.5 * REFERENCE, step)
    instants = instant + REFERENCE * np.arange(len(errors))
    index = np.clip(np.floor((time - instants[0]) / REFERENCE + 0.45).astype(int), 0, len(errors) - 1)
    offset = np.asarray(errors)[index] + instants[index]
    tank = np.sin(2 * np.pi * VCO * (time - offset))
    buffer = np.sin(2 * np.pi * VCO * (time - offset - delay))
    phase = (time - instants[0]) % REFERENCE
    centred = (time - instants[0] + REFERENCE / 2) % REFERENCE - REFERENCE / 2
    clock = VDD * np.clip(0.5 - centred / 20e-12, 0.0, 1.0)
    clock = np.where(time < instants[0] - 10e-12, VDD, clock)
    held = np.interp(index, np.arange(len(errors)), s_curve(np.asarray(errors), zero))
    pump = np.where(phase < 0.5 * REFERENCE, -gm * held, 0.0) * (time >= instants[0])
    return {"time": time, "v(sample_clock)": clock, "tank": tank, "buffer": buffer, "held": held, "pump": pump}


def test_the_sspd_cycles_read_error_charge_and_current():
    errors = [-60e-12, -35e-12, 10e-12]
    records = blocks.sspd_cycles(sspd_waves(errors), VDD)
    assert len(records) == 3
    for record, error in zip(records, errors):
        assert record["tank_error"] == pytest.approx(error, abs=0.3e-12)
        assert record["error"] == pytest.approx(error + 17e-12, abs=0.3e-12)
        assert record["held"] == pytest.approx(s_curve(error), abs=1e-3)
        assert record["charge"] == pytest.approx(-7e-6 * s_curve(error) * 0.5 * REFERENCE, rel=0.02, abs=1e-17)
    assert records[0]["charge"] < 0 < records[2]["charge"]


def test_the_offset_schedule_lands_each_crossing():
    instants = [24.3e-9, 34.3e-9, 44.3e-9]
    errors = [-30e-12, 100e-12, -150e-12]
    line, final = blocks.offset_pwl(instants, errors, instants[0] + errors[0])
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, delays = np.array(values[0::2]), np.array(values[1::2]) * 1e-9
    for instant, error in zip(instants, errors):
        delay = np.interp(instant, times, delays)
        crossing = delay + np.round((instant - delay) / PERIOD) * PERIOD
        assert crossing - instant == pytest.approx(error, abs=1e-15)
    assert final == pytest.approx(delays[-1])
    assert np.all(np.abs(np.diff(delays)) <= PERIOD / 2 + 1e-15)



def test_a_preroll_ends_after_its_last_falling_edge():
    assert blocks.preroll_stop(blocks.PREROLL_CYCLES) == pytest.approx(blocks.PREROLL_STOP, abs=1e-15)
    assert blocks.preroll_stop(10) == pytest.approx(98e-9, abs=1e-15)


OSCILLATOR_PREROLL = {"xsb.sc_node": 0.412, "xbias.start": 0.9, "vmid": 0.6, "vcm": 0.7, "ibias_sb": 0.55,
                      "xsbr.sc_node": 0.398, "xvco.tail": 0.2, "sample_clock": 1.2, "ibias_vco": 0.5}


def test_the_preset_takes_the_sampler_buffer_and_bias_alone():
    shared = blocks.preset_nets(OSCILLATOR_PREROLL)
    assert shared == {"xsb.sc_node": 0.412, "xbias.start": 0.9, "vmid": 0.6, "vcm": 0.7, "ibias_sb": 0.55}


class Stop(Exception):
    pass


def first_preroll(tmp_path, monkeypatch, preset):
    """The parameters and lines of the SSPD's pre-roll deck."""
    seen = {}

    def simulate(corner, name, parameters=None, lines=(), coil=False, tag=None):
        seen.update(parameters=parameters, lines=list(lines), tag=tag)
        raise Stop

    monkeypatch.setattr(blocks, "simulate", simulate)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(Stop):
        blocks.sspd(corner, 0.43, 0.69, preset=preset)
    return seen


def reference_rises(lines):
    line = next(line for line in lines if line.startswith("vref "))
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    return int(np.count_nonzero(np.diff(values[1::2]) > 0))


def test_a_preset_preroll_is_short_and_starts_from_the_oscillator_state(tmp_path, monkeypatch):
    seen = first_preroll(tmp_path, monkeypatch, OSCILLATOR_PREROLL)
    assert seen["tag"] == "sspd_preroll"
    assert seen["parameters"]["stop"] == pytest.approx(98e-9, abs=1e-15)
    assert reference_rises(seen["lines"]) == blocks.PRESET_CYCLES
    conditions = " ".join(line for line in seen["lines"] if line.startswith(".ic "))
    assert "v(xsb.sc_node)=0.412" in conditions and "v(vmid)=0.6" in conditions
    assert "xsbr" not in conditions and "xvco" not in conditions and "sample_clock" not in conditions


def test_without_a_preset_the_preroll_runs_in_full(tmp_path, monkeypatch):
    seen = first_preroll(tmp_path, monkeypatch, None)
    assert seen["parameters"]["stop"] == pytest.approx(blocks.PREROLL_STOP, abs=1e-15)
    assert reference_rises(seen["lines"]) == blocks.PREROLL_CYCLES
    assert not any(line.startswith(".ic ") for line in seen["lines"])


@pytest.mark.parametrize("preset", [{}, {"xsbr.sc_node": 0.4, "vmid": 0.6}])
def test_a_preset_without_the_sampler_buffer_fails(tmp_path, monkeypatch, preset):
    with pytest.raises(RunError):
        first_preroll(tmp_path, monkeypatch, preset)


def test_the_sweep_reference_goes_on_from_the_preroll():
    assert blocks.continued_edges(4e-9, 24e-9) == pytest.approx([4e-9, 14e-9], abs=1e-15)
    assert blocks.continued_edges(0.5e-9, 0.5e-9) == []


@pytest.mark.parametrize("first", [25e-9, 2e-9])
def test_a_sweep_off_the_preroll_reference_fails(first):
    with pytest.raises(RunError):
        blocks.continued_edges(4e-9, first)


def reference_rise_times(lines):
    line = next(line for line in lines if line.startswith("vref "))
    values = np.array([float(word) for word in line[line.index("(") + 1:-1].split()])
    times, levels = values[0::2], values[1::2]
    return times[:-1][np.diff(levels) > 0]


def test_the_coarse_sweep_keeps_the_reference_running(tmp_path, monkeypatch):
    seen = {}

    def simulate(corner, name, parameters=None, lines=(), coil=False, tag=None):
        if tag == "sspd_preroll":
            time = np.arange(0, 98.05e-9, 0.1e-9)
            reference = np.where((time > 92e-9) & (time < 97e-9), VDD, 0.0)
            clock = np.where((time > 92.3e-9) & (time < 97e-9), 0.0, VDD)
            nets = [net for net in blocks.SSPD_NETS if net != "sample_clock"] + ["xsb.sc_node"]
            rows = "".join(f" {a:.6e} {b:.4f} {c:.4f}" + " 0.5" * len(nets) + "\n"
                           for a, b, c in zip(time, reference, clock))
            (tmp_path / "sspd_preroll.txt").write_text(" ".join(["", "time", "ref_in", "sample_clock", *nets]) + "\n" + rows)
            return blocks.Run({}, 1.0, tmp_path, {})
        seen.update(tag=tag, lines=list(lines))
        raise Stop

    monkeypatch.setattr(blocks, "simulate", simulate)
    corner = blocks.pllrun.Corner("typ", VDD, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(Stop):
        blocks.sspd(corner, 0.43, 0.69, preset=OSCILLATOR_PREROLL)
    assert seen["tag"] == "sspd_coarse"
    rises = reference_rise_times(seen["lines"])
    assert rises[:3] == pytest.approx([4e-9, 14e-9, blocks.SWEEP_EDGE], abs=1e-15)
    assert np.diff(rises) == pytest.approx(REFERENCE, abs=1e-15)


# OSCILLATOR

def test_the_schedule_steps_band_and_vctrl_at_each_segment_end():
    segments = [(0, 0.6, 10e-9), (8, 0.6, 30e-9), (8, 0.3, 5e-9), (15, 0.9, 5e-9)]
    lines, ends = blocks.schedule_lines(VDD, segments)
    assert ends == pytest.approx([0.0, 10e-9, 40e-9, 45e-9, 50e-9])

    def level(line, at):
        values = [float(word) for word in line[line.index("(") + 1:-1].split()]
        return np.interp(at, values[0::2], values[1::2])

    bits = {int(line[5]): line for line in lines if line.startswith("vband")}
    vctrl = next(line for line in lines if line.startswith("vctrl_source"))
    for (band, control, _), middle in zip(segments, [5e-9, 25e-9, 42.5e-9, 47.5e-9]):
        assert sum((level(bits[bit], middle) > VDD / 2) << bit for bit in range(4)) == band
        assert level(vctrl, middle) == pytest.approx(control)


def tank_waves(frequencies, ends, amplitude=0.8, step=2e-12):
    time = np.arange(0, ends[-1], step)
    frequency = np.array(frequencies)[np.clip(np.searchsorted(ends[1:], time), 0, len(frequencies) - 1)]
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return {"time": time, "tank": amplitude * np.sin(phase), "v(tank_p)": VDD + amplitude / 2 * np.sin(phase)}


def test_each_segment_reads_its_own_frequency():
    ends = [0.0, 10e-9, 15e-9, 20e-9]
    found = blocks.segment_figures(tank_waves([3.1e9, 3.25e9, 2.95e9], ends), ends)
    assert [f for f, _ in found] == pytest.approx([3.1e9, 3.25e9, 2.95e9], rel=2e-5)
    assert [a for _, a in found] == pytest.approx([0.4, 0.4, 0.4], rel=1e-3)


def test_the_startup_counts_back_to_thermal_noise():
    rate, kick, final = 2e9, 5e-3, 0.8
    time = np.arange(0, 10e-9, 1e-12)
    envelope = final / (1 + (final / kick - 1) * np.exp(-rate * (time - 0.1e-9)))
    envelope = np.where(time < 0.1e-9, 0.0, envelope)
    columns = {"time": time, "tank": envelope * np.sin(2 * np.pi * VCO * time)}
    capacitance = 1 / ((2 * np.pi * VCO) ** 2 * 2e-9)
    noise = np.sqrt(1.380649e-23 * 300.15 / capacitance)
    reached = 0.1e-9 + np.log(0.9 / 0.1 * (final / kick - 1)) / rate
    expected = reached + np.log(kick / noise) / rate
    assert blocks.startup(columns, 10e-9, VCO, 2e-9, 27.0) == pytest.approx(expected, rel=0.1)


def test_an_oscillator_that_never_starts_fails():
    time = np.arange(0, 10e-9, 1e-12)
    columns = {"time": time, "tank": 1e-6 * np.sin(2 * np.pi * VCO * time)}
    with pytest.raises(RunError):
        blocks.startup(columns, 10e-9, VCO, 2e-9, 27.0)


def additive_oscillator(code, control, inductance=2e-9, amplitude_slope=0.0):
    """A tank whose capacitance is a base less four binary bits (a set bit opens its switch) and a
    varactor term that grows with the code."""
    bank = 1.18e-12 - sum(((code >> bit) & 1) * 8e-15 * (1 << bit) for bit in range(4))
    varactor = (0.08e-12 - 0.06e-12 * control) * (1 + amplitude_slope * code)
    return 1 / (2 * np.pi * np.sqrt(inductance * (bank + varactor)))


def fit_inputs(amplitude_slope=0.0):
    controls = list(np.linspace(0.3, 0.9, 5))
    at_mid = {code: additive_oscillator(code, 0.6, amplitude_slope=amplitude_slope) for code in (0, 8, 12, 14, 15)}
    curves = {code: np.array([additive_oscillator(code, c, amplitude_slope=amplitude_slope) for c in controls])
              for code in (0, 8, 15)}
    amplitudes = {code: np.full(5, 0.3 + 0.01 * code) for code in (0, 8, 15)}
    return at_mid, curves, amplitudes, controls


def test_the_oscillator_fit_rebuilds_an_additive_tank():
    at_mid, curves, amplitudes, controls = fit_inputs()
    table, band, vlock, kvco, amplitude = blocks.oscillator_fit(at_mid, curves, amplitudes, controls, VDD)
    for code in (3, 5, 9, 13):
        expected = [additive_oscillator(code, c) for c in controls]
        assert table[code] == pytest.approx(expected, rel=1e-9)
    mids = [additive_oscillator(code, 0.6) for code in range(16)]
    assert band == int(np.argmin(np.abs(np.array(mids) - VCO)))
    assert additive_oscillator(band, vlock) == pytest.approx(VCO, rel=1e-6)
    step = 1e-4
    slope = (additive_oscillator(band, vlock + step) - additive_oscillator(band, vlock - step)) / (2 * step)
    assert kvco == pytest.approx(slope, rel=1e-3)
    assert amplitude == pytest.approx(0.3 + 0.01 * band, rel=1e-9)


def test_the_varactor_term_is_taken_between_the_swept_bands():
    at_mid, curves, amplitudes, controls = fit_inputs(amplitude_slope=0.02)
    table, band, vlock, kvco, _ = blocks.oscillator_fit(at_mid, curves, amplitudes, controls, VDD)
    assert additive_oscillator(band, vlock, amplitude_slope=0.02) == pytest.approx(VCO, rel=2e-4)
    step = 1e-4
    slope = (additive_oscillator(band, vlock + step, amplitude_slope=0.02)
             - additive_oscillator(band, vlock - step, amplitude_slope=0.02)) / (2 * step)
    assert kvco == pytest.approx(slope, rel=0.02)


def test_a_bit_that_lowers_the_frequency_fails():
    at_mid, curves, amplitudes, controls = fit_inputs()
    at_mid[12], at_mid[8] = at_mid[8], at_mid[12]
    with pytest.raises(RunError):
        blocks.oscillator_fit(at_mid, curves, amplitudes, controls, VDD)


def test_a_band_that_tunes_downwards_fails():
    at_mid, curves, amplitudes, controls = fit_inputs()
    curves[8] = curves[8][::-1]
    with pytest.raises(RunError):
        blocks.oscillator_fit(at_mid, curves, amplitudes, controls, VDD)


# DIVIDER

def edges(times, high, low, rise=20e-12, step=1e-12, stop=22e-9):
    """A logic waveform that toggles at the given times."""
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    state = 0
    for when in sorted(times):
        state ^= 1
        level = np.where(time >= when, state, level)
    return time, low + (high - low) * level


def test_divider_delays_of_a_known_chain():
    cml, converter, retime = 60e-12, 130e-12, 260e-12
    stages = [150e-12, 240e-12, 300e-12, 330e-12]          # unequal, so a swapped stage shows
    period = 1 / 3.2e9
    inputs = np.arange(0.2e-9, 22e-9, period)
    time = np.arange(0, 22e-9, 1e-12)
    columns = {"time": time, "input": np.sin(2 * np.pi * 3.2e9 * (time - inputs[0]))}
    latch_toggles = inputs + cml
    _, latch = edges(latch_toggles, 0.2, -0.2)
    columns["latch"] = latch
    clock_toggles = latch_toggles + converter
    _, columns["v(clock_1g6)"] = edges(clock_toggles, VDD, 0.0)
    clock_rising = clock_toggles[0::2]
    count = np.arange(len(clock_rising))
    for bit in range(4):
        toggles = clock_rising[(count + 1) % (1 << bit) == 0] + sum(stages[:bit + 1])
        _, columns[f"v(state{bit})"] = edges(toggles, VDD, 0.0)
    wraps = clock_rising[(count + 1) % 16 == 0]
    _, columns["v(divided)"] = edges(np.sort(np.concatenate([wraps + retime, wraps + retime + 5e-9])), VDD, 0.0)
    found_cml, found_converter, found_stages, found_retime = blocks.divider_delays(columns, VDD)
    assert (found_cml, found_converter, found_retime) == pytest.approx((cml, converter, retime), abs=2e-12)
    assert found_stages == pytest.approx(stages, abs=2e-12)


def test_a_divider_that_does_not_run_fails():
    time = np.arange(0, 22e-9, 1e-12)
    flat = np.zeros_like(time)
    columns = {"time": time, "input": np.sin(2 * np.pi * 3.2e9 * time), "latch": flat, "v(clock_1g6)": flat,
               "v(divided)": flat, **{f"v(state{bit})": flat for bit in range(4)}}
    with pytest.raises(RunError):
        blocks.divider_delays(columns, VDD)


# OSCILLATOR STEP

def stepped_crossings(kvco, share, lag, step=10e-3, step_time=16e-9, stop=40e-9, feed=0.3e-9):
    """Rising crossings of a twin at 3.2 GHz and of its copy whose frequency steps by kvco x step at
    step_time, share of it through a first-order lag."""
    twin = np.arange(1, int(stop * VCO)) / VCO
    since = np.clip(twin - step_time, 0, None)
    lead = kvco * step / VCO * (np.clip(since - feed, 0, None) - share * lag * (1 - np.exp(-since / lag)))
    return twin, twin - lead


@pytest.mark.parametrize("kvco, share, lag", [(123e6, 0.10, 6e-9), (158e6, 0.0, 5e-9), (90e6, 0.25, 3e-9)])
def test_the_step_fit_finds_the_gain_and_its_lag(kvco, share, lag):
    found, found_share, found_lag, rms = blocks.step_fit(*stepped_crossings(kvco, share, lag), 16e-9, 10e-3)
    assert found == pytest.approx(kvco, rel=2e-3)
    assert found_share == pytest.approx(share, abs=0.01)
    if share:
        assert found_lag == pytest.approx(lag, rel=0.1)
    assert rms < 5e-15


def test_a_step_that_slows_the_oscillator_fails():
    twin, stepped = stepped_crossings(120e6, 0.1, 6e-9)
    with pytest.raises(RunError):
        blocks.step_fit(twin, 2 * twin - stepped, 16e-9, 10e-3)


def test_runs_that_differ_before_the_step_are_no_twins():
    twin, stepped = stepped_crossings(120e6, 0.1, 6e-9)
    with pytest.raises(RunError):
        blocks.step_fit(twin, stepped + 1e-13, 16e-9, 10e-3)


def test_too_few_crossings_after_the_step_fail():
    twin, stepped = stepped_crossings(120e6, 0.1, 6e-9, stop=17e-9)
    with pytest.raises(RunError):
        blocks.step_fit(twin, stepped, 16e-9, 10e-3)


def track_waves(delay, amplitude, vdd=VDD, stop=40e-9):
    time = np.arange(0, stop, 2e-12)
    tank = 2 * amplitude * np.sin(2 * np.pi * VCO * time) + 0.05 * amplitude * np.sin(6 * np.pi * VCO * time)
    holding = ((time - 2.2e-9) % REFERENCE) < REFERENCE / 2
    # the buffer runs 3 ps slower while the sampler holds, which the track phase must not see
    buffer = np.tanh(4 * np.sin(2 * np.pi * VCO * (time - delay - 3e-12 * holding)))
    clock = np.where(holding, 0.0, vdd)
    return {"time": time, "tank": tank, "buffer": buffer, "v(sample_clock)": clock}


@pytest.mark.parametrize("delay, amplitude", [(102e-12, 0.42), (66e-12, 0.33)])
def test_the_tank_delay_and_swing_are_read_in_the_track_phase(delay, amplitude):
    found_delay, found_amplitude = blocks.tank_figures(track_waves(delay, amplitude), VDD, 11e-9)
    assert found_delay == pytest.approx(delay, abs=0.05e-12)
    assert found_amplitude == pytest.approx(amplitude, rel=2e-3)


def test_a_step_run_without_sampling_instants_fails():
    waves = track_waves(100e-12, 0.4)
    waves["v(sample_clock)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(RunError):
        blocks.tank_figures(waves, VDD, 11e-9)


def test_the_oscillator_preset_needs_the_core():
    assert blocks.preset_oscillator({"xvco.var_b_p": 1.1, "xsb.gate_bias": 0.9, "xlf.zero": 0.6, "vmid": 0.6}) == {
        "xvco.var_b_p": 1.1, "xsb.gate_bias": 0.9, "vmid": 0.6}
    with pytest.raises(RunError):
        blocks.preset_oscillator({"xsb.gate_bias": 0.9})
