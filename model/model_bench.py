"""Model bench: block simulations, the model's parameter file, and the model against the transistor cascade."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import netlist, vga_meas  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LOAD_C = 100e-15

# Bridge points used in the fit, by 2 g_b over the cell's own load
FIT_LOW = 0.05
FIT_HIGH = 20.0
FIT_MIN_POINTS = 8

CELL_KINDS = ("vga_cell_in", "vga_cell_ctrl", "vga_cell_out")
REFERENCES = ("vcm_in", "vcm_mid", "vcm_out")

BenchError = netlist.NetlistError
spice_number = netlist.spice_number
subckt_body = netlist.subckt_body
subckt_ports = netlist.subckt_ports


MOS_LINE = re.compile(r"^\s*X\S*\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# netlist of the core

def parse_core(core_text, cells_text):
    """The chain of the core from its input: each coupling pair and the cells that it feeds."""
    instances = []
    for line in subckt_body(core_text, "vga_core")[1:-1]:
        words = line.split()
        if words[0][0].upper() == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances.append(dict(name=words[0], nodes=nodes[:-1], cell=nodes[-1], params=params))

    bias = [item for item in instances if item["cell"] == "vga_bias"]
    if len(bias) != 1:
        raise BenchError("the core needs exactly one vga_bias")
    bias_ports, _ = subckt_ports(cells_text, "vga_bias")
    bias_net = dict(zip(bias[0]["nodes"], bias_ports))
    _, pair_defaults = subckt_ports(cells_text, "vga_coupling")

    chain = []
    nets = ("inp", "inn")
    while nets != ("outp", "outn"):
        pairs = [item for item in instances if item["cell"] == "vga_coupling" and tuple(item["nodes"][:2]) == nets]
        if len(pairs) != 1:
            raise BenchError(f"no single coupling pair after {nets[0]}")
        pair = pairs[0]
        reference = bias_net.get(pair["nodes"][4])
        if reference not in REFERENCES:
            raise BenchError(f"{pair['name']} returns to {pair['nodes'][4]}, not a common-mode reference")
        inputs = tuple(pair["nodes"][2:4])
        cells = [item for item in instances if item["cell"] in CELL_KINDS and tuple(item["nodes"][:2]) == inputs]
        if not cells or len({(item["cell"], tuple(item["nodes"][2:4])) for item in cells}) != 1:
            raise BenchError(f"no cell, or unlike cells, after {pair['name']}")
        outputs = tuple(cells[0]["nodes"][2:4])
        chain.append(dict(
            pair=pair["name"],
            side=pair["params"].get("cap_side", pair_defaults.get("cap_side")),
            length=pair["params"].get("res_len", pair_defaults.get("res_len")),
            reference=REFERENCES.index(reference),
            kind=cells[0]["cell"],
            cells=len(cells),
            inputs=inputs,
            outputs=outputs,
        ))
        nets = outputs
        if len(chain) > 12:
            raise BenchError("the chain does not reach outp and outn")

    kinds = [stage["kind"] for stage in chain]
    if kinds[0] != "vga_cell_in" or kinds[-1] != "vga_cell_out" or len(kinds) < 3 \
            or any(kind != "vga_cell_ctrl" for kind in kinds[1:-1]):
        raise BenchError(f"unexpected chain {kinds}")
    return chain


def chain_nodes(chain):
    """Net pairs of the chain in signal order: the input, then each cell's input and output."""
    nodes = [("inp", "inn")]
    for stage in chain:
        nodes += [stage["inputs"], stage["outputs"]]
    return nodes


