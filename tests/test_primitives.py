import klayout.db as kdb
import pytest

from alosizer.blocks import integrator
from alosizer.kit import load_kit
from alosizer.layout import cells
from alosizer.layout.canvas import Canvas, new_layout
from alosizer.layout.primitives import cc_pattern, guard_ring, mos_row, pair_row, row_pitch
from alosizer.netlist import Cell, Device

KIT = load_kit("sky130")
GRID = KIT.grid


def region(layout, layer):
    number, datatype = KIT.layers[layer]
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def gates(layout):
    return region(layout, KIT.role("gate")) & region(layout, KIT.role("diffusion"))


def centroid(boxes):
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)
    x = sum((x1 + x2) / 2 * (x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / area
    y = sum((y1 + y2) / 2 * (x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / area
    return x, y


def probe():
    layout = new_layout()
    return layout, Canvas(KIT, layout, layout.create_cell("probe"))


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
    layout, canvas = probe()
    rows = []
    for index in range(2):
        row_gates, regions = pair_row(first, {"A": "ga", "B": "gb"}, {"A": "da", "B": "db"}, "s")
        y = index * 20.0
        rows.append(mos_row(canvas, "pmos", 2.0, 0.5, row_gates, regions, 0.0, y,
                            {"s": y + 2.8, "da": y + 3.4, "db": y + 4.0},
                            {"ga": y - 1.0, "gb": y - 1.6}, rail="vdd"))
    drawn = [gate for row in rows for gate in row.gates]
    a = centroid([gate[2:] for gate in drawn if gate[1] == "A"])
    b = centroid([gate[2:] for gate in drawn if gate[1] == "B"])
    assert abs(a[0] - b[0]) > GRID


def test_pair_that_cannot_be_turned_is_refused(monkeypatch):
    pair = integrator.input_pair()
    for device in pair.devices[:2]:
        device.params["mult"] = 12
    monkeypatch.setattr(integrator, "input_pair", lambda: pair)
    with pytest.raises(ValueError, match="multiple of 8"):
        cells.input_pair(KIT)


@pytest.mark.parametrize("dummies", [1, 2])
def test_row_draws_dummies_at_both_ends_on_the_rail(dummies):
    layout, canvas = probe()
    row = mos_row(canvas, "nmos", 1.0, 0.15, [("g", "M1")] * 4, ["s", "d", "s", "d", "a"],
                  0.0, 0.0, {"s": 1.8, "d": 2.4, "a": 3.0}, {"g": -1.0}, rail="vss", dummies=dummies)
    assert len(row.gates) == 4
    assert len(row.dummies) == 2 * dummies
    assert gates(layout).count() == 4 + 2 * dummies
    outer = sorted(row.gates + row.dummies, key=lambda gate: gate[2])
    assert all(gate in row.dummies for gate in outer[:dummies] + outer[-dummies:])
    assert all(gate[0] == "vss" for gate in row.dummies)
    assert [diffusion for _, diffusion, *_ in row.dummies] == ["s"] * dummies + ["a"] * dummies
    assert len(row.ties) == 2 * dummies and "vss" not in row.vias


def test_row_needs_one_more_region_than_gates():
    _, canvas = probe()
    with pytest.raises(ValueError, match="one more diffusion region"):
        mos_row(canvas, "nmos", 1.0, 0.15, [("g", "M1")], ["s"], 0.0, 0.0, {"s": 1.8}, {"g": -1.0}, rail="vss")


def test_row_needs_a_rail_for_its_dummies():
    _, canvas = probe()
    with pytest.raises(ValueError, match="rail"):
        mos_row(canvas, "nmos", 1.0, 0.15, [("g", "M1")], ["s", "d"], 0.0, 0.0, {"s": 1.8, "d": 2.4}, {"g": -1.0})


@pytest.mark.parametrize("length", [0.15, 0.155, 0.5, 4.0])
def test_space_between_gates_is_an_even_number_of_grid_steps(length):
    steps = (row_pitch(KIT, length) - length) / GRID
    assert abs(steps - round(steps)) < 1e-6 and round(steps) % 2 == 0


@pytest.mark.parametrize("kind, well", [("pmos", True), ("nmos", False)])
def test_guard_ring_is_closed(kind, well):
    layout, canvas = probe()
    guard_ring(canvas, kind, 0.0, 0.0, 10.0, 6.0)
    for layer in (KIT.role("tap_diffusion"), *(level.metal for level in KIT.contacts)):
        ring = list(region(layout, layer).each())
        assert len(ring) == 1
        assert ring[0].holes() == 1
        hole = kdb.Polygon(list(ring[0].each_point_hole(0))).bbox()
        assert (hole.left, hole.bottom, hole.right, hole.top) == (0, 0, 10000, 6000)
    for layer in KIT.layer_list("pmos", "well"):
        assert region(layout, layer).is_empty() != well
    for implant in KIT.layer_list(kind, "tap_implant"):
        assert not region(layout, implant).is_empty()


@pytest.mark.parametrize("name", ["input_pair", "chopper"])
def test_every_diffusion_of_a_cell_lies_inside_its_ring(name):
    layout, info = cells.BUILDERS[name](KIT)
    ring = region(layout, KIT.role("tap_diffusion")) - region(layout, KIT.role("diffusion"))
    inside = kdb.Region()
    for polygon in ring.each():
        for index in range(polygon.holes()):
            inside.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    diff = region(layout, KIT.role("diffusion"))
    assert not diff.is_empty()
    assert (diff - inside).is_empty()


@pytest.mark.parametrize("name", ["input_pair", "chopper"])
def test_cell_is_its_own_image_turned_about_its_centre(name):
    layout, info = cells.BUILDERS[name](KIT)
    cx, cy = info["centre"]
    turn = kdb.Trans(2, False, round(2 * cx / layout.dbu), round(2 * cy / layout.dbu))
    marked = set(KIT.labels.values()) | set(KIT.pins.values())
    compared = 0
    for layer, (number, datatype) in KIT.layers.items():
        if (number, datatype) in marked:
            continue
        shapes = region(layout, layer)
        assert (shapes ^ shapes.transformed(turn)).is_empty(), layer
        compared += not shapes.is_empty()
    assert compared >= 8


@pytest.mark.parametrize("name", ["input_pair", "chopper"])
def test_dummy_gates_are_on_the_rail(name):
    _, info = cells.BUILDERS[name](KIT)
    rail = "vdd" if info["kind"] == "pmos" else "vss"
    dummies = [dummy for row in info["rows"] for dummy in row.dummies]
    assert dummies and all(gate == rail for gate, *_ in dummies)


def test_chopper_sides_see_the_same_diffusion_and_gates():
    _, info = cells.chopper(KIT)
    diffusion = {}
    for row in info["rows"]:
        for _, net, *_ in row.dummies:
            diffusion[net] = diffusion.get(net, 0) + 1
    assert diffusion == {"ap": 2, "an": 2}
    tags = sorted(tag for row in info["rows"] for _, tag, *_ in row.gates)
    assert tags == ["M1", "M2", "M3", "M4"]


def test_dummies_must_match_the_netlist(monkeypatch):
    chopper = integrator.chopper()
    chopper.devices[-1].params["mult"] = 1
    monkeypatch.setattr(integrator, "chopper", lambda: chopper)
    with pytest.raises(ValueError, match="dummies drawn"):
        cells.chopper(KIT)


def test_pmos_chopper_is_the_same_drawing_with_the_other_type(monkeypatch):
    nmos = integrator.chopper()

    def flipped(device):
        pins = {pin: "vdd" if net == "vss" else net for pin, net in device.pins.items()}
        return Device(device.name, "pmos", pins, dict(device.params))

    pmos = Cell(nmos.name, [("vdd" if net == "vss" else net, kind) for net, kind in nmos.ports],
                [flipped(device) for device in nmos.devices])
    monkeypatch.setattr(integrator, "chopper", lambda: pmos)
    layout, info = cells.chopper(KIT)
    assert info["kind"] == "pmos"
    assert all(gate == "vdd" for row in info["rows"] for gate, *_ in row.dummies)
    for layer in KIT.layer_list("pmos", "well") + KIT.layer_list("pmos", "implant"):
        assert not region(layout, layer).is_empty()
    for layer in KIT.layer_list("nmos", "implant"):
        assert region(layout, layer).is_empty() or layer in KIT.layer_list("pmos", "tap_implant")


def test_chopper_without_mirrored_switches_is_refused(monkeypatch):
    chopper = integrator.chopper()
    chopper.devices[3].pins["g"] = "ph1"
    monkeypatch.setattr(integrator, "chopper", lambda: chopper)
    with pytest.raises(ValueError, match="no image"):
        cells.chopper(KIT)
