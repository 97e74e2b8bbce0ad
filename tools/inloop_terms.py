#!/usr/bin/env python3
import argparse
import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import bench                                    # noqa: E402
import identify                                 # noqa: E402
import loop_model                               # noqa: E402
from identify import IdentifyError              # noqa: E402
from pllrun import RunError                     # noqa: E402

RECORD_KEYS = ("loop", "zero", "frequency_error", "errors", "band")


# THE RUN'S RECORD

@dataclass
class Run:
    loop: loop_model.Loop       # the block loop of the run's corner
    zero: float                 # s, the SSPD bench's zero at the tank
    frequency_error: float      # Hz at the SSPD's first sample
    track: np.ndarray           # s, sampled error at the tank at every instant from release
    enabled: int                # index in track of the SSPD's first sample
    band: int
    rows: dict                  # the cycle table


def load(folder):
    """The loop bench's identification record and cycle table from its run folder."""
    folder = Path(folder)
    try:
        record = json.loads((folder / bench.IDENTIFICATION_FILE).read_text())
    except (OSError, ValueError) as failure:
        raise IdentifyError(f"cannot read {folder / bench.IDENTIFICATION_FILE}: {failure}") from None
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise IdentifyError(f"{folder / bench.IDENTIFICATION_FILE} holds no {', '.join(missing)}")
    try:
        loop = loop_model.Loop(**record["loop"])
    except (TypeError, ValueError) as failure:
        raise IdentifyError(f"the recorded loop is not a loop: {failure}") from None
    rows = identify.read_table(folder / "cycles.txt")
    after = np.asarray(record["errors"], float)
    enabled = len(rows["cycle"]) + 1 - len(after)
    table = rows["error_ps"] * 1e-12
    if not 0 < enabled <= len(table) or not np.allclose(table[enabled:], after[:-1], atol=1e-15):
        raise IdentifyError("the recorded step does not match the cycle table's errors after the enable")
    return Run(loop, float(record["zero"]), float(record["frequency_error"]),
               np.concatenate([table[:enabled], after]), enabled, int(record["band"]), rows)


# THE LOOP CYCLE BY CYCLE

def maps(loop, lag_share=0.0, lag_time=50e-9):
    """Period map and unit pump pulse of the loop_model loop with part of the oscillator's control behind a
    first-order lag: state [v_C1, vctrl, phase in rad, lagging vctrl]."""
    return loop_model.period_map(replace(loop, lag_share=lag_share, lag_time=lag_time))


def simulate(loop, cycles, error, frequency_error, zero, charge=None, lag_share=0.0, lag_time=50e-9):
    """Sampled errors (s) of the loop released error off, as loop_model.phase_step, with the pump's charge
    a cycle taken from charge(error, error one cycle before, two before) in C; by default the loop's own
    slope x G_m x T_p times the error from zero. Before the release the error is taken as held."""
    if charge is None:
        gain = loop.slope * loop.gm * loop.pump_time
        charge = lambda now, before, earlier: gain * (now - zero)     # noqa: E731
    if lag_share:
        loop = replace(loop, lag_share=lag_share, lag_time=lag_time)
    period, pulse = loop_model.period_map(loop)
    excess = frequency_error / loop.kvco
    state = np.array([excess, excess, -(error - zero) * loop.vco_omega, excess])
    errors = np.empty(cycles)
    for index in range(cycles):
        errors[index] = zero - state[2] / loop.vco_omega
        history = errors[max(index - 2, 0):index + 1][::-1]
        history = np.pad(history, (0, 3 - len(history)), mode="edge")
        state = period @ state + pulse * charge(*history) / loop.pump_time
    return errors


# IN-LOOP TERMS IN PLACE OF THE BLOCK ONES

@dataclass
class Variant:
    name: str
    errors: np.ndarray
    loop: loop_model.Loop = None        # where the variant is still a loop_model loop


