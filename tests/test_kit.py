import shutil

import pytest

from alosizer.cli import main
from alosizer.kit import KIT_DIR, KitError, known_kits, load_kit


@pytest.fixture
def kit_copy(tmp_path):
    shutil.copy(KIT_DIR / "sky130.toml", tmp_path / "sky130.toml")
    return tmp_path / "sky130.toml"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_sky130_loads():
    kit = load_kit("sky130")
    assert kit.supply == 1.8
    assert kit.rule("poly.2") == 0.21
    assert kit.layers["met1"] == (68, 20)
    assert kit.devices["pmos"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert "sky130" in known_kits()


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match="unknown kit 'nokit'; the known kits are: .*sky130"):
        load_kit("nokit")


def test_unknown_kit_on_the_command_line_writes_nothing(tmp_path, capsys):
    assert main(["build", "--kit", "nokit", "--out", str(tmp_path / "out")]) != 0
    assert "sky130" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_rule_is_named(kit_copy):
    edit(kit_copy, '"licon.14" = 0.19', "")
    with pytest.raises(KitError, match="missing entry 'rules.licon.14'"):
        load_kit("sky130", kit_copy.parent)


def test_missing_layer_is_named(kit_copy):
    edit(kit_copy, "capm = [89, 44]", "")
    with pytest.raises(KitError, match="missing entry 'layers.capm'"):
        load_kit("sky130", kit_copy.parent)


def test_missing_device_model_is_named(kit_copy):
    edit(kit_copy, 'model = "sky130_fd_pr__pfet_01v8"', "")
    with pytest.raises(KitError, match="missing entry 'devices.pmos.model'"):
        load_kit("sky130", kit_copy.parent)


@pytest.mark.parametrize("old, new, entry", [
    ('"poly.2" = 0.21', '"poly.2" = "wide"', "rules.poly.2"),
    ('"poly.2" = 0.21', '"poly.2" = -0.21', "rules.poly.2"),
    ("met1 = [68, 20]", "met1 = [68]", "layers.met1"),
    ("supply = 1.8", 'supply = "1.8 V"', "supply"),
    ('implant = "psdm"', 'implant = "pimplant"', "devices.pmos.implant"),
])
def test_garbled_entry_is_named(kit_copy, old, new, entry):
    edit(kit_copy, old, new)
    with pytest.raises(KitError, match=f"'{entry}'"):
        load_kit("sky130", kit_copy.parent)


def test_garbled_file_is_named(kit_copy):
    kit_copy.write_text(kit_copy.read_text() + "\n[rules\n")
    with pytest.raises(KitError, match="not readable as TOML"):
        load_kit("sky130", kit_copy.parent)


def test_sg13g2_loads_without_drawing_rules():
    kit = load_kit("sg13g2")
    assert kit.supply == 1.2
    assert kit.devices["nmos"]["model"] == "sg13_lv_nmos"
    with pytest.raises(KitError, match="has no rules yet"):
        kit.rule("poly.2")


def test_missing_lists_only_sections_that_may_wait(kit_copy):
    edit(kit_copy, 'grid = 0.005', 'grid = 0.005\nmissing = ["devices"]')
    with pytest.raises(KitError, match="entry 'missing'"):
        load_kit("sky130", kit_copy.parent)
