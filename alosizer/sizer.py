import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import equations as eq
from .blocks import chopper_integrator, integrator
from .characterise import corners, settings
from .characterise import narrow as narrow_kit
from .gmid import TableError, load_tables
from .measure import fold_weights

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "designs"
BOLTZMANN = 1.380649e-23
CHOPPER_HZ = 4096.0
THERMOPILE_LEG = 84e3


class SizingError(ValueError):
    pass


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not readable as TOML ({error})") from None


def _number(data, key, source, positive=True):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{source}: entry '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise SizingError(f"{source}: entry '{key}' must be positive, not {value!r}")
    return float(value)


def load_choices(kit, directory=DESIGNS):
    """Design choices (designs/sizing_KIT.toml) and the loop's C_int and gain target (designs/integrator_KIT.toml)."""
    path = Path(directory) / f"sizing_{kit.name}.toml"
    data = _read_toml(path, "sizing choices")
    source = str(path)
    for key in ("gm_in_us", "cascode_offset_uv", "unit_ua", "ibias_ua", "margin_v", "swing_margin_v", "c_cm_pf", "cmfb_units"):
        _number(data, key, source)
    roles = data.get("role", {})
    for role in ("pair", "tail", "sink", "sink_cascode", "cascode_n", "cascode_p", "load_cascode", "load",
                 "cmfb_pair", "cmfb_tail", "cmfb_degeneration", "bias"):
        entry = roles.get(role)
        if not isinstance(entry, dict):
            raise SizingError(f"{source}: missing entry 'role.{role}'")
        _number(entry, "l", f"{source} role.{role}")
        if role not in ("bias", "cmfb_tail", "cmfb_degeneration") and "density_na_um" not in entry and "gm_id" not in entry:
            raise SizingError(f"{source}: role.{role} needs gm_id or density_na_um")
        if not isinstance(entry.get("why"), str):
            raise SizingError(f"{source}: role.{role} gives no reason ('why')")
    for group, keys in (("switch", ("input", "nmos", "pmos")), ("logic", ("nmos", "pmos", "delay_nmos", "delay_pmos"))):
        for key in keys:
            entry = data.get(group, {}).get(key)
            if not isinstance(entry, dict):
                raise SizingError(f"{source}: missing entry '{group}.{key}'")
            _number(entry, "w", f"{source} {group}.{key}")
            _number(entry, "l", f"{source} {group}.{key}")
    _number(data.get("mim", {}), "unit_um", f"{source} mim")
    loop_path = Path(directory) / f"integrator_{kit.name}.toml"
    loop = _read_toml(loop_path, "integrator choice of the loop study")
    data["c_int_pf"] = _number(loop, "c_int_pf", str(loop_path))
    data["gain_target_db"] = _number(loop, "gain_target_db", str(loop_path))
    data["source"] = source
    return data


def limits(kit, path=None):
    path = Path(path) if path else ROOT / "signoff" / f"integrator_{kit.name}.limits.toml"
    data = _read_toml(path, "limits file")
    rows = {}
    for row in data.get("spec", []):
        rows[row["name"]] = row
    for name in ("gain", "noise", "swing", "supply"):
        if name not in rows:
            raise SizingError(f"{path}: no [[spec]] row {name}")
    return rows


# lookups at a given current density

def vgs_for_density(table, kind, density, l, vds, vsb=0.0):
    """VGS (V) at which a device of length l carries density (A per um of width)."""
    low, high = 0.05, float(table.vgs[-1])

    def error(vgs):
        return math.log(table.value(kind, "id_w", l, vgs, vds, vsb)) - math.log(density)

    try:
        if error(low) > 0 or error(high) < 0:
            raise TableError(f"{kind} at L {l} um: {density * 1e9:.3g} nA/um lies outside VGS {low} to {high} V")
        return brentq(error, low, high, xtol=1e-6)
    except ValueError as failure:
        raise TableError(f"{kind} at L {l} um, {density * 1e9:.3g} nA/um: {failure}") from None


