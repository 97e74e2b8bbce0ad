#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks       # noqa: E402
import lockmeter    # noqa: E402
import pllrun       # noqa: E402
from pllrun import RunError, log  # noqa: E402

OFFSET = pllrun.VCO_PERIOD          # one oscillator period off the right lock point (R1)
FREQUENCY_ERROR = 5e-4              # and this far off in frequency at release
SETTLE_CYCLES = 340                 # reference cycles simulated after release, whatever happens
STEP = 15e-12
# The divided edge's delay from the tank crossing agrees within 0.05 ps from 30 ns on (typical), so the
# divider fit stops at 40 ns in place of 60 and saves a third of its CPU.
DIVIDER_STOP = 40e-9
PROBES = [pllrun.PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)", "v(sspd_enable)")]

# STEP CHECK
CHECK_STEP = 5e-12                  # the kit's step, against which STEP is judged
CHECK_CYCLES = 60                   # past the hand-over at typical, with some cycles of the SSPD after it
HELD = ("v(xpll.xsspd.hold_p)", "v(xpll.xsspd.hold_n)")
HELD_BOUND = lockmeter.ZERO_BOUND / 10          # ps
ZERO_BOUND = lockmeter.ZERO_BOUND / 10          # ps
DRIFT_BOUND = lockmeter.DRIFT_LIMIT / 10        # ppm
HOLD_START = 0.5e-9                 # s after the sampling instant
HOLD_STOP = 0.4 * pllrun.REFERENCE_PERIOD


PHASE_SCALE = 1e-9                  # V on the phase node a cycle, so that 11,000 cycles stay near 10 uV


def oscillator_model(vdd, table, tank, delay, rise):
    """The fitted oscillator and dividers, with the ports of vco_core and the divided outputs.

    A 1 F capacitor integrates the measured frequency against vctrl into the oscillator's phase, in
    cycles through PHASE_SCALE. The tank nets are sines of the measured amplitude on that phase, whose
    crossing slope is the transistor tank's, and the divide-by-32 is a tanh of a sine on the same phase,
    so the divided edge keeps the measured delay from the tank crossing and its measured 10 to 90 % rise.
    None of these sources has an edge of its own, so no breakpoint is set at 3.2 GHz.
    """
    controls, frequencies = zip(*table)
    pairs = ", ".join(f"{control:.6f}, {found:.6e}" for control, found in zip(controls, frequencies))
    cycles = f"v(phase, vss) / {PHASE_SCALE:g}"
    lag = delay % pllrun.VCO_PERIOD * pllrun.TARGET_FREQUENCY          # cycles from the tank crossing
    # tanh(x) goes from -0.8 to 0.8 over x = +-1.0986, which the sine's argument spans in the rise.
    sharpness = 2 * 1.0986 * pllrun.DIVIDE_RATIO / (2 * np.pi * pllrun.TARGET_FREQUENCY * rise)
    return f"""
.subckt oscillator_model vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias divided state3 state2 state1 state0

* OSCILLATOR
* The phase starts at zero: no current flows in the operating point, and 1 Tohm holds the node there.
bfrequency vss phase i = (time > 0 ? {PHASE_SCALE:g} * pwl(v(vctrl, vss), {pairs}) : 0)
cphase phase vss 1
rphase phase vss 1e12
btank_p tank_p_source vss v = {vdd:.6f} + {tank.amplitude:.6f} * sin(2 * pi * {cycles})
btank_n tank_n_source vss v = {vdd:.6f} - {tank.amplitude:.6f} * sin(2 * pi * {cycles})
rtank_p tank_p_source tank_p 50
rtank_n tank_n_source tank_n 50

* DIVIDERS
bdivided divided_source vss v = {vdd / 2:.6f} * (1 + tanh({sharpness:.4f} * sin(2 * pi * ({cycles} - {lag:.6f}) / {pllrun.DIVIDE_RATIO})))
rdivided divided_source divided 100
rstate3 state3 vss 10k
rstate2 state2 vss 10k
rstate1 state1 vss 10k
rstate0 state0 vss 10k

* BIAS PIN
rbias ibias vss 16k
.ends
"""


# MEASUREMENTS

def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise RunError(f"no column {', '.join(missing)}")


