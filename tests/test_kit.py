import ast
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from alosizer.cli import main
from alosizer.kit import KIT_DIR, KitError, known_kits, load_kit

PACKAGE = Path(__file__).resolve().parents[1] / "alosizer"


@pytest.fixture
def kit_copy(tmp_path):
    shutil.copy(KIT_DIR / "sky130.toml", tmp_path / "sky130.toml")
    return tmp_path / "sky130.toml"


@pytest.fixture
def sg13g2_copy(tmp_path):
    shutil.copy(KIT_DIR / "sg13g2.toml", tmp_path / "sg13g2.toml")
    return tmp_path / "sg13g2.toml"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_sky130_loads():
    kit = load_kit("sky130")
    assert kit.supply == 1.8
    assert kit.rule("poly_space") == 0.21
    assert kit.rule_name("poly_space") == "poly.2"
    assert kit.layers["met1"] == (68, 20)
    assert kit.devices["pmos"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert "sky130" in known_kits()


def test_sky130_roles():
    kit = load_kit("sky130")
    assert [level.metal for level in kit.contacts] == ["li", "met1"]
    assert kit.first_metal == "met1"
    assert kit.contacts[0].cut == "licon" and kit.contacts[0].cut_size == 0.17
    assert kit.routing(1).metal == "met2" and kit.routing(2).metal == "met3"
    assert kit.layer_list("pmos", "well") == ["nwell"]
    assert kit.layer_list("nmos", "well") == []
    assert kit.layer_list("nmos", "tap_implant") == ["psdm"]
    assert kit.level(kit.devices["mim"]["top"]).cut == "via3"
    assert kit.choice("track_pitch") == 0.6


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match="unknown kit 'nokit'; the known kits are: .*sky130"):
        load_kit("nokit")


def test_unknown_kit_on_the_command_line_writes_nothing(tmp_path, capsys):
    assert main(["build", "--kit", "nokit", "--out", str(tmp_path / "out")]) != 0
    assert "sky130" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, entry", [
    ('poly_contact_diffusion_space = { um = 0.19, rule = "licon.14" }', "rules.poly_contact_diffusion_space"),
    ('model = "sky130_fd_pr__pfet_01v8"', "devices.pmos.model"),
    ('gate = "poly"', "roles.gate"),
    ('tap_implant = ["nsdm"]', "devices.pmos.tap_implant"),
    ('mim = "capm"', "devices.mim.mim"),
    ('cut = "mcon"', "contact_stack[1].cut"),
    ('end_enclosure = { um = 0.085, rule = "m2.5" }', "metal_stack[0].end_enclosure"),
    ("column_pitch = 0.9", "drawing.column_pitch"),
    ("met3 = [70, 5]", "labels.met3"),
    ('mim = "cap2m"', "devices.mim_upper.mim"),
    ('top = "met5"', "devices.mim_upper.top"),
    ('mim_upper_lower_cut_space = { um = 0.14, rule = "cap2m.8" }', "rules.mim_upper_lower_cut_space"),
    ('mim_stack_side_max = { um = 30.0, rule = "sky130A.tcl wmax, lmax" }', "rules.mim_stack_side_max"),
    ("met5 = [72, 16]", "pins.met5"),
])
def test_missing_entry_is_named(kit_copy, old, entry):
    edit(kit_copy, old + "\n", "")
    with pytest.raises(KitError, match=re.escape(f"missing entry '{entry}'")):
        load_kit("sky130", kit_copy.parent)


