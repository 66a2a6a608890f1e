import re
import shutil

import klayout.db as kdb
import pytest

from alosizer.blocks import integrator
from alosizer.kit import KIT_DIR, KitError, load_kit
from alosizer.layout import cells
from alosizer.layout.canvas import Canvas, new_layout
from alosizer.layout.check import mim_overlaps
from alosizer.layout.primitives import mim_stack_array, mim_stack_strip

KIT = load_kit("sky130")
PATTERN = [["A", "B"], ["B", "A"]]
NETS = {"A": ("outn", "outp"), "B": ("outp", "outn")}


def region(layout, kit, layer):
    number, datatype = kit.layers[layer]
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def violations(layout, kit):
    """Names of the kit's rules that the stacked array breaks."""
    lower, upper = kit.devices["mim"], kit.mim_upper
    shapes = {name: region(layout, kit, name) for name in
              (lower["bottom"], lower["top"], upper["top"], lower["mim"], upper["mim"], lower["cut"], upper["cut"])}
    bottom, middle, top = shapes[lower["bottom"]], shapes[lower["top"]], shapes[upper["top"]]
    capm, cap2m, via3, via4 = shapes[lower["mim"]], shapes[upper["mim"]], shapes[lower["cut"]], shapes[upper["cut"]]
    level = kit.level(upper["top"])

    def um(value):
        return round(value / layout.dbu)

    found = []

    def rule(meaning):
        return kit.rule(meaning), kit.rule_name(meaning)

    def flag(limit, broken):
        if broken:
            found.append(limit[1])

    flag(rule("mim_width"), not capm.width_check(um(kit.rule("mim_width"))).is_empty())
    flag(rule("mim_upper_width"), not cap2m.width_check(um(kit.rule("mim_upper_width"))).is_empty())
    for enclosing, inner, meaning in ((bottom, capm, "mim_bottom_enclosure"),
                                      (middle, cap2m, "mim_upper_bottom_enclosure")):
        flag(rule(meaning), not (inner - enclosing).is_empty()
             or not enclosing.enclosing_check(inner, um(kit.rule(meaning))).is_empty())
    inside = via3 & capm
    flag(rule("mim_cut_enclosure"), not capm.enclosing_check(inside, um(kit.rule("mim_cut_enclosure"))).is_empty())
    flag(rule("mim_upper_cut_enclosure"),
         not cap2m.enclosing_check(via4 & cap2m, um(kit.rule("mim_upper_cut_enclosure"))).is_empty())
    flag(rule("mim_upper_lower_cut_space"), not (via3 & cap2m).is_empty()
         or not via3.separation_check(cap2m, um(kit.rule("mim_upper_lower_cut_space"))).is_empty())
    flag(rule("mim_upper_space"),
         not middle.interacting(cap2m).isolated_check(um(kit.rule("mim_upper_space"))).is_empty())
    for plate, mim, meaning in ((bottom, capm, "mim_bottom_space"), (middle, cap2m, "mim_upper_bottom_space")):
        for polygon in mim.each():
            one = kdb.Region(polygon)
            unrelated = plate.not_interacting(one)
            flag(rule(meaning), not unrelated.separation_check(one, um(kit.rule(meaning))).is_empty())
    longest = max(max(box.width(), box.height()) for box in (polygon.bbox() for polygon in (capm + cap2m).each()))
    flag(rule("mim_stack_side_max"), longest > um(kit.rule("mim_stack_side_max")))

    def stack(key):
        return level.rules[key].value, level.rules[key].name

    flag(stack("cut_size"), not via4.edges().with_length(um(level.cut_size), True).is_empty())
    flag(stack("cut_space"), not via4.space_check(um(level.cut_space)).is_empty())
    flag(stack("below_enclosure"), not (via4 - middle).is_empty()
         or not middle.enclosing_check(via4, um(level.below_enclosure)).is_empty())
    flag(stack("enclosure"), not (via4 - top).is_empty()
         or not top.enclosing_check(via4, um(level.enclosure)).is_empty())
    flag(stack("width"), not top.width_check(um(level.width)).is_empty())
    flag(stack("space"), not top.space_check(um(level.space)).is_empty())
    return sorted(set(found))


def draw(kit, side=10.0, pattern=PATTERN):
    layout = new_layout()
    canvas = Canvas(kit, layout, layout.create_cell("stack"))
    mim_stack_array(canvas, pattern, side, NETS, 0.0, 0.0)
    return layout


@pytest.fixture
def kit_copy(tmp_path):
    shutil.copy(KIT_DIR / "sky130.toml", tmp_path / "sky130.toml")
    return tmp_path / "sky130.toml"


def edited_kit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return load_kit("sky130", path.parent)


def test_the_stacked_cell_keeps_the_kit_rules():
    layout, _ = cells.mim_cint_stack(KIT)
    assert violations(layout, KIT) == []
    assert violations(draw(KIT), KIT) == []