def variants(run):
    """The block loop, and the loop with each in-loop term of the run in place of its block's."""
    loop, zero, rows = run.loop, run.zero, run.rows
    errors = run.track[run.enabled:]
    count, start, frequency = len(errors), errors[0], run.frequency_error
    plain, curved, _ = identify.detector(rows, zero * 1e12)
    kvco = identify.loop_kvco(rows)
    network = identify.filter_fit(rows)
    block_gain = loop.slope * loop.gm * loop.pump_time
    shares = plain.gains / plain.settled
    square = curved.curvature * 1e-15 / 1e-24
    in_loop = plain.zero * 1e-12

    def taps(gains, constant):
        scaled = np.asarray(gains) * 1e-15 / 1e-12
        return lambda now, before, earlier: scaled @ [now, before, earlier] + constant * 1e-15

    def linear(name, changed, at=zero):
        return Variant(name, loop_model.phase_step(changed, count, start, frequency, at), changed)

    gain_loop = replace(loop, slope=loop.slope * plain.settled * 1e-15 / 1e-12 / block_gain)
    filter_loop = replace(loop, resistor=network.resistor, c1=network.c1, c2=network.c2)
    kvco_loop = replace(loop, kvco=kvco.kvco)
    everything = replace(filter_loop, kvco=kvco.lag_kvco)
    return [
        linear("block loop", loop),
        linear("detector: settled charge per ps", gain_loop),
        linear("detector: zero", loop, in_loop),
        Variant("detector: memory alone",
                simulate(loop, count, start, frequency, zero,
                         lambda now, before, earlier: block_gain * (shares @ [now, before, earlier] - zero))),
        Variant("detector: square term alone",
                simulate(loop, count, start, frequency, zero,
                         lambda now, before, earlier: block_gain * (now - zero) + square * (now - zero) ** 2)),
        Variant("detector: whole fit with memory", simulate(loop, count, start, frequency, zero,
                                                            taps(plain.gains, plain.constant))),
        linear("oscillator: K_VCO", kvco_loop),
        Variant("oscillator: K_VCO with its lag",
                simulate(replace(loop, kvco=kvco.lag_kvco), count, start, frequency, zero,
                         lag_share=kvco.lag_share, lag_time=kvco.lag_time)),
        linear("filter: R, C1 and C2", filter_loop),
        Variant("every in-loop term",
                simulate(everything, count, start, frequency, zero,
                         lambda now, before, earlier: (taps(curved.gains, curved.constant)(now, before, earlier)
                                                       + square * (now - zero) ** 2),
                         lag_share=kvco.lag_share, lag_time=kvco.lag_time)),
    ]


# THE MODEL BENCH'S TERMS ONE AT A TIME

MODEL_KEYS = ("loop", "deck_zero", "model_zero", "deck_buffer_delay", "tank_delay", "table_kvco", "band", "table_row")


def load_model(folder):
    """The model bench's record of its loop and terms, from its run folder."""
    path = Path(folder) / bench.MODEL_FILE
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as failure:
        raise IdentifyError(f"cannot read {path}: {failure}") from None
    missing = [key for key in MODEL_KEYS if key not in record]
    if missing:
        raise IdentifyError(f"{path} holds no {', '.join(missing)}")
    try:
        record["loop"] = loop_model.Loop(**record["loop"])
    except (TypeError, ValueError) as failure:
        raise IdentifyError(f"the model's loop is not a loop: {failure}") from None
    return record


def model_variants(run, record):
    """The model bench's linear loop as it was before the oscillator step, then with each of the step's
    terms added, then whole, each against the run."""
    loop, errors = record["loop"], run.track[run.enabled:]
    count, start, frequency = len(errors), errors[0], run.frequency_error
    before = replace(loop, kvco=record["table_kvco"], lag_share=0.0)
    stages = [
        ("table K_VCO, deck zero", before, record["deck_zero"]),
        ("+ zero at the real tank", before, record["model_zero"]),
        ("+ K_VCO from the step", replace(before, kvco=loop.kvco), record["model_zero"]),
        ("+ its lag (the new model)", loop, record["model_zero"]),
        ("K_VCO from the step alone", replace(before, kvco=loop.kvco), record["deck_zero"]),
        ("lag alone", replace(loop, kvco=record["table_kvco"]), record["deck_zero"]),
    ]
    return [Variant(name, loop_model.phase_step(changed, count, start, frequency, at), changed)
            for name, changed, at in stages]


def real_number_model_variants(values, record):
    """The model bench's real-number parameters as they were before the oscillator step, then with each of
    the step's terms added."""
    band = int(record["band"])
    table = {f"vco_frequency_{band}_{point}": value for point, value in enumerate(record["table_row"])}
    before = {**values, **table, "sampler_buffer_delay": record["deck_buffer_delay"], "vco_lag_share": 0.0}
    tuned = {name: values[name] for name in table}
    return [
        ("table K_VCO, deck zero", before),
        ("+ zero at the real tank", {**before, "sampler_buffer_delay": record["tank_delay"]}),
        ("+ K_VCO from the step", {**before, **tuned, "sampler_buffer_delay": record["tank_delay"]}),
        ("+ its lag (the new model)", values),
        ("K_VCO from the step alone", {**before, **tuned}),
    ]


# THE REAL-NUMBER MODEL WITH IN-LOOP TERMS

def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise IdentifyError(f"{path}:{number}: not a name and a number: {line!r}") from None
    return values


def oscillator_of(values):
    points = int(values["vco_points"])
    controls = [values[f"vco_vctrl_{point}"] for point in range(points)]
    table = np.array([[values[f"vco_frequency_{band}_{point}"] for point in range(points)] for band in range(16)])
    return SimpleNamespace(controls=controls, table=table)