@pytest.mark.parametrize("old, new, entry", [
    ('poly_space = { um = 0.21, rule = "poly.2" }', 'poly_space = { um = "wide", rule = "poly.2" }',
     "rules.poly_space.um"),
    ('poly_space = { um = 0.21, rule = "poly.2" }', 'poly_space = { um = -0.21, rule = "poly.2" }',
     "rules.poly_space"),
    ('poly_space = { um = 0.21, rule = "poly.2" }', 'poly_space = 0.21', "rules.poly_space"),
    ('poly_space = { um = 0.21, rule = "poly.2" }', 'poly_space = { um = 0.21, rule = "" }', "rules.poly_space.rule"),
    ('poly_space = { um = 0.21, rule = "poly.2" }', 'poly_spcae = { um = 0.21, rule = "poly.2" }', "rules.poly_spcae"),
    ('area = { um2 = 0.083, rule = "m1.6" }', 'area = { um = 0.083, rule = "m1.6" }', "contact_stack[1].area"),
    ('width = { um = 0.14, rule = "m1.1" }', 'width = { um = 0.0, rule = "m1.1" }', "contact_stack[1].width"),
    ('cut = "via2"', 'cut = "via22"', "metal_stack[1].cut"),
    ('cut = "via2"', 'cut = "via2"\ncut_pitch = 0.4', "metal_stack[1].cut_pitch"),
    ("met1 = [68, 20]", "met1 = [68]", "layers.met1"),
    ("supply = 1.8", 'supply = "1.8 V"', "supply"),
    ('\nimplant = ["psdm"]', '\nimplant = ["pimplant"]', "devices.pmos.implant"),
    ('\nimplant = ["psdm"]', '\nimplant = "psdm"', "devices.pmos.implant"),
    ('\nimplant = ["psdm"]', '\nimplant = [""]', "devices.pmos.implant"),
    ('diffusion = "diff"', 'diffusion = "dif"', "roles.diffusion"),
    ('diffusion = "diff"', 'diffusion = ""', "roles.diffusion"),
    ('gate = "poly"', 'gate = "poly"\nwell = "nwell"', "roles.well"),
    ('bottom = "met3"', 'bottom = "met2"', "devices.mim.top"),
    ('bottom = "met4"', 'bottom = "met3"', "devices.mim_upper.bottom"),
    ('mim = "cap2m"', 'mim = "capm2"', "devices.mim_upper.mim"),
    ('mim_upper_width = { um = 1.0, rule = "cap2m.1" }', 'mim_upper_width = { um = 0.0, rule = "cap2m.1" }',
     "rules.mim_upper_width"),
    ("track_pitch = 0.6", "track_pitch = 0", "drawing.track_pitch"),
    ("track_pitch = 0.6", "track_pitch = 0.6\ntrack_space = 0.3", "drawing.track_space"),
])
def test_garbled_entry_is_named(kit_copy, old, new, entry):
    edit(kit_copy, old, new)
    with pytest.raises(KitError, match=re.escape(f"'{entry}'")):
        load_kit("sky130", kit_copy.parent)


def test_layer_named_by_a_role_must_be_in_the_table(kit_copy):
    edit(kit_copy, "capm = [89, 44]\n", "")
    with pytest.raises(KitError, match=re.escape("entry 'devices.mim.mim' names no layer: 'capm'")):
        load_kit("sky130", kit_copy.parent)


def test_empty_layer_list_needs_a_reason(kit_copy):
    edit(kit_copy, 'tap_implant = ["nsdm"]', "tap_implant = []")
    with pytest.raises(KitError, match=re.escape("state why the kit has none in 'devices.pmos.none.tap_implant'")):
        load_kit("sky130", kit_copy.parent)


def test_reason_for_a_layer_that_is_there_is_refused(kit_copy):
    edit(kit_copy, "well = []", 'well = ["nwell"]')
    with pytest.raises(KitError, match=re.escape("'devices.nmos.none.well' gives a reason")):
        load_kit("sky130", kit_copy.parent)


def test_empty_marker_needs_a_reason(kit_copy):
    edit(kit_copy, 'poly_contact_marker = "npc"', 'poly_contact_marker = ""')
    with pytest.raises(KitError, match=re.escape("'roles.none.poly_contact_marker'")):
        load_kit("sky130", kit_copy.parent)


def test_garbled_file_is_named(kit_copy):
    kit_copy.write_text(kit_copy.read_text() + "\n[rules\n")
    with pytest.raises(KitError, match="not readable as TOML"):
        load_kit("sky130", kit_copy.parent)


def test_unknown_rule_or_role_asked_by_the_code_is_named():
    kit = load_kit("sky130")
    with pytest.raises(KitError, match="rule 'licon.1'"):
        kit.rule("licon.1")
    with pytest.raises(KitError, match="role 'npc'"):
        kit.role("npc")
    with pytest.raises(KitError, match="'implant' of 'nfet'"):
        kit.layer_list("nfet", "implant")
    with pytest.raises(KitError, match="4 metals above the first, not 5"):
        kit.routing(5)


