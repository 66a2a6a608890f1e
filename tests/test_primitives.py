import klayout.db as kdb
import pytest

from alosizer.kit import load_kit
from alosizer.layout import cells
from alosizer.layout.canvas import Canvas, new_layout
from alosizer.layout.primitives import cc_pattern, guard_ring, mos_row, pair_row

KIT = load_kit("sky130")
GRID = KIT.grid


def region(layout, name):
    number, datatype = KIT.layers[name]
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def gates(layout):
    return region(layout, "poly") & region(layout, "diff")


def centroid(boxes):
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)
    x = sum((x1 + x2) / 2 * (x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / area
    y = sum((y1 + y2) / 2 * (x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / area
    return x, y


@pytest.mark.parametrize("fingers_a, fingers_b", [(8, 12), (12, 8)])
def test_pair_refuses_unequal_fingers(fingers_a, fingers_b):
    with pytest.raises(ValueError, match="equal finger counts"):
        cc_pattern(fingers_a, fingers_b)


def test_pair_refuses_fingers_that_cannot_be_centred():
    with pytest.raises(ValueError, match="multiple of 4"):
        cc_pattern(6, 6)


@pytest.mark.parametrize("fingers", [4, 8, 12, 16])
def test_pair_patterns_balance(fingers):
    first, second = cc_pattern(fingers, fingers)
    both = first + second
    assert both.count("A") == both.count("B") == fingers // 2


def test_input_pair_gate_centroids_coincide():
    layout, info = cells.input_pair(KIT)
    drawn = [gate for row in info["rows"] for gate in row.gates]
    by_device = {tag: [gate[2:] for gate in drawn if gate[1] == tag] for tag in ("A", "B")}
    assert len(by_device["A"]) == len(by_device["B"]) == 16
    (xa, ya), (xb, yb) = centroid(by_device["A"]), centroid(by_device["B"])
    assert abs(xa - xb) <= GRID and abs(ya - yb) <= GRID
    # every gate recorded is a gate in the layout, and there are no others but the dummies
    dummies = sum(len(row.dummies) for row in info["rows"])
    assert gates(layout).count() == len(drawn) + dummies


def test_pair_centroids_apart_when_a_row_is_not_mirrored():
    first, _ = cc_pattern(12, 12)
    layout = new_layout()
    canvas = Canvas(KIT, layout, layout.create_cell("probe"))
    rows = []
    for index in range(2):
        row_gates, regions = pair_row(first, {"A": "ga", "B": "gb"}, {"A": "da", "B": "db"}, "s")
        y = index * 20.0
        rows.append(mos_row(canvas, "pmos", 2.0, 0.5, row_gates, regions, 0.0, y,
                            {"s": y + 2.8, "da": y + 3.4, "db": y + 4.0},
                            {"ga": y - 1.0, "gb": y - 1.6, "s": y - 2.2}))
    drawn = [gate for row in rows for gate in row.gates]
    a = centroid([gate[2:] for gate in drawn if gate[1] == "A"])
    b = centroid([gate[2:] for gate in drawn if gate[1] == "B"])
    assert abs(a[0] - b[0]) > GRID


@pytest.mark.parametrize("dummies", [1, 2])
def test_row_draws_dummies_at_both_ends(dummies):
    layout = new_layout()
    canvas = Canvas(KIT, layout, layout.create_cell("probe"))
    row = mos_row(canvas, "nmos", 1.0, 0.15, [("g", "M1")] * 4, ["s", "d", "s", "d", "s"],
                  0.0, 0.0, {"s": 1.8, "d": 2.4}, {"g": -1.0, "s": -1.6}, dummies=dummies)
    assert len(row.gates) == 4
    assert len(row.dummies) == 2 * dummies
    assert gates(layout).count() == 4 + 2 * dummies
    outer = sorted(row.gates + row.dummies, key=lambda gate: gate[2])
    assert all(gate[1] == "dummy" for gate in outer[:dummies] + outer[-dummies:])
    assert all(gate[0] == "s" for gate in row.dummies)


def test_row_needs_one_more_region_than_gates():
    layout = new_layout()
    canvas = Canvas(KIT, layout, layout.create_cell("probe"))
    with pytest.raises(ValueError, match="one more diffusion region"):
        mos_row(canvas, "nmos", 1.0, 0.15, [("g", "M1")], ["s"], 0.0, 0.0, {"s": 1.8}, {"g": -1.0})


@pytest.mark.parametrize("kind", ["n", "p"])
def test_guard_ring_is_closed(kind):
    layout = new_layout()
    canvas = Canvas(KIT, layout, layout.create_cell("probe"))
    outer, _ = guard_ring(canvas, kind, 0.0, 0.0, 10.0, 6.0)
    for layer in ("tap", "li", "met1"):
        ring = list(region(layout, layer).each())
        assert len(ring) == 1
        assert ring[0].holes() == 1
        hole = kdb.Polygon(list(ring[0].each_point_hole(0))).bbox()
        assert (hole.left, hole.bottom, hole.right, hole.top) == (0, 0, 10000, 6000)
    assert region(layout, "nwell").is_empty() == (kind == "p")


@pytest.mark.parametrize("name", ["input_pair", "chopper"])
def test_every_diffusion_of_a_cell_lies_inside_its_ring(name):
    layout, info = cells.BUILDERS[name](KIT)
    ring = region(layout, "tap")
    inside = kdb.Region()
    for polygon in ring.each():
        for index in range(polygon.holes()):
            inside.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    diff = region(layout, "diff")
    assert not diff.is_empty()
    assert (diff - inside).is_empty()