def wire_loads(netlist_text, nodes):
    """Wiring capacitance of the chain as the differential half circuit sees it.

    Returns the capacitance to ground of each node and the coupling between
    nodes, per half circuit. Nets off the chain are taken as AC ground. A
    capacitor between the two halves of one node counts twice. One between p
    and p (or n and n) of two nodes is half a coupling capacitor between them.
    One between p and n of two nodes puts its full value to ground on both and
    minus half of it as their coupling, because the far end moves against the
    near one. Returns None where the netlist holds no core.
    """
    try:
        body = subckt_body(netlist_text, "vga_core")[1:-1]
    except BenchError:
        return None
    where = {}
    for index, pair in enumerate(nodes):
        for side, net in enumerate(pair):
            where[net] = (index, side)

    ground = [0.0] * len(nodes)
    coupling = {}
    seen = set()
    for line in body:
        words = line.split()
        seen.update(word for word in words[1:] if "=" not in word)
        if words[0][0].upper() != "C" or len(words) < 4:
            continue
        value = spice_number(words[3])
        first, second = where.get(words[1]), where.get(words[2])
        if first is None and second is None:
            continue
        if first is None or second is None:
            ground[(first or second)[0]] += value / 2
        elif first == second:
            continue
        elif first[0] == second[0]:
            ground[first[0]] += 2 * value
        else:
            key = tuple(sorted((first[0], second[0])))
            if first[1] == second[1]:
                coupling[key] = coupling.get(key, 0.0) + value / 2
            else:
                ground[first[0]] += value
                ground[second[0]] += value
                coupling[key] = coupling.get(key, 0.0) - value / 2

    missing = [net for net in where if net not in seen]
    if missing:
        raise BenchError(f"the core has no net {missing[0]}")
    return ground, coupling


# parameter extraction

def inversion_charge(x):
    """q from 2 q + ln q = x, the charge-based law at zero drain-source voltage."""
    x = np.asarray(x, dtype=float)
    u = np.where(x < 0, x, np.log(np.maximum(x, 0) / 2 + 1))
    for _ in range(60):
        u = u - (2 * np.exp(u) + u - x) / (2 * np.exp(u) + 1)
    return np.exp(u)


def bridge_conductance(vgate, ispec, slope_n, v_zero, thermal_v):
    return ispec / thermal_v * inversion_charge((np.asarray(vgate) - v_zero) / (slope_n * thermal_v))


def _bridge_trial(log_ispec, vgate, g_bridge, g_load, thermal_v):
    ispec = math.exp(log_ispec)
    q = g_bridge * thermal_v / ispec
    x = 2 * q + np.log(q)
    slope, offset = np.polyfit(vgate, x, 1)
    if slope <= 0:
        return math.inf, None
    fitted = ispec / thermal_v * inversion_charge(offset + slope * vgate)
    error = 20 * np.log10((g_load + 2 * fitted) / (g_load + 2 * g_bridge))
    return float(np.max(np.abs(error))), (ispec, 1 / (slope * thermal_v), -offset / slope)


def fit_bridge(vgate, g_bridge, g_load, thermal_v):
    """Charge-based law of the bridge, fitted where it sets the cell's gain.

    The cell's gain goes as 1/(g_load + 2 g_bridge), with g_load its own
    half-circuit conductance. The reference is where 2 g_b = g_load, and
    fit_db is the worst gain error of the fit for one cell.
    """
    vgate = np.asarray(vgate, dtype=float)
    g_bridge = np.asarray(g_bridge, dtype=float)
    if vgate.shape != g_bridge.shape or vgate.ndim != 1:
        raise BenchError("gate voltages and conductances differ in shape")
    if not (np.all(np.isfinite(vgate)) and np.all(np.isfinite(g_bridge))) or not g_load > 0:
        raise BenchError("bridge data is not finite")
    if np.any(np.diff(vgate) <= 0):
        raise BenchError("gate voltages must rise")

    ratio = 2 * g_bridge / g_load
    used = (ratio > FIT_LOW) & (ratio < FIT_HIGH)
    if np.count_nonzero(used) < FIT_MIN_POINTS:
        raise BenchError(f"{np.count_nonzero(used)} bridge points in the fit range")
    if np.any(np.diff(g_bridge[used]) <= 0):
        raise BenchError("the bridge conductance does not rise with its gate")
    volts, conductance = vgate[used], g_bridge[used]

    # Coarse scan of the specific current, then a golden-section search around the best
    grid = np.linspace(math.log(1e-9), math.log(1e-2), 141)
    scores = [_bridge_trial(point, volts, conductance, g_load, thermal_v)[0] for point in grid]
    best = int(np.argmin(scores))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _bridge_trial(left, volts, conductance, g_load, thermal_v)[0] < \
                _bridge_trial(right, volts, conductance, g_load, thermal_v)[0]:
            high = right
        else:
            low = left
    fit_db, values = _bridge_trial((low + high) / 2, volts, conductance, g_load, thermal_v)
    if values is None:
        raise BenchError("no rising bridge law fits")
    ispec, slope_n, v_zero = values

    # reference where the bridge equals the load
    crossing = np.nonzero(ratio[used] >= 1.0)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise BenchError("the bridge never reaches the cell's load in the fit range")
    index = crossing[0]
    log_ratio = np.log(ratio[used])
    share = -log_ratio[index - 1] / (log_ratio[index] - log_ratio[index - 1])
    vg_ref = volts[index - 1] + share * (volts[index] - volts[index - 1])
    q_ref = float(inversion_charge((vg_ref - v_zero) / (slope_n * thermal_v)))
    return dict(ispec=ispec, slope_n=slope_n, vg_ref=vg_ref, if_ref=ispec * (q_ref * q_ref + q_ref), fit_db=fit_db)