def test_kit_without_an_upper_mim_loads_and_names_it_when_asked(kit_copy):
    text = kit_copy.read_text()
    start = text.index("[devices.mim_upper]")
    kit_copy.write_text(text[:start] + text[text.index("[models]"):])
    with pytest.raises(KitError, match=re.escape("'rules.mim_upper_width' is not a rule the drawing uses")):
        load_kit("sky130", kit_copy.parent)
    text = kit_copy.read_text()
    kit_copy.write_text("\n".join(line for line in text.splitlines()
                                  if not line.startswith(("mim_upper_", "mim_stack_"))) + "\n")
    kit = load_kit("sky130", kit_copy.parent)
    with pytest.raises(KitError, match=re.escape("has no upper MIM (devices.mim_upper), so no rule 'mim_upper_width'")):
        kit.rule("mim_upper_width")
    with pytest.raises(KitError, match=re.escape("has no upper MIM (devices.mim_upper)")):
        kit.mim_upper


def test_sg13g2_loads_its_roles_and_drawing_rules():
    kit = load_kit("sg13g2")
    assert kit.supply == 1.2
    assert kit.devices["nmos"]["model"] == "sg13_lv_nmos"
    assert kit.layer_list("nmos", "implant") == []
    assert kit.layer_list("pmos", "implant") == ["pSD"]
    assert kit.role("poly_contact_marker") == ""
    assert kit.devices["mim"]["bottom"] == "Metal5"
    assert kit.rule("poly_space") == 0.18 and kit.rule_name("poly_space") == "Gat.b, 5.8 GatPoly"
    assert kit.first_metal == "Metal1" and kit.routing(2).metal == "Metal3"
    assert kit.level("TopMetal1").cut == "TopVia1"
    assert kit.rule("mim_side_max") == 75.0


def test_a_section_listed_as_missing_is_named_when_asked(sg13g2_copy):
    text = sg13g2_copy.read_text()
    start, end = text.index("[rules]"), text.index("# cuts and conductors")
    head = text[:start].replace("grid = 0.005", 'grid = 0.005\nmissing = ["rules"]', 1)
    sg13g2_copy.write_text(head + text[end:])
    kit = load_kit("sg13g2", sg13g2_copy.parent)
    with pytest.raises(KitError, match="has no rules yet"):
        kit.rule("poly_space")


def test_sg13g2_empty_implant_needs_its_reason(sg13g2_copy):
    edit(sg13g2_copy, 'none = { implant = "n+ diffusion', 'none = { implants = "n+ diffusion')
    with pytest.raises(KitError, match=re.escape("'devices.nmos.implant' is empty")):
        load_kit("sg13g2", sg13g2_copy.parent)


def test_labels_need_the_stacks(kit_copy):
    edit(kit_copy, "grid = 0.005", 'grid = 0.005\nmissing = ["metal_stack"]')
    with pytest.raises(KitError, match="'labels' needs both stacks"):
        load_kit("sky130", kit_copy.parent)


def test_missing_lists_only_sections_that_may_wait(kit_copy):
    edit(kit_copy, "grid = 0.005", 'grid = 0.005\nmissing = ["devices"]')
    with pytest.raises(KitError, match="entry 'missing'"):
        load_kit("sky130", kit_copy.parent)


def _kit_names():
    layers, rules = set(), set()
    for name in ("sky130", "sg13g2"):
        data = tomllib.loads((KIT_DIR / f"{name}.toml").read_text())
        layers |= set(data["layers"])
        rules |= {entry["rule"] for entry in data["rules"].values()}
        for level in data["contact_stack"] + data["metal_stack"]:
            rules |= {value["rule"] for value in level.values() if isinstance(value, dict)}
    return layers, rules


def test_code_names_no_layer_or_rule_of_a_kit():
    layers, rules = _kit_names()
    found = []
    for path in sorted(PACKAGE.rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Constant) and isinstance(node.value, str):
                if node.value in layers or node.value in rules:
                    found.append(f"{path.relative_to(PACKAGE.parent)}:{node.lineno} {node.value!r}")
    assert not found, "\n".join(found)


def test_the_name_check_sees_a_layer_name(tmp_path):
    layers, rules = _kit_names()
    source = 'canvas.box("licon", 0, 0, 1, 1)\nkit.rule("m2.5")\ncanvas.box("TopMetal1", 0, 0, 1, 1)\n'
    named = [node.value for node in ast.walk(ast.parse(source))
             if isinstance(node, ast.Constant) and (node.value in layers or node.value in rules)]
    assert named == ["licon", "m2.5", "TopMetal1"]
