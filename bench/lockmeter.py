#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import wrdata

# Columns of the wrdata file, written with wr_singlescale and wr_vecnames set
SIGNALS = ("v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)")

DIVIDE_RATIO = 32
VCO_PERIOD = 1e12 / 3.2e9   # ps
REFERENCE_CYCLES = 20       # lock window for counts and discriminator outputs
PHASE_WINDOW = 0.2e-6       # s

# LOCK CRITERIA
PHASE_TOLERANCE = 3.0       # ps, every sampled error in the window from the final one
MOVED_FRACTION = 0.5        # of the way from the release error to the SSPD's zero
ZERO_BOUND = 10.0           # ps, final error from the zero that the SSPD bench measures at the corner
DRIFT_LIMIT = 3.0           # ppm, slope of a line fitted to the sampled errors over the window


class LockmeterError(Exception):
    pass


# CROSSINGS

def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, interpolated linearly.

    A sample exactly on the level counts as above it, where wrdata.crossings counts it as below. The two
    rules differ only where a differential pair starts exactly balanced, at the start of a run.
    """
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

def phase_track(instants, errors, release, release_error=None):
    """Sampling instants from release on and their errors in ps, unwrapped across oscillator periods.

    The nearest crossing aliases a run released a whole period off its lock point, so the track is
    anchored at the period that puts its first error nearest release_error, where the bench states it.
    """
    after = instants >= release
    if not np.any(after):
        raise LockmeterError(f"no sampling instant after the release at {release:g} s")
    track = np.unwrap(errors[after], period=VCO_PERIOD)
    if release_error is not None:
        track += round((release_error - track[0]) / VCO_PERIOD) * VCO_PERIOD
    return instants[after], track


def tail(instants, errors, length=PHASE_WINDOW):
    """Final error, largest distance from it, and drift of the sampled errors over the last length (s)
    of their instants.

    Errors in ps give the span in ps and the drift in ppm (1 ps per us), the slope of a fitted line.
    """
    instants, errors = np.asarray(instants, float), np.asarray(errors, float)
    recent = instants >= instants[-1] - length
    if np.count_nonzero(recent) < 3:
        raise LockmeterError(f"the last {length * 1e6:g} us hold fewer than three sampling instants")
    final = float(errors[-1])
    span = float(np.max(np.abs(errors[recent] - final)))
    drift = float(np.polyfit(instants[recent] * 1e6, errors[recent], 1)[0])
    return final, span, drift


def assess(columns, vdd, release, zero, release_error=None, supplies=(), window=None, enable=None):
    """Lock figures of a run released at release (s) towards an SSPD zero (ps, late oscillator positive)."""
    time = columns["time"]
    threshold = vdd / 2
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]

    all_instants, all_errors = sampled_phase_error(time, columns["v(sample_clock)"], difference, threshold)
    instants, errors = phase_track(all_instants, all_errors, release, release_error)
    if len(instants) < REFERENCE_CYCLES + 1:
        raise LockmeterError(f"{len(instants)} sampling instants after release, at least {REFERENCE_CYCLES + 1} are needed")
    if instants[-1] - instants[0] < PHASE_WINDOW:
        raise LockmeterError(f"sampling instants after release span {(instants[-1] - instants[0]) * 1e6:.3f} us, "
                             f"less than the {PHASE_WINDOW * 1e6:g} us phase window")

    released = errors[0]
    if abs(released - zero) < 2 * PHASE_TOLERANCE:
        raise LockmeterError(f"the release error {released:.1f} ps is within {2 * PHASE_TOLERANCE:g} ps of the zero "
                             f"{zero:.1f} ps, so the run cannot show the loop acting")
    final, span, slope = tail(instants, errors)
    outside = np.flatnonzero(np.abs(errors - final) > PHASE_TOLERANCE)
    settled = instants[outside[-1] + 1] if len(outside) else instants[0]
    moved = (released - final) / (released - zero)

    lock_start = instants[-1 - REFERENCE_CYCLES]
    edges, counts = oscillator_cycles(time, columns["v(divided)"], difference, threshold, lock_start)
    outputs = discriminator_outputs(time, [columns["v(up_out)"], columns["v(dn_out)"]], threshold, lock_start)
    counts_ok = len(counts) >= REFERENCE_CYCLES - 1 and bool(np.all(counts == DIVIDE_RATIO))

    # A dead loop holds its phase within the span as well, so the phase must also have gone most of
    # the way to the SSPD's zero, ended near it and stopped drifting.
    locked = (span <= PHASE_TOLERANCE and counts_ok and outputs == 0 and moved >= MOVED_FRACTION
              and abs(final - zero) <= ZERO_BOUND and abs(slope) < DRIFT_LIMIT)

    # An open loop that the helper has parked at the edge of its dead zone can hold its phase just as
    # well, so a run that names the SSPD enable also needs it high over the whole lock window.
    if enable:
        enabled = bool(np.all(columns[enable.lower()][time >= lock_start] >= threshold))
        locked = locked and enabled

    figures = {
        "locked": int(locked),
        "phase_error_ps": float(final),
        "release_error_ps": float(released),
        "zero_ps": float(zero),
        "from_zero_ps": float(final - zero),
        "moved_pct": float(moved * 100),
        "drift_ppm": slope,
        "phase_span_ps": span,
        "settled_us": float((settled - release) * 1e6),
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
    parser.add_argument("--release", type=float, required=True, help="time in s at which the loop was released")
    parser.add_argument("--zero", type=float, required=True,
                        help="the SSPD's zero at this corner in ps, oscillator crossing after the sampling instant")
    parser.add_argument("--release-error", type=float, help="the phase error in ps that the bench set at release")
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
        columns = select(wrdata.read(arguments.waveforms, [], LockmeterError), signals, arguments.instance)
        vdd = arguments.vdd if arguments.vdd is not None else float(np.mean(columns["v(vdd)"]))
        if not vdd > 0:
            raise LockmeterError(f"vdd is {vdd:g} V")
        figures = assess(columns, vdd, arguments.release, arguments.zero, arguments.release_error,
                         arguments.supply, arguments.window, arguments.enable)
    except LockmeterError as error:
        print(f"lockmeter: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) and not math.isnan(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
