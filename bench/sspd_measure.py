#!/usr/bin/env python3
import argparse
import sys

import numpy as np

COLUMNS = ("time", "v(sample_clock)", "tank", "held", "pump", "v(sb_p)", "v(sb_n)", "v(enable)", "v(vctrl)",
           "v(tank_p)", "v(in_p)", "sspd_in", "v(precharge_check)", "v(vctrl_check)", "v(xlfc.zero)", "v(vmid_check)")
SUPPLIES = {
    "i_sampler_buffer": "sampler_buffer",
    "i_sampler_buffer_ref": "sampler_buffer_ref",
    "i_sspd": "sspd",
    "i_loop_filter": "loop_filter",
}
LEVELS = ("low", "mid", "high")
BAND = 5e-3  # precharge has settled once both filter nodes stay this close to vmid
GUARD = 40e-12  # a tracked crossing closer than this to the sampling edge is bent by the switch turning off
FIT = 35e-12  # the gains are slopes at the zero of cubics fitted over offsets this close to it


class BenchError(Exception):
    pass


def read_waves(path):
    """{column: array} from a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values under {len(names)} names")
    waves = dict(zip(names, data.T))
    missing = [name for name in COLUMNS + tuple(SUPPLIES) if name not in waves]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return waves


def crossings(time, value, level, rising):
    """Times where value passes level in one direction, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resample(time, value, start, stop, points=400):
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, time, value)


