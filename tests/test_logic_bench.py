import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

specification = importlib.util.spec_from_file_location("logic_bench", ROOT / "model/logic_bench.py")
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def transcript(name):
    return (CASES / name).read_text()


# TRANSCRIPTS

def test_passing_case_counts_nothing():
    failures, found, reasons = logic_bench.case_result(transcript("logic_case_pass.txt"), "cold_start")
    assert failures == 0
    assert found["lock_time_us"] == pytest.approx(7.099)
    assert reasons == ""


def test_failing_case_counts_each_failure():
    failures, found, reasons = logic_bench.case_result(transcript("logic_case_fail.txt"), "frequency_step")
    assert failures == 2
    assert found["flag_cycles"] == 2048
    assert "no flag within 2048 cycles" in reasons


def test_transcript_of_another_case_fails():
    with pytest.raises(logic_bench.BenchError, match="not cold_start"):
        logic_bench.case_result(transcript("logic_case_fail.txt"), "cold_start")


@pytest.mark.parametrize("name, message", [
    ("logic_case_no_count.txt", "no failures"),
    ("logic_case_garbled_count.txt", "not a number"),
    ("logic_case_verdict_disagrees.txt", "disagrees"),
    ("logic_case_hidden_model_error.txt", "model error"),
    ("logic_case_no_verdict.txt", "0 verdict lines"),
    ("logic_case_twice.txt", "2 verdict lines"),
])
def test_broken_transcript_fails(name, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.case_result(transcript(name), "cold_start")


def test_reset_transcript_counts_unknown_outputs():
    assert logic_bench.reset_result(transcript("logic_reset_known.txt")) == 2


def test_reset_transcript_with_fractional_count_fails():
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.reset_result(transcript("logic_reset_garbled.txt"))


def test_empty_reset_transcript_fails():
    with pytest.raises(logic_bench.BenchError, match="no unknown_outputs"):
        logic_bench.reset_result("")


# MODELS IN ICARUS

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so the models cannot run")
    return logic_bench.compile_logic_bench(tmp_path_factory.mktemp("logic"))


def samples(text):
    return [float(error) for error in re.findall(r"(?m)^sample \S+ (\S+)$", text)]


@pytest.mark.parametrize("error", [60e-12, -40e-12])
def test_phase_step_starts_at_the_requested_error(bench, error):
    text, code = logic_bench.run(bench, [f"+parameters={logic_bench.TYPICAL}", "+case=phase_step",
                                         f"+phase_error={error}", "+cycles=30"])
    assert code == 0, text
    found = samples(text)
    assert len(found) == 30, text
    assert found[0] == pytest.approx(error, abs=0.05e-12)


@pytest.mark.parametrize("periods, side", [(1, "up"), (-1, "down")])
def test_a_start_one_vco_period_off_reaches_the_helper_on_its_own_side(bench, periods, side):
    # the PFD pairs the aligned edge with its own divided edge, whichever of the two comes first
    text, code = logic_bench.run(bench, [f"+parameters={logic_bench.TYPICAL}", "+case=phase_step",
                                         f"+phase_error={periods / 3.2e9}", "+cycles=30"])
    assert code == 0, text
    release = float(re.search(r"(?m)^release (\S+)$", text).group(1))
    pulses = [(float(time), found) for time, found in re.findall(r"(?m)^helper (\S+) (\w+)$", text)]
    assert pulses and all(time >= release for time, _ in pulses)
    assert {found for _, found in pulses} == {side}
    assert set(re.findall(r"(?m)^divided \S+ (\d+)$", text)) == {"32"}


def test_phase_step_settles_at_the_sspd_zero(bench):
    text, code = logic_bench.run(bench, [f"+parameters={logic_bench.TYPICAL}", "+case=phase_step", "+cycles=400"])
    assert code == 0, text
    offset = float(re.search(r"(?m)^sspd_offset (\S+)$", logic_bench.TYPICAL.read_text()).group(1))
    assert samples(text)[-1] == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("error", [120e-12, -120e-12])
def test_a_large_step_settles_at_the_sspd_zero_without_a_slip(bench, error):
    text, code = logic_bench.run(bench, [f"+parameters={logic_bench.TYPICAL}", "+case=phase_step",
                                         f"+phase_error={error}", "+cycles=400"])
    assert code == 0, text
    offset = float(re.search(r"(?m)^sspd_offset (\S+)$", logic_bench.TYPICAL.read_text()).group(1))
    found = samples(text)
    assert found[0] == pytest.approx(error, abs=0.05e-12)
    assert np.max(np.abs(np.diff(found))) < 100e-12, "the loop slipped a cycle on its way to the zero"
    assert found[-1] == pytest.approx(offset, abs=1e-12)


def parameter_run(bench, tmp_path, text, case="phase_step"):
    path = tmp_path / "broken.parameters"
    path.write_text(text)
    return logic_bench.run(bench, [f"+parameters={path}", f"+case={case}", "+cycles=2"])


def typical_lines():
    return logic_bench.TYPICAL.read_text().splitlines()


def test_typical_parameters_run(bench, tmp_path):
    text, code = parameter_run(bench, tmp_path, "\n".join(typical_lines()) + "\n")
    assert code == 0 and "MODEL ERROR" not in text, text


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("sspd_gm ")], "sspd_gm is not in"),
    (lambda lines: [line for line in lines if not line.startswith("tspc_stage_delay_3 ")], "tspc_stage_delay_3 is not in"),
    (lambda lines: lines + ["sspd_gain 1e-6"], "sspd_gain .* is read by no model"),
    (lambda lines: lines + ["sspd_gm 1e-6"], "repeats sspd_gm"),
    (lambda lines: lines + ["sspd_gm"], "is not \"name value\""),
    (lambda lines: lines + ["filter_r 10e3 ohm"], "is not \"name value\""),
])
def test_broken_parameter_file_fails(bench, tmp_path, change, message):
    text, code = parameter_run(bench, tmp_path, "\n".join(change(typical_lines())) + "\n")
    assert re.search(message, text), text
    assert code != 0 or re.search(r"(?m)^failures = [1-9]", text), text