def scaled_tuning(values, band, scale, frequency=3.2e9):
    """The parameters with the band's table scaled about the point where it runs at frequency, so that its
    K_VCO there is scale times the table's."""
    changed = dict(values)
    lock = bench.control_for(oscillator_of(values), band, frequency)
    oscillator = oscillator_of(values)
    at_lock = float(np.interp(lock, oscillator.controls, oscillator.table[band]))
    for point in range(int(values["vco_points"])):
        name = f"vco_frequency_{band}_{point}"
        changed[name] = at_lock + scale * (values[name] - at_lock)
    return changed


def real_number_agreement(run, values, folder, compiled):
    """agreement_pct of the real-number loop with these parameters, as the loop bench reads it."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench.PARAMETER_FILE
    bench.write_parameters(path, values)
    delay = values["sampler_buffer_delay"]
    vctrl = bench.control_for(oscillator_of(values), run.band, 3.2e9 + run.frequency_error)
    rows = bench.model_phase_step(compiled, path, run.band, vctrl, run.track[0] + delay, len(run.track))
    return bench.agreement_pct(rows[:, 1] - delay, run.track, run.zero, run.enabled)


def real_number_variants(run, values, kvco, block_kvco, network, plain, block_gain):
    zero = values["sspd_offset"] - run.zero + plain.zero * 1e-12
    return [
        ("block parameters", values),
        ("detector: settled charge per ps", {**values, "sspd_gm": values["sspd_gm"] * plain.settled / block_gain}),
        ("detector: zero", {**values, "sspd_offset": zero}),
        ("oscillator: K_VCO", scaled_tuning(values, run.band, kvco / block_kvco)),
        ("filter: R, C1 and C2", {**values, "filter_r": network.resistor, "filter_c1": network.c1,
                                  "filter_c2": network.c2}),
        ("every term it can take", {**scaled_tuning(values, run.band, kvco / block_kvco), "filter_r": network.resistor,
                                    "filter_c1": network.c1, "filter_c2": network.c2, "sspd_offset": zero,
                                    "sspd_gm": values["sspd_gm"] * plain.settled / block_gain}),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The linear loop, and optionally the real-number loop, of a loop "
                                                 "bench run with each in-loop term in place of its block's.")
    parser.add_argument("folder", type=Path, help="the loop bench's run folder, which holds cycles.txt")
    parser.add_argument("--real-number", action="store_true", help="also rerun the real-number phase step")
    parser.add_argument("--out", type=Path, help="folder for the real-number runs (default: FOLDER/inloop_terms)")
    parser.add_argument("--model", type=Path, help="a model bench's run folder at the same corner and design, whose "
                                                   "terms are added one at a time in place of the run's own")
    arguments = parser.parse_args(argv)
    try:
        run = load(arguments.folder)
        errors = run.track[run.enabled:]
        record = load_model(arguments.model) if arguments.model else None
        print(f"{'linear loop':40} {'agreement %':>11} {'bw MHz':>7} {'peak dB':>7}")
        for variant in variants(run) + (model_variants(run, record) if record else []):
            agreement = bench.agreement_pct(variant.errors, errors, run.zero)
            shape = (f"{loop_model.bandwidth(variant.loop) / 1e6:7.2f} {loop_model.peaking_db(variant.loop):7.2f}"
                     if variant.loop is not None else f"{'':7} {'':7}")
            print(f"{variant.name:40} {agreement:11.1f} {shape}")
        if arguments.real_number:
            values = read_parameters(arguments.folder / bench.PARAMETER_FILE)
            if "vco_lag_share" not in values:
                print("the run's parameters predate the oscillator's lag, so they run without one")
                values.update(vco_lag_share=0.0, vco_lag_time=5e-9)
            out = arguments.out or arguments.folder / "inloop_terms"
            compiled = bench.compile_logic(out)
            plain, _, _ = identify.detector(run.rows, run.zero * 1e12)
            kvco = identify.loop_kvco(run.rows).kvco
            block_gain = run.loop.slope * run.loop.gm * run.loop.pump_time * 1e-12 / 1e-15
            print(f"{'real-number loop':40} {'agreement %':>11}")
            for name, changed in real_number_variants(run, values, kvco, run.loop.kvco,
                                                      identify.filter_fit(run.rows), plain, block_gain):
                print(f"{name:40} {real_number_agreement(run, changed, out, compiled):11.1f}")
            if record:
                model_values = read_parameters(arguments.model / bench.PARAMETER_FILE)
                for name, changed in real_number_model_variants(model_values, record):
                    print(f"{name:40} {real_number_agreement(run, changed, out, compiled):11.1f}")
    except (IdentifyError, RunError, ValueError) as error:
        print(f"inloop_terms: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
