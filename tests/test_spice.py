import dataclasses
import re

import pytest

from alosizer.characterise import corners, instance, model_lines, probe_path, settings, supplies
from alosizer.kit import load_kit
from alosizer.spice import SimulationError, compatibility, run

MODE_TOLERANCE = 0.01


def operating_point(kit, folder):
    """ID and gm of one nfet of the tables' width at L = 1 um, VGS 0.5 V and VDS half the supply."""
    corner = corners(kit)[0]
    probe = probe_path(kit, "nmos", "xn0")
    deck = [f"* one table point of {kit.name}"] + model_lines(kit, corner["process"])
    deck += [f".temp {corner['temp']}"] + supplies(kit)
    deck += [instance(kit, "nmos", "xn0", ("d", "g", "0", "b"), settings(kit)["width"], 1.0),
             ".control", "alter vg dc=0.5", f"alter vd dc={kit.supply / 2:g}", "op",
             f"let drain = {probe}[{settings(kit)['names']['id']}]", f"let gain = {probe}[{settings(kit)['names']['gm']}]",
             "print drain gain", ".endc", ".end"]
    output, _ = run(kit, folder, "\n".join(deck) + "\n", name="point")
    figures = dict(re.findall(r"^(drain|gain) = (\S+)", output, re.MULTILINE))
    assert set(figures) == {"drain", "gain"}, output[-2000:]
    return {name: float(value) for name, value in figures.items()}


def without_start_file(kit, path):
    data = dict(kit.data, models=dict(kit.data["models"], spiceinit=str(path)))
    return dataclasses.replace(kit, data=data)


def test_sky130_runs_take_the_kits_compatibility_mode():
    assert "set ngbehavior=hsa" in compatibility(load_kit("sky130"))


def test_a_kit_whose_start_file_sets_nothing_adds_nothing(tmp_path):
    empty = tmp_path / "spinit"
    empty.write_text("* nothing set\nsetcs sourcepath = ( a b )\n")
    assert compatibility(without_start_file(load_kit("sky130"), empty)) == []


def test_missing_start_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="start file is not readable"):
        compatibility(without_start_file(load_kit("sky130"), tmp_path / "none"))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_one_table_point_in_both_modes(tmp_path, kit_name):
    kit = load_kit(kit_name)
    empty = tmp_path / "spinit"
    empty.write_text("* no mode\n")
    own = operating_point(kit, tmp_path / "own")
    plain = operating_point(without_start_file(kit, empty), tmp_path / "plain")
    for name in ("drain", "gain"):
        assert plain[name] == pytest.approx(own[name], rel=MODE_TOLERANCE), (name, own, plain)