@pytest.mark.parametrize("old, new, broken", [
    ("um = 0.14, rule = \"cap2m.8\"", "um = 0.02, rule = \"cap2m.8\"", "cap2m.8"),
    ("um = 0.8, rule = \"via4.1\"", "um = 0.6, rule = \"via4.1\"", "via4.1"),
    ("um = 1.6, rule = \"m5.1\"", "um = 1.0, rule = \"m5.1\"", "m5.1"),
    ("um = 1.6, rule = \"m5.2\"", "um = 1.0, rule = \"m5.2\"", "m5.2"),
])
def test_an_array_drawn_with_a_rule_past_its_limit_breaks_that_rule(kit_copy, old, new, broken):
    loose = edited_kit(kit_copy, old, new)
    assert violations(draw(loose), KIT) == [broken]


@pytest.mark.parametrize("lower, upper", [(0.2, 0.14), (0.14, 0.2)])
def test_the_larger_of_both_plate_enclosures_is_drawn(kit_copy, lower, upper):
    kit_copy.write_text(kit_copy.read_text()
                        .replace('{ um = 0.14, rule = "capm.3" }', f'{{ um = {lower}, rule = "capm.3" }}')
                        .replace('{ um = 0.14, rule = "cap2m.3" }', f'{{ um = {upper}, rule = "cap2m.3" }}'))
    kit = load_kit("sky130", kit_copy.parent)
    assert violations(draw(kit), kit) == []


def test_no_lower_via_lies_under_the_upper_mim(tmp_path):
    layout, _ = cells.mim_cint_stack(KIT)
    lower, upper = KIT.devices["mim"], KIT.mim_upper
    via3, cap2m = region(layout, KIT, lower["cut"]), region(layout, KIT, upper["mim"])
    assert via3.count() > 0 and cap2m.count() == 12
    assert (via3 & cap2m).is_empty()

    # every upper MIM lies over a lower one, so the capm.10 check covers both
    assert (cap2m - region(layout, KIT, lower["mim"])).is_empty()
    path = tmp_path / "mim_cint_stack.gds"
    layout.write(str(path))
    assert mim_overlaps(KIT, path) == []


def test_the_longest_unit_is_drawn_and_one_grid_step_more_is_refused():
    longest = KIT.rule("mim_stack_side_max") - mim_stack_strip(KIT)
    assert violations(draw(KIT, longest, [["A", "B"]]), KIT) == []
    with pytest.raises(ValueError, match=r"over the kit's 30.0 um \(sky130A.tcl wmax, lmax\)"):
        draw(KIT, round(longest + KIT.grid, 6), [["A", "B"]])


def test_a_unit_below_the_width_is_refused():
    with pytest.raises(ValueError, match="below the kit's 1.0 um"):
        draw(KIT, 0.9)


def test_a_unit_without_a_channel_of_its_own_is_refused():
    layout = new_layout()
    canvas = Canvas(KIT, layout, layout.create_cell("stack"))
    with pytest.raises(ValueError, match="no channel of its own"):
        mim_stack_array(canvas, PATTERN, 10.0, {"A": ("outn", "outp"), "B": ("outp", "vss")}, 0.0, 0.0)


def test_both_halves_add_up_to_their_capacitance():
    cell = integrator.mim_cint_stack(KIT)
    lower, upper = KIT.devices["mim"], KIT.mim_upper
    by_half = {}
    for device in cell.devices:
        entry = upper if device.params.get("device") == "mim_upper" else lower
        w, l = device.params["W"], device.params["L"]
        value = device.params["MF"] * (entry["density_ff_um2"] * w * l + 2 * entry["perimeter_ff_um"] * (w + l))
        by_half[device.name[1]] = by_half.get(device.name[1], 0.0) + value
    assert by_half.keys() == {"A", "B"}
    for value in by_half.values():
        assert value == pytest.approx(integrator.CINT_STACK_HALF_PF * 1000.0, rel=2e-3)


def test_only_a_kit_with_an_upper_mim_has_the_stacked_cell():
    assert "mim_cint_stack" in integrator.cells(KIT)
    with pytest.raises(KitError, match=re.escape("has no upper MIM (devices.mim_upper)")):
        integrator.mim_cint_stack(load_kit("sg13g2"))


def test_an_upper_mim_on_the_wrong_plates_is_refused(monkeypatch):
    cell = integrator.mim_cint_stack(KIT)
    upper = next(device for device in cell.devices if device.name == "CA2")
    upper.pins["c0"], upper.pins["c1"] = upper.pins["c1"], upper.pins["c0"]
    monkeypatch.setattr(integrator, "mim_cint_stack", lambda kit: cell)
    with pytest.raises(ValueError, match="CA1 has no upper MIM of its units on outn over outp"):
        cells.mim_cint_stack(KIT)
