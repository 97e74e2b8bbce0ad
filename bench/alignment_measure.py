#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import wrdata

COLUMNS = ("time", "v(sample_clock)", "v(sb_p)", "v(sb_n)", "pump_current", "v(divided)", "v(pfd_reference)",
           "v(xref.edge_p)", "v(xref.edge_n)")
VCO_PERIOD = 312.5e-12
REFERENCE_PERIOD = 10e-9
EDGE_WINDOW = 200e-12  # the locked edge pair crosses this close to its sampling instant
NEIGHBOURS = 40e-12  # offsets that bracket the zero, and their PFD errors, lie this close


class BenchError(Exception):
    pass


def read_waves(path):
    """The bench's columns from its wrdata file."""
    return wrdata.read(path, COLUMNS, BenchError, least_rows=10)


def wrapped(difference):
    """A time difference taken modulo one VCO period, into -156.25 to +156.25 ps."""
    return difference - VCO_PERIOD * np.floor((difference + VCO_PERIOD / 2) / VCO_PERIOD)


def cycles(waves, start, vdd):
    """One record for each sampling instant after start with a whole reference period after it."""
    time = waves["time"]
    instants = wrdata.crossings(time, waves["v(sample_clock)"], vdd / 2, rising=False)
    instants = instants[(instants >= start) & (instants + 0.9 * REFERENCE_PERIOD <= time[-1])]
    if len(instants) < 3:
        raise BenchError(f"{len(instants)} sampling instants after {start:g} s, at least 3 are needed")
    tank = wrdata.crossings(time, waves["v(sb_p)"] - waves["v(sb_n)"], 0.0, rising=True)
    edges = wrdata.crossings(time, waves["v(xref.edge_p)"] - waves["v(xref.edge_n)"], 0.0, rising=True)
    references = wrdata.crossings(time, waves["v(pfd_reference)"], vdd / 2, rising=True)
    divided = wrdata.crossings(time, waves["v(divided)"], vdd / 2, rising=True)
    records = []
    for instant in instants:
        near = tank[np.abs(tank - instant) <= VCO_PERIOD / 2]
        edge = edges[np.abs(edges - instant) <= EDGE_WINDOW]
        reference = references[(references > instant) & (references < instant + REFERENCE_PERIOD / 2)]
        if len(near) != 1 or len(edge) != 1 or len(reference) == 0 or len(divided) == 0:
            raise BenchError(f"no single tank crossing, locked edge and pfd_reference edge at {instant:.4e} s")
        nearest = divided[np.argmin(np.abs(divided - reference[0]))]
        records.append({
            "offset": instant - near[0],
            "charge": wrdata.integral(time, waves["pump_current"], instant - 0.1 * REFERENCE_PERIOD,
                                      instant + 0.9 * REFERENCE_PERIOD),
            "replica": instant - edge[0],
            "error": float(wrapped(nearest - reference[0])),
        })
    return records


def zero(records):
    """The offset where the pump charge falls through zero, and the PFD error there.

    The stable lock point is where the charge falls as the tank crossing moves earlier, so it must
    fall, once, over the sweep."""
    ordered = sorted(records, key=lambda record: record["offset"])
    offsets = np.array([record["offset"] for record in ordered])
    charges = np.array([record["charge"] for record in ordered])
    errors = np.array([record["error"] for record in ordered])
    falls = np.nonzero((charges[:-1] > 0) & (charges[1:] <= 0))[0]
    rises = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if len(falls) != 1 or len(rises):
        raise BenchError(f"the pump charge does not fall through zero exactly once over offsets "
                         f"{offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
    i = falls[0]
    if offsets[i + 1] - offsets[i] > NEIGHBOURS or abs(errors[i + 1] - errors[i]) > NEIGHBOURS:
        raise BenchError("the cycles on either side of the zero are too far apart to interpolate")
    fraction = charges[i] / (charges[i] - charges[i + 1])
    return (float(offsets[i] + fraction * (offsets[i + 1] - offsets[i])),
            float(errors[i] + fraction * (errors[i + 1] - errors[i])))


def measure(waves, start, vdd):
    records = cycles(waves, start, vdd)
    sspd_zero, error = zero(records)
    replica = np.array([record["replica"] for record in records])
    return {
        "sspd_zero_ps": sspd_zero * 1e12,
        "replica_zero_ps": float(np.mean(replica)) * 1e12,
        "replica_spread_ps": float(np.ptp(replica)) * 1e12,
        "zero_gap_ps": (sspd_zero - float(np.mean(replica))) * 1e12,
        "pfd_error_ps": error * 1e12,
        "cycles": len(records),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="alignment figures from the waveforms of bench/alignment.sp")
    parser.add_argument("waves")
    parser.add_argument("--start", type=float, required=True, help="first sampling instant to use, s")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        figures = measure(read_waves(args.waves), args.start, args.vdd)
    except BenchError as error:
        print(f"Error: alignment_measure: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
