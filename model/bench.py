#!/usr/bin/env python3
import argparse
import copy
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import blocks                                   # noqa: E402
import identify                                 # noqa: E402
import lockmeter                                # noqa: E402
import logic_bench                              # noqa: E402
import loop_model                               # noqa: E402
import pllrun                                   # noqa: E402
import settling_starts                          # noqa: E402
from pllrun import RunError, log                # noqa: E402

FILTER_STEP = 1e-9              # the real-number filter's observation step, well under its 15 ns time constant
PARAMETER_FILE = "model_parameters.txt"
IDENTIFICATION_FILE = "identification.json"
MODEL_FILE = "model_loop.json"
# The whole loop reaches 3.2 GHz 26 mV below the oscillator bench's vlock (open loop, typical).
LOOP_VCTRL_SHIFT = -0.026


@dataclass
class Blocks:
    bias: blocks.Bias
    oscillator: blocks.Oscillator
    loop_filter: blocks.Filter
    helper: blocks.HelperPump
    discriminator: blocks.Discriminator
    divider: blocks.Divider
    sspd: blocks.Sspd
    step: blocks.OscillatorStep = None

    @property
    def cpu(self):
        return sum(part.cpu for part in vars(self).values() if part is not None)

    @property
    def tank_zero(self):
        """The SSPD's zero as a crossing of the real tank after the sampling instant: the zero at the
        buffer's output, which the SSPD deck measures behind a sine stand-in, less the delay from the real
        tank through the buffer with the SSPD behind it."""
        return self.sspd.zero + self.sspd.buffer_delay - self.step.tank_delay

    @property
    def model_oscillator(self):
        """The oscillator's table with the lock band scaled about its 3.2 GHz point to the step's gain."""
        oscillator = copy.copy(self.oscillator)
        oscillator.table = np.array(oscillator.table, float)
        oscillator.table[oscillator.band] = scaled_row(oscillator.controls, oscillator.table[oscillator.band],
                                                       self.step.kvco)
        oscillator.kvco = self.step.kvco
        return oscillator


