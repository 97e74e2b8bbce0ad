import json
from dataclasses import asdict, replace

import numpy as np
import pytest

import identify
import inloop_terms
import loop_model

TYPICAL = loop_model.Loop(slope=8.60e9, gm=7.28e-6, pump_ratio=0.543, resistor=11.42e3, c1=80.07e-12,
                          c2=2.473e-12, kvco=114.8e6, pump_delay=0.1e-9)
ZERO = -83.8e-12


@pytest.mark.parametrize("error, frequency", [(20e-12, 0.0), (-20e-12, 30e3)])
def test_the_cycle_loop_without_memory_or_lag_is_the_linear_loop(error, frequency):
    expected = loop_model.phase_step(TYPICAL, 53, ZERO + error, frequency, ZERO)
    found = inloop_terms.simulate(TYPICAL, 53, ZERO + error, frequency, ZERO)
    assert found == pytest.approx(expected, abs=1e-18)


def test_a_doubled_charge_is_a_doubled_slope():
    gain = 2 * TYPICAL.slope * TYPICAL.gm * TYPICAL.pump_time
    found = inloop_terms.simulate(TYPICAL, 40, ZERO + 20e-12, 0.0, ZERO, lambda now, before, earlier: gain * (now - ZERO))
    expected = loop_model.phase_step(replace(TYPICAL, slope=2 * TYPICAL.slope), 40, ZERO + 20e-12, 0.0, ZERO)
    assert found == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("taps", [(0.9, 0.08, 0.02), (0.9, 0.02, 0.08)])
def test_memory_slows_the_first_cycles_and_its_order_matters(taps):
    gain = TYPICAL.slope * TYPICAL.gm * TYPICAL.pump_time
    shares = np.array(taps)
    found = inloop_terms.simulate(TYPICAL, 40, ZERO + 20e-12, 0.0, ZERO,
                                  lambda now, before, earlier: gain * (shares @ [now, before, earlier] - ZERO))
    plain = inloop_terms.simulate(TYPICAL, 40, ZERO + 20e-12, 0.0, ZERO)
    assert found[:2] == pytest.approx(plain[:2], abs=1e-18)
    assert np.max(np.abs(found - plain)) > 0.05e-12
    other = inloop_terms.simulate(TYPICAL, 40, ZERO + 20e-12, 0.0, ZERO,
                                  lambda now, before, earlier: gain * (shares[[0, 2, 1]] @ [now, before, earlier] - ZERO))
    assert np.max(np.abs(found - other)) > 0.01e-12


def test_a_lagging_share_slows_the_pull_in():
    plain = inloop_terms.simulate(TYPICAL, 40, ZERO + 20e-12, 0.0, ZERO)
    lagged = inloop_terms.simulate(TYPICAL, 40, ZERO + 20e-12, 0.0, ZERO, lag_share=0.5, lag_time=20e-9)
    assert abs(lagged[5] - ZERO) > abs(plain[5] - ZERO)


def parameters():
    values = {"vco_points": 3, "vco_vctrl_0": 0.3, "vco_vctrl_1": 0.6, "vco_vctrl_2": 0.9}
    for band in range(16):
        for point, control in enumerate((0.3, 0.6, 0.9)):
            values[f"vco_frequency_{band}_{point}"] = 3.2e9 + 30e6 * (band - 8) + 120e6 * (control - 0.6)
    return values


def test_scaled_tuning_keeps_the_lock_point_and_scales_the_gain():
    values = parameters()
    changed = inloop_terms.scaled_tuning(values, 7, 1.25)
    lock = 0.6 + 30e6 / 120e6
    table = [changed[f"vco_frequency_7_{point}"] for point in range(3)]
    assert np.interp(lock, [0.3, 0.6, 0.9], table) == pytest.approx(3.2e9, rel=1e-12)
    assert (table[2] - table[0]) / 0.6 == pytest.approx(1.25 * 120e6)
    assert changed["vco_frequency_8_1"] == values["vco_frequency_8_1"]


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("filter_r 11400\nfilter_c1 eighty\n")
    with pytest.raises(identify.IdentifyError):
        inloop_terms.read_parameters(path)