def point(table, kind, current, w, l, vds, vsb=0.0, noise=False):
    """Operating point of a device of total width w carrying current."""
    vds = max(vds, 0.05)
    # beyond the table's last source-bulk voltage the body effect is held at that value
    vsb = min(max(vsb, 0.0), float(table.vsb[-1]))
    vgs = vgs_for_density(table, kind, current / w, l, vds, vsb)
    values = {name: table.value(kind, name, l, vgs, vds, vsb)
              for name in ("gm_id", "gds_id", "gmb_id", "vdsat", "cgg_w", "cdb_w")}
    result = {"vgs": vgs, "vds": vds, "vsb": vsb, "current": current, "w": w, "l": l,
              "gm": values["gm_id"] * current, "gds": values["gds_id"] * current,
              "gmb": values["gmb_id"] * current, "vdsat": values["vdsat"], "gm_id": values["gm_id"],
              "cgg": values["cgg_w"] * w, "cdb": values["cdb_w"] * w}
    if noise:
        result["sid"] = table.value(kind, "sth_gm", l, vgs, vds, vsb) * result["gm"]
        result["svg_fl"] = table.value(kind, "svg_fl_wl", l, vgs, vds, vsb) / (w * l)
        result["fl_exponent"] = table.value(kind, "fl_exponent", l, vgs, vds, vsb)
    return result


def drain_density(device, frequency):
    """Drain noise current density (A^2/Hz) of a device point of point(noise=True) at frequency (Hz)."""
    flicker = device["gm"] ** 2 * device["svg_fl"] / frequency ** device["fl_exponent"]
    return device["sid"] + flicker


def width_for_gm_id(table, kind, gm_id, current, l, vds, vsb=0.0):
    vgs = table.vgs_for(kind, gm_id, l, vds, vsb)
    return current / table.value(kind, "id_w", l, vgs, vds, vsb)


def on_resistance(table, kind, w, l, vgs):
    """Channel resistance of a switch at a small drain-source voltage (Ohm)."""
    vds = 0.025
    return vds / (table.value(kind, "id_w", l, vgs, vds) * w)


# the design

@dataclass
class Design:
    kit: object
    choices: dict
    sizes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    targets: dict = field(default_factory=dict)


def _total(entry):
    return entry["w"] * entry["mult"]


def pick(tables, entry):
    """The table of a device's finger width: {"wide": Table, "narrow": Table} at one corner."""
    return tables[entry.get("table", "narrow")]


