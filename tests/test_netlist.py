import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from meas import netlist  # noqa: E402
import noise_groups  # noqa: E402

HIERARCHICAL = """
* two levels, a pair inside a cell inside the core
.subckt cell inp inn outp outn vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.5u
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.5u
XR1 vdd outn vss rppd w=2u l=10u
XR2 vdd outp vss rppd w=2u l=10u
Cw outp vss 3f ; wire
.ends cell
.subckt coupling inp inn outp outn vcm vdd vss cap_side=36.5u
XCP inp outp cap_cmim w={cap_side} l={cap_side}
XCN inn outn cap_cmim w={cap_side} l={cap_side}
XRP outp vcm vss rhigh w=0.5u l=300u
XRN outn vcm vss rhigh w=0.5u l=300u
.ends coupling
.subckt vga_core inp inn outp outn vcm_in vcm_mid vdd vss
XK0 inp inn g1p g1n vcm_in vdd vss coupling
XC1 g1p g1n o1p o1n vdd vss cell
XK1 o1p o1n g2p g2n vcm_mid vdd vss coupling cap_side=57.7u
+ $ a continued instance line
XC2 g2p g2n outp outn vdd vss cell
.ends vga_core
"""

FLAT = """
.subckt vga_core inp inn outp outn vcm_in vcm_mid vdd vss
X7 g1p vcm_in vss rhigh w=0.5u l=300u
X3 g1n vcm_in vss rhigh w=0.5u l=300u
X12 o1n g1p xc1_tail vss sg13_lv_nmos w=8u l=0.5u
X2 o1p g1n xc1_tail vss sg13_lv_nmos w=8u l=0.5u
X9 vdd o1n vss rppd w=2u l=10u
X4 o1p vdd vss rppd w=2u l=10u
X5 g2p vcm_mid vss rhigh w=0.5u l=300u
X6 vcm_mid g2n vss rhigh w=0.5u l=300u
C1 g1p vss 2.5f
.ends
"""


def test_flatten_maps_nets_through_two_levels():
    devices = {device["path"]: device for device in netlist.flatten(HIERARCHICAL, "vga_core")}
    assert devices["xc1.xm1"] == dict(path="xc1.xm1", kind="sg13_lv_nmos", nets=["o1n", "g1p", "xc1.tail", "vss"])
    assert devices["xc2.xm2"]["nets"] == ["outp", "g2n", "xc2.tail", "vss"]
    assert devices["xk1.xrn"]["nets"] == ["g2n", "vcm_mid", "vss"]
    assert devices["xc1.cw"] == dict(path="xc1.cw", kind="C", nets=["o1p", "vss"])
    assert len(devices) == 18


def test_flatten_rejects_garbled_netlists():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(HIERARCHICAL, "vga_top")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(HIERARCHICAL.replace("XC1 g1p g1n o1p o1n vdd vss cell", "XC1 g1p g1n o1p vdd vss cell"), "vga_core")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(HIERARCHICAL.replace(".ends vga_core", ""), "vga_core")
    with pytest.raises(netlist.NetlistError):
        netlist.spice_lines("+ nothing before\nR1 a b 1k\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(FLAT.replace("C1 g1p vss 2.5f", "?? g1p"), "vga_core")


def test_groups_found_in_both_forms():
    for text in (HIERARCHICAL, FLAT):
        devices = netlist.flatten(text, "vga_core")
        found = {group: sorted(noise_groups.group_devices(devices, *rule)) for group, rule in noise_groups.GROUPS.items()}
        assert all(len(paths) == 2 for paths in found.values()), found
    flat = netlist.flatten(FLAT, "vga_core")
    assert sorted(noise_groups.group_devices(flat, *noise_groups.GROUPS["c1_pair"])) == ["x12", "x2"]
    assert sorted(noise_groups.group_devices(flat, *noise_groups.GROUPS["c1_load"])) == ["x4", "x9"]
    hierarchical = netlist.flatten(HIERARCHICAL, "vga_core")
    assert sorted(noise_groups.group_devices(hierarchical, *noise_groups.GROUPS["rhigh_c2"])) == ["xk1.xrn", "xk1.xrp"]


def test_groups_do_not_depend_on_device_order():
    devices = netlist.flatten(FLAT, "vga_core")
    forward = noise_groups.group_script(devices)
    backward = noise_groups.group_script(list(reversed(devices)))

    def terms(script):
        found = {}
        for line in script.splitlines():
            if line.startswith("let "):
                name, body = line[4:].split(" = ", 1)
                found[name] = set(body.split("sqrt(")[1].split(")")[0].split(" + "))
        return found

    assert terms(forward) == terms(backward)
    assert set(terms(forward)) == {f"noise_{group}_nv" for group in noise_groups.GROUPS}


def test_group_script_names_each_source():
    script = noise_groups.group_script(netlist.flatten(HIERARCHICAL, "vga_core"))
    assert script.startswith("* main noise contributors\n.control\n")
    assert script.rstrip().endswith(".endc\n.end")
    assert "onoise_n.xcore.xc1.xm1.nsg13_lv_nmos^2 + onoise_n.xcore.xc1.xm2.nsg13_lv_nmos^2" in script
    assert "onoise_n.xcore.xk0.xrp.nr1^2" in script
    assert "xk1" not in script.split("noise_rhigh_in_nv")[1].split("\n")[0]


def test_missing_side_fails():
    devices = [device for device in netlist.flatten(FLAT, "vga_core") if device["path"] != "x3"]
    with pytest.raises(netlist.NetlistError, match="g1n"):
        noise_groups.group_devices(devices, *noise_groups.GROUPS["rhigh_in"])
    devices = [device for device in netlist.flatten(FLAT, "vga_core") if device["path"] != "x12"]
    with pytest.raises(netlist.NetlistError, match="g1p"):
        noise_groups.group_script(devices)


MEANDER = """
.subckt vga_core g1p g1n vcm_in vss
X1 g1p net_a vss rhigh w=0.5u l=100u
X2 net_a net_b vss rhigh w=0.5u l=100u
X3 vcm_in net_b vss rhigh w=0.5u l=100u
X4 g1n vcm_in vss rhigh w=0.5u l=300u
C1 net_a vss 1f
C2 net_b g1p 1f
.ends
"""


def test_meander_segments_form_one_chain():
    devices = netlist.flatten(MEANDER, "vga_core")
    assert sorted(noise_groups.group_devices(devices, *noise_groups.GROUPS["rhigh_in"])) == ["x1", "x2", "x3", "x4"]
    chains = sorted(sorted(paths) for paths, _ in noise_groups.chains(devices, "rhigh", {"g1p", "g1n", "vcm_in"}))
    assert chains == [["x1", "x2", "x3"], ["x4"]]
    broken = [device for device in devices if device["path"] != "x2"]
    assert sorted(sorted(paths) for paths, _ in noise_groups.chains(broken, "rhigh", {"g1p", "g1n", "vcm_in"})) == [["x1"], ["x3"], ["x4"]]
    with pytest.raises(netlist.NetlistError, match="g1p"):
        noise_groups.group_devices(broken, *noise_groups.GROUPS["rhigh_in"])