def write_run(folder, errors_after, table_errors):
    rows = {name: np.zeros(len(table_errors)) for name in identify.COLUMNS}
    rows["cycle"] = np.arange(len(table_errors), dtype=float)
    rows["error_ps"] = np.asarray(table_errors) * 1e12
    identify.write_table(folder / "cycles.txt", rows)
    record = {"loop": asdict(TYPICAL), "zero": ZERO, "frequency_error": 0.0, "errors": list(errors_after), "band": 8}
    (folder / "identification.json").write_text(json.dumps(record))


def test_a_run_folder_reads_back_its_whole_track(tmp_path):
    track = ZERO + np.linspace(20e-12, 0, 30)
    write_run(tmp_path, track[17:], track[:-1])
    run = inloop_terms.load(tmp_path)
    assert run.enabled == 17
    assert run.track == pytest.approx(track, abs=1e-17)


def test_a_missing_or_mismatched_run_folder_fails(tmp_path):
    with pytest.raises(identify.IdentifyError):
        inloop_terms.load(tmp_path)
    track = ZERO + np.linspace(20e-12, 0, 30)
    write_run(tmp_path, track[17:] + 1e-12, track[:-1])
    with pytest.raises(identify.IdentifyError):
        inloop_terms.load(tmp_path)
    (tmp_path / "identification.json").write_text('{"loop": {}}')
    with pytest.raises(identify.IdentifyError):
        inloop_terms.load(tmp_path)


def write_model(folder, **changes):
    record = {"loop": asdict(replace(TYPICAL, kvco=130e6, lag_share=0.1, lag_time=7e-9)), "deck_zero": ZERO,
              "model_zero": ZERO - 4e-12, "deck_buffer_delay": 98e-12, "tank_delay": 102e-12, "table_kvco": 114.8e6,
              "band": 8, "table_row": [3.17e9, 3.2e9, 3.23e9], **changes}
    (folder / "model_loop.json").write_text(json.dumps(record))


def test_the_model_terms_start_from_the_table_and_end_at_the_model(tmp_path):
    track = ZERO + np.linspace(20e-12, 0, 60)
    write_run(tmp_path, track[17:], track[:-1])
    write_model(tmp_path)
    run = inloop_terms.load(tmp_path)
    record = inloop_terms.load_model(tmp_path)
    found = {variant.name: variant for variant in inloop_terms.model_variants(run, record)}
    start = run.track[run.enabled]
    first = found["table K_VCO, deck zero"]
    assert first.errors == pytest.approx(loop_model.phase_step(TYPICAL, len(first.errors), start, 0.0, ZERO), abs=1e-18)
    moved = found["+ zero at the real tank"].errors
    assert moved[-1] - first.errors[-1] == pytest.approx(-4e-12, abs=0.3e-12)
    assert found["+ its lag (the new model)"].loop == record["loop"]


def test_the_real_number_terms_undo_the_step_and_its_table(tmp_path):
    write_model(tmp_path)
    record = inloop_terms.load_model(tmp_path)
    values = {**parameters(), "sampler_buffer_delay": 102e-12, "vco_lag_share": 0.1, "vco_lag_time": 7e-9}
    found = dict(inloop_terms.real_number_model_variants(values, record))
    before = found["table K_VCO, deck zero"]
    assert before["sampler_buffer_delay"] == 98e-12 and before["vco_lag_share"] == 0.0
    assert before["vco_frequency_8_2"] == 3.23e9 and before["vco_frequency_7_2"] == values["vco_frequency_7_2"]
    assert found["+ zero at the real tank"]["sampler_buffer_delay"] == 102e-12
    assert found["+ its lag (the new model)"] == values


def test_a_missing_or_broken_model_record_fails(tmp_path):
    with pytest.raises(identify.IdentifyError):
        inloop_terms.load_model(tmp_path)
    write_model(tmp_path)
    record = json.loads((tmp_path / "model_loop.json").read_text())
    del record["tank_delay"]
    (tmp_path / "model_loop.json").write_text(json.dumps(record))
    with pytest.raises(identify.IdentifyError):
        inloop_terms.load_model(tmp_path)
    write_model(tmp_path, loop={"slope": -1})
    with pytest.raises(identify.IdentifyError):
        inloop_terms.load_model(tmp_path)
