from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

import lockmeter
import loop_model
import wrdata

TARGET_FREQUENCY = 3.2e9
REFERENCE_PERIOD = 10e-9
EDGE_PERIODS = 2                    # whole tank periods before a window that give its starting voltages
RELEASE_CYCLES = 2                  # first cycles with the SSPD on, each read against the later ones
LEAST_ROWS = 8                      # fewer rows than this fit nothing
SAME_POINT = 1e-12                  # s, a sweep record this close to the one before it repeats its point
LAG_TIMES = np.geomspace(5e-9, 400e-9, 81)

# One row a reference cycle, in this order in the table file.
COLUMNS = ("cycle", "time_ns", "sspd_on", "error_ps", "sspd_fc", "fll_fc", "vctrl_v", "c1_v", "frequency_ppm",
           "window_ns", "vctrl_start_v", "c1_start_v")


class IdentifyError(Exception):
    pass


# CYCLES OF THE CLOSED RUN

def cycle_rows(time, tank, instants, errors, sspd_current, fll_current, vctrl, c1, enabled, release):
    """One row a reference cycle, from each sampling instant to the next.

    Each window runs between the last rising tank crossings before the two instants, so it holds whole
    tank periods and the ripple at twice the tank frequency drops out of every charge and mean. The
    sampler's kick at the instant then falls inside the window that it starts. The starting voltages
    are read over EDGE_PERIODS whole periods before the window, where the pumps are off, except C1,
    which is taken at the window's start.
    """
    time = np.asarray(time, float)
    instants, errors = np.asarray(instants, float), np.asarray(errors, float)
    series = [np.asarray(values, float) for values in (tank, sspd_current, fll_current, vctrl, c1)]
    if any(values.shape != time.shape for values in series):
        raise IdentifyError("the closed run's probes differ in length from its time")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(values)) for values in series):
        raise IdentifyError("a probe of the closed run is not finite")
    if instants.shape != errors.shape or len(instants) < 2:
        raise IdentifyError(f"{len(instants)} sampling instants with {len(errors)} errors, two or more are needed")
    tank, sspd_current, fll_current, vctrl, c1 = series
    crossings = lockmeter.crossings(time, tank, 0.0, rising=True)
    starts = np.searchsorted(crossings, instants) - 1
    if len(crossings) == 0 or starts[0] < EDGE_PERIODS:
        raise IdentifyError("the tank does not run for a whole window before the first sampling instant")
    if np.any(np.diff(starts) < 1):
        raise IdentifyError("two sampling instants share a tank period")

    rows = []
    for cycle in range(len(instants) - 1):
        first, last = starts[cycle], starts[cycle + 1]
        start, stop = crossings[first], crossings[last]
        length = stop - start
        edge = crossings[first - EDGE_PERIODS]
        rows.append((
            cycle,
            (instants[cycle] - release) * 1e9,
            float(instants[cycle] > enabled),
            errors[cycle] * 1e12,
            wrdata.integral(time, sspd_current, start, stop) * 1e15,
            wrdata.integral(time, fll_current, start, stop) * 1e15,
            wrdata.integral(time, vctrl, start, stop) / length,
            wrdata.integral(time, c1, start, stop) / length,
            ((last - first) / length / TARGET_FREQUENCY - 1) * 1e6,
            length * 1e9,
            wrdata.integral(time, vctrl, edge, start) / (start - edge),
            float(np.interp(start, time, c1)),
        ))
    return {name: np.array(column, float) for name, column in zip(COLUMNS, zip(*rows))}


