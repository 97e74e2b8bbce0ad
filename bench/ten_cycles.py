#!/usr/bin/env python3
import sys

import numpy as np

import lockmeter
import pllrun

CYCLES = 10
OFFSETS = {"zero": 0.0, "late": 20e-12, "early": -20e-12}     # oscillator crossing after the sampling instant
PROBES = [pllrun.PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)")] + [f"v(xpll.xlf.{pllrun.FILTER_NODE})"]


def log(text):
    print(text, file=sys.stderr, flush=True)


def filter_change(columns, start, stop):
    """Change of the voltage on C1 between the first and the last sample of the window."""
    values = columns[f"v(xpll.xlf.{pllrun.FILTER_NODE})"]
    time = columns["time"]
    return float(np.interp(stop, time, values) - np.interp(start, time, values))


def main():
    corner = pllrun.Corner.from_environment()
    band, vctrl, gain = pllrun.tune(corner, log)
    loop = pllrun.Loop(corner, band, vctrl, logic=False)
    open_columns, edges = loop.settle_frequency(gain, log)

    figures, changes = {}, {}
    for name, offset in OFFSETS.items():
        first, _ = pllrun.alignment(open_columns, corner.vdd, edges, offset)
        stop = first + (CYCLES + 0.5) * pllrun.REFERENCE_PERIOD
        data, cpu = loop.closed(edges, first, stop, f"ten_{name}", PROBES, sspd_on=first - 1e-9)
        columns = pllrun.waveforms(data, PROBES)
        time = columns["time"]
        difference = columns["v(sb_p)"] - columns["v(sb_n)"]
        _, counts = lockmeter.oscillator_cycles(time, columns["v(divided)"], difference, corner.vdd / 2, first)
        instants, errors = lockmeter.sampled_phase_error(time, columns["v(sample_clock)"], difference, corner.vdd / 2)
        start = instants[instants >= first][0]
        changes[name] = filter_change(columns, start, stop)
        log(f"{name}: first error {errors[instants >= first][0]:.1f} ps, counts {counts.tolist()}, "
            f"C1 moved {changes[name] * 1e3:.3f} mV, {cpu:.0f} s")
        if name == "zero":
            figures["count_ok"] = int(len(counts) >= CYCLES - 1 and bool(np.all(counts == pllrun.DIVIDE_RATIO)))
            figures["pfd_residual_ps"] = pllrun.pfd_residual(columns, corner.vdd, first) * 1e12
            figures["outputs"] = lockmeter.discriminator_outputs(
                time, [columns["v(up_out)"], columns["v(dn_out)"]], corner.vdd / 2, first)

    # A late crossing must raise the control voltage against the run that starts on the point.
    figures["sign_ok"] = int(changes["late"] > changes["zero"] > changes["early"])
    figures["late_mv"] = (changes["late"] - changes["zero"]) * 1e3
    figures["early_mv"] = (changes["early"] - changes["zero"]) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (pllrun.RunError, lockmeter.LockmeterError) as error:
        log(f"ten_cycles: {error}")
        sys.exit(2)