def swap_values(lines, first, second):
    values = {line.split()[0]: line.split()[1] for line in lines if line and not line.startswith("#")}
    swapped = {first: values[second], second: values[first]}
    return [f"{line.split()[0]} {swapped[line.split()[0]]}" if line.split() and line.split()[0] in swapped else line
            for line in lines]


@pytest.mark.parametrize("first, second, message", [
    ("vco_frequency_5_1", "vco_frequency_6_1", "band 6 is not above band 5 at point 1"),
    ("vco_frequency_9_0", "vco_frequency_9_2", "K_VCO of band 9 is not positive"),
    ("dead_zone_up", "activity_threshold_up", "the up side needs"),
    ("lol_threshold_down", "dead_zone_down", "the down side needs"),
])
def test_model_checks_catch_a_swapped_fit(bench, tmp_path, first, second, message):
    text, code = parameter_run(bench, tmp_path, "\n".join(swap_values(typical_lines(), first, second)) + "\n")
    assert "MODEL ERROR" in text and message in text, text
    assert re.search(r"(?m)^failures = [1-9]", text), text


def test_a_first_stage_slower_than_the_clock_is_a_model_error(bench, tmp_path):
    lines = [line if not line.startswith("tspc_stage_delay_0 ") else "tspc_stage_delay_0 7e-10" for line in typical_lines()]
    text, code = parameter_run(bench, tmp_path, "\n".join(lines) + "\n")
    assert "stage 0 outlasts a 1.6 GHz period" in text, text
    assert re.search(r"(?m)^failures = [1-9]", text), text


