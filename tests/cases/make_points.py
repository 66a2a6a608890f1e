"""Writes tests/cases/KIT_points.json from a fresh sweep: python3 tests/cases/make_points.py KIT."""
import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alosizer.characterise import characterise_corner, corners  # noqa: E402
from alosizer.gmid import Table  # noqa: E402
from alosizer.kit import load_kit  # noqa: E402

LENGTH = 1.0
BIASES = {"sky130": [(0.5, 0.9), (0.9, 0.9), (1.2, 0.3)], "sg13g2": [(0.4, 0.6), (0.6, 0.6), (0.9, 0.3)]}
QUANTITIES = ("id_w", "gm_id", "gds_id", "vth", "sth_gm", "svg_fl_wl", "fl_exponent")


def points(kit, folder):
    corner = corners(kit)[0]
    paths, _, _ = characterise_corner(kit, corner, folder, lengths=[LENGTH])
    table = Table(paths[0])
    found = []
    for kind in ("nmos", "pmos"):
        for vgs, vds in BIASES[kit.name]:
            values = {name: table.value(kind, name, LENGTH, vgs, vds) for name in QUANTITIES}
            found.append({"kind": kind, "l": LENGTH, "vgs": vgs, "vds": vds, **values})
    return corner["name"], found


if __name__ == "__main__":
    kit = load_kit(sys.argv[1])
    with tempfile.TemporaryDirectory() as folder:
        corner, found = points(kit, folder)
    target = Path(__file__).parent / f"{kit.name}_points.json"
    record = {"generated_by": "tests/cases/make_points.py", "kit": kit.name, "corner": corner, "points": found}
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {target}")
