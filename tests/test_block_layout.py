import importlib.util
import json
import math
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import pytest

from alosizer.blocks.chopper_integrator import integrator_cell
from alosizer.kit import load_kit
from alosizer.layout import block
from alosizer.layout.check import LayoutCheckError, mim_overlaps
from alosizer.parasitics import Extraction, balance, read_extracted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = load_kit("sky130")
CONFIG = "signoff/integrator_sky130.toml"
BUILT = ROOT / "build" / "sky130" / "chopper_integrator" / "chopper_integrator.gds"

# the paired nodes of the input pair, the three choppers and the outputs, and what both sides of each
# must see alike: the substrate (vss, which the p-taps tie it to) and every clock
PAIRS = [("ga", "gb"), ("fa", "fb"), ("inp", "inn"), ("nn", "np"), ("la", "lb"), ("pn", "pp"), ("outp", "outn")]
OTHERS = ["vss", *block.CLOCKS]


def sizes():
    return json.loads((CASES / "chopper_integrator_sizes.json").read_text())["sizes"]


@pytest.fixture(scope="module")
def mim_cases(tmp_path_factory):
    """The two capm.10 case layouts, written by their generator in tests/cases."""
    spec = importlib.util.spec_from_file_location("make_mim_cases", CASES / "make_mim_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("mim_cases")
    return {moved: module.case(KIT, name, moved, folder)
            for name, moved in (("mim_beside_transistor", False), ("mim_over_transistor", True))}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The block drawn from the case's sizes, and its GDS."""
    found = block.Block(KIT, integrator_cell(sizes()))
    layout = found.draw("chopper_integrator")
    path = tmp_path_factory.mktemp("block") / "chopper_integrator.gds"
    layout.write(str(path))
    return found, layout, path


def region(layout, layer, purpose="layers"):
    number, datatype = getattr(KIT, purpose)[layer]
    index = layout.find_layer(number, datatype)
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged() if index is not None else kdb.Region()


def holes(rings):
    inside = kdb.Region()
    for polygon in rings.each():
        for index in range(polygon.holes()):
            inside.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return inside


# floorplan and drawing

def test_drawn_transistors_are_the_netlists(drawn):
    found, _, _ = drawn
    found.check()


def test_a_device_without_its_mirror_image_is_refused():
    cell = integrator_cell(sizes())
    cell.devices = [device for device in cell.devices if device.name != "MSB"]
    with pytest.raises(ValueError, match="MSA has no single mirror image"):
        block.Block(KIT, cell)


def test_dummies_are_off_on_their_rail(drawn):
    found, _, _ = drawn
    dummies = found.dummies()
    assert dummies
    for device in dummies:
        assert device.pins["g"] == ("vss" if device.kind == "nmos" else "vdd")
        assert device.pins["d"] == device.pins["s"]
    assert sum(device.params["mult"] for device in dummies) == 2 * sum(
        2 if strip.side == "half" else 1 for strip in found.strips())


def test_every_strip_has_a_dummy_at_each_end(drawn):
    found, _, _ = drawn
    for strip in found.strips():
        gates = sorted(strip.row.gates + strip.row.dummies, key=lambda gate: gate[2])
        assert gates[0] in strip.row.dummies and gates[-1] in strip.row.dummies


def test_every_diffusion_lies_in_a_ring_of_its_own_tap(drawn):
    _, layout, _ = drawn
    diffusion, tap = region(layout, "diff"), region(layout, "tap")
    nimplant, pimplant, well = region(layout, "nsdm"), region(layout, "psdm"), region(layout, "nwell")
    nmos, pmos = diffusion & nimplant, diffusion & pimplant
    assert not nmos.is_empty() and not pmos.is_empty()
    assert (nmos - holes(tap & pimplant)).is_empty()
    assert (pmos - holes(tap & nimplant)).is_empty()
    assert (pmos - well).is_empty() and (nmos & well).is_empty()


def test_each_column_keeps_its_strips_inside_its_ring(drawn):
    found, _, _ = drawn
    for level in found.levels:
        rings = [column for column in level.columns if column.mode != "mim"]
        for column in rings:
            x1, y1, x2, y2 = column.inner
            for band in column.bands:
                for strip in band:
                    bx1, by1, bx2, by2 = strip.row.bbox
                    assert x1 < bx1 and bx2 < x2 and y1 < by1 and by2 < y2, column.name
        boxes = [column.outer for column in rings] + [
            (-x2, y1, -x1, y2) for column in rings if column.mode == "paired" for x1, y1, x2, y2 in [column.outer]]
        for index, first in enumerate(boxes):
            for second in boxes[index + 1:]:
                assert first[2] <= second[0] or second[2] <= first[0] or first[3] <= second[1] or second[3] <= first[1]


def test_the_halves_are_mirror_images(drawn):
    found, layout, _ = drawn
    gates = region(layout, "poly") & region(layout, "diff")
    halves = [strip for strip in found.strips() if strip.side == "half"]
    assert halves
    for strip in halves:
        for _, _, x1, y1, x2, y2 in strip.row.gates:
            image = kdb.Region(kdb.Box(*(round(value / layout.dbu) for value in (-x2, y1, -x1, y2))))
            assert (image - gates).is_empty()


def test_no_clock_line_runs_under_a_mim(drawn):
    found, layout, _ = drawn
    lines = kdb.Region()
    half = found.track / 2
    for channel in found.channels:
        for spans, slot in channel.items:
            for (net, _), (x1, x2) in spans.items():
                if net in block.CLOCKS:
                    y = channel.y(slot)
                    lines.insert(kdb.Box(*(round(value / layout.dbu) for value in (x1, y - half, x2, y + half))))
    for net in block.CLOCKS:
        for box in found.spine_boxes.get(net, []):
            lines.insert(kdb.Box(*(round(value / layout.dbu) for value in box)))
    assert not lines.is_empty()
    assert (lines & region(layout, KIT.devices["mim"]["mim"])).is_empty()


# capm.10

def test_the_block_passes_capm10(drawn):
    _, _, path = drawn
    assert mim_overlaps(KIT, path) == []


def test_a_mim_unit_moved_half_over_a_transistor_fails_capm10(mim_cases):
    found = mim_overlaps(KIT, mim_cases[True])
    assert {"diff", "poly", "li", "met1"} <= {layer for layer, _ in found}


def test_the_same_unit_beside_the_transistor_passes_capm10(mim_cases):
    assert mim_overlaps(KIT, mim_cases[False]) == []


def test_capm10_names_each_layer_under_a_mim(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer in ("capm", "nwell", "tap"):
        top.shapes(layout.layer(*KIT.layers[layer])).insert(kdb.Box(0, 0, 10000, 10000))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    assert sorted(layer for layer, _ in mim_overlaps(KIT, path)) == ["nwell", "tap"]


def test_capm10_fails_without_a_layout(tmp_path):
    with pytest.raises(LayoutCheckError, match="no layout"):
        mim_overlaps(KIT, tmp_path / "missing.gds")


def test_capm10_fails_on_a_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(LayoutCheckError, match="not readable"):
        mim_overlaps(KIT, path)


def test_capm10_fails_on_a_layout_without_a_mim(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("no_mim")
    top.shapes(layout.layer(*KIT.layers["diff"])).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "no_mim.gds"
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match="no MIM shape"):
        mim_overlaps(KIT, path)


def test_capm10_fails_on_two_top_cells(tmp_path):
    layout = kdb.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*KIT.layers["capm"])).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match="2 top cells"):
        mim_overlaps(KIT, path)


