"""Known-answer tests of the model bench's extraction, comparison and model."""

import glob
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

THERMAL_V = model_bench.thermal_voltage(27.0)


# Falling law, straight from 0.900 V to 0.935 V and 5 dB off it outside
def stepped_law(start=0.900, stop=0.935, pad=8):
    volts = np.round(np.arange(start - pad * 1e-3, stop + (pad + 0.5) * 1e-3, 1e-3), 6)
    gain = 50.0 - 1000.0 * (volts - start)
    outside = (volts < start - 1e-9) | (volts > stop + 1e-9)
    gain[outside] += 5.0
    return volts, gain


# gain error over the range

def test_error_is_the_largest_difference_inside_the_range():
    volts, gain = stepped_law()
    model = gain + 0.1
    model[np.argmin(np.abs(volts - 0.910))] += 0.2
    found = model_bench.gain_error(volts, gain, model)
    assert found["error_db"] == pytest.approx(0.3)
    assert found["worst_v"] == pytest.approx(0.910)
    assert found["lo"] == pytest.approx(0.900)
    assert found["hi"] == pytest.approx(0.935)


def test_error_ignores_points_outside_the_range():
    volts, gain = stepped_law()
    model = gain.copy()
    model[volts < 0.899] += 3.0
    model[volts > 0.936] -= 3.0
    model[np.argmin(np.abs(volts - 0.920))] -= 0.05
    assert model_bench.gain_error(volts, gain, model)["error_db"] == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2), (0.4, -0.2), (-0.2, 0.4)])
def test_error_picks_the_worst_in_either_order_and_sign(first, second):
    volts, gain = stepped_law()
    model = gain.copy()
    model[np.argmin(np.abs(volts - 0.902))] += first
    model[np.argmin(np.abs(volts - 0.933))] += second
    found = model_bench.gain_error(volts, gain, model)
    assert found["error_db"] == pytest.approx(0.4)
    expected = 0.902 if abs(first) > abs(second) else 0.933
    assert found["worst_v"] == pytest.approx(expected)


def test_error_needs_equal_sweeps():
    volts, gain = stepped_law()
    with pytest.raises(BenchError):
        model_bench.gain_error(volts, gain, gain[:-1])


def test_error_rejects_a_model_that_is_not_finite():
    volts, gain = stepped_law()
    model = gain.copy()
    model[3] = np.nan
    with pytest.raises(BenchError):
        model_bench.gain_error(volts, gain, model)


def test_error_rejects_a_short_transistor_sweep():
    volts, gain = stepped_law()
    with pytest.raises(BenchError):
        model_bench.gain_error(volts[:3], gain[:3], gain[:3])


# the model's own range

def test_model_range_is_the_models_own():
    volts, gain = stepped_law()
    found = model_bench.model_range(volts, gain - 2.0)
    assert found["range_db"] == pytest.approx(35.0)
    assert found["top_v"] == pytest.approx(0.900)
    assert found["top_gain_db"] == pytest.approx(48.0)


def test_model_range_top_follows_a_rising_law():
    volts, gain = stepped_law()
    found = model_bench.model_range(volts, gain[::-1])
    assert found["top_v"] == pytest.approx(volts[::-1][np.argmin(np.abs(volts - 0.900))])
    assert found["top_gain_db"] == pytest.approx(50.0)


def test_model_range_rejects_a_gain_that_is_not_finite():
    volts, gain = stepped_law()
    gain[5] = np.inf
    with pytest.raises(BenchError):
        model_bench.model_range(volts, gain)


def test_model_range_rejects_a_short_sweep():
    volts, gain = stepped_law()
    with pytest.raises(BenchError):
        model_bench.model_range(volts[:3], gain[:3])


# bridge law

def synthetic_bridge(ispec=30e-6, slope_n=1.25, v_zero=1.08, g_load=65e-6):
    volts = np.round(np.arange(0.5, 1.2001, 0.0025), 6)
    conductance = model_bench.bridge_conductance(volts, ispec, slope_n, v_zero, THERMAL_V)
    return volts, conductance, g_load