def charge(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def slope_at(time, value, at, half=3e-12):
    """dv/dt of a straight line through the waveform from at - half to at + half."""
    grid, v = resample(time, value, at - half, at + half, 13)
    return float(np.polyfit(grid, v, 1)[0])


def phasor(time, value, start, hz, periods=7):
    """Complex amplitude at hz over whole periods from start."""
    grid, v = resample(time, value, start, start + periods / hz, 100 * periods)
    return 2 * np.mean(v * np.exp(-2j * np.pi * hz * grid))


def capacitance(time, current, voltage, start, hz):
    """Capacitance that draws current from voltage at hz (current flowing into the load)."""
    admittance = phasor(time, current, start, hz) / phasor(time, voltage, start, hz)
    return float(admittance.imag / (2 * np.pi * hz))


def cycles(waves, start, vco_hz, vdd):
    """One record for each sampling instant (falling edge of sample_clock) after start."""
    time = waves["time"]
    vco = 1.0 / vco_hz
    instants = crossings(time, waves["v(sample_clock)"], vdd / 2, rising=False)
    if len(instants) < 3:
        raise BenchError("fewer than three sampling instants")
    reference = float(np.median(np.diff(instants)))
    tank_rising = crossings(time, waves["tank"], 0.0, rising=True)
    held_rising = crossings(time, waves["held"], 0.0, rising=True)
    buffer_rising = crossings(time, waves["v(sb_p)"] - waves["v(sb_n)"], 0.0, rising=True)
    records = []
    for instant in instants:
        if instant < start or instant + 0.9 * reference > time[-1]:
            continue
        near = tank_rising[np.abs(tank_rising - instant) <= vco / 2]
        tracked = held_rising[(held_rising > instant - 2 * vco) & (held_rising < instant - GUARD)]
        later = tank_rising[tank_rising > instant + 0.1 * reference]
        if len(near) != 1 or len(tracked) == 0 or len(later) == 0:
            raise BenchError(f"no single tank crossing or tracked crossing near the instant at {instant:.4e} s")
        output = buffer_rising[buffer_rising > later[0]]
        if len(output) == 0 or output[0] - later[0] > vco / 2:
            raise BenchError(f"the buffer output does not follow the tank crossing at {later[0]:.4e} s")
        level = waves["v(vctrl)"][(time >= instant - reference) & (time <= instant + 0.9 * reference)]
        enable = waves["v(enable)"][(time >= instant - 0.1 * reference) & (time <= instant + 0.9 * reference)]
        hold = (instant + 0.5e-9, instant + 0.4 * reference)
        records.append({
            "instant": instant,
            "offset": instant - near[0],
            "held": float(np.mean(resample(time, waves["held"], *hold)[1])),
            "current": float(np.mean(resample(time, waves["pump"], instant + 0.1 * reference, hold[1])[1])),
            "charge": charge(time, waves["pump"], instant - 0.1 * reference, instant + 0.9 * reference),
            "slope": slope_at(time, waves["held"], tracked[-1]),
            "delay": output[0] - later[0],
            "vctrl": float(np.mean(level)),
            "steady": float(np.ptp(level)) < 1e-3,
            "enabled": bool(np.all(enable > vdd / 2)),
            "disabled": bool(np.all(enable < vdd / 2)),
        })
    if not records:
        raise BenchError("no sampling instant after the settling time")
    return records, reference


def zero_crossing(offsets, currents):
    """The offset where the average current falls through zero. kpd is negative, so it must fall, once."""
    order = np.argsort(offsets)
    x, y = np.asarray(offsets, float)[order], np.asarray(currents, float)[order]
    falls = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    rises = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(falls) != 1 or len(rises):
        raise BenchError(f"the average current does not fall through zero exactly once over offsets "
                         f"{x[0] * 1e12:.0f} to {x[-1] * 1e12:.0f} ps")
    i = falls[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def level_figures(records, reference, vco_hz):
    enabled = [r for r in records if r["enabled"]]
    if len(enabled) < 3:
        raise BenchError(f"only {len(enabled)} enabled cycles at vctrl {records[0]['vctrl']:.3f} V")
    offsets = np.array([r["offset"] for r in enabled])
    averages = np.array([r["charge"] / reference for r in enabled])
    offset = zero_crossing(offsets, averages)
    near = np.abs(offsets - offset) <= FIT
    if np.count_nonzero(near) < 5:
        raise BenchError(f"fewer than five offsets within {FIT * 1e12:.0f} ps of the zero")
    held = np.array([r["held"] for r in enabled])
    currents = np.array([r["current"] for r in enabled])
    shifted = offsets[near] - offset
    average_fit = np.polynomial.Polynomial.fit(shifted, averages[near], 3).convert()
    roots = [root.real for root in average_fit.roots() if abs(root.imag) < 1e-15 and abs(root.real) < FIT]
    if roots:
        shift = min(roots, key=abs)
        offset, shifted = offset + shift, shifted - shift
        average_fit = np.polynomial.Polynomial.fit(shifted, averages[near], 3).convert()
    per_second = average_fit.deriv()(0.0)
    gain = np.polynomial.Polynomial.fit(shifted, held[near], 3).convert().deriv()(0.0)
    gm = np.polyfit(held[near], currents[near], 1)[0]
    kpd = per_second / (2 * np.pi * vco_hz)
    per_volt = per_second / gain
    disabled = [abs(r["charge"]) for r in records if r["disabled"]]
    if not disabled:
        raise BenchError(f"no disabled cycle at vctrl {records[0]['vctrl']:.3f} V")
    quiet = min(enabled, key=lambda r: abs(r["charge"]))
    return {
        "slope_mv_per_ps": float(np.mean([r["slope"] for r in enabled])) * 1e-9,
        "held_slope_mv_per_ps": float(gain) * 1e-9,
        "kpd_ua_per_rad": float(kpd) * 1e6,
        "offset_ps": offset * 1e12,
        "gm_us": float(-gm) * 1e6,
        "tp_ratio": float(per_volt / gm),
        "disabled_charge_fc": max(disabled) * 1e15,
        "quiet_instant": quiet["instant"],
    }


def kick(waves, instant, reference):
    """Peak-to-peak of the charge delivered within one period, from its start."""
    grid, current = resample(waves["time"], waves["pump"], instant - 0.1 * reference, instant + 0.9 * reference, 20000)
    delivered = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
    return float(np.ptp(delivered))


def precharge(waves, vdd):
    """Settling of an empty loop filter while precharge is high, its error, and the step when it is released."""
    time = waves["time"]
    rises = crossings(time, waves["v(precharge_check)"], vdd / 2, rising=True)
    falls = crossings(time, waves["v(precharge_check)"], vdd / 2, rising=False)
    if len(rises) == 0 or not np.any(falls > rises[0]):
        raise BenchError("precharge_check is not raised and released")
    rise, fall = rises[0], falls[falls > rises[0]][0]
    if fall + 60e-9 > time[-1] or fall - rise < 40e-9:
        raise BenchError("the precharge window or the time after it is too short")
    held = (fall - 20e-9, fall)
    target = np.mean(resample(time, waves["v(vmid_check)"], *held)[1])
    inside = (time >= rise) & (time <= fall)
    away = np.zeros(np.count_nonzero(inside), bool)
    for node in ("v(vctrl_check)", "v(xlfc.zero)"):
        away |= np.abs(waves[node][inside] - target) > BAND
    if away[-1]:
        raise BenchError("the loop filter is still away from vmid when precharge is released")
    last = time[inside][np.nonzero(away)[0][-1]] if np.any(away) else rise
    level = np.mean(resample(time, waves["v(vctrl_check)"], *held)[1])
    after = np.mean(resample(time, waves["v(vctrl_check)"], fall + 40e-9, fall + 60e-9)[1])
    return {
        "precharge_settle_ns": (last - rise) * 1e9,
        "precharge_error_mv": (level - target) * 1e3,
        "release_step_mv": (after - level) * 1e3,
    }


def measure(waves, start, vco_hz, vdd, tank_ohm):
    """Figures for each vctrl level (plain names at the middle one), the buffer, the loads, precharge and supplies."""
    records, reference = cycles(waves, start, vco_hz, vdd)
    levels = {}
    for record in records:
        if record["steady"]:
            levels.setdefault(round(record["vctrl"], 2), []).append(record)
    if len(levels) != 3:
        raise BenchError(f"expected three vctrl levels, found {sorted(levels)}")
    per_level = {name: level_figures(levels[key], reference, vco_hz) for name, key in zip(LEVELS, sorted(levels))}
    figures = {}
    for name in ("slope_mv_per_ps", "held_slope_mv_per_ps", "kpd_ua_per_rad", "offset_ps", "gm_us", "tp_ratio"):
        figures[name] = per_level["mid"][name]
        for level in ("low", "high"):
            figures[f"{name}_{level}"] = per_level[level][name]
    kpds = [abs(per_level[level]["kpd_ua_per_rad"]) for level in LEVELS]
    offsets = [per_level[level]["offset_ps"] for level in LEVELS]
    figures["kpd_spread_pct"] = (max(kpds) / min(kpds) - 1) * 100
    figures["offset_spread_ps"] = max(offsets) - min(offsets)
    figures["disabled_charge_fc"] = max(per_level[level]["disabled_charge_fc"] for level in LEVELS)
    figures["kick_charge_fc"] = max(kick(waves, per_level[level]["quiet_instant"], reference) for level in LEVELS) * 1e15

    time = waves["time"]
    steady = [r for r in records if r["steady"]]
    figures["buffer_delay_ps"] = float(np.mean([r["delay"] for r in steady])) * 1e12
    window = (steady[0]["instant"] + 1e-9, steady[0]["instant"] + 4e-9)
    side_p, side_n = resample(time, waves["v(sb_p)"], *window)[1], resample(time, waves["v(sb_n)"], *window)[1]
    figures["buffer_cm_v"] = float(np.mean(side_p + side_n) / 2)
    figures["buffer_swing_v"] = float(np.ptp(side_p) / 2)
    figures["buffer_diff_peak_v"] = float(np.max(side_p - side_n))
    # The tank phase moves early in the track phase, so the track window keeps to its last quarter.
    hold_start, track_start = steady[0]["instant"] + 1e-9, steady[0]["instant"] + 0.77 * reference
    tank_current = (waves["v(tank_p)"] - waves["v(in_p)"]) / tank_ohm
    figures["tank_load_ff"] = capacitance(time, tank_current, waves["v(in_p)"], hold_start, vco_hz) / 2 * 1e15
    figures["sspd_load_hold_ff"] = capacitance(time, waves["sspd_in"], waves["v(sb_p)"], hold_start, vco_hz) * 1e15
    figures["sspd_load_track_ff"] = capacitance(time, waves["sspd_in"], waves["v(sb_p)"], track_start, vco_hz) * 1e15

    figures.update(precharge(waves, vdd))

    first = records[0]["instant"]
    last = first + reference * np.floor((time[-1] - first) / reference)
    for column, block in SUPPLIES.items():
        current = charge(time, waves[column], first, last) / (last - first)
        figures[f"current_{block}_ua"] = current * 1e6
        figures[f"power_{block}_mw"] = current * vdd * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-detector figures from the waveforms of bench/sspd.sp")
    parser.add_argument("waves")
    parser.add_argument("--start", type=float, required=True, help="first sampling instant to use, s")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vco-hz", type=float, default=3.2e9)
    parser.add_argument("--tank-ohm", type=float, default=100.0)
    args = parser.parse_args(argv)
    try:
        figures = measure(read_waves(args.waves), args.start, args.vco_hz, args.vdd, args.tank_ohm)
    except BenchError as error:
        print(f"Error: sspd_measure: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