# floorplan fit

def test_the_largest_fit_is_the_last_count_within_the_budget():
    found = block.fit(KIT, sizes())
    assert found.largest >= 1
    drawn = block.Block(KIT, integrator_cell(sizes()))
    assert drawn.arrangement(found.largest)[0] <= found.budget < drawn.arrangement(found.largest + 1)[0]


def test_a_cint_ten_percent_over_what_fits_is_refused_and_the_closest_design_fits():
    found = block.fit(KIT, sizes())
    over = {role: dict(value) for role, value in sizes().items()}
    over["c_int"]["mult"] = math.ceil(found.largest * 1.1 + 1e-9)
    with pytest.raises(block.AreaError, match=f"over the {found.budget:.0f} um2 area") as refused:
        block.require_fit(KIT, over)
    assert f"at most {2 * found.largest * found.unit_pf:.1f} pF" in str(refused.value)
    closest = block.closest(KIT, over)
    assert closest["c_int"]["mult"] == found.largest
    assert block.require_fit(KIT, closest).fits


def test_a_design_that_fits_is_kept():
    found = block.fit(KIT, sizes())
    small = {role: dict(value) for role, value in sizes().items()}
    small["c_int"]["mult"] = found.largest
    assert block.closest(KIT, small) == small


def test_the_fit_counts_the_drawn_bounding_box(drawn):
    found, layout, _ = drawn
    box = layout.top_cell().dbbox()
    assert found.area == pytest.approx(box.width() * box.height(), abs=1e-3)
    assert found.arrangement(sizes()["c_int"]["mult"])[0] == pytest.approx(found.area, abs=1e-3)


