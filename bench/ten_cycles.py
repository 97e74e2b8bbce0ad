#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks       # noqa: E402
import lockmeter    # noqa: E402
import pllrun       # noqa: E402
from pllrun import log  # noqa: E402

CYCLES = 10                 # in lock, for the count
STEP_CYCLES = 5             # after each phase step, for the sign
STEP = 20e-12               # the reference moves this much earlier, then as much later
LEAST_MOVE = 0.5            # of the filter's move that the SSPD's measured gain predicts for each step
PROBES = [pllrun.PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)")] + [f"v(xpll.xlf.{pllrun.FILTER_NODE})"]


def schedule(first):
    """Reference edges: ten cycles on the lock point, then the oscillator crossing STEP after the
    sampling instant (a late oscillator), then STEP before it (an early one)."""
    period = pllrun.REFERENCE_PERIOD
    edges = [first + cycle * period for cycle in range(CYCLES)]
    edges += [first + cycle * period - STEP for cycle in range(CYCLES, CYCLES + STEP_CYCLES)]
    edges += [first + cycle * period + STEP for cycle in range(CYCLES + STEP_CYCLES, CYCLES + 2 * STEP_CYCLES)]
    return edges


def filter_moves(columns, first, c1, c2):
    """Change of the filter's charge, as volts on C1 and C2 together, over the last STEP_CYCLES of the
    locked cycles and over each step.

    The pump charges C2 at once and C1 through R with R x C2, about 40 ns, as long as a step, so the
    charge of both is read. vctrl is averaged over the nanosecond before each reference edge, where no
    pump runs, to drop the varactors' ripple.
    """
    period = pllrun.REFERENCE_PERIOD
    time = columns["time"]
    charges = []
    for cycle in (CYCLES - STEP_CYCLES, CYCLES, CYCLES + STEP_CYCLES, CYCLES + 2 * STEP_CYCLES):
        mark = first + cycle * period
        before = (time >= mark - 1e-9) & (time < mark)
        if np.count_nonzero(before) < 2:
            raise pllrun.RunError(f"no samples of vctrl in the nanosecond before {mark:g} s")
        held = np.interp(mark, time, columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"])
        charges.append((c1 * held + c2 * float(np.mean(columns["v(vctrl)"][before]))) / (c1 + c2))
    return np.diff(charges)


def expected_move(slope, gm, pump_ratio, capacitance):
    """Move of the filter's voltage over STEP_CYCLES for a STEP of phase error held open loop, V."""
    charge = slope * STEP * gm * pump_ratio * pllrun.REFERENCE_PERIOD
    return charge * STEP_CYCLES / capacitance


def sign_check(held, late, early, expected):
    """A late oscillator must raise the filter and an early one lower it, each against the locked trend and by
    at least LEAST_MOVE of the expected move; returns the verdict and both moves as shares of it."""
    if not expected > 0:
        raise pllrun.RunError(f"the expected move of C1 is {expected * 1e3:g} mV, not positive")
    raised, lowered = (late - held) / expected, (held - early) / expected
    return raised >= LEAST_MOVE and lowered >= LEAST_MOVE, raised, lowered


def main():
    corner = pllrun.Corner.from_environment()
    presets, bias = pllrun.parallel(lambda: pllrun.slow_nodes(corner), lambda: blocks.bias(corner))
    tuning = pllrun.tune(corner, log, presets)

    # The SSPD's gain and zero and the filter's capacitance at this corner, beside the open loop
    kicked = pllrun.startup_presets(corner, tuning.band, tuning.vctrl, presets)
    log(f"start-up kick: {', '.join(f'{node} {value:.4f} V' for node, value in kicked.items())} (run kick)")
    loop = pllrun.Loop(corner, tuning.band, tuning.vctrl, logic=False, presets={**presets, **kicked})
    sspd, loop_filter, (open_columns, edges) = pllrun.parallel(
        lambda: blocks.sspd(corner, tuning.tank.amplitude, tuning.vctrl),
        lambda: blocks.loop_filter(corner, bias, tuning.band, tuning.vctrl),
        lambda: loop.settle_frequency(tuning.gain, log))
    expected = expected_move(sspd.slope, sspd.gm, sspd.pump_ratio, loop_filter.c1 + loop_filter.c2)
    log(f"SSPD zero {sspd.zero_buffer * 1e12:.1f} ps at the buffer, slope {sspd.slope * 1e-9:.2f} mV/ps, "
        f"G_m {sspd.gm * 1e6:.2f} uS, T_p/T_ref {sspd.pump_ratio:.3f}, C1 {loop_filter.c1 * 1e12:.1f} pF, "
        f"C2 {loop_filter.c2 * 1e12:.2f} pF: a {STEP * 1e12:g} ps step moves the filter {expected * 1e3:.3f} mV "
        f"over {STEP_CYCLES} cycles (SSPD phase sweep and filter impedance)")

    # Started in lock: the sampler on the SSPD's zero and the SSPD already enabled, as the logic leaves it.
    first, _ = pllrun.alignment(open_columns, corner.vdd, edges, sspd.zero_buffer)
    later = schedule(first)
    stop = later[-1] + pllrun.REFERENCE_PERIOD
    data = loop.closed(edges, later, stop, "ten_cycles", PROBES, sspd_on=first - 1e-9)
    columns = pllrun.waveforms(data, PROBES)
    time = columns["time"]
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]

    in_lock = first + CYCLES * pllrun.REFERENCE_PERIOD
    inside = time <= in_lock
    _, counts = lockmeter.oscillator_cycles(time, columns["v(divided)"], difference, corner.vdd / 2, first)
    counts = counts[:CYCLES - 1]
    instants, errors = lockmeter.sampled_phase_error(time, columns["v(sample_clock)"], difference, corner.vdd / 2)
    held, late, early = filter_moves(columns, first, loop_filter.c1, loop_filter.c2)
    ok, raised, lowered = sign_check(held, late, early, expected)
    log(f"ten_cycles figures from run ten_cycles ({corner.name}): errors "
        f"{np.round(errors[instants >= first], 1).tolist()} ps, counts {counts.tolist()}, filter moved "
        f"{held * 1e3:.3f} / {late * 1e3:.3f} / {early * 1e3:.3f} mV")

    figures = {
        "count_ok": int(len(counts) == CYCLES - 1 and bool(np.all(counts == pllrun.DIVIDE_RATIO))),
        "sign_ok": int(ok),
        "late_mv": (late - held) * 1e3,
        "early_mv": (early - held) * 1e3,
        "expected_mv": expected * 1e3,
        "late_share": raised,
        "early_share": lowered,
        "pfd_residual_ps": pllrun.pfd_residual(columns, corner.vdd, first, in_lock) * 1e12,
        "outputs": lockmeter.discriminator_outputs(time[inside], [columns["v(up_out)"][inside],
                                                   columns["v(dn_out)"][inside]], corner.vdd / 2, first),
        "cpu_s": pllrun.cpu_total(),
    }
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("ten_cycles", main)
