import json
from pathlib import Path

import numpy as np
import pytest

from alosizer.characterise import KINDS
from alosizer.cli import main
from alosizer.gmid import Table, TableError
from alosizer.kit import KitError, load_kit

CASES = Path(__file__).parent / "cases"


def test_missing_table_fails(tmp_path):
    kit = load_kit("sky130")
    with pytest.raises(TableError, match="no gm/ID table; run alosizer characterise --kit sky130"):
        Table(tmp_path / "tt_27_1v80.npz", kit)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt_27_1v80.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        Table(path)


def test_table_without_a_quantity_fails(tmp_path, characterised):
    kit, corner, table, _ = characterised
    with np.load(table.path) as data:
        arrays = {key: data[key] for key in data.files if key != "pmos_gm_id"}
    path = tmp_path / "cut.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="garbled table, no pmos_gm_id"):
        Table(path, kit)


def test_table_of_another_grid_fails(tmp_path, characterised):
    kit, corner, table, _ = characterised
    with np.load(table.path) as data:
        arrays = {key: data[key] for key in data.files}
    arrays["vgs"] = arrays["vgs"] * 2
    path = tmp_path / "stretched.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="another grid"):
        Table(path, kit)


def test_table_of_another_kit_fails(characterised):
    kit, corner, table, _ = characterised
    other = load_kit("sg13g2" if kit.name == "sky130" else "sky130")
    with pytest.raises(TableError, match=f"a table of kit {kit.name}, not {other.name}"):
        Table(table.path, other)


def test_unknown_kit_fails_to_characterise(capsys):
    assert main(["characterise", "--kit", "nokit"]) != 0
    assert "known kits" in capsys.readouterr().err
    with pytest.raises(KitError):
        load_kit("nokit")


def test_lookup_returns_the_stored_point(characterised):
    kit, corner, table, _ = characterised
    with np.load(table.path) as data:
        index = 3
        length = float(data["l"][index])
        vgs, vds = float(data["vgs"][30]), float(data["vds"][20])
        for kind in KINDS:
            stored = data[f"{kind}_gm_id"][index, 0, 30, 20]
            assert table.value(kind, "gm_id", length, vgs, vds) == pytest.approx(stored, rel=1e-9)


def test_inverse_lookup_lands_on_the_asked_gm_id(characterised):
    kit, corner, table, _ = characterised
    for kind in KINDS:
        for target in (8.0, 15.0):
            vgs = table.vgs_for(kind, target, 1.0, kit.supply / 2)
            assert table.value(kind, "gm_id", 1.0, vgs, kit.supply / 2) == pytest.approx(target, rel=1e-4)


def test_unreachable_gm_id_fails(characterised):
    kit, corner, table, _ = characterised
    with pytest.raises(TableError, match="reaches gm/ID"):
        table.vgs_for("nmos", 60.0, 1.0, kit.supply / 2)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_regenerated_points_equal_the_committed_ones(tmp_path, name):
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_points", CASES / "make_points.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    record = json.loads((CASES / f"{name}_points.json").read_text())
    corner, found = module.points(load_kit(name), tmp_path)
    assert corner == record["corner"]
    assert len(found) == len(record["points"]) == 2 * len(module.BIASES[name])
    for fresh, committed in zip(found, record["points"]):
        for key in module.QUANTITIES:
            assert fresh[key] == pytest.approx(committed[key], rel=1e-6), (committed, key)


@pytest.mark.parametrize("centre", [0.3, 0.6])
def test_inverse_lookup_takes_the_falling_side_of_the_peak(tmp_path, characterised, centre):
    kit, corner, table, _ = characterised
    with np.load(table.path) as data:
        arrays = {key: data[key] for key in data.files}
    width = 0.02
    volts = arrays["vgs"][None, None, :, None]
    # a peak of 20 at the centre, so gm/ID 10 is met once on each side of it
    arrays["nmos_gm_id"] = np.broadcast_to(20 * np.exp(-(volts - centre) ** 2 / width),
                                           arrays["nmos_gm_id"].shape).copy()
    path = tmp_path / "peak.npz"
    np.savez(path, **arrays)
    vgs = Table(path, kit).vgs_for("nmos", 10.0, 1.0, kit.supply / 2)
    assert vgs == pytest.approx(centre + np.sqrt(width * np.log(2)), abs=2e-3)