def test_vctrl_beyond_the_supply_is_a_model_error(bench):
    text, code = logic_bench.run(bench, [f"+parameters={logic_bench.TYPICAL}", "+case=phase_step", "+vctrl=1.3",
                                         "+cycles=2"])
    assert "vctrl 1.3000 V is outside 0 to 1.200 V" in text, text
    assert re.search(r"(?m)^failures = [1-9]", text), text


def test_missing_parameter_file_fails(bench, tmp_path):
    text, code = logic_bench.run(bench, [f"+parameters={tmp_path / 'none.parameters'}", "+case=phase_step"])
    assert code != 0 and "cannot open" in text, text


def test_the_round_trip_case_fails_without_a_clock_tree(bench):
    # On the RTL the clear and its capture share one net, so the case must refuse to judge them.
    text, code = logic_bench.run(bench, [f"+parameters={logic_bench.TYPICAL}", "+case=clear_round_trip"])
    failures, _, reasons = logic_bench.case_result(text, "clear_round_trip")
    assert failures == 1 and "rose 0.000 ns after the reference, not behind a 0.5 ns clock tree" in reasons, text


# SINGLE MODELS

def model_bench(folder, model, testbench):
    sources = [ROOT / "model/analog_model_pkg.sv", ROOT / f"model/{model}.sv", CASES / f"{testbench}.sv"]
    return logic_bench.compile_bench(folder, testbench, sources)


def events(text, kind):
    return [(float(time), int(value)) for time, value in re.findall(rf"(?m)^{kind} (\S+) (\d+)$", text)]


@pytest.fixture(scope="module")
def ripple(tmp_path_factory):
    return model_bench(tmp_path_factory.mktemp("ripple"), "tspc_divider_model", "tspc_ripple_tb")


def test_each_stage_toggles_its_own_delay_after_the_one_before(ripple):
    # Stages of 150, 240, 300 and 330 ps. The first edge takes 7 to 8, so every stage moves, and stage 3
    # arrives after stage 0 has already taken the next edge, 625 ps later.
    text, code = logic_bench.run(ripple, ["+start=7"])
    assert code == 0 and "model_errors = 0" in text, text
    edge = float(re.search(r"(?m)^edge (\S+)$", text).group(1))
    assert [(time - edge, value) for time, value in events(text, "state")[:5]] == [
        (pytest.approx(150), 6), (pytest.approx(390), 4), (pytest.approx(690), 0), (pytest.approx(775), 1),
        (pytest.approx(1020), 9)]


def test_divided_rises_on_the_edge_that_wraps_the_state(ripple):
    text, code = logic_bench.run(ripple, ["+start=15"])
    assert code == 0 and "model_errors = 0" in text, text
    edges = [float(time) for time in re.findall(r"(?m)^edge (\S+)$", text)]
    assert events(text, "divided")[:2] == [(pytest.approx(edges[0] + 260), 1), (pytest.approx(edges[1] + 260), 0)]


def test_a_state_that_moves_once_the_ripple_has_settled_is_a_model_error(ripple):
    text, code = logic_bench.run(ripple, ["+start=7", "+disturb=1"])
    assert "state moved to" in text and "model_errors = 1" in text, text


