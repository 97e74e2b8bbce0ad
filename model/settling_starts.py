import resource
from dataclasses import dataclass

import numpy as np

import lockmeter
import logic_bench
import settling
from pllrun import DIVIDE_RATIO, REFERENCE_PERIOD, TARGET_FREQUENCY, VCO_PERIOD, RunError, log

# The settling run's start, one VCO period and 500 ppm off, with every sign: name, VCO periods and the
# sign of the frequency error. A positive period puts the oscillator's crossing late, and a positive
# error makes it fast.
STARTS = (("late_fast", 1, 1), ("late_slow", 1, -1), ("early_fast", -1, 1), ("early_slow", -1, -1))
RUN_CYCLES = settling.SETTLE_CYCLES             # sampling instants after release, as the settling run
HANDOVER_TOLERANCE = 0.1                        # of a reference period, for the cycle around the enable
# The meter's 0.2 us holds 21 sampling instants. Half a period more keeps the 21st against the
# transcript's rounding of the instants.
WINDOW = lockmeter.PHASE_WINDOW + REFERENCE_PERIOD / 2


# TRANSCRIPT

@dataclass
class Transcript:
    release: float              # s, the aligned reference edge
    instants: np.ndarray        # s, sampling instants
    errors: np.ndarray          # s, sampled error at each
    divided: np.ndarray         # s, divided edges
    cycles: np.ndarray          # oscillator cycles since the divided edge before each
    helper: np.ndarray          # s, rising edges of the helper pump's up_out and dn_out
    sides: np.ndarray           # +1 for up_out, -1 for dn_out
    enable: list                # (s, level) at each change of sspd_enable


def numbers(line, words, kinds):
    parts = line.split()
    if len(parts) != words + 1:
        raise RunError(f"phase step: unreadable line {line!r}")
    try:
        values = [kind(word) for kind, word in zip(kinds, parts[1:])]
    except ValueError:
        raise RunError(f"phase step: unreadable line {line!r}") from None
    if not all(np.isfinite(value) for value in values if isinstance(value, float)):
        raise RunError(f"phase step: a value that is not finite in {line!r}")
    return values


def level(word):
    if word not in ("0", "1"):
        raise ValueError(word)
    return int(word)


def side(word):
    if word not in ("up", "down"):
        raise ValueError(word)
    return 1 if word == "up" else -1


def read_transcript(text, samples):
    """The events of one phase-step transcript, which must hold one release and samples sampling instants."""
    releases, rows, divided, helper, enable = [], [], [], [], []
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word == "release":
            releases.append(numbers(line, 1, [float])[0])
        elif word == "sample":
            rows.append(numbers(line, 2, [float, float]))
        elif word == "divided":
            divided.append(numbers(line, 2, [float, int]))
        elif word == "helper":
            helper.append(numbers(line, 2, [float, side]))
        elif word == "enable":
            enable.append(tuple(numbers(line, 2, [float, level])))
    if len(releases) != 1:
        raise RunError(f"phase step: {len(releases)} release lines where one was expected")
    if len(rows) != samples:
        raise RunError(f"phase step: {len(rows)} of {samples} sampling instants")
    rows, divided, helper = (np.array(values, float).reshape(-1, 2) for values in (rows, divided, helper))
    for name, times in (("sampling instants", rows[:, 0]), ("divided edges", divided[:, 0]),
                        ("enable changes", np.array([t for t, _ in enable]))):
        if np.any(np.diff(times) <= 0):
            raise RunError(f"phase step: the {name} do not follow one another in time")
    if np.any(np.diff(helper[:, 0]) < 0):
        raise RunError("phase step: the helper pulses do not follow one another in time")
    return Transcript(releases[0], rows[:, 0], rows[:, 1], divided[:, 0], divided[:, 1].astype(int),
                      helper[:, 0], helper[:, 1].astype(int), enable)


# HAND-OVER

