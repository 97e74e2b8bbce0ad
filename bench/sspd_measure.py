#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import wrdata

COLUMNS = ("time", "v(sample_clock)", "tank", "held", "pump", "v(sb_p)", "v(sb_n)", "v(enable)", "v(vctrl)",
           "v(tank_p)", "v(in_p)", "sspd_in", "v(precharge_check)", "v(vctrl_check)", "v(xlfc.zero)", "v(vmid_check)")
SUPPLIES = {
    "i_sampler_buffer": "sampler_buffer",
    "i_sampler_buffer_ref": "sampler_buffer_ref",
    "i_sspd": "sspd",
    "i_loop_filter": "loop_filter",
}
# Levels of the bench in their order: vctrl low, middle and high, then the smallest and the largest
# tank at middle vctrl, then the phase stepped over the unstable zero.
LEVELS = ("low", "mid", "high", "small", "large", "range")
BAND = 5e-3  # precharge has settled once both filter nodes stay this close to vmid
GUARD = 40e-12  # a tracked crossing closer than this to the sampling edge is bent by the switch turning off
FIT = 35e-12  # the gains are slopes at the zero of cubics fitted over offsets this close to it


class BenchError(Exception):
    pass


def read_waves(path):
    """The bench's columns from its wrdata file."""
    return wrdata.read(path, COLUMNS + tuple(SUPPLIES), BenchError, least_rows=10)


def resample(time, value, start, stop, points=400):
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, time, value)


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