def test_the_precharge_ladder_follows_its_two_poles(tmp_path):
    from scipy.linalg import expm
    compiled = model_bench(tmp_path, "loop_filter_model", "filter_precharge_tb")
    text, code = logic_bench.run(compiled, [])
    assert code == 0 and "MODEL ERROR" not in text, text
    rows = np.array([[float(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith("vctrl ")])
    assert len(rows) == 40, text
    # switch 300 ohm from C1 (80 pF) to vmid, R 10 kOhm to C2 (4 pF) on vctrl, both at 0.9 V at release
    r, c1, c2, switch = 10e3, 80e-12, 4e-12, 300.0
    matrix = np.array([[-(1 / switch + 1 / r) / c1, 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
    for time, v1, v2 in rows:
        expected = 0.6 + expm(matrix * time * 1e-12) @ np.array([0.3, 0.3])
        assert [v1, v2] == pytest.approx(expected, abs=1e-6)
    assert rows[-1, 2] == pytest.approx(0.6, abs=1e-3)


# CLOCK TREE OF THE GATE NETLIST

FLOPS = """/* Generated by Yosys */

module top(clock, reset_n, d, q, p, r);
  input clock;
  input reset_n;
  input d;
  output q;
  output p;
  output r;
  wire \\reference_reset.clock_n ;
  wire \\clock_reset.synchronised_n ;
  reg q;
  reg p;
  always @(negedge \\reference_reset.clock_n , negedge clock)
    if (!\\reference_reset.clock_n ) q <= 1'h0;
    else q <= d;
  always @(posedge clock, negedge \\clock_reset.synchronised_n )
    if (!\\clock_reset.synchronised_n ) p <= 1'h0;
    else p <= d;
  assign \\reference_reset.clock_n  = reset_n;
  assign \\clock_reset.synchronised_n  = reset_n;
  assign r = ~clock;
endmodule
"""


def test_only_the_flops_clock_through_the_tree():
    text = logic_bench.delay_clocks(FLOPS, 500)
    lines = text.splitlines()
    assert lines[0] == "`timescale 1ps / 1ps"
    assert "  always @(negedge \\reference_reset.clock_n , negedge clock_tree)" in lines
    assert "  always @(posedge clock_tree, negedge \\clock_reset.synchronised_n )" in lines
    assert "  assign r = ~clock;" in lines
    assert lines[lines.index("module top(clock, reset_n, d, q, p, r);") + 1] == "  wire clock_tree;"
    assert lines[lines.index("endmodule") - 1] == "  assign #500 clock_tree = clock;"
    assert text.count("_tree") == 4


def test_a_tree_delays_the_flops_and_not_the_gates(tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text(logic_bench.delay_clocks(FLOPS, 500))
    testbench = tmp_path / "top_tb.v"
    testbench.write_text("""`timescale 1ps / 1ps
module top_tb;
    reg clock = 1'b1, reset_n = 1'b0, d = 1'b1;
    wire q, p, r;
    top dut (.clock, .reset_n, .d, .q, .p, .r);
    always @(q) $display("q %0t %b", $time, q);
    always @(p) $display("p %0t %b", $time, p);
    always @(r) $display("r %0t %b", $time, r);
    initial begin
        // the tree net is unknown for its first 500 ps, so reset is held past it
        #600 reset_n = 1'b1;
        #400 clock = 1'b0;
        #1000 clock = 1'b1;
        #1000 $finish;
    end
endmodule
""")
    compiled = logic_bench.compile_bench(tmp_path, "top_tb", [netlist, testbench])
    text, code = logic_bench.run(compiled, [])
    assert code == 0, text
    assert re.findall(r"(?m)^([qpr]) (\d+) 1$", text) == [("r", "1000"), ("q", "1500"), ("p", "2500")], text


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "exactly one module"),
    (lambda text: text.replace("endmodule", ""), "exactly one module"),
    (lambda text: text.replace("posedge clock, negedge", "posedge clock or negedge"), "can't be read"),
    (lambda text: text.replace("  always @(posedge clock,", "  always @*\n  always @(posedge clock,"), "not a flop"),
    (lambda text: text.replace("    if (!\\clock_reset.synchronised_n ) p", "    if (!d) p"), "no single reset"),
    (lambda text: "\n".join(line for line in text.splitlines() if "always" not in line), "no flop"),
])
def test_a_netlist_that_cannot_be_read_fails(change, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.delay_clocks(change(FLOPS), 500)


def test_every_flop_of_the_logic_clocks_through_the_tree(tmp_path):
    text = logic_bench.synthesise_logic(tmp_path).read_text()
    clocked = re.findall(r"(?m)^\s*always @\((posedge|negedge) (\w+)", text)
    assert len(clocked) > 100
    assert {clock for _, clock in clocked} == {"reference_tree", "divided_tree"}
    assert {edge for edge, clock in clocked if clock == "reference_tree"} == {"posedge", "negedge"}
