import numpy as np
import pytest

import pllrun
import vco_start

STEP = 1e-12
STOP = 400e-9
F_END = 3.2e9


def start_columns(slope, current=lambda time: np.zeros_like(time), ripple=5e-3):
    """A tank whose frequency moves linearly by slope (Hz/s) to F_END at STOP, and a current into vctrl with
    a large ripple at twice the tank frequency."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    phase = F_END * time + slope * (time ** 2 - 2 * STOP * time) / 2
    swing = 0.4 * np.sin(2 * np.pi * phase)
    return {
        "time": time,
        "v(tank_p)": 0.9 + swing,
        "v(tank_n)": 0.9 - swing,
        vco_start.CURRENT: current(time) + ripple * np.sin(4 * np.pi * phase + 0.7),
    }


def expected_drift(slope, mark):
    """Frequency at the mark against the end window's centre, in ppm."""
    end = STOP - vco_start.WINDOW / 2
    return ((F_END + slope * (mark - STOP)) / (F_END + slope * (end - STOP)) - 1) * 1e6


@pytest.mark.parametrize("slope", [-1.5e12, 0.8e12])
def test_drift_follows_a_known_frequency_ramp(slope):
    figures = vco_start.start_figures(start_columns(slope))
    for mark in vco_start.MARKS:
        name = f"drift_{mark * 1e9:.0f}ns_ppm"
        assert figures[name] == pytest.approx(expected_drift(slope, mark), abs=0.3)
    assert figures["f_end_ghz"] == pytest.approx((F_END - slope * vco_start.WINDOW / 2) / 1e9, rel=1e-7)


def test_a_falling_frequency_reads_positive_drift():
    # -1.5e12 Hz/s over 380 ns is 570 kHz, about +178 ppm at 20 ns
    figures = vco_start.start_figures(start_columns(-1.5e12))
    assert 170 < figures["drift_20ns_ppm"] < 185
    assert figures["drift_20ns_ppm"] > figures["drift_100ns_ppm"] > figures["drift_300ns_ppm"] > 0


def stepped_current(time):
    """60 nA into vctrl before 150 ns, then 20 nA out of it."""
    return np.where(time < 150e-9, 60e-9, -20e-9)


def test_current_means_drop_a_large_ripple_at_twice_the_tank_frequency():
    figures = vco_start.start_figures(start_columns(-1.5e12, stepped_current))
    for mark in (10, 20, 100):
        assert figures[f"vctrl_current_{mark}ns_na"] == pytest.approx(60, abs=0.5)
    for mark in (200, 300):
        assert figures[f"vctrl_current_{mark}ns_na"] == pytest.approx(-20, abs=0.5)
    assert figures["vctrl_current_end_na"] == pytest.approx(-20, abs=0.5)


def test_a_plain_time_window_would_keep_the_ripple():
    # About 10 ns that end mid-period leave microamperes, so the whole periods matter.
    columns = start_columns(0.0, stepped_current)
    time, current = columns["time"], columns[vco_start.CURRENT]
    plain = pllrun.wrdata.integral(time, current, 95.1e-9, 105.14e-9) / 10.04e-9
    assert abs(plain - 60e-9) > 1e-6


def test_a_tank_that_does_not_oscillate_fails():
    columns = start_columns(0.0)
    columns["v(tank_p)"] = np.full_like(columns["time"], 0.9)
    columns["v(tank_n)"] = np.full_like(columns["time"], 0.9)
    with pytest.raises(pllrun.RunError, match="no whole tank period"):
        vco_start.start_figures(columns)


def test_a_run_too_short_for_its_windows_fails():
    columns = start_columns(0.0)
    inside = columns["time"] <= 300e-9
    with pytest.raises(pllrun.RunError, match="ends at 300 ns"):
        vco_start.start_figures({name: values[inside] for name, values in columns.items()})


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


HEADER = ["time", "v(tank_p)", "v(tank_n)", vco_start.CURRENT]
ROWS = [["0", "0.9", "0.9", "1e-9"], ["1e-12", "0.95", "0.85", "2e-9"], ["2e-12", "0.99", "0.81", "3e-9"]]


def test_the_run_file_reads_back(tmp_path):
    columns = vco_start.read(write(tmp_path / "start.txt", HEADER, ROWS))
    assert columns[vco_start.CURRENT][1] == 2e-9


def test_a_missing_current_column_fails(tmp_path):
    path = write(tmp_path / "start.txt", HEADER[:3], [row[:3] for row in ROWS])
    with pytest.raises(pllrun.RunError, match="no column"):
        vco_start.read(path)


def test_a_garbled_line_fails(tmp_path):
    rows = [*ROWS[:2], ["2e-12", "0.99", "garbled", "3e-9"]]
    with pytest.raises(pllrun.RunError, match="not a number"):
        vco_start.read(write(tmp_path / "start.txt", HEADER, rows))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(pllrun.RunError, match="cannot read"):
        vco_start.read(tmp_path / "start.txt")


def deck_of(monkeypatch, tmp_path, stiff):
    """The deck that oscillator_run writes, with ngspice and the reading of its data left out."""
    written = {}
    monkeypatch.setattr(pllrun, "ngspice", lambda deck, folder, name: written.setdefault("deck", deck))
    monkeypatch.setattr(pllrun.wrdata, "read", lambda path, names, error: {})
    corner = pllrun.Corner("typ", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    pllrun.oscillator_run(corner, 8, 0.65, "start", 1e-9, {}, probes=vco_start.PROBES, stiff=stiff)
    return written["deck"].splitlines()


def test_a_stiff_vctrl_is_fed_through_the_ammeter_alone(monkeypatch, tmp_path):
    lines = deck_of(monkeypatch, tmp_path, stiff=True)
    assert "vctrl_ammeter vctrl_source vctrl 0" in lines
    assert "vctrl_source vctrl_source 0 0.650000" in lines
    assert not any(line.startswith("rctrl") for line in lines)
    assert any(line.startswith("save ") and vco_start.CURRENT in line for line in lines)


def test_the_tuning_feed_stays_one_megohm(monkeypatch, tmp_path):
    lines = deck_of(monkeypatch, tmp_path, stiff=False)
    assert "rctrl vctrl_source vctrl 1meg" in lines
    assert not any(line.startswith("vctrl_ammeter") for line in lines)
