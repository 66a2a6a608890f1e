import math
from pathlib import Path

import numpy as np

from . import equations
from .characterise import grid, instance, probe_path, save_lines, settings, supplies
from .spice import model_lines, read_raw, run


# bias points of the noise predictions, off every node of the tables: gm/ID, L (um), VDS and VSB (V)
NOISE_POINTS = {
    "sky130": {"nmos": (15.0, 3.0, 0.6, 0.3), "pmos": (19.0, 3.0, 0.6, 0.1)},
    "sg13g2": {"nmos": (15.0, 1.5, 0.45, 0.1), "pmos": (18.0, 1.5, 0.45, 0.15)},
}
# the input pair of each kit's budget: gm (S), gm/ID and L (um), with NMOS loads of the same length
PAIRS = {"sky130": (50e-6, 15.0, 4.0), "sg13g2": (80e-6, 18.0, 2.0)}
FINGERS = (2.0, 5.0, 16.0)
FINGER_TARGETS = (6.0, 10.0, 14.0, 20.0)
CHOPPER = 4096.0
FLICKER_GENERATORS = ("1overf", "flicker")


def _fingers(kit, w):
    # analog devices are drawn in fingers of the table's width
    return max(1, math.ceil(w / settings(kit)["width"] - 1e-9))


def _corner_lines(kit, corner):
    return model_lines(kit, corner["process"]) + [f".temp {corner['temp']}"]


def device_gm(kit, table, corner, kind, gm, gm_id, l, folder, finger=None):
    """Predicted and simulated gm of one diode-connected device fed with the predicted current.

    With finger (um) the device is drawn as fingers of that width, as many as come nearest
    the sized width, and fed the current of that drawn width at the table's density.
    """
    vds = kit.supply / 2
    for _ in range(3):
        w, current, point = table.size(kind, gm, gm_id, l, vds, noise=False)
        vds = point["vgs"]
    if finger is None:
        fingers = _fingers(kit, w)
    else:
        fingers = max(1, round(w / finger))
        w = fingers * finger
        current = point["id_w"] * w
        gm = gm_id * current
    lines = [f"* gm of one {kind}"] + _corner_lines(kit, corner)
    lines.append(f"vdd vdd 0 {corner['vdd']}")
    if kind == "nmos":
        lines += [instance(kit, kind, "xm", ("x", "x", "0", "0"), w, l, fingers), f"ibias vdd x {current:.6e}"]
    else:
        lines += [instance(kit, kind, "xm", ("x", "x", "vdd", "vdd"), w, l, fingers), f"ibias x 0 {current:.6e}"]
    probe = probe_path(kit, kind, "xm")
    name = settings(kit)["names"]["gm"]
    lines += [".control", "set filetype=binary", f"save {probe}[{name}]", f"dc vdd {corner['vdd']} {corner['vdd']} 1",
              "write gm.raw", "quit", ".endc", ".end"]
    run(kit, folder, "\n".join(lines) + "\n", name="gm")
    # the probe of an instance with m= reports the sum of its fingers
    simulated = float(read_raw(Path(folder) / "gm.raw")[0][f"{probe}[{name}]"][0])
    return {"predicted": gm, "simulated": simulated, "w": w, "l": l, "fingers": fingers, "current": current}