def write_table(path, rows):
    lines = [" ".join(f"{name:>17}" for name in COLUMNS)]
    for index in range(len(rows["cycle"])):
        lines.append(" ".join(f"{rows[name][index]:17.10g}" for name in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The rows of a table file; a missing, short, garbled or reordered one raises."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as failure:
        raise IdentifyError(f"cannot read {path}: {failure.strerror or failure}") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise IdentifyError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise IdentifyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != len(COLUMNS) or not np.all(np.isfinite(row)):
            raise IdentifyError(f"{path}:{number}: {len(row)} values, {len(COLUMNS)} finite ones are needed")
        values.append(row)
    if len(values) < LEAST_ROWS:
        raise IdentifyError(f"{path}: {len(values)} rows, {LEAST_ROWS} are needed")
    return {name: np.array(column) for name, column in zip(COLUMNS, zip(*values))}


def row_text(rows, index):
    return (f"cycle {rows['cycle'][index]:3.0f} {'on ' if rows['sspd_on'][index] else 'off'} "
            f"{rows['time_ns'][index]:7.2f} ns: error {rows['error_ps'][index]:+8.3f} ps, sspd "
            f"{rows['sspd_fc'][index]:+8.3f} fC, helper {rows['fll_fc'][index]:+8.4f} fC, vctrl "
            f"{rows['vctrl_v'][index]:.5f} V, C1 {rows['c1_v'][index]:.5f} V, {rows['frequency_ppm'][index]:+8.2f} ppm")


# DETECTOR AND PUMP

@dataclass
class ChargeFit:
    gains: np.ndarray           # fC/ps on error[n], error[n-1], error[n-2]
    curvature: float            # fC/ps^2 on (error[n] - zero)^2, zero if not fitted
    constant: float             # fC
    spread: np.ndarray          # standard errors of the gains, fC/ps
    rms: float                  # fC
    count: int

    @property
    def settled(self):
        return float(np.sum(self.gains))

    @property
    def zero(self):
        """Error, ps, at which the settled charge is zero."""
        return -self.constant / self.settled

    def memory(self, tap):
        return float(self.gains[tap] / self.settled)


def charge_fit(errors, charges, rows, zero=None):
    """Least-squares fit of charges[n] (fC) on errors[n], errors[n-1], errors[n-2] (ps) and a constant
    over the row indices given, each of which needs two rows before it. With zero (ps) a term in
    (errors[n] - zero)^2 is fitted as well."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    rows = np.asarray(rows, int)
    if errors.shape != charges.shape or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise IdentifyError("the errors and charges differ in length or hold a value that is not finite")
    terms = 5 if zero is not None else 4
    if len(rows) < max(LEAST_ROWS, 2 * terms) or rows.min() < 2 or rows.max() >= len(errors):
        raise IdentifyError(f"the charge fit has {len(rows)} usable cycles, at least {max(LEAST_ROWS, 2 * terms)} "
                            "with two before each are needed")
    columns = [errors[rows], errors[rows - 1], errors[rows - 2], np.ones(len(rows))]
    if zero is not None:
        columns.append((errors[rows] - zero) ** 2)
    design = np.column_stack(columns)
    found, _, rank, _ = np.linalg.lstsq(design, charges[rows], rcond=None)
    if rank < terms:
        raise IdentifyError("the errors do not move enough to separate the charge fit's terms")
    residual = charges[rows] - design @ found
    variance = residual @ residual / max(len(rows) - terms, 1)
    spread = np.sqrt(np.diag(np.linalg.inv(design.T @ design)) * variance)
    return ChargeFit(found[:3], float(found[4]) if zero is not None else 0.0, float(found[3]), spread[:3],
                     float(np.sqrt(np.mean(residual ** 2))), len(rows))


def first_enabled(rows):
    on = np.flatnonzero(rows["sspd_on"] > 0.5)
    if len(on) == 0:
        raise IdentifyError("no cycle of the run has the SSPD on")
    if on[0] < 2:
        raise IdentifyError("the SSPD is on within two cycles of the release")
    return int(on[0])


def detector(rows, zero):
    """The plain fit over the cycles with the SSPD on, the same fit with a square term about zero (ps),
    and each of the first RELEASE_CYCLES cycles' charge over the settled charge at its error that the
    later cycles alone give: below 1 is compression at the release, above 1 expansion.

    The first cycles stay in the fits, because the errors move most there and the memory cannot be told
    from the first cycle's gain without them (typical loop run, 2026-12-24). The error before the SSPD's
    first sample is held, so that sample's charge is the settled one at the release error.
    """
    first = first_enabled(rows)
    errors, charges = rows["error_ps"], rows["sspd_fc"]
    used = np.arange(first, len(rows["cycle"]))
    plain = charge_fit(errors, charges, used)
    curved = charge_fit(errors, charges, used, zero=zero)
    later = charge_fit(errors, charges, used[RELEASE_CYCLES:])
    release = [float(charges[index] / (later.settled * (errors[index] - later.zero)))
               for index in range(first, first + RELEASE_CYCLES)]
    return plain, curved, release


def settled_points(records, zero, near):
    """(error, charge) of the sweep records that repeat the point before them within near of zero, s and C."""
    points = [(record["tank_error"], record["charge"]) for previous, record in zip(records, records[1:])
              if abs(record["tank_error"] - previous["tank_error"]) < SAME_POINT
              and abs(record["tank_error"] - zero) <= near]
    if len(points) < 3:
        raise IdentifyError(f"the SSPD sweep repeats {len(points)} points near its zero, three are needed")
    return np.array(points)


def block_detector(records, zero, near, release):
    """From the SSPD bench's sweep: the settled charge per ps and its quadratic term about the zero,
    the charge at the release error (ps from the zero) against the settled gain times it, and the share
    that a point's first sample misses after a step from the point before, per ps of that step, over the
    settled gain (the memory of one cycle)."""
    points = settled_points(records, zero, near)
    shifted, charges = (points[:, 0] - zero) * 1e12, points[:, 1] * 1e15
    curve = np.polynomial.Polynomial.fit(shifted, charges, 2).convert()
    coefficients = np.pad(curve.coef, (0, 3 - len(curve.coef)))
    gain = float(coefficients[1])
    steps = []
    for before, first, second in zip(records, records[1:], records[2:]):
        stepped = first["tank_error"] - before["tank_error"]
        if (abs(second["tank_error"] - first["tank_error"]) < SAME_POINT and abs(stepped) > 2 * SAME_POINT
                and max(abs(before["tank_error"] - zero), abs(first["tank_error"] - zero)) <= near):
            steps.append((first["charge"] - second["charge"]) * 1e15 / (-stepped * 1e12))
    memory = float(np.mean(steps)) / gain if steps else float("nan")
    return gain, float(coefficients[2]), float(curve(release) / (gain * release)), memory


# OSCILLATOR

@dataclass
class KvcoFit:
    kvco: float                 # Hz/V, straight line
    rms: float                  # ppm
    lag_kvco: float             # Hz/V, fast and lagging parts together
    lag_share: float            # of the gain that acts through the lag
    lag_time: float             # s
    lag_rms: float              # ppm


def lagged(values, period, time):
    """values through a first-order lag of time constant time, one sample a period, started settled."""
    weight = 1 - np.exp(-period / time)
    out = np.empty_like(values)
    out[0] = values[0]
    for index in range(1, len(values)):
        out[index] = out[index - 1] + weight * (values[index] - out[index - 1])
    return out


def kvco_fit(vctrl, ppm, period=REFERENCE_PERIOD):
    """Frequency (ppm of 3.2 GHz) against vctrl (V), cycle by cycle: a straight line, and the best line
    with part of the gain behind a first-order lag."""
    vctrl, ppm = np.asarray(vctrl, float), np.asarray(ppm, float)
    if vctrl.shape != ppm.shape or len(vctrl) < LEAST_ROWS or not np.all(np.isfinite(vctrl * ppm)):
        raise IdentifyError(f"K_VCO needs {LEAST_ROWS} or more finite cycles of vctrl and frequency")
    if np.ptp(vctrl) < 1e-5:
        raise IdentifyError(f"vctrl moves {np.ptp(vctrl) * 1e6:.1f} uV over the run, too little for K_VCO")
    hertz = ppm * 1e-6 * TARGET_FREQUENCY
    design = np.column_stack([vctrl, np.ones_like(vctrl)])
    line, *_ = np.linalg.lstsq(design, hertz, rcond=None)
    rms = float(np.sqrt(np.mean((hertz - design @ line) ** 2)) / TARGET_FREQUENCY * 1e6)
    best = None
    for time in LAG_TIMES:
        design = np.column_stack([vctrl, lagged(vctrl, period, time), np.ones_like(vctrl)])
        found, *_ = np.linalg.lstsq(design, hertz, rcond=None)
        error = float(np.sqrt(np.mean((hertz - design @ found) ** 2)))
        if best is None or error < best[0]:
            best = (error, found, time)
    error, (fast, slow, _), time = best
    return KvcoFit(float(line[0]), rms, float(fast + slow), float(slow / (fast + slow)), float(time),
                   error / TARGET_FREQUENCY * 1e6)


def loop_kvco(rows):
    """kvco_fit over the cycles with the SSPD on. The first cycles after release still carry the
    oscillator's start (20 ppm off the line in the first cycle, typical loop run, 2026-12-24)."""
    first = first_enabled(rows)
    return kvco_fit(rows["vctrl_v"][first:], rows["frequency_ppm"][first:])


# LOOP FILTER

@dataclass
class FilterFit:
    resistor: float             # ohm
    c1: float                   # F
    c2: float                   # F
    leak: float                 # A into the filter besides the pumps
    charge_rms: float           # fC, of the charge balance
    c1_rms: float               # uV, of C1's step


def filter_fit(rows):
    """R, C1 and C2 from each cycle's summed pump charge, the steps of C1 and vctrl over it, and the
    mean of vctrl less C1 over it.

    The charge balances C1 and C2: Q[n] = C1 dV_C1[n] + C2 dV_ctrl[n] + I_leak T[n]. The current
    through R charges C1: dV_C1[n] = (V_ctrl[n] - V_C1[n]) T[n] / (R C1) + k T[n].
    """
    needed = ("sspd_fc", "fll_fc", "c1_start_v", "vctrl_start_v", "vctrl_v", "c1_v", "window_ns")
    if any(name not in rows for name in needed) or len(rows["sspd_fc"]) < LEAST_ROWS + 1:
        raise IdentifyError(f"the filter fit needs {LEAST_ROWS + 1} rows of {', '.join(needed)}")
    charge = (rows["sspd_fc"] + rows["fll_fc"])[:-1] * 1e-15
    c1_step = np.diff(rows["c1_start_v"])
    vctrl_step = np.diff(rows["vctrl_start_v"])
    length = rows["window_ns"][:-1] * 1e-9
    drive = (rows["vctrl_v"] - rows["c1_v"])[:-1] * length
    if np.ptp(c1_step) <= 0 or np.ptp(drive) <= 0:
        raise IdentifyError("C1 and vctrl do not move over the run")

    balance = np.column_stack([c1_step, vctrl_step, length])
    (c1, c2, leak), *_ = np.linalg.lstsq(balance, charge, rcond=None)
    charge_rms = float(np.sqrt(np.mean((charge - balance @ [c1, c2, leak]) ** 2)) * 1e15)
    through = np.column_stack([drive, length])
    (rate, drift), *_ = np.linalg.lstsq(through, c1_step, rcond=None)
    c1_rms = float(np.sqrt(np.mean((c1_step - through @ [rate, drift]) ** 2)) * 1e6)
    return FilterFit(float(1 / (rate * c1)), float(c1), float(c2), float(leak), charge_rms, c1_rms)


# THE LOOP'S OWN STEP RESPONSE

@dataclass
class StepFit:
    loop: loop_model.Loop       # the block loop with its gain scaled
    gain: float                 # scale of the loop gain
    zero_shift: float           # s, the zero's move from the block bench's
    rms: float                  # s
    worst: float                # s


def step_fit(loop, errors, frequency_error, zero):
    """The block loop fitted to a sampled step response (errors, s, from the SSPD's first sample) with
    the loop gain's scale and the zero's position free, the frequency error (Hz) at the first sample
    and the rest of the loop held."""
    errors = np.asarray(errors, float)
    if len(errors) < LEAST_ROWS or not np.all(np.isfinite(errors)):
        raise IdentifyError(f"the step fit needs {LEAST_ROWS} or more finite samples")

    def track(terms):
        scaled = replace(loop, slope=loop.slope * terms[0])
        return loop_model.phase_step(scaled, len(errors), errors[0], frequency_error, zero + terms[1] * 1e-12)

    found = optimize.least_squares(lambda terms: (track(terms) - errors) * 1e12, [1.0, 0.0],
                                   bounds=([0.1, -30.0], [10.0, 30.0]), xtol=1e-12, ftol=1e-12)
    gain, shift = found.x
    fitted = replace(loop, slope=loop.slope * gain)
    if not loop_model.stable(fitted):
        raise IdentifyError(f"the step fit's loop, gain x{gain:.2f}, is unstable")
    residual = track(found.x) - errors
    return StepFit(fitted, float(gain), float(shift * 1e-12), float(np.sqrt(np.mean(residual ** 2))),
                   float(np.max(np.abs(residual))))