def cycles(waves, start, vco_hz, vdd, level_time, level_span):
    """One record for each sampling instant (falling edge of sample_clock) after start, with the index of
    the level it falls in, counted in level_span from level_time."""
    time = waves["time"]
    vco = 1.0 / vco_hz
    instants = wrdata.crossings(time, waves["v(sample_clock)"], vdd / 2, rising=False)
    if len(instants) < 3:
        raise BenchError("fewer than three sampling instants")
    reference = float(np.median(np.diff(instants)))
    if level_span < reference:
        raise BenchError("a level is shorter than one reference period")
    tank_rising = wrdata.crossings(time, waves["tank"], 0.0, rising=True)
    held_rising = wrdata.crossings(time, waves["held"], 0.0, rising=True)
    buffer_rising = wrdata.crossings(time, waves["v(sb_p)"] - waves["v(sb_n)"], 0.0, rising=True)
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
        track = (time >= instant - 0.4 * reference) & (time <= instant)
        records.append({
            "instant": instant,
            "level": int(np.floor((instant - level_time) / level_span)),
            "slot": int(np.floor(np.mod(instant - level_time, level_span) / reference)),
            "amplitude": float(np.max(waves["tank"][track])) / 2,
            "offset": instant - near[0],
            "held": float(np.mean(resample(time, waves["held"], *hold)[1])),
            "current": float(np.mean(resample(time, waves["pump"], instant + 0.1 * reference, hold[1])[1])),
            "charge": wrdata.integral(time, waves["pump"], instant - 0.1 * reference, instant + 0.9 * reference),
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
    rises = wrdata.crossings(time, waves["v(precharge_check)"], vdd / 2, rising=True)
    falls = wrdata.crossings(time, waves["v(precharge_check)"], vdd / 2, rising=False)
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


def unstable_zero(offsets, averages, zero, period):
    """The phase after the stable zero where the average current rises back through zero, from points
    that lie between a quarter and three quarters of a period after it."""
    after = np.mod(np.asarray(offsets, float) - zero, period)
    order = np.argsort(after)
    x, y = after[order], np.asarray(averages, float)[order]
    if x[0] < period / 4 or x[-1] > 3 * period / 4:
        raise BenchError("the range level reaches outside the half period about the unstable zero")
    rises = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    falls = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if len(rises) != 1 or len(falls):
        raise BenchError(f"the average current does not rise through zero exactly once from "
                         f"{x[0] * 1e12:.0f} to {x[-1] * 1e12:.0f} ps after the zero")
    i = rises[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def measure(waves, start, vco_hz, vdd, tank_ohm, level_time, level_span):
    """Figures for each level (plain names at the middle one), the correct-sign range, the buffer, the
    loads, precharge and supplies."""
    records, reference = cycles(waves, start, vco_hz, vdd, level_time, level_span)
    levels = {}
    for index, name in enumerate(LEVELS):
        # The first sample of a level settles from the last one.
        inside = [r for r in records if r["level"] == index and r["slot"] > 0 and r["steady"]]
        if len(inside) < 3:
            raise BenchError(f"level {name} holds {len(inside)} usable samples")
        levels[name] = inside
    vctrl = [np.mean([r["vctrl"] for r in levels[name]]) for name in ("low", "mid", "high")]
    amplitude = [np.mean([r["amplitude"] for r in levels[name]]) for name in ("small", "mid", "large")]
    if not (vctrl[0] + 0.1 < vctrl[1] < vctrl[2] - 0.1 and amplitude[0] < 0.9 * amplitude[1] < 0.81 * amplitude[2]):
        raise BenchError("the levels do not step vctrl up from low to high and the tank up from small to large")
    per_level = {name: level_figures(levels[name], reference, vco_hz) for name in LEVELS[:5]}
    figures = {}
    for name in ("slope_mv_per_ps", "held_slope_mv_per_ps", "kpd_ua_per_rad", "offset_ps", "gm_us", "tp_ratio"):
        figures[name] = per_level["mid"][name]
        for level in ("low", "high", "small", "large"):
            figures[f"{name}_{level}"] = per_level[level][name]
    kpds = [abs(per_level[level]["kpd_ua_per_rad"]) for level in ("low", "mid", "high")]
    offsets = [per_level[level]["offset_ps"] for level in ("low", "mid", "high")]
    figures["kpd_spread_pct"] = (max(kpds) / min(kpds) - 1) * 100
    figures["offset_spread_ps"] = max(offsets) - min(offsets)
    slopes = [per_level[level]["held_slope_mv_per_ps"] for level in ("small", "mid", "large")]
    figures["slope_amplitude_spread_pct"] = (max(slopes) / min(slopes) - 1) * 100
    for value, suffix in zip(amplitude, ("_small", "", "_large")):
        figures[f"tank_amplitude_v{suffix}"] = float(value)
    figures["disabled_charge_fc"] = max(per_level[level]["disabled_charge_fc"] for level in LEVELS[:5])
    figures["kick_charge_fc"] = max(kick(waves, per_level[level]["quiet_instant"], reference)
                                    for level in ("low", "mid", "high")) * 1e15

    # The stable zero sits offset_ps after the tank crossing and sb_offset_ps after the buffer's.
    figures["buffer_delay_ps"] = float(np.mean([r["delay"] for r in levels["mid"]])) * 1e12
    figures["sb_offset_ps"] = figures["offset_ps"] - figures["buffer_delay_ps"]
    period = 1.0 / vco_hz
    ranged = [r for r in levels["range"] if r["enabled"]]
    unstable = unstable_zero([r["offset"] for r in ranged], [r["charge"] / reference for r in ranged],
                             figures["offset_ps"] * 1e-12, period)
    figures["correct_sign_high_ps"] = unstable * 1e12
    figures["correct_sign_low_ps"] = (unstable - period) * 1e12

    time = waves["time"]
    first = levels["mid"][0]["instant"]
    window = (first + 1e-9, first + 4e-9)
    side_p, side_n = resample(time, waves["v(sb_p)"], *window)[1], resample(time, waves["v(sb_n)"], *window)[1]
    figures["buffer_cm_v"] = float(np.mean(side_p + side_n) / 2)
    figures["buffer_swing_v"] = float(np.ptp(side_p) / 2)
    figures["buffer_diff_peak_v"] = float(np.max(side_p - side_n))
    # The tank phase moves early in the track phase, so the track window keeps to its last quarter.
    hold_start, track_start = first + 1e-9, first + 0.77 * reference
    tank_current = (waves["v(tank_p)"] - waves["v(in_p)"]) / tank_ohm
    figures["tank_load_ff"] = capacitance(time, tank_current, waves["v(in_p)"], hold_start, vco_hz) / 2 * 1e15
    figures["sspd_load_hold_ff"] = capacitance(time, waves["sspd_in"], waves["v(sb_p)"], hold_start, vco_hz) * 1e15
    figures["sspd_load_track_ff"] = capacitance(time, waves["sspd_in"], waves["v(sb_p)"], track_start, vco_hz) * 1e15

    figures.update(precharge(waves, vdd))

    first = records[0]["instant"]
    last = first + reference * np.floor((time[-1] - first) / reference)
    for column, block in SUPPLIES.items():
        current = wrdata.integral(time, waves[column], first, last) / (last - first)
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
    parser.add_argument("--level-time", type=float, required=True, help="start of the first level, s")
    parser.add_argument("--level-span", type=float, required=True, help="length of each level, s")
    args = parser.parse_args(argv)
    try:
        figures = measure(read_waves(args.waves), args.start, args.vco_hz, args.vdd, args.tank_ohm,
                          args.level_time, args.level_span)
    except BenchError as error:
        print(f"Error: sspd_measure: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