@pytest.mark.parametrize("c_int", [None, {"w": 29.69, "l": 29.69}, {"w": 29.69, "l": 29.69, "mult": 0},
                                   {"w": -1.0, "l": 29.69, "mult": 4}])
def test_fit_refuses_garbled_sizes(c_int):
    garbled = {role: dict(value) for role, value in sizes().items()}
    if c_int is None:
        del garbled["c_int"]
    else:
        garbled["c_int"] = c_int
    with pytest.raises(block.AreaError, match="C_int"):
        block.fit(KIT, garbled)


def test_the_budget_is_the_area_row():
    assert block.area_budget(KIT) == 50000.0


@pytest.mark.parametrize("text, message", [
    ("", "no area row"),
    ('[[spec]]\nname = "area"\nmin = 1.0\n', "no area row"),
    ('[[spec]]\nname = "area"\nmax = -5.0\n', "no area row"),
    ("[[spec]\n", "not readable"),
])
def test_a_missing_or_garbled_area_row_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(block.AreaError, match=message):
        block.area_budget(KIT, path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(block.AreaError, match="no limits file"):
        block.area_budget(KIT, tmp_path / "none.toml")


# balance of the paired nodes after extraction

def by_net(extraction):
    """Capacitances between nets: with rc extraction a net's other pieces are NET__*, which are summed."""
    name = lambda node: node.split("__")[0]
    found = defaultdict(float)
    for key, value in extraction.capacitance.items():
        first, second = sorted(key)
        if name(first) != name(second):
            found[frozenset((name(first), name(second)))] += value
    return Extraction(extraction.source, extraction.name, extraction.ports, extraction.devices, dict(found),
                      {name(node) for node in extraction.nets})


def test_pieces_of_a_net_are_summed():
    merged = by_net(read_extracted(CASES / "extracted" / "rc_pieces.spice"))
    assert merged.between("ap", "vss") == pytest.approx(1.5e-16)
    assert merged.between("ap", "ph1") == pytest.approx(2e-17)
    rows = balance(merged, [("ap", "an")], ["vss", "ph1"])
    assert all(row.passed for row in rows)
    unequal, = balance(merged, [("ap", "bp")], ["vss"])
    assert not unequal.passed


# the block is not in the project's configuration yet, so its extraction runs from one of its own
BLOCK_CONFIG = """include = "signoff/integrator_sky130.limits.toml"

[[cell]]
name = "chopper_integrator"
layout = "build/sky130/chopper_integrator/chopper_integrator.gds"
schematic = "build/sky130/chopper_integrator/chopper_integrator.spice"
parasitics = "rc"
"""


@pytest.fixture(scope="module")
def extracted():
    assert BUILT.is_file(), f"{BUILT} is not built; run make"
    config = ROOT / "build" / "block_extraction.toml"
    config.write_text(BLOCK_CONFIG)
    run = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "chopper_integrator"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return by_net(read_extracted(ROOT / "build" / "extracted" / "chopper_integrator.spice"))


@pytest.mark.parametrize("pair", PAIRS, ids=["/".join(pair) for pair in PAIRS])
def test_paired_nodes_see_the_same_capacitance(extracted, pair):
    rows = balance(extracted, [pair], OTHERS)
    assert len(rows) == len(OTHERS)
    assert all(row.passed for row in rows), "\n".join(row.line() for row in rows)


def test_a_strip_whose_shortest_piece_is_wider_than_the_pair_widens_the_block():
    # a short input pair and long nmos cascodes: a piece of three cascode fingers is wider than the
    # band that the pair's column sets, which used to stop the generator (fault other_kit_table)
    changed = sizes()
    changed["pair"].update(mult=4, l=0.5)
    changed["cascode_n"].update(mult=200, l=8.0)
    found = block.Block(KIT, integrator_cell(changed))
    found.draw("chopper_integrator")
    for level in found.levels:
        for column in level.columns:
            if column.mode == "axis" and column.entries != "pair":
                room = column.used + block.STRIP_GAP + block.AXIS_GAP / 2
                assert room + 1e-6 >= found._least_capacity(column.strips, axis=True)
    assert found.half_width > found.limit


def test_the_case_sizes_keep_the_band_that_the_pair_sets(drawn):
    found = drawn[0]
    for level in found.levels:
        for column in level.columns:
            if column.mode == "axis":
                assert column.used <= found.limit + 1e-6
