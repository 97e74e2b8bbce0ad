#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Columns of the wrdata file, written with wr_singlescale and wr_vecnames set
SIGNALS = ("v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)")

DIVIDE_RATIO = 32
REFERENCE_CYCLES = 20       # lock window for counts and discriminator outputs
PHASE_WINDOW = 0.2e-6       # s
PHASE_TOLERANCE = 3.0       # ps


class LockmeterError(Exception):
    pass


# READING

def read_waveforms(path, needed):
    path = Path(path)
    if not path.is_file():
        raise LockmeterError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise LockmeterError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise LockmeterError(f"{path}: the first line must name the columns, starting with time (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise LockmeterError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LockmeterError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise LockmeterError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LockmeterError(f"{path}: a value is not finite")

    # Without wr_singlescale every vector brings its own time column, which must repeat the first.
    columns = {}
    for index, name in enumerate(names):
        if name == "time" and index > 0:
            if not np.array_equal(table[:, index], table[:, 0]):
                raise LockmeterError(f"{path}: time column {index + 1} differs from the first")
            continue
        columns[name] = table[:, index]
    if np.any(np.diff(columns["time"]) < 0):
        raise LockmeterError(f"{path}: time goes backwards")

    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise LockmeterError(f"{path}: no column {', '.join(missing)} (has {', '.join(columns)})")
    return columns


# CROSSINGS

def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, interpolated linearly."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def sampled_phase_error(time, sample_clock, difference, threshold):
    """Sampling instants and, for each, the time in ps to the nearest rising zero crossing of difference."""
    instants = crossings(time, sample_clock, threshold, rising=False)
    oscillator = crossings(time, difference, 0.0, rising=True)
    if len(instants) == 0:
        raise LockmeterError("sample_clock never falls through vdd/2")
    if len(oscillator) == 0:
        raise LockmeterError("sb_p - sb_n never rises through zero")
    after = np.minimum(np.searchsorted(oscillator, instants), len(oscillator) - 1)
    before = np.maximum(np.searchsorted(oscillator, instants) - 1, 0)
    late = oscillator[after] - instants
    early = oscillator[before] - instants
    nearest = np.where(np.abs(late) <= np.abs(early), late, early)
    return instants, nearest * 1e12


def oscillator_cycles(time, divided, difference, threshold, start):
    """Rising zero crossings of difference in each divided cycle that begins at or after start."""
    edges = crossings(time, divided, threshold, rising=True)
    edges = edges[edges >= start]
    oscillator = crossings(time, difference, 0.0, rising=True)
    counts = np.diff(np.searchsorted(oscillator, edges))
    return edges, counts


def discriminator_outputs(time, signals, threshold, start):
    """Rising crossings through vdd/2 after start, counting a signal already high at start as one."""
    total = 0
    inside = time >= start
    for values in signals:
        window_time, window_values = time[inside], values[inside]
        total += len(crossings(window_time, window_values, threshold, rising=True))
        total += int(window_values[0] >= threshold)
    return total


def supply_power(time, currents, voltage, start, end):
    """Average power in mW delivered by supplies whose source currents are given (ngspice sign)."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise LockmeterError(f"the power window {start:g} to {end:g} s holds fewer than two samples")
    window = time[inside]
    power = -sum(current[inside] for current in currents) * voltage[inside]
    return float(np.trapezoid(power, window) / (window[-1] - window[0]) * 1e3)


# ASSESSMENT

def assess(columns, vdd, supplies=(), window=None, enable=None):
    time = columns["time"]
    threshold = vdd / 2
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]

    instants, errors = sampled_phase_error(time, columns["v(sample_clock)"], difference, threshold)
    if len(instants) < REFERENCE_CYCLES + 1:
        raise LockmeterError(f"{len(instants)} sampling instants, at least {REFERENCE_CYCLES + 1} are needed")
    if instants[-1] - instants[0] < PHASE_WINDOW:
        raise LockmeterError(f"sampling instants span {(instants[-1] - instants[0]) * 1e6:.3f} us, "
                             f"less than the {PHASE_WINDOW * 1e6:g} us phase window")

    final = errors[-1]
    recent = instants >= instants[-1] - PHASE_WINDOW
    deviation = np.abs(errors - final)
    span = float(deviation[recent].max())
    outside = np.flatnonzero(deviation > PHASE_TOLERANCE)
    settled = instants[outside[-1] + 1] if len(outside) else instants[0]

    lock_start = instants[-1 - REFERENCE_CYCLES]
    edges, counts = oscillator_cycles(time, columns["v(divided)"], difference, threshold, lock_start)
    outputs = discriminator_outputs(time, [columns["v(up_out)"], columns["v(dn_out)"]], threshold, lock_start)

    counts_ok = len(counts) >= REFERENCE_CYCLES - 1 and bool(np.all(counts == DIVIDE_RATIO))
    locked = span <= PHASE_TOLERANCE and counts_ok and outputs == 0

    # An open loop that the helper has parked at the edge of its dead zone can hold its phase just as
    # well, so a run that names the SSPD enable also needs it high over the whole lock window.
    if enable:
        enabled = bool(np.all(columns[enable.lower()][time >= lock_start] >= threshold))
        locked = locked and enabled

    figures = {
        "locked": int(locked),
        "phase_error_ps": float(final),
        "phase_span_ps": span,
        "settled_us": float(settled * 1e6),
        "reference_cycles": len(instants),
        "divided_cycles": len(counts),
    }
    if len(counts):
        figures["cycles_min"] = int(counts.min())
        figures["cycles_max"] = int(counts.max())
    figures["discriminator_outputs"] = outputs
    if enable:
        figures["sspd_enabled"] = int(enabled)

    if supplies:
        start, end = window if window else (lock_start, time[-1])
        voltage = columns["v(vdd)"] if "v(vdd)" in columns else np.full_like(time, vdd)
        figures["power_mw"] = supply_power(time, [columns[name.lower()] for name in supplies], voltage, start, end)
    return figures


def select(columns, signals, instance=None):
    """The named columns, each taken from inside instance where the file has it there."""
    chosen = {"time": columns["time"]}
    missing = []
    for name in signals:
        inner = f"{name[:2]}{instance.lower()}.{name[2:]}" if instance else None
        if inner in columns:
            chosen[name] = columns[inner]
        elif name in columns:
            chosen[name] = columns[name]
        else:
            missing.append(inner or name)
    if missing:
        raise LockmeterError(f"no column {', '.join(missing)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock figures of a PLL run from its wrdata file.")
    parser.add_argument("waveforms", help="wrdata file with columns " + " ".join(SIGNALS))
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: the mean of v(vdd))")
    parser.add_argument("--supply", action="append", default=[], help="a supply current column, for example i(vdd)")
    parser.add_argument("--window", type=float, nargs=2, metavar=("START", "END"), help="power window in s")
    parser.add_argument("--enable", help="an enable column that must stay high in the lock window, for example v(sspd_enable)")
    parser.add_argument("--instance", help="take a signal from v(INSTANCE.name) where the file has that column")
    arguments = parser.parse_args(argv)

    try:
        signals = [name.lower() for name in SIGNALS + tuple(arguments.supply) + ((arguments.enable,) if arguments.enable else ())]
        if arguments.vdd is None:
            signals.append("v(vdd)")
        columns = select(read_waveforms(arguments.waveforms, []), signals, arguments.instance)
        vdd = arguments.vdd if arguments.vdd is not None else float(np.mean(columns["v(vdd)"]))
        if not vdd > 0:
            raise LockmeterError(f"vdd is {vdd:g} V")
        figures = assess(columns, vdd, arguments.supply, arguments.window, arguments.enable)
    except LockmeterError as error:
        print(f"lockmeter: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) and not math.isnan(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