def handover_error(columns, vdd, after):
    """The oscillator's frequency error in ppm of 3.2 GHz (fast positive) over the divided cycle in
    which sspd_enable first rises after the time after."""
    need(columns, "time", "v(divided)", "v(sspd_enable)")
    enabled = pllrun.rising_time(columns, "v(sspd_enable)", vdd, after)
    if np.isnan(enabled):
        raise RunError(f"sspd_enable never rises after {after * 1e6:.3f} us, so there is no hand-over")
    edges = pllrun.rising_edges(columns, "v(divided)", vdd)
    before, later = edges[edges <= enabled], edges[edges > enabled]
    if len(before) == 0 or len(later) == 0:
        raise RunError(f"no divided edge on both sides of the hand-over at {enabled * 1e6:.3f} us")
    cycle = later[0] - before[-1]
    if abs(cycle / pllrun.REFERENCE_PERIOD - 1) > 0.1:
        raise RunError(f"the divided cycle around the hand-over lasts {cycle * 1e9:.3f} ns, not one reference period")
    return float((pllrun.DIVIDE_RATIO / cycle / pllrun.TARGET_FREQUENCY - 1) * 1e6)


def held_errors(columns, vdd, after, slope):
    """Sampling instants from after on, and the SSPD's held differential voltage after each as a tank
    error in ps through slope (V/s, positive), so that a late crossing reads positive."""
    need(columns, "time", "v(sample_clock)", *HELD)
    if not slope > 0:
        raise RunError(f"the SSPD's slope is {slope:g} V/s, not positive")
    time = columns["time"]
    held = columns[HELD[0]] - columns[HELD[1]]
    instants = pllrun.sampling_instants(columns, vdd)
    instants = instants[(instants >= after) & (instants + HOLD_STOP <= time[-1])]
    if len(instants) == 0:
        raise RunError(f"no whole hold after {after * 1e6:.3f} us")
    values = [np.mean(np.interp(np.linspace(instant + HOLD_START, instant + HOLD_STOP, 200), time, held))
              for instant in instants]
    return instants, -np.array(values) / slope * 1e12


@dataclass
class Window:
    instants: np.ndarray        # s, sampling instants after release
    held: np.ndarray            # ps, the held voltage after each through the SSPD's slope
    from_zero: float            # ps
    drift: float                # ppm
    handover: int               # reference cycle after release in which sspd_enable rises


def compare(fine, coarse):
    """Differences of the coarse step's window from the fine one's, and whether each is within a tenth
    of its lock bound."""
    if len(fine.held) != len(coarse.held):
        raise RunError(f"the windows hold {len(fine.held)} and {len(coarse.held)} sampling instants")
    if np.max(np.abs(fine.instants - coarse.instants)) > pllrun.REFERENCE_PERIOD / 4:
        raise RunError("the sampling instants of the two windows do not pair up")
    differences = {
        "held_diff_ps": float(np.max(np.abs(coarse.held - fine.held))),
        "from_zero_diff_ps": coarse.from_zero - fine.from_zero,
        "drift_diff_ppm": coarse.drift - fine.drift,
        "handover_diff_cycles": coarse.handover - fine.handover,
    }
    ok = (differences["held_diff_ps"] <= HELD_BOUND and abs(differences["from_zero_diff_ps"]) <= ZERO_BOUND
          and abs(differences["drift_diff_ppm"]) <= DRIFT_BOUND and differences["handover_diff_cycles"] == 0)
    differences["step_ok"] = int(ok)
    return differences


# PREPARATION

@dataclass
class Setup:
    corner: pllrun.Corner
    loop: pllrun.Loop
    edges: list                 # pre-roll reference edges
    first: float                # s, start of the first aligned reference edge
    residual: float             # s, open-loop PFD residual
    sspd: blocks.Sspd