def finger_error(kit, corner, kind, finger, lengths, targets, folder):
    """How a finger of the given width departs from one of the table's width, at each gm/ID of targets.

    Both devices are swept in one run at VDS of half the supply and VSB 0. At the VGS where
    the table-width device reaches the target on the falling side of its gm/ID curve, the
    result gives the finger's gm/ID at the same current density over the target, and the
    finger's current density at the same VGS over the table-width device's, both less one.
    A second point at VGS of the supply and VDS of 25 mV compares the on-resistance of equal
    total widths. Returns {(l, target): (gm/ID error, ID/W error)} and {l: on-resistance error}.
    """
    width = settings(kit)["width"]
    names = settings(kit)["names"]
    volts = grid(kit)
    lines = [f"* {kind} fingers of {finger:g} um against {width:g} um"] + _corner_lines(kit, corner) + supplies(kit)
    saves = []
    for index, length in enumerate(lengths):
        for label, w in (("f", finger), ("t", width)):
            name = f"x{label}{index}"
            nodes = ("d", "g", "0", "b") if kind == "nmos" else ("dp", "gp", "0", "bp")
            lines.append(instance(kit, kind, name, nodes, w, length))
            saves += [f"{probe_path(kit, kind, name)}[{names[quantity]}]" for quantity in ("id", "gm")]
    lines += [".control", "set filetype=binary"] + save_lines(saves)
    lines += ["set appendwrite", f"alter vd dc={kit.supply / 2:g}", f"dc vg {volts[2]:g} {volts[-1]:g} 0.005",
              "write fingers.raw", "alter vd dc=0.025", f"dc vg {kit.supply:g} {kit.supply:g} 1", "write fingers.raw",
              "quit", ".endc", ".end"]
    raw = Path(folder) / "fingers.raw"
    if raw.exists():
        raw.unlink()
    run(kit, folder, "\n".join(lines) + "\n", name="fingers")
    plot, switch = read_raw(raw)
    gate = plot["v-sweep"]
    result, resistance = {}, {}
    for index, length in enumerate(lengths):
        curves = {}
        for label, w in (("f", finger), ("t", width)):
            probe = probe_path(kit, kind, f"x{label}{index}")
            current = np.abs(plot[f"{probe}[{names['id']}]"])
            gm_id = np.abs(plot[f"{probe}[{names['gm']}]"]) / current
            curves[label] = (np.log(current / w), gm_id)
        density, gm_id = curves["t"]
        peak = int(np.argmax(gm_id))
        for target in targets:
            below = np.flatnonzero(gm_id[peak:] <= target)
            if below.size == 0 or below[0] == 0:
                raise ValueError(f"{kind} at L {length:g} um does not fall to gm/ID {target:g}")
            upper = peak + int(below[0])
            share = (gm_id[upper - 1] - target) / (gm_id[upper - 1] - gm_id[upper])
            vgs = gate[upper - 1] + share * (gate[upper] - gate[upper - 1])
            level = density[upper - 1] + share * (density[upper] - density[upper - 1])
            finger_density, finger_gm_id = curves["f"]
            order = np.argsort(finger_density)
            at_density = float(np.interp(level, finger_density[order], finger_gm_id[order]))
            at_vgs = float(np.interp(vgs, gate, finger_density))
            result[length, target] = (at_density / target - 1, math.exp(at_vgs - level) - 1)
        on = [abs(switch[f"{probe_path(kit, kind, f'x{label}{index}')}[{names['id']}]"][0]) / w
              for label, w in (("f", finger), ("t", width))]
        resistance[length] = on[1] / on[0] - 1
    return result, resistance


def split_noise(plot):
    """Total and white output densities (V^2/Hz) of a noise plot written with its generators.

    Each device generator of ngspice's noise summary is white except those named by
    FLICKER_GENERATORS, so the white density is the sum of the others and needs no fit.
    """
    names = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    # a device's own sum carries the bare device name, which each of its generators extends past a separator
    generators = [name for name in names
                  if not any(other.startswith(name + mark) for other in names for mark in "._")]
    flicker = [name for name in generators if name.rsplit(".", 1)[-1].rsplit("_", 1)[-1] in FLICKER_GENERATORS]
    white = [name for name in generators if name not in flicker]
    if "onoise_spectrum" not in plot or not flicker or not white:
        raise ValueError("the noise plot holds no generators of both kinds; write it with its summary")
    total = plot["onoise_spectrum"] ** 2
    level = sum(plot[name] ** 2 for name in white)
    if not (np.isfinite(total).all() and np.all(level <= total * (1 + 1e-9))):
        raise ValueError("the white generators exceed the total noise")
    return total, level


