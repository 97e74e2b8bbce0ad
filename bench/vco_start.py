#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

import lockmeter
import pllrun
import wrdata
from pllrun import RunError, log

STOP = 400e-9
WINDOW = 10e-9                      # whole tank periods inside it, centred on each mark
MARKS = (10e-9, 20e-9, 100e-9, 200e-9, 300e-9)
CURRENT = f"i({pllrun.STIFF_AMMETER})"
PROBES = ("v(tank_p)", "v(tank_n)", CURRENT)


# MEASUREMENT

def read(path):
    """The start run's columns; a missing, garbled or short file raises RunError."""
    return wrdata.read(path, list(PROBES), RunError)


def whole_periods(crossings, start, stop):
    """First and last rising tank crossing inside start to stop, so whole periods lie between them."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 2:
        raise RunError(f"no whole tank period between {start * 1e9:g} and {stop * 1e9:g} ns")
    return inside[0], inside[-1], len(inside) - 1


def window_frequency(crossings, start, stop):
    first, last, periods = whole_periods(crossings, start, stop)
    return periods / (last - first)


def window_current(time, current, crossings, start, stop):
    """Mean current over the whole tank periods inside start to stop, so the ripple at twice the tank
    frequency drops out."""
    first, last, _ = whole_periods(crossings, start, stop)
    return wrdata.integral(time, current, first, last) / (last - first)


def start_figures(columns, marks=MARKS, window=WINDOW):
    """Drift of the tank frequency in the window at each mark against the last window of the run (ppm, the
    earlier frequency above the end positive), and the mean current into vctrl in each (nA)."""
    time = columns["time"]
    crossings = lockmeter.crossings(time, columns["v(tank_p)"] - columns["v(tank_n)"], 0.0, rising=True)
    end = time[-1]
    if marks[-1] + window / 2 > end - window:
        raise RunError(f"the run ends at {end * 1e9:g} ns, before the window at {marks[-1] * 1e9:g} ns clears the end's")
    final = window_frequency(crossings, end - window, end)
    figures = {}
    for mark in marks:
        found = window_frequency(crossings, mark - window / 2, mark + window / 2)
        figures[f"drift_{mark * 1e9:.0f}ns_ppm"] = (found / final - 1) * 1e6
    for mark in marks:
        mean = window_current(time, columns[CURRENT], crossings, mark - window / 2, mark + window / 2)
        figures[f"vctrl_current_{mark * 1e9:.0f}ns_na"] = mean * 1e9
    figures["vctrl_current_end_na"] = window_current(time, columns[CURRENT], crossings, end - window, end) * 1e9
    figures["f_end_ghz"] = final / 1e9
    return figures


# BENCH

def main():
    corner = pllrun.Corner.from_environment()
    presets = pllrun.slow_nodes(corner)
    tuning = pllrun.tune(corner, log, presets)
    pllrun.oscillator_run(corner, tuning.band, tuning.vctrl, "start", STOP, presets, probes=PROBES, stiff=True)
    figures = start_figures(read(corner.folder / "start.txt"))
    log(f"start figures from run start ({corner.name}, band {tuning.band}, vctrl {tuning.vctrl:.4f} V held stiff, "
        f"{STOP * 1e9:g} ns)")
    figures.update({"band": tuning.band, "vctrl_v": tuning.vctrl, "cpu_s": pllrun.cpu_total()})
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("vco_start", main)