def size(kit, tables, choices, keep=None):
    """Sizes of every device at the typical corner; tables holds {"wide": {corner: Table}, "narrow": ...}.

    keep holds roles whose sizes are already settled."""
    design = Design(kit=kit, choices=choices)
    first = next(iter(tables["wide"]))
    typical = {key: tables[key][first] for key in ("wide", "narrow")}
    roles = choices["role"]
    unit = choices["unit_ua"] * 1e-6
    vdd = kit.supply
    vcm = kit.vcm
    s = design.sizes

    def draw(kind, l, current, role, gm_id=None, density=None, vds=0.3, vsb=0.0):
        """Fingers of the wide width where the device is at least half a wide finger, else narrow ones."""
        for key in ("wide", "narrow"):
            table = typical[key]
            if density is not None:
                width = current / density
            else:
                try:
                    width = width_for_gm_id(table, kind, gm_id, current, l, vds, vsb)
                except TableError as error:
                    design.missed.append(f"{role}: {error}; gm/ID 10 drawn instead")
                    width = width_for_gm_id(table, kind, 10.0, current, l, vds, vsb)
            if key == "wide" and width < table.width / 2:
                continue
            return {"w": table.width, "l": l, "mult": max(1, round(width / table.width)), "table": key}

    def role_entry(kind, role, current, vds=0.3, vsb=0.0):
        entry = roles[role]
        density = entry["density_na_um"] * 1e-9 if "density_na_um" in entry else None
        design.reasons[role] = entry["why"]
        return draw(kind, entry["l"], current, role, entry.get("gm_id"), density, vds, vsb)

    # pair: current from gm, a whole number of two units because the sinks carry 1.5 times it
    pair = roles["pair"]
    vds_pair = vdd - 1.0
    if "density_na_um" in pair:
        vgs = vgs_for_density(typical["wide"], "pmos", pair["density_na_um"] * 1e-9, pair["l"], vds_pair)
        gm_id = typical["wide"].value("pmos", "gm_id", pair["l"], vgs, vds_pair)
    else:
        gm_id = pair["gm_id"]
    steps = max(1, round(choices["gm_in_us"] * 1e-6 / gm_id / (2 * unit)))
    current_in = steps * 2 * unit
    design.currents.update(pair=current_in, tail=2 * current_in, sink=1.5 * current_in, load=0.5 * current_in)
    s["pair"] = role_entry("pmos", "pair", current_in, vds_pair)
    design.reasons["pair"] += f" (gm/ID {gm_id:.1f} at the typical corner)"

    # mirror units, and every mirror a whole number of them
    count = lambda current: max(1, round(current / unit))
    n_unit = role_entry("nmos", "sink", unit)
    p_unit = role_entry("pmos", "tail", unit)
    l_unit = role_entry("pmos", "load", unit)
    times = lambda entry, number: dict(entry, mult=entry["mult"] * number)
    s["sink"] = times(n_unit, count(design.currents["sink"]))
    s["tail"] = times(p_unit, count(design.currents["tail"]))
    s["load"] = times(l_unit, count(design.currents["load"]))
    cmfb_units = int(choices["cmfb_units"])
    s["cmfb_diode"] = times(l_unit, cmfb_units)
    s["mirror_n_diode"] = times(n_unit, count(choices["ibias_ua"] * 1e-6))
    s["mirror_n_vbp"] = times(n_unit, 2)
    s["mirror_p_diode"] = times(p_unit, 2)
    design.reasons["mirror_n"] = "nmos mirror unit (see sink)"
    design.reasons["cmfb_diode"] = "unit of the loads (see load)"
    design.reasons["mirror_p"] = "pmos mirror unit (see tail)"

    # cascodes and the common-mode pairs
    folded = design.currents["load"]
    tail_current = cmfb_units * unit / 2
    for role, kind, current in (("sink_cascode", "nmos", design.currents["sink"]),
                                ("cascode_n", "nmos", folded), ("cascode_p", "pmos", folded),
                                ("load_cascode", "pmos", folded), ("cmfb_pair", "nmos", tail_current)):
        s[role] = role_entry(kind, role, current, 0.3, 0.2)
    s.update(keep or {})

    # the common-mode tails are one nmos unit under each side of the pairs
    s["cmfb_tail"] = times(n_unit, cmfb_units // 2)
    design.reasons["cmfb_tail"] = roles["cmfb_tail"]["why"]

    # the triode resistor between the sides of each common-mode pair: the tail current across it spans
    # the output swing asked of the pair
    entry = roles["cmfb_degeneration"]
    narrow = typical["narrow"]
    cm_pair = point(pick(typical, s["cmfb_pair"]), "nmos", tail_current, _total(s["cmfb_pair"]),
                    s["cmfb_pair"]["l"], 0.5, 0.3)
    wanted = max(entry["span_v"] / tail_current - 2 / cm_pair["gm"], 0.0)
    source = vcm - cm_pair["vgs"]
    per_device = 0.05 / (narrow.value("nmos", "id_w", entry["l"], vdd - source, 0.05, min(source, 0.4)) * narrow.width)
    stack = max(1, round(wanted / per_device))
    s["cmfb_degeneration"] = {"w": narrow.width, "l": entry["l"], "mult": 1, "stack": stack, "table": "narrow"}
    design.reasons["cmfb_degeneration"] = entry["why"] + f" ({stack} in series, about {stack * per_device / 1e3:.0f} kOhm)"

    # switches, logic and capacitors
    switch = choices["switch"]
    s["switch_in"] = dict(switch["input"], mult=1)
    s["switch_n"] = dict(switch["nmos"], mult=1)
    s["switch_p"] = dict(switch["pmos"], mult=1)
    logic = choices["logic"]
    s["logic_n"], s["logic_p"] = dict(logic["nmos"], mult=1), dict(logic["pmos"], mult=1)
    s["delay_n"], s["delay_p"] = dict(logic["delay_nmos"], mult=1), dict(logic["delay_pmos"], mult=1)
    s["c_int"] = _mim(kit, choices["c_int_pf"] / 2, choices["mim"]["unit_um"])
    s["c_cm"] = _mim(kit, choices["c_cm_pf"], choices["mim"]["unit_um"])

    # bias diodes: the gate voltage each cascode needs at the typical corner, in narrow fingers and
    # as many units of current as the narrowest such device needs
    design.targets = _bias_targets(typical, design, vdd, choices["margin_v"])
    bias_l = roles["bias"]["l"]
    for name, kind in (("vbn2", "nmos"), ("vcn", "nmos"), ("vbp2", "pmos"), ("vcp", "pmos")):
        target = design.targets[name] if kind == "nmos" else vdd - design.targets[name]
        density = narrow.value(kind, "id_w", bias_l, target, target)
        units = max(1, math.ceil(density * narrow.width / unit - 1e-9))
        fingers = max(1, round(units * unit / density / narrow.width))
        s[f"bias_{name}"] = {"w": narrow.width, "l": bias_l, "mult": fingers, "table": "narrow"}
        feed = "mirror_p" if kind == "nmos" else "mirror_n"
        s[f"{feed}_{name}"] = times(p_unit if kind == "nmos" else n_unit, units)
        design.currents[f"bias_{name}"] = units * unit
    design.reasons["bias"] = roles["bias"]["why"]
    return design


def size_for_offset(kit, tables, choices, coefficients, rounds=4):
    """The design of size(), with each output chopper's cascode pair grown until its residual-offset term
    stays inside its share of the budget at the typical corner."""
    design = size(kit, tables, choices)
    first = next(iter(tables["wide"]))
    corner = next(corner for corner in corners(kit) if corner["name"] == first)
    share = choices["cascode_offset_uv"] * 1e-6 / 3
    at = {key: tables[key][first] for key in tables}
    figures = evaluate(design, at, corner)
    for _ in range(rounds):
        _, terms = offset_study(design, tables["wide"][first], figures, coefficients)
        grown = {}
        for side, role in (("nmos", "cascode_n"), ("pmos", "cascode_p")):
            term = terms[f"cascode mismatch, {side} output chopper"]
            if term <= share * 1.02:
                continue
            entry = design.choices["role"][role]
            # the term is close to proportional to the pair's VGS mismatch, which falls as one over the root of
            # the area; a round grows a pair at most sixteen times
            fingers = math.ceil(design.sizes[role]["mult"] * min((term / share) ** 2, 16.0))
            widest = tables["wide"][first].width
            total = fingers * design.sizes[role]["w"]
            if total >= widest / 2:
                grown[role] = {"w": widest, "l": entry["l"], "mult": max(1, round(total / widest)), "table": "wide"}
            else:
                grown[role] = dict(design.sizes[role], mult=fingers)
        if not grown:
            break
        # the cascodes' new gate voltages move the bias diodes, so the rest is sized again around them
        # a grown cascode must stay inside the tables at every corner, not only the typical one
        try:
            candidate = size(kit, tables, choices, keep={**{role: design.sizes[role] for role in ("cascode_n", "cascode_p")}, **grown})
            figures = evaluate(candidate, at, corner)
            for other in corners(kit):
                evaluate(candidate, {key: tables[key][other["name"]] for key in tables}, other)
        except TableError as error:
            design.missed.append(f"cascodes grown for offset leave the table ({error}); the last size that fits is kept")
            break
        candidate.missed = design.missed + [item for item in candidate.missed if item not in design.missed]
        design = candidate
    design.reasons["cascode_n"] += f"; area from its share ({choices['cascode_offset_uv']:g} uV at 3 sigma) of the offset budget"
    design.reasons["cascode_p"] += f"; area from its share ({choices['cascode_offset_uv']:g} uV at 3 sigma) of the offset budget"
    return design


def _mim(kit, capacitance_pf, unit_um):
    mim = kit.devices["mim"]
    per_unit = (mim["density_ff_um2"] * unit_um ** 2 + 4 * mim["perimeter_ff_um"] * unit_um) / 1000
    units = max(1, math.ceil(capacitance_pf / per_unit - 1e-9))
    side = integrator.mim_unit_side(kit, capacitance_pf, units)
    return {"w": side, "l": side, "mult": units}


def _bias_targets(tables, design, vdd, margin):
    """Gate voltages of the cascodes that leave each stack device its saturation voltage plus margin."""
    s, c = design.sizes, design.currents

    def at(role, kind, current, vds, vsb=0.0):
        return point(pick(tables, s[role]), kind, current, _total(s[role]), s[role]["l"], vds, vsb)

    sink = at("sink", "nmos", c["sink"], 0.3)
    v_sa = sink["vdsat"] + margin
    cas = at("sink_cascode", "nmos", c["sink"], 0.2, v_sa)
    v_fold = v_sa + cas["vdsat"] + margin
    casn = at("cascode_n", "nmos", c["load"], 0.3, v_fold)
    load = at("load", "pmos", c["load"], 0.3)
    v_qa = load["vdsat"] + margin
    lcas = at("load_cascode", "pmos", c["load"], 0.2, v_qa)
    v_la = v_qa + lcas["vdsat"] + margin
    casp = at("cascode_p", "pmos", c["load"], 0.3, v_la)
    # pmos voltages are counted down from vdd
    return {"vbn2": v_sa + cas["vgs"], "vcn": v_fold + casn["vgs"],
            "vbp2": vdd - (v_qa + lcas["vgs"]), "vcp": vdd - (v_la + casp["vgs"])}


# figures at a corner

def evaluate(design, tables, corner, kit=None):
    """Node voltages, device points and the predicted rows at one corner; tables as pick() takes them."""
    kit = kit or design.kit
    s, c = design.sizes, design.currents
    vdd = float(corner["vdd"])
    vicm, vcm = kit.vicm, kit.vcm
    unit = design.choices["unit_ua"] * 1e-6
    temp = float(corner["temp"]) + 273.15
    nodes, devices = {}, {}

    def at(role, kind, current, vds, vsb=0.0, noise=False):
        return point(pick(tables, s[role]), kind, current, _total(s[role]), s[role]["l"], vds, vsb, noise)

    def diode(role, kind, current):
        table, entry = pick(tables, s[role]), s[role]
        vgs = 0.5
        for _ in range(20):
            vgs = vgs_for_density(table, kind, current / _total(entry), entry["l"], vgs)
        devices[role] = point(table, kind, current, _total(entry), entry["l"], vgs)
        return vgs

    nodes["vbn2"] = diode("bias_vbn2", "nmos", c["bias_vbn2"])
    nodes["vcn"] = diode("bias_vcn", "nmos", c["bias_vcn"])
    nodes["vbp2"] = vdd - diode("bias_vbp2", "pmos", c["bias_vbp2"])
    nodes["vcp"] = vdd - diode("bias_vcp", "pmos", c["bias_vcp"])
    nodes["ibias"] = diode("mirror_n_diode", "nmos", design.choices["ibias_ua"] * 1e-6)
    narrow = tables["narrow"]

    # nmos side, by fixed point
    v_sa, v_fold, v_np = 0.2, 0.4, 0.4
    for _ in range(30):
        cas = at("sink_cascode", "nmos", c["sink"], v_fold - v_sa, v_sa)
        v_sa = max(nodes["vbn2"] - cas["vgs"], 0.02)
        casn = at("cascode_n", "nmos", c["load"], vcm - v_np, v_np)
        v_np = max(nodes["vcn"] - casn["vgs"], 0.05)
        switch_n = on_resistance(narrow, "nmos", _total(s["switch_n"]), s["switch_n"]["l"], vdd - v_np)
        v_fold = v_np + c["load"] * switch_n
    devices["sink"] = at("sink", "nmos", c["sink"], v_sa, noise=True)
    devices["sink_cascode"] = cas
    devices["cascode_n"] = casn

    # pmos side, in magnitudes below vdd
    u_qa, u_la, u_pp = 0.2, 0.4, 0.4
    for _ in range(30):
        lcas = at("load_cascode", "pmos", c["load"], u_la - u_qa, u_qa)
        u_qa = max((vdd - nodes["vbp2"]) - lcas["vgs"], 0.02)
        casp = at("cascode_p", "pmos", c["load"], (vdd - vcm) - u_pp, u_pp)
        u_pp = max((vdd - nodes["vcp"]) - casp["vgs"], 0.05)
        switch_p = on_resistance(narrow, "pmos", _total(s["switch_p"]), s["switch_p"]["l"], vdd - u_pp)
        u_la = u_pp + c["load"] * switch_p
    devices["load"] = at("load", "pmos", c["load"], u_qa, noise=True)
    devices["load_cascode"] = lcas
    devices["cascode_p"] = casp

    # pair and tail; the pair's well is its source
    u_tail = vdd - vicm - 1.0
    for _ in range(20):
        pair_point = at("pair", "pmos", c["pair"], max(vdd - u_tail - v_fold, 0.05), noise=True)
        u_tail = vdd - (vicm + pair_point["vgs"])
    devices["pair"] = pair_point
    devices["tail"] = at("tail", "pmos", c["tail"], max(u_tail, 0.05))
    nodes.update(sa=v_sa, fold=v_fold, np=v_np, qa=vdd - u_qa, la=vdd - u_la, pp=vdd - u_pp, tail=vdd - u_tail)

    # common-mode pairs and their tails
    cm_current = design.choices["cmfb_units"] * unit / 2
    v_ct = 0.3
    for _ in range(20):
        cm_pair = at("cmfb_pair", "nmos", cm_current, 0.8, v_ct)
        v_ct = max(vcm - cm_pair["vgs"], 0.02)
    devices["cmfb_pair"] = cm_pair
    devices["cmfb_tail"] = at("cmfb_tail", "nmos", cm_current, v_ct)
    nodes["ct"] = v_ct

    # headroom of every stack device
    headroom = {}
    for name, vds in (("sink", v_sa), ("sink_cascode", v_fold - v_sa), ("cascode_n", vcm - v_np),
                      ("cascode_p", (vdd - vcm) - u_pp), ("load_cascode", u_la - u_qa), ("load", u_qa),
                      ("pair", vdd - u_tail - v_fold), ("tail", u_tail), ("cmfb_tail", v_ct)):
        headroom[name] = vds - devices[name]["vdsat"]

    # gain: cascoded output resistance of each side
    sink, kcas = devices["sink"], devices["sink_cascode"]
    r_sink = eq.cascode_resistance(kcas["gm"] + kcas["gmb"], 1 / kcas["gds"], 1 / sink["gds"])
    r_node_n = eq.node_resistance(r_sink, 1 / pair_point["gds"])
    r_down = eq.cascode_resistance(casn["gm"] + casn["gmb"], 1 / casn["gds"], r_node_n + switch_n)
    load = devices["load"]
    r_load = eq.cascode_resistance(lcas["gm"] + lcas["gmb"], 1 / lcas["gds"], 1 / load["gds"])
    r_node_p = eq.node_resistance(r_load)
    r_up = eq.cascode_resistance(casp["gm"] + casp["gmb"], 1 / casp["gds"], r_node_p + switch_p)
    gm_in = pair_point["gm"]
    gain = eq.dc_gain(gm_in, r_up, r_down)

    # noise: pair, sinks, loads and the input chopper's two closed switches, white and at the odd
    # harmonics of the chopper frequency, where chopping takes each device's flicker from
    switch_in = on_resistance(narrow, "nmos", _total(s["switch_in"]), s["switch_in"]["l"], vdd - vicm)
    switches = 2 * 4 * BOLTZMANN * temp * switch_in
    groups = {"pair": pair_point, "sink": sink, "load": load}
    floor = eq.input_white_noise(gm_in, pair_point["sid"], sink["sid"], load["sid"]) + switches
    orders, weights, tail = fold_weights()

    def static(frequency):
        return eq.input_white_noise(gm_in, *(drain_density(groups[name], frequency) for name in groups)) + switches

    band = sum(weight * static(order * CHOPPER_HZ) for order, weight in zip(orders, weights)) + tail * floor
    at_chopper = {name: 2 * drain_density(device, CHOPPER_HZ) / gm_in ** 2 for name, device in groups.items()}
    at_chopper["switch_in"] = switches

    # swing: each output between the cascodes' saturation limits
    low = v_np + casn["vdsat"] + design.choices["swing_margin_v"]
    high = vdd - (u_pp + casp["vdsat"] + design.choices["swing_margin_v"])
    swing = 4 * max(0.0, min(high - vcm, vcm - low))

    # supply: every branch from vdd, and the reference current
    supply = (c["tail"] + 2 * c["load"] + design.choices["cmfb_units"] * unit * 2
              + 2 * unit + sum(value for key, value in c.items() if key.startswith("bias_"))
              + design.choices["ibias_ua"] * 1e-6)

    return {
        "corner": corner["name"], "nodes": nodes, "devices": devices, "headroom": headroom,
        "gm_in": gm_in, "r_up": r_up, "r_down": r_down, "r_node_n": r_node_n, "r_node_p": r_node_p,
        "gain_db": eq.gain_db(gain), "white_nv": eq.nv_per_root_hz(band), "floor_nv": eq.nv_per_root_hz(floor),
        "noise_at_chopper": at_chopper, "swing_vpp": swing,
        "window": (low, high), "supply_ua": supply * 1e6,
        "switch_on": {"input": switch_in, "nmos": switch_n, "pmos": switch_p},
    }


def load_both(kit, out="build"):
    """The wide and the narrow tables of every corner."""
    return {"wide": load_tables(kit, out), "narrow": load_tables(narrow_kit(kit), Path(out) / "narrow")}


def offset_study(design, table, typical_figures, coefficients):
    """Raw offset sigma and each residual term of the chopped integrator at the typical corner (V)."""
    s, devices = design.sizes, typical_figures["devices"]
    gm_in = typical_figures["gm_in"]
    area = lambda role: _total(s[role]) * s[role]["l"]
    avt_n, avt_p = coefficients["nmos"]["avt_mv_um"], coefficients["pmos"]["avt_mv_um"]
    raw = eq.raw_offset_sigma(gm_in=gm_in, gm_sink=devices["sink"]["gm"], gm_load=devices["load"]["gm"],
                              avt_in_mv_um=avt_p, avt_sink_mv_um=avt_n, avt_load_mv_um=avt_p,
                              area_in_um2=area("pair"), area_sink_um2=area("sink"), area_load_um2=area("load"))
    terms = {}
    current = design.currents["load"]
    for side, role, kind, avt, node in (("nmos", "cascode_n", "nmos", avt_n, "r_node_n"),
                                        ("pmos", "cascode_p", "pmos", avt_p, "r_node_p")):
        sigma_vgs = eq.pelgrom_sigma(avt, _total(s[role]), s[role]["l"])
        switch = f"switch_{side[0]}"
        r_on = typical_figures["switch_on"][side]
        # a switch's on-resistance mismatch follows its beta mismatch
        abeta = coefficients[kind]["abeta_pct_um"] / 100
        sigma_ron = r_on * abeta / math.sqrt(_total(s[switch]) * s[switch]["l"])
        v_d = eq.cascode_mismatch_voltage(sigma_vgs, sigma_ron, current)
        c_node = folding_capacitance(typical_figures, side)
        terms[f"cascode mismatch, {side} output chopper"] = eq.cascode_mismatch_offset(
            CHOPPER_HZ, c_node, c_node, v_d, typical_figures[node], gm_in)
        # the charge of one switch's channel, mismatched by its threshold mismatch
        charge = _channel_capacitance(table, kind, s[switch]) * eq.pelgrom_sigma(avt, s[switch]["w"], s[switch]["l"])
        terms[f"charge mismatch, {side} output chopper"] = eq.output_chopper_offset(charge, CHOPPER_HZ, gm_in)
    r_on = typical_figures["switch_on"]["input"]
    charge = _channel_capacitance(table, "nmos", s["switch_in"]) * eq.pelgrom_sigma(avt_n, s["switch_in"]["w"],
                                                                                  s["switch_in"]["l"])
    terms["input chopper"] = eq.input_chopper_offset(r_on, r_on, THERMOPILE_LEG, charge, CHOPPER_HZ)
    return raw, terms


def folding_capacitance(figures, side):
    """Capacitance (F) of one node that an output chopper switches between the cascodes' sources.

    The switched nodes are the drains of the stack below the chopper: on the nmos side the input device's
    and the sink cascode's, on the pmos side the load cascode's. The cascodes' own sources do not move.
    """
    devices = figures["devices"]
    if side == "nmos":
        return devices["pair"]["cdb"] + devices["sink_cascode"]["cdb"]
    if side == "pmos":
        return devices["load_cascode"]["cdb"]
    raise ValueError(f"side must be 'nmos' or 'pmos', not {side!r}")


def _channel_capacitance(table, kind, entry):
    """Gate capacitance of an on switch (F), from the table's longest device in strong inversion."""
    longest = float(table.lengths[-1])
    oxide = table.value(kind, "cgg_w", longest, float(table.vgs[-1]) * 0.9, 0.05) / longest
    return oxide * entry["w"] * entry["l"] * entry.get("mult", 1)


def missed_rows(design, figures, rows):
    """Every predicted figure past its limit or past the loop study's gain target, by corner."""
    missed = []
    checks = [("gain", "gain_db", rows["gain"].get("min"), None), ("noise", "white_nv", None, rows["noise"].get("max")),
              ("swing", "swing_vpp", rows["swing"].get("min"), None), ("supply", "supply_ua", None, rows["supply"].get("max")),
              ("gain target", "gain_db", design.choices["gain_target_db"], None)]
    for name, corner_figures in figures.items():
        for row, key, least, most in checks:
            value = corner_figures[key]
            if least is not None and value < least:
                missed.append(f"{row} at {name}: predicted {value:.3g}, at least {least:g} wanted")
            if most is not None and value > most:
                missed.append(f"{row} at {name}: predicted {value:.3g}, at most {most:g} allowed")
        for device, headroom in corner_figures["headroom"].items():
            if headroom < 0:
                missed.append(f"{device} at {name}: {-headroom:.3f} V short of saturation")
    return missed