def fit_miller(gain, c_in):
    """Gate-source and gate-drain capacitance from C_in = C_gs + C_gd (1 + A)."""
    gain = np.asarray(gain, dtype=float)
    c_in = np.asarray(c_in, dtype=float)
    if gain.shape != c_in.shape or len(gain) < 2 or np.ptp(gain) <= 0:
        raise BenchError("the Miller fit needs two or more gains")
    c_gd, c_gs = np.polyfit(1 + gain, c_in, 1)
    if c_gd < 0 or c_gs <= 0:
        raise BenchError("the input capacitance does not follow the gain")
    return float(c_gs), float(c_gd)


def output_limit(vdiff, vout):
    """Limit of a tanh with the same small-signal gain and the same 1 dB point as the transfer."""
    vdiff = np.asarray(vdiff, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vdiff.shape != vout.shape or len(vdiff) < 5 or np.any(np.diff(vdiff) <= 0):
        raise BenchError("the transfer needs rising inputs")
    # odd part, so an offset does not move the limit
    mirrored = np.interp(-vdiff, vdiff, vout)
    odd = (vout - mirrored) / 2
    positive = vdiff > 0
    x, y = vdiff[positive], odd[positive]
    if len(x) < 3:
        raise BenchError("the transfer has too few positive inputs")
    small = y[0] / x[0]
    ratio = 20 * np.log10(np.maximum(y / x, 1e-30) / small)
    below = np.nonzero(ratio <= -1.0)[0]
    if small <= 0 or len(below) == 0 or below[0] == 0:
        raise BenchError("the transfer never compresses by 1 dB")
    index = below[0]
    share = (ratio[index - 1] + 1.0) / (ratio[index - 1] - ratio[index])
    out_1db = y[index - 1] + share * (y[index] - y[index - 1])
    # tanh(u)/u falls by 1 dB at u = 0.5808
    u = 0.58
    for _ in range(50):
        f = math.tanh(u) / u - 10 ** (-1 / 20)
        derivative = (1 - math.tanh(u) ** 2) / u - math.tanh(u) / u ** 2
        u -= f / derivative
    return float(out_1db / math.tanh(u))


def pair_values(c_forward, g_reverse, c_reverse):
    """Series capacitance, resistance and output-node parasitic of one coupling line."""
    if not (c_forward > 0 and g_reverse > 0 and c_reverse >= c_forward * 0.999):
        raise BenchError("coupling pair admittances are not those of a highpass")
    return c_forward, 1 / g_reverse, max(c_reverse - c_forward, 0.0)


def gain_error(vctrl, transistor_db, model_db):
    """Largest |model - transistor| over the transistors' dB-linear range."""
    vctrl = np.asarray(vctrl, dtype=float)
    transistor_db = np.asarray(transistor_db, dtype=float)
    model_db = np.asarray(model_db, dtype=float)
    if not (vctrl.shape == transistor_db.shape == model_db.shape):
        raise BenchError("model and transistor sweeps differ in length")
    if not np.all(np.isfinite(model_db)):
        raise BenchError("the model gain is not finite")
    try:
        found = vga_meas.linear_range(vctrl, transistor_db)
    except ValueError as error:
        raise BenchError(f"transistor sweep: {error}") from error
    inside = (vctrl >= found["lo"] - 1e-9) & (vctrl <= found["hi"] + 1e-9)
    difference = np.abs(model_db[inside] - transistor_db[inside])
    worst = int(np.argmax(difference))
    return dict(error_db=float(difference[worst]), worst_v=float(vctrl[inside][worst]), **found)


def model_range(vctrl, model_db):
    """The model's own dB-linear range and its gain at the top, found as the law bench finds the transistors'."""
    model_db = np.asarray(model_db, dtype=float)
    if not np.all(np.isfinite(model_db)):
        raise BenchError("the model gain is not finite")
    try:
        return vga_meas.linear_range(vctrl, model_db)
    except ValueError as error:
        raise BenchError(f"model sweep: {error}") from error


def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"# Helvane VGA model parameters at {corner}, from block simulations\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


# simulations

def run(command, folder, log_name):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}, see {log_name}")
    return text


