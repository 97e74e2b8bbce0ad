from pathlib import Path

import numpy as np
import pytest

import loop_model
import settling_starts
from pllrun import REFERENCE_PERIOD, RunError

import bench

CASES = Path(__file__).resolve().parent / "cases"
RELEASE = 1e-6
SAMPLES = 60
ZERO = -20e-12


def transcript(name="start_known.txt"):
    return settling_starts.read_transcript((CASES / name).read_text(), SAMPLES)


# TRANSCRIPT

def test_the_transcript_holds_every_event():
    found = transcript()
    assert found.release == pytest.approx(RELEASE)
    assert len(found.instants) == SAMPLES and len(found.divided) == 60 and len(found.helper) == 27
    assert found.errors[0] == pytest.approx(-20e-12)
    assert found.cycles[37] == 31
    assert found.enable == [(pytest.approx(RELEASE + 345e-9), 1)]


@pytest.mark.parametrize("name, message", [
    ("start_garbled_sample.txt", "unreadable"),
    ("start_not_a_number.txt", "not finite"),
    ("start_no_release.txt", "0 release lines"),
    ("start_unknown_enable.txt", "unreadable"),
    ("start_garbled_helper.txt", "unreadable"),
    ("start_garbled_count.txt", "unreadable"),
])
def test_a_garbled_transcript_fails(name, message):
    with pytest.raises(RunError, match=message):
        transcript(name)


def test_a_short_transcript_fails():
    with pytest.raises(RunError, match="59 of 60"):
        settling_starts.read_transcript((CASES / "start_known.txt").read_text().replace(
            "sample 1.590200e-06 -2.000000e-11\n", ""), SAMPLES)


# HAND-OVER

def test_the_handover_reads_the_divided_cycle_around_the_enable():
    # every divided cycle runs 100 ppm fast but the one that holds the enable, which runs 250 ppm slow
    time, error = settling_starts.handover(transcript())
    assert time == pytest.approx(345e-9)
    assert error == pytest.approx(-250.0, abs=0.5)


def test_no_enable_gives_no_handover():
    found = transcript()
    found.enable = []
    assert settling_starts.handover(found) is None


# LOCK METER

def test_the_meter_waits_for_the_phase_the_enable_the_helper_and_the_counts():
    # The phase sits at the zero from sample 30 and the SSPD is enabled at 345 ns, a helper pulse comes
    # at 352 ns and the divided cycle ending at 370.66 ns holds 31 oscillator cycles, so the first
    # window to pass starts at sample 37 and ends at sample 57.
    start = settling_starts.assess("late_fast", 1, 500.0, transcript(), ZERO)
    assert start.settle == pytest.approx(560.2e-9)
    assert start.met
    assert start.handover_time == pytest.approx(345e-9)


def test_a_run_that_ends_outside_the_meter_never_meets_it():
    found = transcript()
    found.errors[-1] += 4e-12
    start = settling_starts.assess("late_fast", 1, 500.0, found, ZERO)
    assert not start.met
    assert start.settle == pytest.approx(590.2e-9)


def test_the_track_is_anchored_one_period_off():
    # read from the other side, the release lies two periods from the zero and the track never moves half way
    found = transcript()
    found.sides = -found.sides
    early = settling_starts.assess("early_fast", -1, 500.0, found, ZERO)
    assert not early.met
    assert early.settle == pytest.approx(590.2e-9)


def test_a_first_helper_pulse_against_the_start_fails():
    with pytest.raises(RunError, match="first pulse is not down"):
        settling_starts.assess("early_fast", -1, 500.0, transcript(), ZERO)
    found = transcript()
    found.sides[0] = -1
    with pytest.raises(RunError, match="first pulse is not up"):
        settling_starts.assess("late_fast", 1, 500.0, found, ZERO)


def settled(drift_ppm, cycles=80):
    instants = np.arange(cycles) * REFERENCE_PERIOD
    errors = np.where(np.arange(cycles) < 20, 40.0, -20.0 + drift_ppm * instants * 1e6)
    return instants, errors


@pytest.mark.parametrize("drift, met", [(2.0, True), (-2.0, True), (4.0, False), (-4.0, False)])
def test_the_meter_holds_the_drift_under_3_ppm(drift, met):
    instants, errors = settled(drift)
    passed = settling_starts.meter(instants, errors, -20.0, 0.0, None)[1]
    assert passed[-1] == met
    if met:
        # the step at sample 20 leaves the window that ends at sample 40
        assert settling_starts.last_failed(instants, passed, 0.0)[0] == pytest.approx(39 * REFERENCE_PERIOD)


def test_a_release_at_the_zero_fails():
    instants = np.arange(40) * REFERENCE_PERIOD
    with pytest.raises(RunError, match="within 6 ps"):
        settling_starts.meter(instants, np.full(40, -18.0), -20.0, 0.0, None)


# WORST START

def start(name, handover_ppm, settle, met=True, handover_time=0.4e-6):
    return settling_starts.Start(name, 1, 500.0, handover_time, handover_ppm, settle, met)


def test_the_worst_handover_is_the_largest_error_of_either_sign_in_either_order():
    small, large = start("small", 600.0, 2e-6), start("large", -640.0, 2e-6)
    assert settling_starts.worst_handover([small, large]).name == "large"
    assert settling_starts.worst_handover([large, small]).name == "large"


def test_a_start_that_never_hands_over_is_the_worst():
    late, never = start("late", 650.0, 2e-6), start("never", float("nan"), 3.39e-6, False, None)
    assert settling_starts.worst_handover([late, never]).name == "never"
    assert settling_starts.worst_handover([never, late]).name == "never"


def test_the_worst_settling_is_the_latest_in_either_order():
    early, late = start("early", 600.0, 2.9e-6), start("late", 100.0, 3.2e-6)
    assert settling_starts.worst_settle([early, late]).name == "late"
    assert settling_starts.worst_settle([late, early]).name == "late"


def test_a_start_that_never_meets_the_meter_is_the_worst_settling():
    met, never = start("met", 600.0, 3.3e-6), start("never", 600.0, 3.1e-6, False)
    assert settling_starts.worst_settle([met, never]).name == "never"
    assert settling_starts.worst_settle([never, met]).name == "never"


# LOOP RUN

def test_a_slower_loop_meets_the_meter_later_in_the_loop_run():
    typical = loop_model.Loop(slope=8.6e9, gm=7.28e-6, pump_ratio=0.543, resistor=11.4e3, c1=80e-12, c2=2.47e-12,
                              kvco=115e6)
    slow = loop_model.Loop(slope=8.6e9, gm=7.28e-6 / 4, pump_ratio=0.543, resistor=11.4e3, c1=80e-12,
                           c2=2.47e-12, kvco=115e6)
    fast = bench.release_figures(typical, -80e-12)
    assert fast["loop_settle_met"] == 1
    assert 0.25 < fast["loop_settle_us"] < 0.69
    assert bench.release_figures(slow, -80e-12) == {"loop_settle_us": pytest.approx(0.69), "loop_settle_met": 0}
