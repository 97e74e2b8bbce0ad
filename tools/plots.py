#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import lockmeter  # noqa: E402
import wrdata  # noqa: E402

BAND = re.compile(r"^band (\d+): ([\d.]+) ([\d.]+) ([\d.]+) GHz", re.M)


def tuning_points(log):
    """{band: (f at 0.30 V, f at vdd/2, f at vdd - 0.30 V)} in GHz from a vco bench log."""
    found = {int(band): tuple(float(value) for value in rest) for band, *rest in BAND.findall(Path(log).read_text())}
    if sorted(found) != list(range(16)):
        raise SystemExit(f"{log}: the vco bench log does not hold all 16 bands")
    return found


def tuning(logs, corners, vdds, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for log, corner, vdd, style in zip(logs, corners, vdds, ("-", "--", ":")):
        points = tuning_points(log)
        controls = [0.30, vdd / 2, vdd - 0.30]
        for band, frequencies in points.items():
            axis.plot(controls, frequencies, style, color=plt.cm.viridis(band / 15), linewidth=1,
                      label=corner if band == 0 else None)
    axis.axhspan(3.12, 3.28, color="0.85", zorder=0, label="3.12 to 3.28 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("vco_core, 16 bands (schematic, bench vco)")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock(data, vdd, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = ["v(xpll.sample_clock)", "v(xpll.sb_p)", "v(xpll.sb_n)", "v(vctrl)", "v(sspd_enable)"]
    columns = wrdata.read(data, names, lockmeter.LockmeterError)
    time = columns["time"]
    difference = columns["v(xpll.sb_p)"] - columns["v(xpll.sb_n)"]
    instants, errors = lockmeter.sampled_phase_error(time, columns["v(xpll.sample_clock)"], difference, vdd / 2)
    enabled = time[columns["v(sspd_enable)"] > vdd / 2]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=110)
    upper.set_ylabel("sampled phase error (ps)")
    # The run is released about 50 ns in; before that the oscillator starts from its presets and the
    # nearest crossing wraps, so the phase is drawn from 45 ns on, on a scale that follows the run.
    shown = instants >= 45e-9
    instants, errors = instants[shown], errors[shown]
    span = max(25.0, float(np.max(np.abs(errors))) + 5.0)
    upper.set_ylim(-span, span)
    upper.plot(instants * 1e6, errors, ".", markersize=2)
    if len(enabled):
        upper.axvline(enabled[0] * 1e6, color="0.5", linewidth=0.8)
        upper.text(enabled[0] * 1e6, 0.8 * span, " SSPD enabled", fontsize=8)
    # The mean over each reference cycle, since the varactors put a 6.4 GHz ripple on vctrl.
    bins = np.floor(time / 10e-9).astype(int)
    counts = np.bincount(bins)
    used = counts > 0
    means = np.bincount(bins, weights=columns["v(vctrl)"])[used] / counts[used]
    lower.plot((np.arange(len(counts))[used] + 0.5) * 10e-3, means, linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    upper.set_title("whole loop on transistors, typical corner (schematic, bench loop)")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots: tuning curves from vco bench logs, "
                                                 "the lock transient from a loop bench waveform file.")
    sub = parser.add_subparsers(dest="plot", required=True)
    one = sub.add_parser("tuning")
    one.add_argument("--log", action="append", required=True, help="a vco bench run.log, one a corner")
    one.add_argument("--corner", action="append", required=True)
    one.add_argument("--vdd", action="append", type=float, required=True)
    one.add_argument("out")
    two = sub.add_parser("lock")
    two.add_argument("data", help="the loop bench's waveform file")
    two.add_argument("--vdd", type=float, required=True)
    two.add_argument("out")
    arguments = parser.parse_args(argv)
    if arguments.plot == "tuning":
        if not len(arguments.log) == len(arguments.corner) == len(arguments.vdd):
            parser.error("give a corner and a vdd for each log")
        tuning(arguments.log, arguments.corner, arguments.vdd, arguments.out)
    else:
        lock(arguments.data, arguments.vdd, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
