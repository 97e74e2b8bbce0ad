import pytest

from netlint import lint

CLEAN = """** sch_path: x
.subckt divider vdd vss vmid
*.PININFO vdd:B vss:B vmid:O
XR1 vdd vmid vss rppd w=0.5e-6 l=10e-6 m=1 b=0
XR2 vmid vss vss rppd w=0.5e-6 l=10e-6 m=1 b=0
XC1 vmid vss cap_cmim w=7e-6 l=7e-6 m=1
.ends
"""


def test_clean_leaf_passes():
    assert lint(CLEAN) == []


def test_floating_pin_is_found():
    text = CLEAN.replace("XC1 vmid vss", "XC1 net1 vss")
    assert lint(text) == ["net net1 reaches one pin only"]


def test_unused_port_is_found():
    text = CLEAN.replace("vdd vss vmid\n", "vdd vss vmid spare\n")
    assert lint(text) == ["port spare reaches no device"]


@pytest.mark.parametrize("line", [
    "R1 vmid vss 10k",
    "V1 vmid vss 0.6",
    "B1 vmid vss v=0.6",
    "XE1 vmid vss ideal_amp",
])
def test_device_not_of_the_kit_is_refused(line):
    text = CLEAN.replace(".ends", line + "\n.ends")
    faults = lint(text)
    assert len(faults) == 1 and ("kit device" in faults[0])


def test_wrong_pin_count_is_refused():
    text = CLEAN.replace("XC1 vmid vss cap_cmim", "XC1 vmid vss vdd cap_cmim")
    assert lint(text) == ["XC1: 3 nodes where cap_cmim has 2"]


@pytest.mark.parametrize("text", ["", "garbage\n", CLEAN.replace(".ends\n", ""), CLEAN + CLEAN])
def test_garbled_netlist_fails(text):
    assert lint(text) == ["the netlist must hold exactly one .subckt ... .ends"]


def test_duplicate_instance_is_found():
    text = CLEAN.replace(".ends", "XC1 vmid vdd cap_cmim w=7e-6 l=7e-6 m=1\n.ends")
    assert lint(text) == ["instance xc1 is placed 2 times"]
