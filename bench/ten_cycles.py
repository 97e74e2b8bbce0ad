#!/usr/bin/env python3
import numpy as np

import lockmeter
import pllrun
from pllrun import log

CYCLES = 10                 # in lock, for the count
STEP_CYCLES = 5             # after each phase step, for the sign
STEP = 20e-12               # the reference moves this much earlier, then as much later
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


def filter_moves(columns, first):
    """Change of the voltage on C1 over the last STEP_CYCLES of the locked cycles, and over each step."""
    period = pllrun.REFERENCE_PERIOD
    marks = [first + cycle * period for cycle in (CYCLES - STEP_CYCLES, CYCLES, CYCLES + STEP_CYCLES,
                                                 CYCLES + 2 * STEP_CYCLES)]
    values = np.interp(marks, columns["time"], columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"])
    return np.diff(values)


def main():
    corner = pllrun.Corner.from_environment()
    band, vctrl, gain = pllrun.tune(corner, log)
    loop = pllrun.Loop(corner, band, vctrl, logic=False)
    open_columns, edges = loop.settle_frequency(gain, log)

    # Started in lock: the sampler on its crossing and the SSPD already enabled, as the logic leaves it.
    first, _ = pllrun.alignment(open_columns, corner.vdd, edges, 0.0)
    later = schedule(first)
    stop = later[-1] + pllrun.REFERENCE_PERIOD
    data, cpu = loop.closed(edges, later, stop, "ten_cycles", PROBES, sspd_on=first - 1e-9)
    columns = pllrun.waveforms(data, PROBES)
    time = columns["time"]
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]

    in_lock = first + CYCLES * pllrun.REFERENCE_PERIOD
    inside = time <= in_lock
    _, counts = lockmeter.oscillator_cycles(time, columns["v(divided)"], difference, corner.vdd / 2, first)
    counts = counts[:CYCLES - 1]
    instants, errors = lockmeter.sampled_phase_error(time, columns["v(sample_clock)"], difference, corner.vdd / 2)
    held, late, early = filter_moves(columns, first)
    log(f"errors {np.round(errors[instants >= first], 1).tolist()} ps, counts {counts.tolist()}, C1 moved "
        f"{held * 1e3:.3f} / {late * 1e3:.3f} / {early * 1e3:.3f} mV, {cpu:.0f} s")

    # A late oscillator must raise the control voltage, an early one lower it, against the locked trend.
    figures = {
        "count_ok": int(len(counts) == CYCLES - 1 and bool(np.all(counts == pllrun.DIVIDE_RATIO))),
        "sign_ok": int(late > held > early),
        "late_mv": (late - held) * 1e3,
        "early_mv": (early - held) * 1e3,
        "pfd_residual_ps": pllrun.pfd_residual(columns, corner.vdd, first, in_lock) * 1e12,
        "outputs": lockmeter.discriminator_outputs(time[inside], [columns["v(up_out)"][inside],
                                                   columns["v(dn_out)"][inside]], corner.vdd / 2, first),
        "cpu_s": cpu,
    }
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("ten_cycles", main)
