#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks       # noqa: E402
import lockmeter    # noqa: E402
import pllrun       # noqa: E402
from pllrun import log  # noqa: E402

# Four cycles in lock give one cycle for the start and a three-cycle trend of the filter, as long as each
# step, so the trend and both steps are read over windows of the same length.
CYCLES = 4                  # in lock
STEP_CYCLES = 3             # after each phase step
TOTAL_CYCLES = CYCLES + 2 * STEP_CYCLES
STEP = 20e-12               # the reference moves this much earlier, then as much later
LEAST_MOVE = 0.5            # of the filter's move that the SSPD's measured gain predicts for each step
# The slow nodes start from the quiet run, so the pre-roll only has to start the oscillator and settle the
# reference buffer. The alignment reads the delays of the last pre-roll edge, and at the second edge the
# sampling instant is still 5 ps early and pfd_reference 50 ps late (typical), so three edges are kept.
PREROLL = 30e-9
FREQUENCY_WINDOW = 10e-9    # last part of the open run that gives its frequency
TRIM_LIMIT = 150e-6         # of the open loop against 3.2 GHz, beyond which vctrl is trimmed once
PROBES = [pllrun.PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)")] + [f"v(xpll.xlf.{pllrun.FILTER_NODE})"]


def schedule(first):
    """Reference edges: CYCLES on the lock point, then the oscillator crossing STEP after the sampling
    instant (a late oscillator), then STEP before it (an early one)."""
    period = pllrun.REFERENCE_PERIOD
    shifts = [0.0] * CYCLES + [-STEP] * STEP_CYCLES + [STEP] * STEP_CYCLES
    return [first + cycle * period + shift for cycle, shift in enumerate(shifts)]


def window_marks(first):
    """Reference edges that bound the trend in lock, the late step and the early step."""
    period = pllrun.REFERENCE_PERIOD
    return [first + cycle * period for cycle in (CYCLES - STEP_CYCLES, CYCLES, CYCLES + STEP_CYCLES, TOTAL_CYCLES)]