def test_inversion_charge_solves_its_equation():
    x = np.array([-20.0, -3.0, 0.0, 2.0, 15.0])
    q = model_bench.inversion_charge(x)
    assert 2 * q + np.log(q) == pytest.approx(x, abs=1e-9)
    assert q[0] == pytest.approx(math.exp(-20.0), rel=1e-6)


def test_bridge_fit_recovers_the_law():
    volts, conductance, g_load = synthetic_bridge()
    law = model_bench.fit_bridge(volts, conductance, g_load, THERMAL_V)
    assert law["slope_n"] == pytest.approx(1.25, rel=2e-3)
    assert law["ispec"] == pytest.approx(30e-6, rel=2e-2)
    assert law["fit_db"] < 0.01

    # the reference is where the bridge equals the load, 2 g_b = g_load
    q_ref = g_load / 2 * THERMAL_V / 30e-6
    vg_ref = 1.08 + 1.25 * THERMAL_V * (2 * q_ref + math.log(q_ref))
    assert law["vg_ref"] == pytest.approx(vg_ref, abs=0.3e-3)
    assert law["if_ref"] == pytest.approx(30e-6 * (q_ref * q_ref + q_ref), rel=2e-2)


def test_bridge_fit_tells_weak_from_moderate_inversion():
    volts, conductance, g_load = synthetic_bridge(ispec=1.0, v_zero=1.6)
    law = model_bench.fit_bridge(volts, conductance, g_load, THERMAL_V)
    assert law["slope_n"] == pytest.approx(1.25, rel=2e-3)
    assert law["ispec"] > 1e-4

    volts, conductance, g_load = synthetic_bridge(ispec=8e-6)
    assert model_bench.fit_bridge(volts, conductance, g_load, THERMAL_V)["ispec"] == pytest.approx(8e-6, rel=2e-2)


def test_bridge_fit_rejects_a_falling_conductance():
    volts, conductance, g_load = synthetic_bridge()
    with pytest.raises(BenchError):
        model_bench.fit_bridge(volts, conductance[::-1], g_load, THERMAL_V)


def test_bridge_fit_rejects_garbled_data():
    volts, conductance, g_load = synthetic_bridge()
    broken = conductance.copy()
    broken[100] = np.nan
    with pytest.raises(BenchError):
        model_bench.fit_bridge(volts, broken, g_load, THERMAL_V)
    with pytest.raises(BenchError):
        model_bench.fit_bridge(volts[::-1], conductance, g_load, THERMAL_V)
    with pytest.raises(BenchError):
        model_bench.fit_bridge(volts, conductance[:-1], g_load, THERMAL_V)


def test_bridge_fit_needs_the_bridge_to_reach_the_load():
    volts, conductance, g_load = synthetic_bridge()
    low = volts < 0.95
    with pytest.raises(BenchError):
        model_bench.fit_bridge(volts[low], conductance[low], g_load, THERMAL_V)


# Miller capacitance, output limit and coupling pairs

def test_miller_fit():
    gain = np.linspace(0.05, 2.8, 40)
    c_gs, c_gd = model_bench.fit_miller(gain, 30e-15 + 9e-15 * (1 + gain))
    assert c_gs == pytest.approx(30e-15)
    assert c_gd == pytest.approx(9e-15)


def test_miller_fit_needs_more_than_one_gain():
    with pytest.raises(BenchError):
        model_bench.fit_miller(np.full(5, 2.0), np.full(5, 50e-15))


def test_output_limit_of_a_tanh_transfer():
    vdiff = np.round(np.arange(-0.4, 0.40001, 0.001), 6)
    limit = 0.9
    vout = limit * np.tanh(9.0 * vdiff / limit)
    assert model_bench.output_limit(vdiff, vout) == pytest.approx(limit, rel=1e-3)
    # an offset does not move it
    assert model_bench.output_limit(vdiff, vout + 0.02) == pytest.approx(limit, rel=1e-3)
    assert model_bench.output_limit(vdiff, 2 * vout) == pytest.approx(2 * limit, rel=1e-3)