def device_noise(kit, table, corner, kind, gm_id, l, vds, vsb, folder, chopper=CHOPPER):
    """Predicted and simulated drain noise of one device of the table's width at a gm/ID target.

    The device is sized as the sizer sizes it: its current is the table's current density
    at the target times its width, and its gm the target times that current. ngspice
    first finds the VGS at which the device carries that current, then runs .noise there,
    where the white density is read from the generators (split_noise) and the flicker
    density is the total less the white.
    """
    width = settings(kit)["width"]
    point = table.at(kind, gm_id, l, vds, vsb)
    current = point["id_w"] * width
    gm = gm_id * current
    flicker = point["svg_fl_wl"] * gm ** 2 / (width * l)
    predicted = {"gm": gm, "white": point["sth_gm"] * gm, "flicker_1hz": flicker,
                 "flicker_chopper": flicker / chopper ** point["fl_exponent"]}

    head = [f"* drain noise of one {kind}"] + _corner_lines(kit, corner)
    head += [f"vg g 0 dc {point['vgs']:.6f} ac 1", f"vd d 0 {vds}", f"vb b 0 {-vsb}",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    nodes = ("n", "g", "0", "b") if kind == "nmos" else ("n", "gp", "0", "bp")
    head += [instance(kit, kind, "xm", nodes, width, l), f"vm {'d' if kind == 'nmos' else 'dp'} n 0", "hm o 0 vm 1"]
    probe = probe_path(kit, kind, "xm")
    names = settings(kit)["names"]
    saves = [f"{probe}[{names['id']}]", f"{probe}[{names['gm']}]"]
    low, high = point["vgs"] - 0.1, point["vgs"] + 0.1
    lines = head + [".control", "set filetype=binary"] + save_lines(saves)
    lines += [f"dc vg {low:.6f} {high:.6f} 0.0005", "write bias.raw", "quit", ".endc", ".end"]
    run(kit, folder, "\n".join(lines) + "\n", name="bias")
    sweep = read_raw(Path(folder) / "bias.raw")[0]
    currents = np.abs(sweep[saves[0]])
    if not (currents[0] < current < currents[-1]) or np.any(np.diff(currents) <= 0):
        raise ValueError(f"{kind} at L {l:g} um: {current:.3e} A is not met within 100 mV of VGS {point['vgs']:.4f} V")
    gate = float(np.interp(math.log(current), np.log(currents), sweep["v-sweep"]))
    simulated_gm = float(np.interp(gate, sweep["v-sweep"], np.abs(sweep[saves[1]])))

    lines = [line.replace(f"dc {point['vgs']:.6f}", f"dc {gate:.6f}") for line in head]
    lines += [".control", "set filetype=binary", f"noise v(o) vg lin 2 1 {chopper:g} 1", "setplot previous",
              "write direct.raw", "quit", ".endc", ".end"]
    run(kit, folder, "\n".join(lines) + "\n", name="direct")
    total, white = split_noise(read_raw(Path(folder) / "direct.raw")[0])
    simulated = {"gm": simulated_gm, "white": float(white[0]), "flicker_1hz": float(total[0] - white[0]),
                 "flicker_chopper": float(total[1] - white[1])}
    return {"predicted": predicted, "simulated": simulated, "exponent": point["fl_exponent"], "vgs": gate,
            "table_vgs": point["vgs"], "current": current}


def pair_noise(kit, table, corner, gm_in, gm_id_in, l_in, gm_id_load, l_load, folder):
    """Predicted and simulated input-referred white noise of a PMOS pair with NMOS current-source loads.

    The simulated white density is that of the generators (split_noise) at the chopper
    frequency, referred to the input by the ratio of input to output noise there.
    """
    vdd = corner["vdd"]
    out_cm = vdd / 2
    tail = vdd - 0.3
    # the pair's sources sit 0.3 V under its n-well
    w_in, current, point_in = table.size("pmos", gm_in, gm_id_in, l_in, tail - out_cm, vsb=vdd - tail)
    w_load, _, point_load = table.size("nmos", current * gm_id_load, gm_id_load, l_load, out_cm)
    gm_load = current * gm_id_load
    sid_in = point_in["sth_gm"] * gm_in
    sid_load = point_load["sth_gm"] * gm_load
    predicted = equations.input_white_noise(gm_in, sid_in, 0.0, sid_load)

    gate = tail - point_in["vgs"]
    fingers_in, fingers_load = _fingers(kit, w_in), _fingers(kit, w_load)
    lines = ["* white noise of a pmos pair"] + _corner_lines(kit, corner)
    lines += [f"vdd vdd 0 {vdd}", f"itail vdd tail {2 * current:.6e}",
              "vin inp inn dc 0 ac 1", f"vcm inn 0 {gate:.6f}",
              instance(kit, "pmos", "xa", ("outn", "inp", "tail", "vdd"), w_in, l_in, fingers_in),
              instance(kit, "pmos", "xb", ("outp", "inn", "tail", "vdd"), w_in, l_in, fingers_in),
              instance(kit, "nmos", "xc", ("outn", "bias", "0", "0"), w_load, l_load, fingers_load),
              instance(kit, "nmos", "xd", ("outp", "bias", "0", "0"), w_load, l_load, fingers_load),
              # ideal common-mode loop on the load gates; it leaves the differential path alone
              f"ecm bias 0 value = {{ {point_load['vgs']:.6f} + 10 * ((v(outp) + v(outn)) / 2 - {out_cm:.4f}) }}",
              ".control", "set filetype=binary", f"noise v(outp, outn) vin lin 2 1 {CHOPPER:g} 1",
              "setplot previous", "write pair.raw", "quit", ".endc", ".end"]
    run(kit, folder, "\n".join(lines) + "\n", name="noise")
    plot = read_raw(Path(folder) / "pair.raw")[0]
    _, white = split_noise(plot)
    referred = white[1] * (plot["inoise_spectrum"][1] / plot["onoise_spectrum"][1]) ** 2
    return {"predicted": math.sqrt(predicted) * 1e9, "simulated": math.sqrt(referred) * 1e9,
            "w_in": w_in, "w_load": w_load, "current": current}


def pair_offset(kit, avt_mv_um, kind, w, l, current, samples, seed, folder):
    """Pelgrom sigma of a pair against a fixed-seed Monte Carlo of diode-connected pairs."""
    lines = [f"* offset of {samples} {kind} pairs"] + model_lines(kit, "tt", mismatch=True) + [".temp 27"]
    supply = kit.supply
    lines.append(f"vdd vdd 0 {supply}")
    probes = []
    for sample in range(samples):
        for side in "ab":
            node = f"g{sample}{side}"
            if kind == "nmos":
                lines += [instance(kit, kind, f"x{sample}{side}", (node, node, "0", "0"), w, l),
                          f"i{sample}{side} vdd {node} {current:.6e}"]
            else:
                lines += [instance(kit, kind, f"x{sample}{side}", (node, node, "vdd", "vdd"), w, l),
                          f"i{sample}{side} {node} 0 {current:.6e}"]
            probes.append(f"v({node})")
    lines += [".control", "set filetype=binary"]
    lines += save_lines(probes)
    lines += [f"dc vdd {supply} {supply} 1", "write offset.raw", "quit", ".endc", ".end"]
    run(kit, folder, "\n".join(lines) + "\n", seed=seed, name="offset")
    plot = read_raw(Path(folder) / "offset.raw")[0]
    offsets = np.array([plot[f"g{sample}a"][0] - plot[f"g{sample}b"][0] for sample in range(samples)])
    predicted = equations.pelgrom_sigma(avt_mv_um, w, l)
    return {"predicted": predicted * 1e3, "simulated": float(np.std(offsets, ddof=1)) * 1e3,
            "mean": float(np.mean(offsets)) * 1e3, "samples": samples, "seed": seed}
