import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from layout import reduce_netlist  # noqa: E402

PAIR = """* test core
.subckt core a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=2p pd=6u as=5p ps=10u w=5u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p
+ ps=4u w=5u l=0.5u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X5 a b vss rppd l=36.5u w=0.5u b=0
C1 a vss 2f
Rfloat1 g 0 1e15
.ends core
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict(token.split("=", 1) for token in line.split() if "=" in token)


def test_fingers_merge_with_swapped_areas():
    out, before, after = reduce_netlist.reduce(PAIR)
    assert (before, after) == (4, 2)
    merged = params(devices(out)["X1"])
    assert merged["ng"] == "3" and merged["w"] == "15u"
    # X2 is drawn the other way round, so its as and ps count on the drain side
    assert reduce_netlist.value_of(merged["ad"]) == pytest.approx(1e-12 + 5e-12 + 1e-12)
    assert reduce_netlist.value_of(merged["as"]) == pytest.approx(3e-12 + 2e-12 + 1e-12)
    assert reduce_netlist.value_of(merged["pd"]) == pytest.approx(4e-6 + 10e-6 + 4e-6)
    assert reduce_netlist.value_of(merged["ps"]) == pytest.approx(8e-6 + 6e-6 + 4e-6)


def test_other_length_and_other_lines_are_kept():
    out, _, _ = reduce_netlist.reduce(PAIR)
    found = devices(out)
    assert params(found["X4"])["l"] == "1u" and params(found["X4"])["ng"] == "1"
    assert "X5 a b vss rppd l=36.5u w=0.5u b=0" in out
    assert "C1 a vss 2f" in out and "Rfloat1 g 0 1e15" in out
    assert out[0].startswith(".subckt core") and out[-1].startswith(".ends")


def test_merge_keeps_total_width_in_both_orders():
    swapped = PAIR.replace("X1 a g b", "X1 b g a").replace("X2 b g a", "X2 a g b")
    for text in (PAIR, swapped):
        out, _, _ = reduce_netlist.reduce(text)
        widths = sorted(reduce_netlist.value_of(params(line)["w"]) for line in devices(out).values()
                        if "sg13_lv" in line)
        assert widths == pytest.approx([5e-6, 15e-6])


def test_values():
    assert reduce_netlist.value_of("1.7p") == pytest.approx(1.7e-12)
    assert reduce_netlist.value_of("77.2u") == pytest.approx(77.2e-6)
    assert reduce_netlist.value_of("2meg") == pytest.approx(2e6)
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.value_of("1.7q")


@pytest.mark.parametrize("text", [
    "",
    "X1 a g b vss sg13_lv_nmos w=5u l=0.5u\n",
    PAIR.replace(".ends core\n", ""),
    PAIR.replace("X3 a g b vss", "X3 a g vss"),
    PAIR.replace("X1 a g b vss sg13_lv_nmos ad=1p", "X1 a g b vss sg13_lv_nmos ng=2 ad=1p"),
    PAIR.replace("C1 a vss 2f", "L1 a vss 2n"),
    PAIR.replace("ad=1p pd=4u as=3p", "ad=1x pd=4u as=3p"),
    "+ X1 a g b vss sg13_lv_nmos\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.reduce(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        reduce_netlist.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
