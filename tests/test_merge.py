import pytest

from sorrel import merge
from sorrel.measure import MeasureError

NETLIST = """* cell, extracted by Magic
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.5 ps=3.1 w=1 l=0.5
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.29 ps=2.58 w=1 l=0.5
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 d s 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xf")]


def test_fingers_of_one_device_merge_with_drain_and_source_either_way():
    text, fingers, count = merge.merge(NETLIST)
    assert (fingers, count) == (3, 2)
    first = devices(text)[0]
    assert first[1:6] == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    params = dict(word.split("=") for word in first[6:])
    assert params["nf"] == "2" and float(params["w"]) == 2
    # the second finger is written source first, so its as and ps belong to the drain
    assert float(params["ad"]) == pytest.approx(0.58)
    assert float(params["as"]) == pytest.approx(1.1)
    assert float(params["pd"]) == pytest.approx(5.16)


def test_other_lengths_capacitors_and_wiring_pass_through():
    text, _, _ = merge.merge(NETLIST)
    assert "l=1 nf=1" in text
    assert "X3 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert "Cw0 d s 1.5e-15" in text
    assert text.rstrip().endswith(".ends cell")


def test_scale_suffixes():
    assert merge.number("3.10532k") == pytest.approx(3105.32)
    assert merge.number("2meg") == pytest.approx(2e6)
    assert merge.number("0.5u") == pytest.approx(5e-7)


def test_garbled_parameter_fails():
    with pytest.raises(MeasureError, match="not a number"):
        merge.merge(NETLIST.replace("w=1 l=1", "w=one l=1"))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(MeasureError, match="one subcircuit"):
        merge.merge("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")
