import math
from pathlib import Path

import numpy as np

from . import equations
from .characterise import instance, probe_path, save_lines, settings
from .spice import model_lines, read_raw, run


def _fingers(w, most=20.0):
    return max(1, math.ceil(w / most))


def _corner_lines(kit, corner):
    return model_lines(kit, corner["process"]) + [f".temp {corner['temp']}"]


def device_gm(kit, table, corner, kind, gm, gm_id, l, folder):
    """Predicted and simulated gm of one diode-connected device fed with the predicted current."""
    vds = kit.supply / 2
    for _ in range(3):
        w, current, point = table.size(kind, gm, gm_id, l, vds)
        vds = point["vgs"]
    fingers = _fingers(w)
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
    simulated = float(read_raw(Path(folder) / "gm.raw")[0][f"{probe}[{name}]"][0]) * fingers
    return {"predicted": gm, "simulated": simulated, "w": w, "l": l, "current": current}


def pair_noise(kit, table, corner, gm_in, gm_id_in, l_in, gm_id_load, l_load, folder):
    """Predicted and simulated input-referred white noise of a PMOS pair with NMOS current-source loads."""
    vdd = corner["vdd"]
    out_cm = vdd / 2
    w_in, current, point_in = table.size("pmos", gm_in, gm_id_in, l_in, vdd - out_cm - 0.3)
    w_load, _, point_load = table.size("nmos", current * gm_id_load, gm_id_load, l_load, out_cm)
    gm_load = current * gm_id_load
    sid_in = point_in["sth_gm"] * gm_in
    sid_load = point_load["sth_gm"] * gm_load
    predicted = equations.input_white_noise(gm_in, sid_in, 0.0, sid_load)

    tail = vdd - 0.3
    gate = tail - point_in["vgs"]
    fingers_in, fingers_load = _fingers(w_in), _fingers(w_load)
    lines = ["* white noise of a pmos pair"] + _corner_lines(kit, corner)
    lines += [f"vdd vdd 0 {vdd}", f"itail vdd tail {2 * current:.6e}",
              "vin inp inn dc 0 ac 1", f"vcm inn 0 {gate:.6f}",
              instance(kit, "pmos", "xa", ("outn", "inp", "tail", "vdd"), w_in, l_in, fingers_in),
              instance(kit, "pmos", "xb", ("outp", "inn", "tail", "vdd"), w_in, l_in, fingers_in),
              instance(kit, "nmos", "xc", ("outn", "bias", "0", "0"), w_load, l_load, fingers_load),
              instance(kit, "nmos", "xd", ("outp", "bias", "0", "0"), w_load, l_load, fingers_load),
              # ideal common-mode loop on the load gates; it leaves the differential path alone
              f"ecm bias 0 value = {{ {point_load['vgs']:.6f} + 10 * ((v(outp) + v(outn)) / 2 - {out_cm:.4f}) }}",
              ".control", "noise v(outp, outn) vin dec 1 1e5 1e7", "setplot previous",
              "let low = inoise_spectrum[1]", "let high = inoise_spectrum[2]",
              'echo "density $&low $&high"', "quit", ".endc", ".end"]
    output, _ = run(kit, folder, "\n".join(lines) + "\n", name="noise")
    values = [line.split() for line in output.splitlines() if line.startswith("density ")]
    if len(values) != 1:
        raise ValueError(f"{folder}: no noise density printed")
    low, high = (float(value) ** 2 for value in values[0][1:])
    # white part of S = W + F/f from 1 MHz and 10 MHz
    white = (10 * high - low) / 9
    return {"predicted": math.sqrt(predicted) * 1e9, "simulated": math.sqrt(white) * 1e9,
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