def prepare(corner):
    """Tuning, fits and the SSPD at the corner, the fitted top level, and the open run's alignment."""
    presets = pllrun.slow_nodes(corner)
    tuning = pllrun.tune(corner, log, presets)
    band = tuning.band

    # FITS AT THIS CORNER
    # Each fit starts from the settled slow nodes and goes by the vctrl measured beside it. The lock
    # meter needs the SSPD's own zero at this corner, as the sampler buffer's crossing. The SSPD's
    # sweeps take longest, so they go first.
    low, high = 0.3, corner.vdd - 0.3
    shape = tuning.tank
    sspd, fit_low, fit_high, (delay, rise) = pllrun.parallel(
        lambda: blocks.sspd(corner, shape.amplitude, tuning.vctrl),
        lambda: pllrun.tank(corner, band, low, "fit_low", presets),
        lambda: pllrun.tank(corner, band, high, "fit_high", presets),
        lambda: pllrun.divider_delay(corner, band, tuning.vctrl, presets, stop=DIVIDER_STOP))
    tanks = [fit_low, shape, fit_high]
    points = [(tank.vctrl, tank.frequency) for tank in tanks]
    slope_low = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    slope_high = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    table = [(0.0, points[0][1] - slope_low * points[0][0]), *points,
             (corner.vdd, points[2][1] + slope_high * (corner.vdd - points[2][0]))]
    log(f"fit: {[f'{value:.3f} V {found / 1e9:.4f} GHz' for value, found in table]}, amplitude "
        f"{shape.amplitude:.3f} V, slope {shape.slope * 1e-12 * 1e3:.2f} mV/ps, divider delay "
        f"{delay * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps (runs fit_low, tune, fit_high, divider_fit)")
    log(f"SSPD zero {sspd.zero_buffer * 1e12:.1f} ps at the buffer, slope {sspd.slope * 1e-12 * 1e3:.2f} mV/ps "
        f"(SSPD phase sweep)")

    model = corner.folder / "oscillator_model.spice"
    model.write_text(oscillator_model(corner.vdd, table, shape, delay, rise))
    # The replica sampler buffer clocks the divider chain and the output buffer drives the pins, so with
    # the fitted oscillator and dividers both drive nothing; their load on the tank is in the fit. They
    # are left out, and their bias legs end in diodes, as unused legs do in the oscillator runs.
    swapped = pllrun.top_level(corner.folder, {
        "xcoil": "* coil and oscillator in oscillator_model",
        "xvco": "xvco vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco divided state3 state2 "
                "state1 state0 oscillator_model",
        "xdiv": "* dividers in oscillator_model",
        "xc2c": "*",
        "xtspc": "*",
        "xsbr": "xdiode_sbr ibias_sbr ibias_sbr vss vss sg13_lv_nmos w=4u l=1u",
        "xout": "xdiode_out ibias_out ibias_out vss vss sg13_lv_nmos w=4u l=1u",
    })
    presets = {node: value for node, value in presets.items() if not node.startswith("xsbr.")}

    # START OFF FREQUENCY AND ONE PERIOD OFF
    # No varactor is simulated, so the step is coarser than the kit's 50 a cycle; the oscillator's
    # frequency comes from the fitted table, not from integration.
    pllrun.STEP = STEP
    controls, frequencies = zip(*table)
    start = float(np.interp(pllrun.TARGET_FREQUENCY * (1 + FREQUENCY_ERROR), frequencies, controls))
    loop = pllrun.Loop(corner, band, start, top=(model, swapped), kick=(), presets=presets)
    columns, edges = loop.open("open")
    first, residual = pllrun.alignment(columns, corner.vdd, edges, OFFSET)
    log(f"release at {first * 1e9:.3f} ns, {OFFSET * 1e12:.1f} ps off, open-loop PFD residual "
        f"{residual * 1e12:.1f} ps (run open)")
    return Setup(corner, loop, edges, first, residual, sspd)


# SETTLING RUN

def settle(setup):
    corner, first = setup.corner, setup.first
    zero = setup.sspd.zero_buffer * 1e12
    stop = first + SETTLE_CYCLES * pllrun.REFERENCE_PERIOD
    data = setup.loop.closed(setup.edges, pllrun.reference_edges(first, stop), stop, "settling", PROBES)
    columns = pllrun.waveforms(data, PROBES)
    window = stop - lockmeter.REFERENCE_CYCLES * pllrun.REFERENCE_PERIOD
    figures = lockmeter.assess(columns, corner.vdd, first, zero, release_error=OFFSET * 1e12,
                               enable="v(sspd_enable)")
    final = pllrun.pfd_residual(columns, corner.vdd, window)

    # The right point leaves the PFD error near the open-loop residual, a neighbour one period away.
    right = abs(final - setup.residual) < pllrun.VCO_PERIOD / 2
    figures["right_point"] = int(right)
    figures["locked"] = int(figures["locked"] and right)
    figures["pfd_residual_ps"] = final * 1e12
    enabled = pllrun.rising_time(columns, "v(sspd_enable)", corner.vdd, first)
    figures["sspd_enabled_us"] = (enabled - first) * 1e6
    # A run whose helper never hands over reads unlocked through the enable, with its other figures.
    if np.isnan(enabled):
        log("sspd_enable never rises, so the hand-over error is not defined")
        figures["handover_error_ppm"] = float("nan")
    else:
        figures["handover_error_ppm"] = handover_error(columns, corner.vdd, first)
    figures["run_us"] = SETTLE_CYCLES * pllrun.REFERENCE_PERIOD * 1e6
    figures["cpu_s"] = pllrun.cpu_total()
    log(f"settling figures from run settling ({corner.name}, {SETTLE_CYCLES} reference cycles after release), "
        f"window {window * 1e6:.3f} to {stop * 1e6:.3f} us; CPU of every ngspice run {figures['cpu_s']:.0f} s, "
        f"of this process's children {pllrun.children_cpu():.0f} s")
    return figures