def filter_moves(columns, first, c1, c2):
    """Change of the filter's charge, as volts on C1 and C2 together, over the last STEP_CYCLES in lock
    and over each step.

    The pump charges C2 at once and C1 through R with R x C2, about 40 ns, longer than a step, so the
    charge of both is read. vctrl is averaged over the nanosecond before each reference edge, where no
    pump runs, to drop the varactors' ripple.
    """
    time = columns["time"]
    charges = []
    for mark in window_marks(first):
        before = (time >= mark - 1e-9) & (time < mark)
        if np.count_nonzero(before) < 2 or time[-1] < mark - pllrun.STEP:
            raise pllrun.RunError(f"no samples of vctrl in the nanosecond before {mark:g} s")
        held = np.interp(mark, time, columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"])
        charges.append((c1 * held + c2 * float(np.mean(columns["v(vctrl)"][before]))) / (c1 + c2))
    return np.diff(charges)


def expected_move(slope, gm, pump_ratio, capacitance, cycles=STEP_CYCLES):
    """Move of the filter's voltage over cycles for a STEP of phase error held open loop, V."""
    charge = slope * STEP * gm * pump_ratio * pllrun.REFERENCE_PERIOD
    return charge * cycles / capacitance


def sign_check(held, late, early, expected):
    """A late oscillator must raise the filter and an early one lower it, each against the trend in lock and
    by at least LEAST_MOVE of the expected move; returns the verdict and both moves as shares of it."""
    if not expected > 0:
        raise pllrun.RunError(f"the expected move of the filter is {expected * 1e3:g} mV, not positive")
    if not all(np.isfinite([held, late, early])):
        raise pllrun.RunError(f"the filter moved {held!r} / {late!r} / {early!r} V")
    raised, lowered = (late - held) / expected, (held - early) / expected
    return raised >= LEAST_MOVE and lowered >= LEAST_MOVE, raised, lowered


def count_check(counts):
    """Every divided cycle of the run, the steps included, must hold DIVIDE_RATIO oscillator cycles. A 20 ps
    step is a sixteenth of an oscillator period, so it cannot change a count."""
    counts = np.asarray(counts)[:TOTAL_CYCLES - 1]
    return len(counts) == TOTAL_CYCLES - 1 and bool(np.all(counts == pllrun.DIVIDE_RATIO))


def open_loop(loop, gain):
    """The open run that alignment reads, with one trim of vctrl where it settles over TRIM_LIMIT off.

    Loop.settle_frequency always runs the 50 ns pre-roll and may trim twice, so this one runs PREROLL.
    """
    for attempt in range(2):
        name = f"open_{attempt}"
        columns, edges = loop.open(name, preroll=PREROLL)
        found, vctrl = pllrun.open_frequency(columns, FREQUENCY_WINDOW)
        settled = found + gain * (pllrun.settled_control(columns) - vctrl)
        error = settled / pllrun.TARGET_FREQUENCY - 1
        log(f"open loop {attempt}: preset {loop.vctrl:.4f} V, {found / 1e9:.6f} GHz at vctrl {vctrl:.4f} V, "
            f"{settled / 1e9:.6f} GHz once vctrl reaches C1, {error * 1e6:+.1f} ppm (run {name})")
        if abs(error) <= TRIM_LIMIT:
            return columns, edges, error
        if attempt == 0:
            loop.vctrl -= error * pllrun.TARGET_FREQUENCY / gain
    if abs(error) > pllrun.ACCEPTED_ERROR:
        raise pllrun.RunError(f"the open loop stays {error:+.2e} off 3.2 GHz after its trim, too far to start in lock")
    return columns, edges, error


# PRIORITY
# Of the long runs in the CI, ten_cycles has the most time to spare (it ended at 3,140 s where the loop
# bench's last corner ended at 5,690 s, CI run on a clean clone of 2026-12-24), so its runs yield the
# cores to the loop and settling runs while more runs are ready than there are cores.
NICENESS = 5


def main():
    return pllrun.in_background(ten_cycles, NICENESS)


def ten_cycles():
    corner = pllrun.Corner.from_environment()
    presets, bias = pllrun.parallel(lambda: pllrun.slow_nodes(corner), lambda: blocks.bias(corner))
    tuning = pllrun.tune(corner, log, presets)

    # SSPD, FILTER AND OPEN LOOP
    # The loop bench's start run is left out, because this run starts in lock and lasts ten cycles. The
    # oscillator's start-up drift is a slow walk that the SSPD follows, and the trend in lock takes it out
    # of both steps.
    loop = pllrun.Loop(corner, tuning.band, tuning.vctrl, logic=False, presets=presets)
    sspd, loop_filter, (open_columns, edges, error) = pllrun.parallel(
        lambda: blocks.sspd(corner, tuning.tank.amplitude, tuning.vctrl),
        lambda: blocks.loop_filter(corner, bias, tuning.band, tuning.vctrl),
        lambda: open_loop(loop, tuning.gain))
    expected = expected_move(sspd.slope, sspd.gm, sspd.pump_ratio, loop_filter.c1 + loop_filter.c2)
    log(f"SSPD zero {sspd.zero_buffer * 1e12:.1f} ps at the buffer, slope {sspd.slope * 1e-9:.2f} mV/ps, "
        f"G_m {sspd.gm * 1e6:.2f} uS, T_p/T_ref {sspd.pump_ratio:.3f}, C1 {loop_filter.c1 * 1e12:.1f} pF, "
        f"C2 {loop_filter.c2 * 1e12:.2f} pF: a {STEP * 1e12:g} ps step moves the filter {expected * 1e3:.3f} mV "
        f"over {STEP_CYCLES} cycles (SSPD phase sweep and filter impedance)")

    # TEN CYCLES
    # Started in lock: the sampler on the SSPD's zero and the SSPD already enabled, as the logic leaves it.
    first, _ = pllrun.alignment(open_columns, corner.vdd, edges, sspd.zero_buffer)
    later = schedule(first)
    stop = first + TOTAL_CYCLES * pllrun.REFERENCE_PERIOD
    data = loop.closed(edges, later, stop, "ten_cycles", PROBES, sspd_on=first - 1e-9)
    columns = pllrun.waveforms(data, PROBES)
    time = columns["time"]
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]

    in_lock = first + CYCLES * pllrun.REFERENCE_PERIOD
    inside = time <= in_lock
    _, counts = lockmeter.oscillator_cycles(time, columns["v(divided)"], difference, corner.vdd / 2, first)
    instants, errors = lockmeter.sampled_phase_error(time, columns["v(sample_clock)"], difference, corner.vdd / 2)
    held, late, early = filter_moves(columns, first, loop_filter.c1, loop_filter.c2)
    ok, raised, lowered = sign_check(held, late, early, expected)
    log(f"ten_cycles figures from run ten_cycles ({corner.name}): errors "
        f"{np.round(errors[instants >= first], 1).tolist()} ps, counts {counts.tolist()}, filter moved "
        f"{held * 1e3:.3f} / {late * 1e3:.3f} / {early * 1e3:.3f} mV")

    # CPU
    # blocks.sspd and blocks.loop_filter run ngspice through their own decks, so every child process
    # counts, and the ledger of pllrun is logged beside it.
    cpu = pllrun.children_cpu()
    log(f"CPU: {cpu:.1f} s in all child processes, {pllrun.cpu_total():.1f} s in {len(pllrun.LEDGER)} ngspice runs")

    figures = {
        "count_ok": int(count_check(counts)),
        "sign_ok": int(ok),
        "late_mv": (late - held) * 1e3,
        "early_mv": (early - held) * 1e3,
        "expected_mv": expected * 1e3,
        "late_share": raised,
        "early_share": lowered,
        "pfd_residual_ps": pllrun.pfd_residual(columns, corner.vdd, first, in_lock) * 1e12,
        "outputs": lockmeter.discriminator_outputs(time[inside], [columns["v(up_out)"][inside],
                                                   columns["v(dn_out)"][inside]], corner.vdd / 2, first),
        "open_error_ppm": error * 1e6,
        "cpu_s": cpu,
    }
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("ten_cycles", main)