def test_output_limit_needs_compression():
    vdiff = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(BenchError):
        model_bench.output_limit(vdiff, 9.0 * vdiff)


def test_pair_values():
    c, r, cp = model_bench.pair_values(2e-12, 1e-6, 2.015e-12)
    assert (c, r, cp) == pytest.approx((2e-12, 1e6, 15e-15))
    with pytest.raises(BenchError):
        model_bench.pair_values(-2e-12, 1e-6, 2e-12)
    with pytest.raises(BenchError):
        model_bench.pair_values(2e-12, 0.0, 2e-12)


def test_spice_numbers():
    assert model_bench.spice_number("36.5u") == pytest.approx(36.5e-6)
    assert model_bench.spice_number("10f") == pytest.approx(10e-15)
    assert model_bench.spice_number("1meg") == pytest.approx(1e6)
    assert model_bench.spice_number("2") == 2.0
    with pytest.raises(BenchError):
        model_bench.spice_number("wide")


# netlist of the core

CELLS = """
.subckt vga_bias iref vbp vbp_out vcm_in vcm_mid vcm_out vdd vss
.ends vga_bias
.subckt vga_coupling inp inn outp outn vcm vdd vss cap_side=36.5u res_len=308.8u
.ends vga_coupling
"""

CORE = """
.subckt vga_core inp inn outp outn vbridge iref vdd vss
XB iref vbp vbo ci cm co vdd vss vga_bias
XK0 inp inn g1p g1n ci vdd vss vga_coupling cap_side=72.9u
+ res_len=2470.6u  ; continued
XC1 g1p g1n o1p o1n iref vdd vss vga_cell_in
XK1 o1p o1n g2p g2n cm vdd vss vga_coupling
XC2A g2p g2n o2p o2n vbridge iref vbp vdd vss vga_cell_ctrl
XC2B g2p g2n o2p o2n vbridge iref vbp vdd vss vga_cell_ctrl
XK2 o2p o2n g3p g3n co vdd vss vga_coupling
XC3 g3p g3n outp outn iref vbo vdd vss vga_cell_out
Cg2p g2p vss 10f  ; wire load estimate
Cg2n g2n vss 6f   ; wire load estimate
Cw2p o2p vss 4f   ; wire load estimate
.ends vga_core
"""


def test_chain_of_the_core():
    chain = model_bench.parse_core(CORE, CELLS)
    assert [stage["kind"] for stage in chain] == ["vga_cell_in", "vga_cell_ctrl", "vga_cell_out"]
    assert [stage["cells"] for stage in chain] == [1, 2, 1]
    assert [stage["reference"] for stage in chain] == [0, 1, 2]
    assert chain[0]["side"] == "72.9u" and chain[0]["length"] == "2470.6u"
    assert chain[1]["side"] == "36.5u" and chain[1]["length"] == "308.8u"
    assert model_bench.chain_nodes(chain) == [
        ("inp", "inn"), ("g1p", "g1n"), ("o1p", "o1n"), ("g2p", "g2n"), ("o2p", "o2n"),
        ("g3p", "g3n"), ("outp", "outn")]


def test_wire_estimates_of_the_schematic_core():
    chain = model_bench.parse_core(CORE, CELLS)
    ground, coupling = model_bench.wire_loads(CORE, model_bench.chain_nodes(chain))
    assert ground[3] == pytest.approx(8e-15)
    assert ground[4] == pytest.approx(2e-15)
    assert sum(ground) == pytest.approx(10e-15)
    assert coupling == {}


def test_chain_must_reach_the_outputs():
    with pytest.raises(BenchError):
        model_bench.parse_core(CORE.replace("XC3 g3p g3n outp outn", "XC3 g3p g3n o3p o3n"), CELLS)