# STEP CHECK

def window_deck(setup, stop, name, step):
    """The settling deck over the check's window at a maximum step of step."""
    loop, edges = setup.loop, list(setup.edges) + pllrun.reference_edges(setup.first, stop)
    body = pllrun.harness(loop.corner, loop.band, edges, stop, loop.logic, release=setup.first + 2e-9)
    pllrun.STEP = step
    try:
        control = pllrun.transient(stop, f"{name}.txt", PROBES + list(HELD))
    finally:
        pllrun.STEP = STEP
    return pllrun.deck(loop.corner, f"closed loop, band {loop.band}, {step * 1e12:g} ps step", body, control,
                       top=loop.top, logic=loop.logic, initial=loop.initial())


def window(setup, name):
    corner, first = setup.corner, setup.first
    columns = pllrun.waveforms(setup.corner.folder / f"{name}.txt", PROBES + list(HELD))
    figures = lockmeter.assess(columns, corner.vdd, first, setup.sspd.zero_buffer * 1e12,
                               release_error=OFFSET * 1e12, enable="v(sspd_enable)")
    enabled = pllrun.rising_time(columns, "v(sspd_enable)", corner.vdd, first)
    if np.isnan(enabled):
        raise RunError(f"sspd_enable never rises in run {name}, so the window misses the hand-over")
    instants, held = held_errors(columns, corner.vdd, first, setup.sspd.slope)
    handover = int((enabled - first) // pllrun.REFERENCE_PERIOD)
    log(f"run {name}: {figures['from_zero_ps']:+.2f} ps from the zero, {figures['drift_ppm']:+.2f} ppm, "
        f"hand-over in reference cycle {handover}, {handover_error(columns, corner.vdd, first):+.1f} ppm")
    return Window(instants, held, figures["from_zero_ps"], figures["drift_ppm"], handover)


def step_check(setup):
    stop = setup.first + CHECK_CYCLES * pllrun.REFERENCE_PERIOD
    names = [f"window_{round(step * 1e12)}ps" for step in (CHECK_STEP, STEP)]
    decks = [window_deck(setup, stop, name, step) for name, step in zip(names, (CHECK_STEP, STEP))]
    pllrun.parallel(*(lambda text=text, name=name: pllrun.ngspice(text, setup.corner.folder, name)
                      for text, name in zip(decks, names)))
    fine, coarse = (window(setup, name) for name in names)
    figures = compare(fine, coarse)
    figures["run_us"] = CHECK_CYCLES * pllrun.REFERENCE_PERIOD * 1e6
    figures["cpu_s"] = pllrun.cpu_total()
    log(f"step check of {STEP * 1e12:g} ps against {CHECK_STEP * 1e12:g} ps over {CHECK_CYCLES} reference cycles "
        f"after release; bounds {HELD_BOUND:g} ps held, {ZERO_BOUND:g} ps from the zero, {DRIFT_BOUND:g} ppm, "
        f"the same hand-over cycle")
    return figures


# PRIORITY
# The settling run ends well before the whole loop (CI run on a clean clone of 17a8bf4, 2026-12-24: the
# last settling corner at 11:59:59, the loop bench's fast corner at 12:24:18, whose open runs ended only at
# 11:17:29 while the settling runs shared the cores). Its runs yield to the loop bench's while more runs
# are ready than there are cores, and run ahead of ten_cycles, which has more time to spare.
NICENESS = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling run of the loop with the fitted oscillator and dividers.")
    parser.add_argument("--step-check", action="store_true",
                        help=f"run a window of {CHECK_CYCLES} reference cycles at {CHECK_STEP * 1e12:g} and "
                             f"{STEP * 1e12:g} ps and compare them")
    arguments = parser.parse_args(argv)
    def run():
        setup = prepare(pllrun.Corner.from_environment())
        return step_check(setup) if arguments.step_check else settle(setup)
    pllrun.report(pllrun.in_background(run, NICENESS))
    return 0


if __name__ == "__main__":
    pllrun.bench("settling", main)