def corner_setting(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise RunError(f"{name} is not set to a number, so this is not a signoff run") from None


# MEASUREMENTS

def measure_oscillator(corner):
    return blocks.oscillator(corner, corner_setting("SIGNOFF_TEMP"), corner_setting("SIGNOFF_COIL_L_SCALE"))


def measure(corner, oscillator=None):
    """Every block at the corner, each in its own deck. The oscillator comes first, because the other
    decks sit at its lock voltage and the SSPD sees its amplitude."""
    bias = blocks.bias(corner)
    log(f"bias: vmid {bias.vmid:.4f} V, start-up {bias.startup_time * 1e9:.1f} ns ({bias.cpu:.0f} s)")
    if oscillator is None:
        oscillator = measure_oscillator(corner)
    log(f"oscillator: band {oscillator.band}, vctrl {oscillator.vlock:.4f} V, K_VCO {oscillator.kvco / 1e6:.1f} MHz/V, "
        f"amplitude {oscillator.amplitude:.3f} V, drift over the vctrl steps {oscillator.drift:.2%} ({oscillator.cpu:.0f} s)")
    network = blocks.loop_filter(corner, bias, oscillator.band, oscillator.vlock)
    log(f"filter: R {network.resistor / 1e3:.3f} kOhm, C1 {network.c1 * 1e12:.2f} pF, C2 {network.c2 * 1e12:.3f} pF "
        f"on vctrl ({network.cpu:.0f} s)")
    helper = blocks.helper_pump(corner, bias, oscillator.vlock)
    log(f"helper pump: up {helper.up * 1e6:.1f} uA, down {helper.down * 1e6:.1f} uA, leak {helper.leak * 1e12:.0f} pA "
        f"({helper.cpu:.0f} s)")
    discriminator = blocks.discriminator(corner, bias, oscillator.vlock)
    log(f"discriminator: dead zone {discriminator.dead_zone['up'] * 1e12:.1f} / {discriminator.dead_zone['down'] * 1e12:.1f} ps "
        f"({discriminator.cpu:.0f} s)")
    divider = blocks.divider(corner, bias)
    log(f"divider: latch {divider.cml_delay * 1e12:.1f} ps, converter {divider.converter_delay * 1e12:.1f} ps, stages "
        f"{', '.join(f'{delay * 1e12:.1f}' for delay in divider.stage_delays)} ps, retiming {divider.retime_delay * 1e12:.1f} ps "
        f"({divider.cpu:.0f} s)")
    sspd = blocks.sspd(corner, oscillator.amplitude, oscillator.vlock, preset=oscillator.preroll)
    log(f"sspd: zero {sspd.zero * 1e12:.1f} ps, slope {sspd.slope * 1e-9:.2f} mV/ps, G_m {sspd.gm * 1e6:.2f} uS, "
        f"T_p/T_ref {sspd.pump_ratio:.3f} ({sspd.cpu:.0f} s)")
    return Blocks(bias, oscillator, network, helper, discriminator, divider, sspd)


def measure_step(corner, measured, vctrl):
    """The oscillator's vctrl step at its lock band and vctrl, against its twin."""
    oscillator = measured.oscillator
    step = blocks.oscillator_step(corner, oscillator.band, vctrl, oscillator.preroll)
    log(f"oscillator step at band {oscillator.band} and {vctrl:.4f} V: K_VCO {step.kvco / 1e6:.1f} MHz/V settled, "
        f"{step.lag_share:.3f} of it behind {step.lag_time * 1e9:.1f} ns (rms {step.fit_rms * 1e15:.1f} fs); tank to "
        f"buffer {step.tank_delay * 1e12:.2f} ps against the SSPD deck's {measured.sspd.buffer_delay * 1e12:.2f} ps, "
        f"tank {step.tank_amplitude:.3f} V a side ({step.cpu:.0f} s)")
    measured.step = step
    return measured


def scaled_row(controls, row, kvco, target=3.2e9):
    """A band's frequencies scaled about the vctrl where they reach target, so that the slope there is
    kvco. The row stays rising because kvco is positive."""
    controls, row = np.asarray(controls, float), np.asarray(row, float)
    segment = int(np.clip(np.searchsorted(row, target) - 1, 0, len(row) - 2))
    slope = (row[segment + 1] - row[segment]) / (controls[segment + 1] - controls[segment])
    if slope <= 0 or kvco <= 0:
        raise RunError(f"the band's table slope {slope:.3g} Hz/V or its step gain {kvco:.3g} Hz/V is not positive")
    return target + (row - target) * kvco / slope


# THE LINEAR LOOP

def linear_loop(measured):
    sspd, network, step = measured.sspd, measured.loop_filter, measured.step
    return loop_model.Loop(slope=sspd.slope, gm=sspd.gm, pump_ratio=sspd.pump_ratio, resistor=network.resistor,
                           c1=network.c1, c2=network.c2, kvco=step.kvco, pump_delay=max(sspd.pump_delay, 0.0),
                           leak=network.leak, lag_share=step.lag_share, lag_time=step.lag_time)


# THE REAL-NUMBER MODELS

def model_parameters(measured, vdd):
    """Parameters of the real-number models, SI units, under the names that the models read."""
    sspd, discriminator, divider, step = measured.sspd, measured.discriminator, measured.divider, measured.step
    oscillator = measured.model_oscillator
    values = {
        "vdd": vdd,
        "vmid": measured.bias.vmid,
        "bias_startup_time": measured.bias.startup_time,
        "vco_startup_time": oscillator.startup_time,
        "vco_points": len(oscillator.controls),
    }
    for point, control in enumerate(oscillator.controls):
        values[f"vco_vctrl_{point}"] = control
    for band in range(16):
        for point in range(len(oscillator.controls)):
            values[f"vco_frequency_{band}_{point}"] = oscillator.table[band, point]
    values.update({
        "vco_lag_share": step.lag_share,
        "vco_lag_time": step.lag_time,
        "sampler_buffer_delay": step.tank_delay,
        "sspd_slope": sspd.slope,
        "sspd_swing": sspd.swing,
        "sspd_offset": sspd.zero + sspd.buffer_delay,
        "sspd_gm": sspd.gm,
        "sspd_pulse_width": sspd.pump_ratio * blocks.REFERENCE_PERIOD,
        "pump_compliance": measured.helper.compliance,
        "helper_current": 0.5 * (measured.helper.up + measured.helper.down),
        "helper_leak": measured.helper.leak,
        "dead_zone_up": discriminator.dead_zone["up"],
        "dead_zone_down": discriminator.dead_zone["down"],
        "lol_threshold_up": discriminator.lol_threshold["up"],
        "lol_threshold_down": discriminator.lol_threshold["down"],
        "activity_threshold_up": discriminator.activity_threshold["up"],
        "activity_threshold_down": discriminator.activity_threshold["down"],
        "pfd_reset_delay": discriminator.reset_pulse,
        "flop_delay": discriminator.flop_delay,
        "filter_r": measured.loop_filter.resistor,
        "filter_c1": measured.loop_filter.c1,
        "filter_c2": measured.loop_filter.c2,
        "precharge_resistance": measured.loop_filter.precharge_resistance,
        "filter_step": FILTER_STEP,
        "sample_delay": sspd.sample_delay,
        "replica_delay": sspd.replica_delay,
        "cml_delay": divider.cml_delay,
        "converter_delay": divider.converter_delay,
        "tspc_retime_delay": divider.retime_delay,
    })
    for stage, delay in enumerate(divider.stage_delays):
        values[f"tspc_stage_delay_{stage}"] = delay
    return values


def model_record(measured, loop):
    """What tools/inloop_terms.py needs to rebuild the model's terms one at a time: the linear loop, both
    zeros at the tank, both gains and the lock band's table before its scaling."""
    sspd, step, oscillator = measured.sspd, measured.step, measured.oscillator
    return {
        "loop": {name: getattr(loop, name) for name in loop.__dataclass_fields__},
        "deck_zero": sspd.zero, "model_zero": measured.tank_zero, "deck_buffer_delay": sspd.buffer_delay,
        "tank_delay": step.tank_delay, "table_kvco": oscillator.kvco, "band": oscillator.band,
        "table_row": [float(value) for value in oscillator.table[oscillator.band]],
    }


def write_parameters(path, values):
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise RunError(f"model parameters {', '.join(bad)} are not finite")
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


# THE LOGIC AROUND THE REAL-NUMBER MODELS

# The cases of the logic bench that print the rows of this bench, and their figures.
LOGIC_CASES = (("cold_start", "lock_time_us"), ("frequency_step", "flag_cycles"), ("lock_hold", "false_flags"))


def compile_logic(folder):
    try:
        return logic_bench.compile_logic_bench(folder / "logic")
    except logic_bench.BenchError as error:
        raise RunError(f"logic bench: {error}") from None


def logic_figures(compiled, parameters):
    """Each row's figure from its case of the logic bench, run on this corner's parameters.

    A case that fails on its own limits still gives its figure to the row. A case in which a model
    refuses these parameters gives none, because the model no longer stands for the circuit.
    """
    figures = {}
    for case, name in LOGIC_CASES:
        failures, found, text = logic_bench.run_case(compiled, parameters, case)
        (compiled.parent / f"{case}.log").write_text(text)
        log(f"logic case {case}: {failures} failures" + (f", {name} {found[name]:g}" if name in found else ""))
        refused = [line for line in text.splitlines() if line.startswith("MODEL ERROR")]
        for line in text.splitlines():
            if line.startswith(("FAIL", "MODEL ERROR")) or "did not finish" in line:
                log(f"  {line}")
        figures[f"{case}_failures"] = failures
        if refused:
            log(f"  the models refuse this corner's parameters, so {name} is not printed")
        elif name in found:
            figures[name] = found[name]
        else:
            log(f"  case {case} printed no {name}, so its row has no figure")
    return figures


def control_for(oscillator, band, frequency):
    """vctrl at which the real-number oscillator, linear between the table's points, runs at frequency."""
    controls, row = np.array(oscillator.controls), oscillator.table[band]
    segment = int(np.clip(np.searchsorted(row, frequency) - 1, 0, len(row) - 2))
    return float(controls[segment] + (frequency - row[segment]) * (controls[segment + 1] - controls[segment])
                 / (row[segment + 1] - row[segment]))


def model_phase_step(compiled, parameters, band, vctrl, error, cycles):
    """Sampling instants and sampled errors (sampler buffer crossing after the instant) of the real-number
    loop released error off, from the aligned reference edge on."""
    plusargs = [f"+band={band}", f"+vctrl={vctrl:.9g}", f"+phase_error={error:.9g}", f"+cycles={cycles}"]
    failures, _, text = logic_bench.run_case(compiled, parameters, "phase_step", plusargs)
    (compiled.parent / "phase_step.log").write_text(text)
    for line in text.splitlines():
        if line.startswith(("FAIL", "MODEL ERROR")):
            log(f"  {line}")
    rows = []
    for line in text.splitlines():
        if line.startswith("sample "):
            try:
                rows.append([float(word) for word in line.split()[1:3]])
            except (ValueError, IndexError):
                raise RunError(f"phase step: unreadable line {line!r}") from None
    if failures or len(rows) != cycles:
        raise RunError(f"the real-number phase step failed ({failures} failures) or printed {len(rows)} of {cycles} samples")
    return np.array(rows)


# THE SETTLING RUN'S STARTS AND THE LOOP RUN'S RELEASE

def settling_figures(measured, compiled, parameters):
    """The settling run's start with each sign of phase and frequency, through the real-number loop."""
    oscillator, sspd = measured.model_oscillator, measured.sspd
    return settling_starts.figures(compiled, parameters, oscillator.band,
                                   lambda frequency: control_for(oscillator, oscillator.band, frequency),
                                   sspd.zero + sspd.buffer_delay)


def release_figures(loop, zero):
    """Time after release at which the linear loop last fails the lock meter in the loop run, worst over
    the 20 ps step and the 10 ppm preset of either sign. The track starts at the SSPD's first sample."""
    cycles = pllrun.LOOP_CYCLES - pllrun.ENABLE_CYCLES
    instants = (pllrun.ENABLE_CYCLES + np.arange(cycles)) * pllrun.REFERENCE_PERIOD
    results = []
    for step in (pllrun.RELEASE_STEP, -pllrun.RELEASE_STEP):
        for preset in (pllrun.PRESET_TOLERANCE, -pllrun.PRESET_TOLERANCE):
            track = loop_model.phase_step(loop, cycles, zero + step, preset * pllrun.TARGET_FREQUENCY, zero)
            passed = settling_starts.meter(instants, track * 1e12, zero * 1e12, 0.0, None)[1]
            settle, met = settling_starts.last_failed(instants, passed, 0.0)
            log(f"linear loop run, {step * 1e12:+.0f} ps and {preset * 1e6:+.0f} ppm: last fails the meter at "
                f"{settle * 1e6:.3f} us" + ("" if met else f", never meets it within {pllrun.LOOP_CYCLES} cycles"))
            results.append((not met, settle))
    never, settle = max(results)
    return {"loop_settle_us": settle * 1e6, "loop_settle_met": int(not never)}


# MODEL AGAINST TRANSISTORS

AGREEMENT_CYCLES = 20           # at least this many sampled cycles with the SSPD on


def transistor_step(instants, errors, enabled, vco_frequency=3.2e9):
    """The whole loop's sampled phase errors from the SSPD's first sampling instant on, and the
    oscillator's frequency offset then, from the phase drift while only the silent helper was on."""
    instants, errors = np.asarray(instants, float), np.asarray(errors, float)
    after = instants > enabled
    before = np.flatnonzero(~after)[pllrun.RELEASE_SETTLE:]
    if np.count_nonzero(after) < AGREEMENT_CYCLES:
        raise RunError(f"{np.count_nonzero(after)} sampled cycles with the SSPD on, {AGREEMENT_CYCLES} are needed")
    if len(before) < 4:
        raise RunError("fewer than four cycles between release and the SSPD's enable to read the frequency")
    drift = np.polyfit(instants[before], errors[before], 1)[0]
    return errors[after], float(-drift * vco_frequency)


def agreement_pct(model, transistors, zero, enabled=0):
    """Largest difference between the two trajectories, as a share of the step the loop has to make.

    That step is the transistor loop's error from the zero at its SSPD's first sample, index enabled,
    because the phase drifts freely from release until then.
    """
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != transistors.shape or not 0 <= enabled < len(model):
        raise RunError("the model and transistor trajectories differ in length or miss the SSPD's enable")
    step = transistors[enabled] - zero
    if abs(step) < 5e-12:
        raise RunError(f"the loop starts {step * 1e12:.1f} ps from the SSPD's zero, too small a step to compare")
    return float(100 * np.max(np.abs(model - transistors)) / abs(step))


def compare(measured, loop, whole, compiled, parameters):
    """Agreement of the real-number loop and of the linear loop with the whole transistor loop, all on the
    tank's phase. The real-number loop starts from the same release with the same phase and frequency
    error and goes through its own hand-over; the linear loop starts at the SSPD's enable. Both settle
    on the model's zero at the real tank, while the step that the agreement is a share of is still taken
    from the SSPD deck's zero, as before."""
    if whole.phase.ndim != 2 or whole.phase.shape[1] < 3:
        raise RunError("the whole loop's phase has no column of tank crossings")
    instants, tank = whole.release + whole.phase[:, 0], whole.phase[:, 2] * 1e-12
    errors, frequency = transistor_step(instants, tank, whole.enabled)
    sspd, oscillator, zero = measured.sspd, measured.model_oscillator, measured.tank_zero

    linear = loop_model.phase_step(loop, len(errors), errors[0], frequency_error=frequency, zero=zero)
    linear_pct = agreement_pct(linear, errors, sspd.zero)
    predicted = lockmeter.tail(instants[instants > whole.enabled], linear * 1e12)
    final, span, drift = predicted
    log(f"linear loop at the run's end: {final - zero * 1e12:+.2f} ps from the model's zero, "
        f"span {span:.2f} ps, drift {drift:+.2f} ppm over the last 0.2 us")

    # A real-number loop that refuses these parameters gives no figure, and the row is left without one.
    vctrl = control_for(oscillator, oscillator.band, 3.2e9 + frequency)
    delay = measured.step.tank_delay
    try:
        rows = model_phase_step(compiled, parameters, oscillator.band, vctrl, tank[0] + delay, len(tank))
    except RunError as error:
        log(f"real-number phase step: {error}; agreement_pct is not printed")
        return None, linear_pct, frequency, predicted
    enabled = len(tank) - len(errors)
    return agreement_pct(rows[:, 1] - delay, tank, sspd.zero, enabled), linear_pct, frequency, predicted


# EACH BLOCK INSIDE THE LOOP

def identification(measured, loop, whole, folder):
    """Each block's transfer read cycle by cycle from the whole loop's run, beside its block bench's, and
    the block loop refitted to the run's own step response. Writes what tools/inloop_terms.py needs."""
    rows, sspd, oscillator, network = whole.cycles, measured.sspd, measured.oscillator, measured.loop_filter
    zero = sspd.zero * 1e12
    figures = {}

    # DETECTOR AND PUMP
    plain, curved, release = identify.detector(rows, zero)
    first = identify.first_enabled(rows)
    release_error = float(rows["error_ps"][first] - zero)
    block_gain = sspd.slope * sspd.gm * sspd.pump_ratio * blocks.REFERENCE_PERIOD * 1e3
    sweep_gain, sweep_curvature, sweep_release, sweep_memory = identify.block_detector(
        sspd.cycles, sspd.zero, blocks.NEAR, release_error)
    helper = float(np.max(np.abs(rows["fll_fc"][first:])))
    figures.update({
        "id_charge_per_ps_fc": float(plain.gains[0]), "block_charge_per_ps_fc": block_gain,
        "id_settled_charge_per_ps_fc": plain.settled, "block_sweep_charge_per_ps_fc": sweep_gain,
        "id_memory_1": plain.memory(1), "id_memory_2": plain.memory(2), "block_memory_1": sweep_memory,
        "id_zero_ps": plain.zero, "block_zero_ps": zero, "model_zero_ps": measured.tank_zero * 1e12,
        "id_charge_rms_fc": plain.rms,
        "id_curvature_fc_per_ps2": curved.curvature, "block_curvature_fc_per_ps2": sweep_curvature,
        "id_curved_settled_charge_per_ps_fc": curved.settled,
        "id_curved_memory_1": curved.memory(1), "id_curved_memory_2": curved.memory(2),
        "id_release_error_ps": release_error,
        "id_release_ratio_1": release[0], "id_release_ratio_2": release[1], "block_release_ratio": sweep_release,
        "id_helper_charge_max_fc": helper,
    })
    log(f"in the loop, sspd and pump: {plain.gains[0]:.4f} fC/ps in the first cycle, memory {plain.memory(1):+.3f} "
        f"and {plain.memory(2):+.3f} of the settled {plain.settled:.4f} fC/ps (+-{plain.spread[0]:.4f}, "
        f"{plain.spread[1]:.4f}, {plain.spread[2]:.4f} fC/ps), zero {plain.zero:.2f} ps, rms {plain.rms:.3f} fC over "
        f"{plain.count} cycles; block bench {block_gain:.4f} fC/ps, sweep {sweep_gain:.4f} fC/ps, memory "
        f"{sweep_memory:+.3f}, zero {zero:.2f} ps at the stand-in and {measured.tank_zero * 1e12:.2f} ps at the "
        "real tank")
    log(f"in the loop, with a square term: {curved.curvature:+.5f} fC/ps^2 (block sweep {sweep_curvature:+.5f}), "
        f"settled {curved.settled:.4f} fC/ps, memory {curved.memory(1):+.3f} and {curved.memory(2):+.3f}, "
        f"rms {curved.rms:.3f} fC")
    log(f"release {release_error:+.2f} ps from the zero: the first two cycles with the SSPD on move "
        f"{release[0]:.3f} and {release[1]:.3f} of the settled charge that the later cycles give at their errors "
        f"(block sweep at that error {sweep_release:.3f} of its slope); the helper moves at most {helper:.4f} fC a "
        "cycle")

    # OSCILLATOR
    kvco = identify.loop_kvco(rows)
    vctrl = float(np.mean(rows["vctrl_v"][first:]))
    figures.update({
        "id_kvco_mhz_per_v": kvco.kvco / 1e6, "block_kvco_mhz_per_v": measured.step.kvco / 1e6,
        "table_kvco_mhz_per_v": oscillator.kvco / 1e6, "block_kvco_lag_share": measured.step.lag_share,
        "block_kvco_lag_ns": measured.step.lag_time * 1e9,
        "start_kvco_mhz_per_v": whole.start_gain / 1e6, "id_kvco_rms_ppm": kvco.rms,
        "id_kvco_lag_mhz_per_v": kvco.lag_kvco / 1e6, "id_kvco_lag_share": kvco.lag_share,
        "id_kvco_lag_ns": kvco.lag_time * 1e9, "id_kvco_lag_rms_ppm": kvco.lag_rms, "id_vctrl_v": vctrl,
    })
    log(f"in the loop, oscillator at band {oscillator.band} and {vctrl:.4f} V: K_VCO {kvco.kvco / 1e6:.1f} MHz/V "
        f"(rms {kvco.rms:.2f} ppm), or {kvco.lag_kvco / 1e6:.1f} MHz/V with {kvco.lag_share:.3f} of it behind "
        f"{kvco.lag_time * 1e9:.0f} ns (rms {kvco.lag_rms:.2f} ppm); oscillator step {measured.step.kvco / 1e6:.1f} "
        f"MHz/V with {measured.step.lag_share:.3f} behind {measured.step.lag_time * 1e9:.1f} ns at "
        f"{measured.step.vctrl:.4f} V, table {oscillator.kvco / 1e6:.1f} "
        f"MHz/V, start run and its twin {whole.start_gain / 1e6:.1f} MHz/V")

    # FILTER
    fitted = identify.filter_fit(rows)
    figures.update({
        "id_filter_r_kohm": fitted.resistor / 1e3, "block_filter_r_kohm": network.resistor / 1e3,
        "id_filter_c1_pf": fitted.c1 * 1e12, "block_filter_c1_pf": network.c1 * 1e12,
        "id_filter_c2_pf": fitted.c2 * 1e12, "block_filter_c2_pf": network.c2 * 1e12,
        "id_filter_leak_na": fitted.leak * 1e9, "id_filter_charge_rms_fc": fitted.charge_rms,
        "id_filter_c1_rms_uv": fitted.c1_rms,
    })
    log(f"in the loop, filter: R {fitted.resistor / 1e3:.3f} kOhm, C1 {fitted.c1 * 1e12:.2f} pF, C2 "
        f"{fitted.c2 * 1e12:.3f} pF, {fitted.leak * 1e9:+.3f} nA besides the pumps (rms {fitted.charge_rms:.3f} fC "
        f"and {fitted.c1_rms:.2f} uV); filter bench R {network.resistor / 1e3:.3f} kOhm, C1 {network.c1 * 1e12:.2f} "
        f"pF, C2 {network.c2 * 1e12:.3f} pF")

    # THE LOOP'S OWN STEP RESPONSE
    instants, tank = whole.release + whole.phase[:, 0], whole.phase[:, 2] * 1e-12
    errors, frequency = transistor_step(instants, tank, whole.enabled)
    step = identify.step_fit(loop, errors, frequency, measured.tank_zero)
    figures.update({
        "loop_bw_mhz": loop_model.bandwidth(step.loop) / 1e6, "loop_peaking_db": loop_model.peaking_db(step.loop),
        "loop_gain_scale": step.gain, "loop_zero_shift_ps": step.zero_shift * 1e12,
        "loop_fit_rms_ps": step.rms * 1e12, "loop_fit_worst_ps": step.worst * 1e12,
    })
    log(f"the transistor loop's step response (a fit of the whole loop: the block loop with its gain x{step.gain:.3f} "
        f"and its zero {step.zero_shift * 1e12:+.2f} ps, rms {step.rms * 1e12:.3f} ps, worst {step.worst * 1e12:.3f} "
        f"ps): {figures['loop_bw_mhz']:.2f} MHz and {figures['loop_peaking_db']:.2f} dB against the model's "
        f"{loop_model.bandwidth(loop) / 1e6:.2f} MHz and {loop_model.peaking_db(loop):.2f} dB")

    record = {
        "loop": {name: getattr(loop, name) for name in loop.__dataclass_fields__},
        "zero": sspd.zero, "model_zero": measured.tank_zero, "frequency_error": frequency,
        "errors": [float(value) for value in errors],
        "charge_gains": [float(value) for value in plain.gains], "curvature": curved.curvature,
        "curved_gains": [float(value) for value in curved.gains], "release_error": release_error * 1e-12,
        "kvco": kvco.kvco, "lag_kvco": kvco.lag_kvco, "lag_share": kvco.lag_share, "lag_time": kvco.lag_time,
        "resistor": fitted.resistor, "c1": fitted.c1, "c2": fitted.c2, "vlock": oscillator.vlock,
        "band": oscillator.band,
    }
    (folder / IDENTIFICATION_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return figures


# FIGURES

def model_figures(measured, loop):
    oscillator, sspd, network, discriminator = measured.oscillator, measured.sspd, measured.loop_filter, measured.discriminator
    step = measured.step
    charge, curvature, _, memory = identify.block_detector(sspd.cycles, sspd.zero, blocks.NEAR,
                                                           pllrun.RELEASE_STEP * 1e12)
    return {
        "bw_mhz": loop_model.bandwidth(loop) / 1e6,
        "peaking_db": loop_model.peaking_db(loop),
        "kpd_ua_per_rad": loop_model.detector_gain(loop) * 1e6,
        "slope_mv_per_ps": sspd.slope * 1e-9,
        "gm_us": sspd.gm * 1e6,
        "pump_ratio": sspd.pump_ratio,
        "kvco_mhz_per_v": step.kvco / 1e6,
        "filter_r_kohm": network.resistor / 1e3,
        "filter_c1_pf": network.c1 * 1e12,
        "filter_c2_pf": network.c2 * 1e12,
        "sspd_zero_ps": sspd.zero_buffer * 1e12,
        "sspd_zero_tank_ps": sspd.zero * 1e12,
        "sspd_range_early_ps": sspd.range_early * 1e12,
        "sspd_range_late_ps": sspd.range_late * 1e12,
        "deadzone_min_ps": min(discriminator.dead_zone.values()) * 1e12,
        "band": oscillator.band,
        "vctrl_lock_v": oscillator.vlock,
        "tank_amplitude_v": oscillator.amplitude,
        # each block's step response at the corner
        "step_vctrl_v": step.vctrl,
        "table_kvco_mhz_per_v": oscillator.kvco / 1e6,
        "step_kvco_mhz_per_v": step.kvco / 1e6,
        "step_lag_share": step.lag_share,
        "step_lag_ns": step.lag_time * 1e9,
        "step_fit_rms_fs": step.fit_rms * 1e15,
        "step_tank_amplitude_v": step.tank_amplitude,
        "tank_delay_ps": step.tank_delay * 1e12,
        "sspd_buffer_delay_ps": sspd.buffer_delay * 1e12,
        "model_zero_tank_ps": measured.tank_zero * 1e12,
        "sspd_charge_per_ps_fc": charge,
        "sspd_curvature_fc_per_ps2": curvature,
        "sspd_memory": memory,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model fed by block measurements at the signoff corner")
    parser.add_argument("mode", choices=("model", "loop"))
    arguments = parser.parse_args(argv)
    corner = pllrun.Corner.from_environment()

    if arguments.mode == "loop":
        # The start and open runs need only the band and its gain, so they run beside the other blocks. They
        # set when the closed run starts, and the blocks' runs have time to spare (loop bench, fast, CI run
        # on a clean clone of 2026-12-24: done at 631 s, the last open run at 1384 s), so those yield.
        oscillator, presets = pllrun.parallel(lambda: measure_oscillator(corner), lambda: pllrun.slow_nodes(corner))
        tuning = pllrun.Tuning(oscillator.band, oscillator.vlock, oscillator.kvco, None)
        measured, prepared = pllrun.parallel(
            lambda: pllrun.in_background(lambda: measure(corner, oscillator)),
            lambda: pllrun.prepare_loop(corner, tuning, presets, shift=LOOP_VCTRL_SHIFT, log=log))
        # The oscillator's gain bends with vctrl, so its step runs where the open runs put the loop.
        measured = measure_step(corner, measured, prepared.loop.vctrl)
    else:
        measured = measure(corner)
        # Without the open runs, the loop's vctrl is taken as the table's less the shift that they showed.
        measured = measure_step(corner, measured, measured.oscillator.vlock + LOOP_VCTRL_SHIFT)
    loop = linear_loop(measured)
    figures = model_figures(measured, loop)
    parameters = corner.folder / PARAMETER_FILE
    write_parameters(parameters, model_parameters(measured, corner.vdd))
    (corner.folder / MODEL_FILE).write_text(json.dumps(model_record(measured, loop), indent=1) + "\n")
    log(f"real-number model parameters in {parameters}")
    compiled = compile_logic(corner.folder)
    # The loop's own rows need only the real-number phase step; the model bench prints the logic's figures.
    if arguments.mode == "model":
        figures.update(logic_figures(compiled, parameters))
        figures.update(settling_figures(measured, compiled, parameters))
        figures.update(release_figures(loop, measured.tank_zero))
    if arguments.mode == "loop":
        if not hasattr(pllrun, "whole_loop"):
            raise RunError("bench/pllrun.py offers no whole_loop, so the transistor loop cannot run")
        sspd = measured.sspd
        whole = pllrun.whole_loop(corner, tuning, prepared, sspd.zero_buffer * 1e12, loop,
                                  (sspd.range_early, sspd.range_late), measured.discriminator.lol_threshold,
                                  log=log, name="loop")
        figures.update(whole.figures)
        real_number, figures["linear_agreement_pct"], frequency, predicted = compare(measured, loop, whole, compiled,
                                                                                     parameters)
        if real_number is not None:
            figures["agreement_pct"] = real_number
        figures["release_offset_ppm"] = frequency / 3.2e9 * 1e6
        figures["release_from_estimate_ppm"] = figures["release_offset_ppm"] - figures["open_error_ppm"]
        final, _, drift = predicted
        figures["linear_from_zero_ps"] = final - measured.tank_zero * 1e12
        figures["linear_drift_ppm"] = drift
        figures.update(identification(measured, loop, whole, corner.folder))
    figures["blocks_cpu_s"] = measured.cpu
    figures["cpu_s"] = pllrun.children_cpu()
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("model", main)