def handover(transcript):
    """Time of the hand-over after release (s) and the frequency error over the divided cycle in which
    sspd_enable first rises, ppm of 3.2 GHz (fast positive), or None where it never rises."""
    rises = [time for time, value in transcript.enable if value == 1 and time >= transcript.release]
    if not rises:
        return None
    enabled = rises[0]
    before = transcript.divided[transcript.divided <= enabled]
    later = transcript.divided[transcript.divided > enabled]
    if len(before) == 0 or len(later) == 0:
        raise RunError(f"no divided edge on both sides of the hand-over at {enabled * 1e6:.3f} us")
    cycle = later[0] - before[-1]
    if abs(cycle / REFERENCE_PERIOD - 1) > HANDOVER_TOLERANCE:
        raise RunError(f"the divided cycle around the hand-over lasts {cycle * 1e9:.3f} ns, not one reference period")
    return enabled - transcript.release, float((DIVIDE_RATIO / cycle / TARGET_FREQUENCY - 1) * 1e6)


# LOCK METER

def enabled_over(changes, start, stop):
    """Whether the enable, low before its first change, is high at start and does not change until stop."""
    value = 0
    for time, new in changes:
        if time > stop:
            break
        if time > start:
            return False
        value = new
    return value == 1


def lock_checks(transcript):
    """The meter's checks besides the phase over a window: each divided cycle 32 oscillator cycles,
    no helper pulse, and the SSPD enabled throughout."""
    def check(start, stop):
        inside = (transcript.divided >= start) & (transcript.divided <= stop)
        counts = transcript.cycles[inside][1:]
        counts_ok = len(counts) >= lockmeter.REFERENCE_CYCLES - 1 and bool(np.all(counts == DIVIDE_RATIO))
        quiet = not np.any((transcript.helper >= start) & (transcript.helper <= stop))
        return counts_ok and quiet and enabled_over(transcript.enable, start, stop)
    return check


def meter(instants, errors, zero, release, release_error, checks=None):
    """Lock meter over the window that ends at each sampling instant after release.

    instants in s, errors and zero in ps (late positive), the track anchored at release_error as the
    lock meter anchors it. A window too short to judge counts as failed. Returns the instants after
    release and whether each window passes.
    """
    try:
        instants, track = lockmeter.phase_track(np.asarray(instants, float), np.asarray(errors, float), release,
                                                release_error)
    except lockmeter.LockmeterError as error:
        raise RunError(str(error)) from None
    released = track[0]
    if abs(released - zero) < 2 * lockmeter.PHASE_TOLERANCE:
        raise RunError(f"the release error {released:.1f} ps is within {2 * lockmeter.PHASE_TOLERANCE:g} ps of the "
                       f"zero {zero:.1f} ps, so the run cannot show the loop acting")
    passed = np.zeros(len(instants), bool)
    for end in range(lockmeter.REFERENCE_CYCLES, len(instants)):
        final, span, drift = lockmeter.tail(instants[:end + 1], track[:end + 1], WINDOW)
        moved = (released - final) / (released - zero)
        passed[end] = (span <= lockmeter.PHASE_TOLERANCE and moved >= lockmeter.MOVED_FRACTION
                       and abs(final - zero) <= lockmeter.ZERO_BOUND and abs(drift) < lockmeter.DRIFT_LIMIT
                       and (checks is None or checks(instants[end - lockmeter.REFERENCE_CYCLES], instants[end])))
    return instants, passed


def last_failed(instants, passed, release):
    """Time after release of the last window that fails, s, and whether the run ends meeting the meter."""
    failed = np.flatnonzero(~passed)
    if len(failed) == 0:
        raise RunError("every window passes, even those too short to judge")
    return float(instants[failed[-1]] - release), bool(passed[-1])


# STARTS

@dataclass
class Start:
    name: str
    periods: int
    ppm: float
    handover_time: float        # s after release, None where the SSPD is never enabled
    handover_ppm: float
    settle: float               # s after release, the last window that fails
    met: bool


