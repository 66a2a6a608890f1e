"""Writes tests/cases/offnode_points.json: python3 tests/cases/make_offnode_points.py.

Each point lies between the nodes of the gm/ID tables on every axis but VDS, in weak inversion, with
the source above the bulk, at the slow or the fast corner; its ID/W and gm/W come from a direct ngspice
operating point of one device of the tables' width, in the kit's own mode.
"""
import json
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alosizer.characterise import STEP, corners, instance, model_lines, probe_path, settings, supplies  # noqa: E402
from alosizer.kit import load_kit  # noqa: E402
from alosizer.spice import run  # noqa: E402

# kit, corner, device, L (um), VGS, VDS and VSB (V, magnitudes); VGS half a step off the grid
POINTS = [
    ("sky130", "ss_m40_1v62", "nmos", 1.5, 0.4125, 0.45, 0.3),
    ("sky130", "ff_50_1v62", "pmos", 3.0, 0.6125, 0.45, 0.1),
    ("sg13g2", "ss_m40_1v08", "pmos", 3.0, 0.2875, 0.3, 0.1),
    ("sg13g2", "ff_50_1v08", "nmos", 6.0, 0.1625, 0.3, 0.25),
]


def simulate(kit, corner, kind, length, vgs, vds, vsb, folder):
    """ID/W (A/um) and gm/W (S/um) of one device of the tables' width."""
    table = settings(kit)
    width = table["width"]
    drain = "d" if kind == "nmos" else "dp"
    terminals = (drain, "g", "0", "b") if kind == "nmos" else (drain, "gp", "0", "bp")
    probe = probe_path(kit, kind, "xq")
    deck = [f"* off-node point of {kit.name}"] + model_lines(kit, corner["process"]) + [f".temp {corner['temp']}"]
    deck += supplies(kit) + [instance(kit, kind, "xq", terminals, width, length), ".control",
                             f"alter vg dc={vgs}", f"alter vd dc={vds}", f"alter vb dc={-vsb}", "op",
                             f"let drain = abs({probe}[{table['names']['id']}])",
                             f"let gain = {probe}[{table['names']['gm']}]", "print drain gain", ".endc", ".end"]
    output, _ = run(kit, folder, "\n".join(deck) + "\n", name="point")
    figures = dict(re.findall(r"^(drain|gain) = (\S+)", output, re.MULTILINE))
    if set(figures) != {"drain", "gain"}:
        raise SystemExit(f"{folder}: no operating point printed")
    return float(figures["drain"]) / width, float(figures["gain"]) / width


def points(folder):
    found = []
    for number, (name, corner_name, kind, length, vgs, vds, vsb) in enumerate(POINTS):
        kit = load_kit(name)
        corner = next(corner for corner in corners(kit) if corner["name"] == corner_name)
        if abs(vgs / STEP - round(vgs / STEP)) < 0.4:
            raise SystemExit(f"VGS {vgs} V lies on a node of the grid")
        id_w, gm_w = simulate(kit, corner, kind, length, vgs, vds, vsb, Path(folder) / str(number))
        found.append({"kit": name, "corner": corner_name, "kind": kind, "l": length, "vgs": vgs, "vds": vds,
                      "vsb": vsb, "id_w": id_w, "gm_w": gm_w, "gm_id": gm_w / id_w})
    return found


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        found = points(folder)
    target = Path(__file__).parent / "offnode_points.json"
    record = {"generated_by": "tests/cases/make_offnode_points.py", "points": found}
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {target}")
