import re
import shutil

import klayout.db as kdb
import pytest

from alosizer.kit import KIT_DIR, KitError, load_kit
from alosizer.layout import cells
from alosizer.layout.canvas import Canvas, new_layout
from alosizer.layout.primitives import guard_ring, mim_array, mos_row, route, tie

KIT = load_kit("sg13g2")
NETS = {"A": ("outp", "outn"), "B": ("outn", "outp")}


def region(layout, kit, layer):
    number, datatype = kit.layers[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def violations(layout, kit):
    """Names of the kit's rules that a drawing breaks, for the rules that the primitives draw by."""
    found = set()

    def um(value):
        return round(value / layout.dbu)

    def flag(meaning, broken, level=None, key=None):
        if broken:
            found.add(level.rules[key].name if level else kit.rule_name(meaning))

    def grown(shapes, x, y):
        return shapes.sized(um(x), um(y), 2)

    def layer(name):
        return region(layout, kit, name)

    diffusion, poly = layer(kit.role("diffusion")), layer(kit.role("gate"))
    gate = diffusion & poly
    taps = diffusion.not_interacting(poly)
    devices = diffusion.interacting(poly)

    # diffusion, gates and poly
    flag("diffusion_width", not diffusion.width_check(um(kit.rule("diffusion_width"))).is_empty())
    flag("gate_length", not poly.width_check(um(kit.rule("gate_length"))).is_empty())
    flag("poly_space", not poly.space_check(um(kit.rule("poly_space"))).is_empty())
    flag("gate_extension", not (grown(gate, kit.rule("gate_extension"), 0) - diffusion).is_empty())
    flag("poly_endcap", not (grown(gate, 0, kit.rule("poly_endcap")) - poly).is_empty())

    # contacts on diffusion, tap and poly
    first = kit.contacts[0]
    cuts = layer(first.cut)
    on_devices, on_taps = cuts.interacting(devices), cuts.interacting(taps)
    on_poly = cuts.not_interacting(diffusion)
    flag("contact_diffusion_enclosure",
         not (grown(on_devices, kit.rule("contact_diffusion_enclosure"), 0) - diffusion).is_empty())
    flag("contact_diffusion_end_enclosure",
         not (grown(on_devices, 0, kit.rule("contact_diffusion_end_enclosure")) - diffusion).is_empty())
    flag("contact_tap_enclosure", not (grown(on_taps, *[kit.rule("contact_tap_enclosure")] * 2) - taps).is_empty())
    flag("contact_poly_enclosure", not (grown(on_poly, kit.rule("contact_poly_enclosure"), 0) - poly).is_empty())
    flag("contact_poly_end_enclosure",
         not (grown(on_poly, 0, kit.rule("contact_poly_end_enclosure")) - poly).is_empty())
    flag("contact_gate_space", not on_devices.separation_check(poly, um(kit.rule("contact_gate_space"))).is_empty())
    flag("poly_contact_diffusion_space",
         not on_poly.separation_check(diffusion, um(kit.rule("poly_contact_diffusion_space"))).is_empty())

    # implants around their diffusion and gates, wells around their taps
    for kind in ("nmos", "pmos"):
        for name in kit.layer_list(kind, "implant") + kit.layer_list(kind, "tap_implant"):
            implant = layer(name)
            inside = diffusion & implant
            flag("implant_enclosure", not (grown(inside, *[kit.rule("implant_enclosure")] * 2) - implant).is_empty())
        for name in kit.layer_list(kind, "well"):
            well = layer(name)
            flag("well_enclosure",
                 not (grown(diffusion & well, *[kit.rule("well_enclosure")] * 2) - well).is_empty())

    # every level of both stacks
    below = None
    for level in kit.contacts + kit.metals:
        cut, metal = layer(level.cut), layer(level.metal)
        rules = level.rules
        flag(None, not cut.edges().with_length(um(level.cut_size), True).is_empty(), level, "cut_size")
        flag(None, not cut.space_check(um(level.cut_space)).is_empty(), level, "cut_space")
        flag(None, not metal.width_check(um(level.width)).is_empty(), level, "width")
        flag(None, not metal.space_check(um(level.space)).is_empty(), level, "space")
        flag(None, not metal.with_area(0, um(1) * um(level.area), False).is_empty(), level, "area")
        pairs = [(metal, "enclosure", "end_enclosure")]
        if "below_enclosure" in rules:
            pairs.append((below, "below_enclosure", "below_end_enclosure"))
        for conductor, side, end in pairs:
            flag(None, not (cut - conductor).is_empty()
                 or not conductor.enclosing_check(cut, um(rules[side].value)).is_empty(), level, side)
            reach = rules[end].value
            for polygon in cut.each():
                one = kdb.Region(polygon)
                if not ((grown(one, reach, 0) - conductor).is_empty() or (grown(one, 0, reach) - conductor).is_empty()):
                    found.add(rules[end].name)
        below = metal

    # MIM units, their bottom plates and their vias
    mim = kit.devices["mim"]
    capacitor, bottom, mim_cut = layer(mim["mim"]), layer(mim["bottom"]), layer(mim["cut"])
    if not capacitor.is_empty():
        flag("mim_width", not capacitor.width_check(um(kit.rule("mim_width"))).is_empty())
        flag("mim_space", not capacitor.space_check(um(kit.rule("mim_space"))).is_empty())
        flag("mim_bottom_enclosure",
             not (grown(capacitor, *[kit.rule("mim_bottom_enclosure")] * 2) - bottom).is_empty())
        flag("mim_cut_size", not mim_cut.edges().with_length(um(kit.rule("mim_cut_size")), True).is_empty())
        flag("mim_cut_enclosure", not (mim_cut - capacitor).is_empty()
             or not capacitor.enclosing_check(mim_cut, um(kit.rule("mim_cut_enclosure"))).is_empty())
        longest = max(max(box.width(), box.height()) for box in (polygon.bbox() for polygon in capacitor.each()))
        flag("mim_side_max", longest > um(kit.rule("mim_side_max")))
    return sorted(found)


def probe():
    layout = new_layout()
    return layout, Canvas(KIT, layout, layout.create_cell("probe"))


def draw_row(kit, kind="nmos"):
    """A row of the shortest gates, on the first routing metal's tracks, with a dummy at each end."""
    layout = new_layout()
    canvas = Canvas(kit, layout, layout.create_cell("row"))
    rail = "vdd" if kind == "pmos" else "vss"
    row = mos_row(canvas, kind, 0.5, kit.rule("gate_length"), [("g", "M1")] * 2, ["s", "d", "s"], 0.0, 0.0,
                  {"s": 1.5, "d": 2.1}, {"g": -1.0}, rail=rail)
    route(canvas, [row], {})
    tie(canvas, row, -2.0)
    return layout


def draw_ring(kit, kind):
    layout = new_layout()
    guard_ring(Canvas(kit, layout, layout.create_cell("ring")), kind, 0.0, 0.0, 10.0, 6.0)
    return layout


def draw_mim(kit, side=10.0):
    layout = new_layout()
    mim_array(Canvas(kit, layout, layout.create_cell("mim")), [["A", "B"], ["B", "A"]], side, NETS, 0.0, 0.0)
    return layout


@pytest.fixture
def kit_copy(tmp_path):
    shutil.copy(KIT_DIR / "sg13g2.toml", tmp_path / "sg13g2.toml")
    return tmp_path / "sg13g2.toml"


def edited_kit(path, edits):
    text = path.read_text()
    for key, value in edits:
        found = re.findall(rf"^{key} = \{{ um = [0-9.]+,", text, re.M)
        assert len(found) == 1, key
        text = text.replace(found[0], f"{key} = {{ um = {value},")
    path.write_text(text)
    return load_kit("sg13g2", path.parent)


def edited_level(path, metal, key, value):
    text = path.read_text()
    start = text.index(f'metal = "{metal}"')
    end = text.index("\n\n", start)
    block = text[start:end]
    found = re.findall(rf"^{key} = \{{ um = [0-9.]+,", block, re.M)
    assert len(found) == 1, key
    path.write_text(text[:start] + block.replace(found[0], f"{key} = {{ um = {value},") + text[end:])
    return load_kit("sg13g2", path.parent)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_row_keeps_the_kit_rules(kind):
    assert violations(draw_row(KIT, kind), KIT) == []


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_ring_keeps_the_kit_rules(kind):
    assert violations(draw_ring(KIT, kind), KIT) == []


@pytest.mark.parametrize("name", ["input_pair", "chopper", "mim_cint"])
def test_each_cell_keeps_the_kit_rules(name):
    layout, _ = cells.BUILDERS[name](KIT)
    assert violations(layout, KIT) == []


def test_the_mim_array_keeps_the_kit_rules():
    assert violations(draw_mim(KIT), KIT) == []


@pytest.mark.parametrize("edits, broken", [
    ([("contact_gate_space", 0.05)], "Cnt.f, 5.14 Cont"),
    ([("poly_endcap", 0.1)], "Gat.c, 5.8 GatPoly"),
    ([("contact_poly_enclosure", 0.03), ("contact_poly_end_enclosure", 0.03)], "Cnt.d, 5.14 Cont"),
    ([("contact_diffusion_enclosure", 0.03), ("contact_diffusion_end_enclosure", 0.03)], "Cnt.c, 5.14 Cont"),
])
def test_a_row_drawn_with_a_rule_past_its_limit_breaks_that_rule(kit_copy, edits, broken):
    loose = edited_kit(kit_copy, edits)
    assert violations(draw_row(loose), KIT) == [broken]


def test_a_pmos_row_drawn_with_a_short_implant_enclosure_breaks_it(kit_copy):
    loose = edited_kit(kit_copy, [("implant_enclosure", 0.1)])
    assert violations(draw_row(loose, "pmos"), KIT) == ["pSD.i, 5.10 pSD"]


@pytest.mark.parametrize("metal, key, value, broken", [
    ("Metal1", "end_enclosure", 0.0, "M1.c1, 5.16 Metal1"),
    ("Metal2", "cut_size", 0.15, "V1.a, 5.19 Via1"),
])
def test_a_row_drawn_with_a_stack_rule_past_its_limit_breaks_that_rule(kit_copy, metal, key, value, broken):
    loose = edited_level(kit_copy, metal, key, value)
    assert violations(draw_row(loose), KIT) == [broken]


@pytest.mark.parametrize("kind, edits, broken", [
    ("pmos", [("well_enclosure", 0.1)], "NW.e, 5.1 NWell"),
    ("nmos", [("contact_tap_enclosure", 0.03)], "Cnt.c, 5.14 Cont"),
])
def test_a_ring_drawn_with_a_rule_past_its_limit_breaks_that_rule(kit_copy, kind, edits, broken):
    loose = edited_kit(kit_copy, edits)
    assert violations(draw_ring(loose, kind), KIT) == [broken]


def test_a_mim_array_drawn_with_a_short_enclosure_breaks_it(kit_copy):
    loose = edited_kit(kit_copy, [("mim_bottom_enclosure", 0.3)])
    assert violations(draw_mim(loose), KIT) == ["MIM.c, 6.11 MIM"]


def test_a_mim_array_drawn_with_a_short_top_metal_space_breaks_it(kit_copy):
    loose = edited_level(kit_copy, "TopMetal1", "space", 0.6)
    assert violations(draw_mim(loose), KIT) == ["TM1.b, 5.22 TopMetal1"]


def test_a_unit_of_the_largest_side_is_drawn_and_one_grid_step_more_is_refused():
    side = KIT.rule("mim_side_max")
    assert side == 75.0
    assert violations(draw_mim(KIT, side), KIT) == []
    with pytest.raises(ValueError, match=re.escape("over the kit's 75.0 um a side (MIM.g, 6.11 MIM)")):
        draw_mim(KIT, side + KIT.grid)


def test_a_unit_drawn_past_the_largest_side_by_a_loose_kit_breaks_it(kit_copy):
    loose = edited_kit(kit_copy, [("mim_side_max", 80.0)])
    assert violations(draw_mim(loose, 76.0), KIT) == ["MIM.g, 6.11 MIM"]


def test_a_unit_below_the_width_is_refused():
    with pytest.raises(ValueError, match="below the kit's 1.14 um"):
        draw_mim(KIT, 1.0)


def test_the_mim_units_hold_the_cell_capacitance():
    layout, info = cells.mim_cint(KIT)
    units = region(layout, KIT, KIT.devices["mim"]["mim"])
    assert units.count() == sum(len(row) for row in info["pattern"]) == 12


@pytest.mark.parametrize("kind, well", [("pmos", True), ("nmos", False)])
def test_the_ring_is_closed_and_of_its_own_tap(kind, well):
    layout = draw_ring(KIT, kind)
    for layer in (KIT.role("tap_diffusion"), KIT.first_metal):
        ring = list(region(layout, KIT, layer).each())
        assert len(ring) == 1 and ring[0].holes() == 1
    for name in KIT.layer_list("pmos", "well"):
        assert region(layout, KIT, name).is_empty() != well
    for name in KIT.layer_list(kind, "tap_implant"):
        assert not region(layout, KIT, name).is_empty()
    other = "nmos" if kind == "pmos" else "pmos"
    for name in KIT.layer_list(other, "tap_implant"):
        assert region(layout, KIT, name).is_empty()


@pytest.mark.parametrize("name", ["input_pair", "chopper"])
def test_dummies_sit_on_the_rail_that_turns_them_off(name):
    _, info = cells.BUILDERS[name](KIT)
    rail = "vdd" if info["kind"] == "pmos" else "vss"
    dummies = [dummy for row in info["rows"] for dummy in row.dummies]
    assert dummies and all(gate == rail for gate, *_ in dummies)


def test_a_kit_file_without_a_role_is_refused(kit_copy):
    text = kit_copy.read_text()
    assert text.count('gate = "GatPoly"\n') == 1
    kit_copy.write_text(text.replace('gate = "GatPoly"\n', ""))
    with pytest.raises(KitError, match=re.escape("missing entry 'roles.gate'")):
        load_kit("sg13g2", kit_copy.parent)


def test_a_kit_file_without_the_largest_mim_side_is_refused(kit_copy):
    text = kit_copy.read_text()
    line = next(line for line in text.splitlines() if line.startswith("mim_side_max ="))
    kit_copy.write_text(text.replace(line + "\n", ""))
    with pytest.raises(KitError, match=re.escape("missing entry 'rules.mim_side_max' (longest side of a MIM unit)")):
        load_kit("sg13g2", kit_copy.parent)


@pytest.mark.parametrize("old, new", [
    ('attributes = ["w={W}u", "l={L}u", "m={MF}"]', 'attributes = ["w={W}u", "l={L}u"]'),
    ('attributes = ["w={W}u", "l={L}u", "m={MF}"]', 'attributes = ["w={W}u", "l={L}u", "m={MF"]'),
    ('attributes = ["w={W}u", "l={L}u", "m={MF}"]', 'attributes = "w={W}u l={L}u m={MF}"'),
])
def test_garbled_instance_attributes_are_named(kit_copy, old, new):
    text = kit_copy.read_text()
    assert text.count(old) == 1
    kit_copy.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=re.escape("'devices.mim.attributes'")):
        load_kit("sg13g2", kit_copy.parent)


def test_the_made_up_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'; the known kits are: sg13g2, sky130"):
        load_kit("nokit")