def assess(name, periods, ppm, transcript, zero):
    """One start's figures from its transcript; zero is the model's SSPD zero, s.

    A VCO period is far beyond the dead zone, so the helper's first pulse must push the start's way
    (up for a late oscillator). A first pulse the other way means that the PFD paired the wrong edges.
    """
    after = transcript.sides[transcript.helper >= transcript.release]
    if len(after) == 0 or after[0] != np.sign(periods):
        raise RunError(f"start {name}: the helper's first pulse is not {'up' if periods > 0 else 'down'}, so the "
                       f"PFD does not see the start one VCO period {'late' if periods > 0 else 'early'}")
    found = handover(transcript)
    instants, passed = meter(transcript.instants, transcript.errors * 1e12, zero * 1e12, transcript.release,
                             periods * VCO_PERIOD * 1e12, lock_checks(transcript))
    settle, met = last_failed(instants, passed, transcript.release)
    time, error = found if found else (None, float("nan"))
    return Start(name, periods, ppm, time, error, settle, met)


def worst_handover(starts):
    """The start that hands over furthest off in frequency; one that never hands over is worse still."""
    return max(starts, key=lambda start: np.inf if start.handover_time is None else abs(start.handover_ppm))


def worst_settle(starts):
    """The start that last fails the meter latest; one that never meets it is worse still."""
    return max(starts, key=lambda start: (not start.met, start.settle))


def run_start(compiled, parameters, band, vctrl, periods):
    plusargs = [f"+band={band}", f"+vctrl={vctrl:.9g}", f"+phase_error={periods * VCO_PERIOD:.9g}",
                f"+cycles={RUN_CYCLES}"]
    failures, _, text = logic_bench.run_case(compiled, parameters, "phase_step", plusargs)
    if failures:
        problems = [line for line in text.splitlines() if line.startswith(("FAIL", "MODEL ERROR"))]
        raise RunError(f"the real-number start failed: {'; '.join(problems[:3]) or 'no verdict'}")
    return text


def figures(compiled, parameters, band, control_for, zero):
    """Each start through the real-number loop, and the worst of them. control_for(frequency) is the
    model oscillator's vctrl at that frequency in the band."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    starts = []
    for name, periods, sign in STARTS:
        ppm = sign * settling.FREQUENCY_ERROR * 1e6
        text = run_start(compiled, parameters, band, control_for(TARGET_FREQUENCY * (1 + ppm * 1e-6)), periods)
        (compiled.parent / f"start_{name}.log").write_text(text)
        start = assess(name, periods, ppm, read_transcript(text, RUN_CYCLES), zero)
        starts.append(start)
        handed = (f"hands over at {start.handover_time * 1e6:.3f} us with {start.handover_ppm:+.0f} ppm"
                  if start.handover_time is not None else "never hands over")
        log(f"start {name} ({periods:+d} VCO period, {ppm:+.0f} ppm): {handed}, last fails the meter at "
            f"{start.settle * 1e6:.3f} us" + ("" if start.met else f", never meets it within {RUN_CYCLES} cycles"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    found = {}
    for start in starts:
        found[f"handover_{start.name}_ppm"] = start.handover_ppm
        found[f"handover_{start.name}_us"] = (float("nan") if start.handover_time is None
                                               else start.handover_time * 1e6)
        found[f"settle_{start.name}_us"] = start.settle * 1e6
    handed, settled = worst_handover(starts), worst_settle(starts)
    found["handover_worst_ppm"] = handed.handover_ppm
    found["handover_worst_periods"] = handed.periods
    found["handover_worst_start_ppm"] = handed.ppm
    found["settle_worst_us"] = settled.settle * 1e6
    found["settle_worst_periods"] = settled.periods
    found["settle_worst_start_ppm"] = settled.ppm
    found["starts_met"] = sum(start.met for start in starts)
    found["starts_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log(f"worst hand-over {handed.name}, worst settling {settled.name}; {found['starts_met']} of {len(starts)} "
        f"starts meet the meter within {RUN_CYCLES} cycles ({found['starts_cpu_s']:.1f} s of Icarus)")
    return found