def test_chain_rejects_a_pair_on_another_reference():
    with pytest.raises(BenchError):
        model_bench.parse_core(CORE.replace("XK1 o1p o1n g2p g2n cm", "XK1 o1p o1n g2p g2n vdd"), CELLS)


def test_chain_of_the_project_core():
    with open(os.path.join(ROOT, "cells", "vga_core.spice")) as handle:
        core = handle.read()
    cells = ""
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        with open(path) as handle:
            cells += handle.read() + "\n"
    kinds = [stage["kind"] for stage in model_bench.parse_core(core, cells)]
    assert kinds == ["vga_cell_in"] + ["vga_cell_ctrl"] * 4 + ["vga_cell_out"]


# the model itself, in Icarus

G0 = 1e-4
SIMPLE = {
    "temp_c": 27, "bridge_n": 1.2, "bridge_ispec": 1.0, "bridge_vg_ref": 1.0,
    "bridge_if_ref": THERMAL_V * G0 / 2,
    "ctrl_gm_in": 2 * G0, "ctrl_gm_d": 0.9 * G0, "ctrl_g_o": 0.1 * G0,
    "ctrl_c_out": 0, "ctrl_c_gs": 0, "ctrl_c_gd": 0,
    "in_gm_in": 1e-3, "in_g_o": 1e-4, "in_c_out": 0, "in_c_in": 0,
    "out_gm_in": 1e-3, "out_g_o": 1e-4, "out_c_out": 0, "out_c_in": 0, "out_limit": 10,
    "load_c": 0, "stages": 4,
}
for _index in range(6):
    SIMPLE.update({f"pair_c_{_index}": 1.0, f"pair_r_{_index}": 1e12, f"pair_cp_{_index}": 0,
                   f"pair_cw_{_index}": 0, f"cell_cw_{_index}": 0, f"cells_{_index}": 1})