def core_pre_layout(netlist_text):
    """The kit's pre_layout switch that every transistor of vga_core sets, or None for a schematic core."""
    try:
        body = subckt_body(netlist_text, "vga_core")[1:-1]
    except BenchError:
        return None
    values = {re.search(r"\bpre_layout=(\S+)", line).group(1) if "pre_layout=" in line else None
              for line in body if MOS_LINE.match(line)}
    if not values:
        return None
    if len(values) != 1 or None in values:
        raise BenchError("the core's transistors disagree on pre_layout")
    return values.pop()


def with_pre_layout(netlist_text, value):
    """The netlist with pre_layout set on every transistor that leaves it at the kit's default."""
    lines = []
    for line in netlist_text.splitlines():
        if MOS_LINE.match(line) and "pre_layout=" not in line:
            code, _, comment = line.partition(";")
            line = f"{code.rstrip()} pre_layout={value}" + (f" ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def block_netlist(folder):
    """The netlist for the decks, with the blocks' transistors modelled as the core's are.

    An extracted core sets pre_layout=0, which drops the kit's allowance for
    overlap and fringe capacitance that the extraction now holds. The blocks
    that give the model its parameters must drop it too, since the model adds
    the extracted wiring itself; with the allowance kept they gave 0.45 dB
    less gain than the extracted core at the top.
    """
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    value = core_pre_layout(text)
    if value is None:
        return os.environ["SIGNOFF_NETLIST"], text
    path = os.path.join(folder, "netlist_blocks.spice")
    with open(path, "w") as handle:
        handle.write(with_pre_layout(text, value))
    return path, text


def run_deck(template, name, folder, params=None, tables=()):
    """Write the deck with the corner's header and cells after its title line, run it, and read its tables."""
    with open(template) as handle:
        lines = handle.read().splitlines()

    # A cell that the netlist defines (the extracted core, say) is not included again from cells/
    netlist, text = block_netlist(folder)
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE))
    lines = [line for line in lines
             if not (found := re.match(r"\s*\.include\s+\S*?cells/(\S+)\.spice\s*$", line, flags=re.IGNORECASE))
             or found.group(1) not in defined]
    inserted = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    if params:
        inserted.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines[:1] + inserted + lines[1:]) + "\n")
    for table in tables:
        if os.path.exists(os.path.join(folder, table)):
            os.remove(os.path.join(folder, table))

    log = run(["ngspice", "-b", deck], folder, f"{name}.log")
    errors = [line for line in log.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    try:
        return [vga_meas.read_table(os.path.join(folder, table)) for table in tables]
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error


def block_parameters(root, folder, chain, loads, temp_c):
    bridge, fixed, limit = run_deck(os.path.join(root, "model", "blocks.sp"), "blocks", folder,
                                    tables=("block_bridge.txt", "block_fixed.txt", "block_limit.txt"))
    thermal_v = thermal_voltage(temp_c)

    vgate = bridge["vgate"]
    if vgate[0] != 0 or len(vgate) < FIT_MIN_POINTS + 1:
        raise BenchError("the bridge sweep must start with the bridge off")
    g_load = bridge["ctrl_g"][0]
    g_bridge = (bridge["ctrl_g"][1:] - g_load) / 2
    law = fit_bridge(vgate[1:], g_bridge, g_load, thermal_v)
    c_gs, c_gd = fit_miller(bridge["ctrl_gain"], bridge["ctrl_cin"])
    gm_d = float(fixed["ctrl_gm_d"][0])
    if not 0 < gm_d < g_load:
        raise BenchError(f"diode conductance {gm_d:.3e} S against a load of {g_load:.3e} S")

    params = {
        "temp_c": temp_c,
        "bridge_n": law["slope_n"],
        "bridge_ispec": law["ispec"],
        "bridge_vg_ref": law["vg_ref"],
        "bridge_if_ref": law["if_ref"],
        "ctrl_gm_in": float(np.median(bridge["ctrl_gm"])),
        "ctrl_gm_d": gm_d,
        "ctrl_g_o": g_load - gm_d,
        "ctrl_c_out": float(bridge["ctrl_c"][0]),
        "ctrl_c_gs": c_gs,
        "ctrl_c_gd": c_gd,
        "in_gm_in": float(fixed["in_gm"][0]),
        "in_g_o": float(fixed["in_g"][0]),
        "in_c_out": float(fixed["in_c"][0]),
        "in_c_in": float(fixed["in_cin"][0]),
        "out_gm_in": float(fixed["out_gm"][0]),
        "out_g_o": float(fixed["out_g"][0]),
        "out_c_out": float(fixed["out_c"][0]),
        "out_c_in": float(fixed["out_cin"][0]),
        "out_limit": output_limit(limit["vdiff"], limit["limit_out"]),
        "load_c": LOAD_C,
        "stages": len(chain) - 2,
    }

    # one run for each size of coupling pair
    measured = {}
    for stage in chain:
        key = (stage["side"], stage["length"], stage["reference"])
        if key not in measured:
            name = f"pair{len(measured)}"
            (table,) = run_deck(os.path.join(root, "model", "pair.sp"), name, folder,
                                params=dict(pair_side=key[0], pair_len=key[1], pair_ref=key[2]),
                                tables=("pair.txt",))
            os.replace(os.path.join(folder, "pair.txt"), os.path.join(folder, f"{name}.txt"))
            measured[key] = pair_values(float(table["pair_c"][0]), float(table["pair_g"][0]),
                                        float(table["pair_c22"][0]))
    ground, coupling = loads
    for index, stage in enumerate(chain):
        c, r, cp = measured[(stage["side"], stage["length"], stage["reference"])]
        params[f"pair_c_{index}"] = c
        params[f"pair_r_{index}"] = r
        params[f"pair_cp_{index}"] = cp
        params[f"pair_cw_{index}"] = ground[2 * index + 1]
        params[f"cell_cw_{index}"] = ground[2 * index + 2]
        params[f"cells_{index}"] = stage["cells"]
    for (first, second), value in sorted(coupling.items()):
        params[f"couple_{first}_{second}"] = value

    extra = dict(bridge_fit_db=law["fit_db"], ctrl_vocm=float(fixed["ctrl_vocm"][0]))
    return params, extra


def model_gains(root, folder, params_path, vctrl, sine_vctrl):
    points = os.path.join(folder, "model_points.txt")
    np.savetxt(points, vctrl, fmt="%.9e")
    result = os.path.join(folder, "model_gain.txt")
    if os.path.exists(result):
        os.remove(result)
    binary = os.path.join(folder, "model_gain.vvp")
    run(["iverilog", "-g2012", "-grelative-include", "-o", binary, os.path.join(root, "model", "vga_model.sv"),
         os.path.join(root, "model", "vga_model_gain_tb.sv")], folder, "iverilog.log")
    log = run(["vvp", "-n", binary, f"+vga_params={params_path}", f"+points={points}", f"+out={result}",
               f"+sine_vctrl={sine_vctrl:.6f}"], folder, "vvp.log")
    if re.search(r"FATAL|ERROR", log, re.IGNORECASE):
        raise BenchError("the model stopped, see vvp.log")
    try:
        table = vga_meas.read_table(result)
    except ValueError as error:
        raise BenchError(f"model: {error}") from error
    if len(table["vctrl"]) != len(vctrl) or np.max(np.abs(table["vctrl"] - vctrl)) > 1e-7:
        raise BenchError("the model did not return every vctrl point")
    found = {}
    for name in ("sine_gain_db", "function_gain_db"):
        match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"the model printed no {name}")
        found[name] = float(match.group(1))
    return table["gain_db"], found


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    with open(os.path.join(root, "cells", "vga_core.spice")) as handle:
        core_text = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells_text = handle.read()
    chain = parse_core(core_text, cells_text)

    # wiring of the extracted core, or else the schematic's wire-load estimates
    nodes = chain_nodes(chain)
    loads = wire_loads(cells_text, nodes) or wire_loads(core_text, nodes)

    params, extra = block_parameters(root, folder, chain, loads, temp_c)
    params_path = os.path.join(folder, "vga_params.txt")
    write_params(params_path, params, corner)

    (cascade,) = run_deck(os.path.join(root, "model", "cascade.sp"), "cascade", folder, tables=("cascade_gain.txt",))
    vctrl, transistor_db = cascade["vctrl"], cascade["gain_db"]
    try:
        top_v = vga_meas.linear_range(vctrl, transistor_db)["top_v"]
    except ValueError as error:
        raise BenchError(f"transistor sweep: {error}") from error
    model_db, sine = model_gains(root, folder, params_path, vctrl, top_v)
    found = gain_error(vctrl, transistor_db, model_db)
    own = model_range(vctrl, model_db)

    with open(os.path.join(folder, "model_compare.txt"), "w") as handle:
        handle.write("vctrl transistor_db model_db\n")
        for row in zip(vctrl, transistor_db, model_db):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")

    top = int(np.argmin(np.abs(vctrl - top_v)))
    figures = [
        ("gain_error_db", found["error_db"]),
        ("worst_vctrl_v", found["worst_v"]),
        ("range_db", found["range_db"]),
        ("top_vctrl_v", top_v),
        ("top_error_db", model_db[top] - transistor_db[top]),
        ("model_range_db", own["range_db"]),
        ("model_gain_top_db", own["top_gain_db"]),
        ("model_top_vctrl_v", own["top_v"]),
        ("sine_error_db", sine["sine_gain_db"] - sine["function_gain_db"]),
        ("if_ref_na", params["bridge_if_ref"] * 1e9),
        ("vg_ref_v", params["bridge_vg_ref"]),
        ("slope_n", params["bridge_n"]),
        ("ispec_ua", params["bridge_ispec"] * 1e6),
        ("bridge_fit_db", extra["bridge_fit_db"]),
        ("gm_in_us", params["ctrl_gm_in"] * 1e6),
        ("gm_d_us", params["ctrl_gm_d"] * 1e6),
        ("g_o_us", params["ctrl_g_o"] * 1e6),
        ("ctrl_vocm_v", extra["ctrl_vocm"]),
        ("c1_gain_db", 20 * math.log10(params["in_gm_in"] / params["in_g_o"])),
        ("c6_gain_db", 20 * math.log10(params["out_gm_in"] / params["out_g_o"])),
        ("out_limit_mv", params["out_limit"] * 1e3),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
