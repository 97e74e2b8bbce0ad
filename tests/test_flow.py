import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

specification = importlib.util.spec_from_file_location("flow_script", ROOT / "flow/flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def known():
    return (CASES / "flow_figures_known.txt").read_text()


def drc(name):
    return (CASES / name).read_text()


def with_slacks(text, setup_slow, hold_slow, setup_fast, hold_fast):
    replaced = (text.replace("max 1.2345", f"max {setup_slow}").replace("min 0.1100", f"min {hold_slow}")
                .replace("max 3.4000", f"max {setup_fast}").replace("min 0.0420", f"min {hold_fast}"))
    assert replaced != text
    return replaced


# FIGURES

def test_known_report_gives_its_figures():
    found = flow.figures(known(), drc("flow_drc_clean.txt"))
    assert found["setup_slow_ns"] == pytest.approx(1.2345)
    assert found["hold_slow_ns"] == pytest.approx(0.11)
    assert found["setup_fast_ns"] == pytest.approx(3.4)
    assert found["hold_fast_ns"] == pytest.approx(0.042)
    assert found["slack_ns"] == pytest.approx(0.042)
    assert found["worst"] == "hold at fast"
    assert found["drc_violations"] == 0
    assert found["antenna_violations"] == 1
    assert found["violations"] == 1
    assert found["cells"] == 2651
    assert found["area_um2"] == pytest.approx(42940.5)


def test_drc_markers_add_to_antenna_nets():
    found = flow.figures(known(), drc("flow_drc_known.txt"))
    assert found["drc_violations"] == 2
    assert found["violations"] == 3


@pytest.mark.parametrize("slacks, worst, where", [
    ((-0.20, 0.30, 0.50, 0.10), -0.20, "setup at slow"),
    ((0.50, 0.30, 0.10, -0.20), -0.20, "hold at fast"),
    ((0.30, -0.05, 0.20, 0.40), -0.05, "hold at slow"),
    ((0.40, 0.20, -0.05, 0.30), -0.05, "setup at fast"),
])
def test_worst_slack_is_the_least_wherever_it_stands(slacks, worst, where):
    found = flow.figures(with_slacks(known(), *slacks), "")
    assert found["slack_ns"] == pytest.approx(worst)
    assert found["worst"] == where


def test_worst_of_two_in_both_orders():
    assert flow.worst({("setup", "slow"): 0.3, ("hold", "fast"): -0.1}) == (-0.1, ("hold", "fast"))
    assert flow.worst({("hold", "fast"): -0.1, ("setup", "slow"): 0.3}) == (-0.1, ("hold", "fast"))


# BROKEN REPORTS

@pytest.mark.parametrize("section", ["setup slow", "hold slow", "setup fast", "hold fast", "unclocked",
                                     "release", "antenna", "size"])
def test_missing_section_fails(section):
    lines = known().splitlines()
    start = lines.index(f"== {section}")
    end = next((number for number in range(start + 1, len(lines)) if lines[number].startswith("== ")), len(lines))
    with pytest.raises(flow.FlowError, match=f"no section {section}"):
        flow.figures("\n".join(lines[:start] + lines[end:]), "")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.0420", "worst slack min abc", "not a number"),
    ("worst slack min 0.0420", "worst slack min INF", "not finite"),
    ("worst slack min 0.0420", "worst slack max 0.0420", "max slack, not the min"),
    ("worst slack max 3.4000", "worst slack max 1000000000000000019884624838656.0000", "no setup path is timed at fast"),
    ("worst slack min 0.0420", "worst slack min 0.0420\nworst slack min 0.0300", "2 lines, not one"),
    ("worst slack min 0.0420", "", "0 lines, not one"),
    ("worst slack max 1.2345", "slack 1.2345", "can't be read"),
    ("net reference", "net clknet_0_reference", "not on reference"),
    ("pin _2452_/A net reference", "", "at no pin"),
    ("registers 0 of 388", "registers 12 of 388", "12 registers have no clock"),
    ("registers 0 of 388", "registers 0 of 0", "no registers"),
    ("nets 1", "nets -1", "not a count"),
    ("cells 2651", "cells 2651.5", "not a count"),
    ("== antenna", "== size", "twice"),
])
def test_broken_report_fails(old, new, message):
    text = known()
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(text.replace(old, new, 1), "")


def test_text_before_any_section_fails():
    with pytest.raises(flow.FlowError, match="before any section"):
        flow.figures("worst slack max 1.0\n" + known(), "")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="can't be read"):
        flow.drc_violations(drc("flow_drc_garbled.txt"))


def test_cut_drc_report_fails():
    text = drc("flow_drc_known.txt")
    with pytest.raises(flow.FlowError, match="not three"):
        flow.drc_violations(text.rsplit("\n", 2)[0])


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="no figure report"):
        flow.measure(tmp_path)


def test_finished_reports_print_figures(tmp_path, capsys):
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    (reports / "figures.rpt").write_text(known())
    with pytest.raises(flow.FlowError, match="no DRC report"):
        flow.measure(tmp_path)
    (reports / "final_drc.rpt").write_text(drc("flow_drc_known.txt"))
    flow.show(flow.measure(tmp_path))
    printed = capsys.readouterr().out.splitlines()
    assert "slack_ns = 0.0420" in printed
    assert "setup_slow_ns = 1.2345" in printed
    assert "violations = 3" in printed


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["--folder", str(tmp_path / "work")]) == 2
    assert "holds no OpenROAD flow" in capsys.readouterr().err