def run_model(tmp_path, params, volts, extra_line=None, freq=1e6, sine_vctrl=None, written=None):
    assert shutil.which("iverilog"), "iverilog is needed for the model tests"
    written = written or {}
    lines = [f"{name} {written.get(name, repr(value))}" for name, value in params.items()]
    if extra_line:
        lines.append(extra_line)
    (tmp_path / "params.txt").write_text("# test\n" + "\n".join(lines) + "\n")
    (tmp_path / "points.txt").write_text("\n".join(f"{volt}" for volt in volts) + "\n")
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-o", str(binary), os.path.join(ROOT, "model", "vga_model.sv"),
                    os.path.join(ROOT, "model", "vga_model_gain_tb.sv")], check=True, capture_output=True)
    command = ["vvp", "-n", str(binary), f"+vga_params={tmp_path / 'params.txt'}",
               f"+points={tmp_path / 'points.txt'}", f"+out={tmp_path / 'gain.txt'}", f"+freq={freq}"]
    if sine_vctrl is not None:
        command.append(f"+sine_vctrl={sine_vctrl}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        return None
    data = np.loadtxt(tmp_path / "gain.txt", skiprows=1, ndmin=2)
    if sine_vctrl is None:
        return data[:, 1]
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return float(printed["sine_gain_db"]), float(printed["function_gain_db"])


def test_model_gain_follows_its_equations(tmp_path):
    # Each controlled cell has 6.02 dB with the bridge off, and half of that gain at vg_ref,
    # where 2 g_b equals the load. A third of it is reached ln(3) n V_T higher.
    third = 1.0 + 1.2 * THERMAL_V * math.log(3.0)
    gains = run_model(tmp_path, SIMPLE, [0.3, 1.0, third])
    base = 40.0 + 4 * 20 * math.log10(2.0)
    assert gains == pytest.approx([base, 40.0, 40.0 - 4 * 20 * math.log10(2.0)], abs=1e-3)


def test_model_counts_parallel_cells_and_the_coupling_share(tmp_path):
    params = dict(SIMPLE, pair_c_2=1e-12, pair_cw_2=1e-12, cells_1=3)
    gains = run_model(tmp_path, params, [0.3])
    assert gains == pytest.approx([40.0 + 4 * 20 * math.log10(2.0) - 20 * math.log10(2.0)], abs=1e-3)


# With C1 at 20 dB and the first controlled cell at 6 dB, node 2 (C1's output) is at 10 and
# node 4 at 20. A 1 pF pair into node 5 and 1 pF of wiring from node 2 to node 5 divide
# between the two, so node 5 sits at 15.

def test_model_wiring_in_phase_divides_between_the_nodes(tmp_path):
    params = dict(SIMPLE, pair_c_2=1e-12, couple_2_5=1e-12)
    gains = run_model(tmp_path, params, [0.3], freq=1e3)
    base = 40.0 + 4 * 20 * math.log10(2.0)
    assert gains == pytest.approx([base + 20 * math.log10(15 / 20)], abs=2e-3)


def test_model_wiring_against_the_phase_pulls_the_other_way(tmp_path):
    # 0.5 pF from each half of node 2 to the other half of node 5: 1 pF to ground on both and -0.5 pF coupling
    params = dict(SIMPLE, pair_c_2=1e-12, pair_cw_2=1e-12, cell_cw_0=1e-12, couple_2_5=-0.5e-12)
    gains = run_model(tmp_path, params, [0.3], freq=1e3)
    base = 40.0 + 4 * 20 * math.log10(2.0)
    assert gains == pytest.approx([base + 20 * math.log10(10 / 20)], abs=2e-3)


def test_model_transient_carries_the_wiring(tmp_path):
    # Node 2 needs capacitance of its own, since the 1 pF to node 5 (at 1.5 times its level)
    # alone would make it negative. C1's pole is then near 30 MHz.
    params = dict(SIMPLE, pair_c_2=1e-12, cell_cw_0=1e-12, couple_2_5=1e-12)
    sine, function = run_model(tmp_path, params, [0.3], sine_vctrl=0.3)
    base = 40.0 + 4 * 20 * math.log10(2.0)
    assert function == pytest.approx(base + 20 * math.log10(15 / 20), abs=0.03)
    assert sine == pytest.approx(function, abs=0.01)


def test_model_rejects_wiring_between_unknown_nodes(tmp_path):
    assert run_model(tmp_path, SIMPLE, [0.3], extra_line="couple_2_99 1e-15") is None
    assert run_model(tmp_path, SIMPLE, [0.3], extra_line="couple_5_2 1e-15") is None


def test_model_stops_on_a_missing_parameter(tmp_path):
    params = dict(SIMPLE)
    del params["bridge_n"]
    assert run_model(tmp_path, params, [1.0]) is None


def test_model_stops_on_a_garbled_or_unknown_line(tmp_path):
    assert run_model(tmp_path, SIMPLE, [1.0], extra_line="bridge_gain abc") is None
    assert run_model(tmp_path, SIMPLE, [1.0], extra_line="bridge_gain 2.0") is None


def test_model_stops_on_a_number_with_junk_after_it(tmp_path):
    assert run_model(tmp_path, SIMPLE, [1.0], written={"temp_c": "27"}) is not None
    assert run_model(tmp_path, SIMPLE, [1.0], written={"temp_c": "27x3"}) is None


# wiring of an extracted core, per half circuit

NODES = [("inp", "inn"), ("g1p", "g1n"), ("o1p", "o1n")]
EXTRACTED = """
.subckt vga_core inp inn o1p o1n vdd vss
X1 a b vss rhigh w=0.5u l=10u
X2 inp inn vss rhigh w=0.5u l=10u
C1 g1p vss 2f
C2 g1p g1n 1f
C3 0 g1n 0.5f
C4 g1p o1p 3f
C5 o1p g1n 4f
C6 o1n vdd 6f
C7 a b 9f
C8 inp o1n 0.8f
.ends
"""


def test_wire_to_ground_and_across_the_halves():
    ground, _ = model_bench.wire_loads(EXTRACTED, NODES)
    # 2f and 0.5f on one half each, 1f between the halves counted twice, and 4f from o1p to g1n
    assert ground[1] == pytest.approx((2 + 0.5) / 2 * 1e-15 + 2e-15 + 4e-15)
    assert ground[2] == pytest.approx(6e-15 / 2 + 4e-15 + 0.8e-15)
    assert ground[0] == pytest.approx(0.8e-15)


def test_wire_coupling_takes_the_phase_of_each_half():
    _, coupling = model_bench.wire_loads(EXTRACTED, NODES)
    # 3f from g1p to o1p couples in phase, 4f from g1n to o1p against it
    assert coupling[(1, 2)] == pytest.approx((3 - 4) / 2 * 1e-15)
    assert coupling[(0, 2)] == pytest.approx(-0.4e-15)
    assert set(coupling) == {(0, 2), (1, 2)}
    swapped = EXTRACTED.replace("C5 o1p g1n 4f", "C5 g1n o1p 4f").replace("C4 g1p o1p 3f", "C4 o1p g1p 3f")
    assert model_bench.wire_loads(swapped, NODES)[1][(1, 2)] == pytest.approx(-0.5e-15)


def test_wire_needs_a_core_with_every_node_and_numbers():
    assert model_bench.wire_loads(".subckt other a b\nR1 a b 1k\n.ends\n", NODES) is None
    with pytest.raises(BenchError):
        model_bench.wire_loads(EXTRACTED, NODES + [("g2p", "g2n")])
    with pytest.raises(BenchError):
        model_bench.wire_loads(EXTRACTED.replace("C2 g1p g1n 1f", "C2 g1p g1n wide"), NODES)


# device model of the blocks against the core's

CORE_DEVICES = """.subckt vga_cell_in inp inn outp outn vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=80u l=0.5u ng=16 ; gain
XR1 vdd outn vss rppd w=2u l=123.4u
.ends vga_cell_in
.subckt vga_core inp inn vss
X1 a b c vss sg13_lv_nmos w=5u l=0.5u pre_layout=0
X2 a b c vss sg13_lv_pmos w=5u l=0.5u pre_layout=0
C1 a vss 1f
.ends vga_core
"""


def test_core_pre_layout_read_from_the_core():
    assert model_bench.core_pre_layout(CORE_DEVICES) == "0"
    schematic = CORE_DEVICES.replace(" pre_layout=0", "")
    with pytest.raises(model_bench.BenchError):
        model_bench.core_pre_layout(schematic)
    assert model_bench.core_pre_layout(".subckt vga_core a\nXK a b vga_coupling\n.ends vga_core\n") is None
    assert model_bench.core_pre_layout(".subckt other a\n.ends other\n") is None


def test_core_pre_layout_disagreement_fails_in_both_orders():
    for first, second in (("0", "1"), ("1", "0")):
        text = CORE_DEVICES.replace("w=5u l=0.5u pre_layout=0\nX2", f"w=5u l=0.5u pre_layout={first}\nX2", 1)
        text = text.replace("sg13_lv_pmos w=5u l=0.5u pre_layout=0", f"sg13_lv_pmos w=5u l=0.5u pre_layout={second}")
        with pytest.raises(model_bench.BenchError):
            model_bench.core_pre_layout(text)


def test_with_pre_layout_sets_only_transistors_at_the_default():
    out = model_bench.with_pre_layout(CORE_DEVICES, "0")
    cell = [line for line in out.splitlines() if line.startswith("XM1")][0]
    assert cell.split(";")[0].split()[-1] == "pre_layout=0" and cell.endswith("; gain")
    assert "XR1 vdd outn vss rppd w=2u l=123.4u" in out
    assert out.count("pre_layout=0") == 3
