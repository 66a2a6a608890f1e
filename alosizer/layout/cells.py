from collections import Counter

import klayout.db as kdb

from ..blocks import integrator
from .canvas import Canvas, new_layout
from .primitives import (Row, cc_pattern, guard_ring, mim_array, mim_stack_array, mos_row, pair_row, ring_width, route,
                         tap_stripe, tie)


def channel(nets, start, step):
    return {net: round(start + index * step, 6) for index, net in enumerate(nets)}


def is_dummy(device):
    return device.kind in ("nmos", "pmos") and device.pins["d"] == device.pins["s"]


def _pin(canvas, metal, net, box):
    x1, y1, x2, y2 = box
    size = min(x2 - x1, y2 - y1)
    canvas.label(metal, net, x1 + size / 2, y1 + size / 2, (x1, y1, x1 + size, y1 + size))


def _turn_box(box, centre):
    x1, y1, x2, y2 = box
    cx, cy = centre
    return (round(2 * cx - x2, 6), round(2 * cy - y2, 6), round(2 * cx - x1, 6), round(2 * cy - y1, 6))


def turn(layout, top, half, centre):
    """Put the drawn half into the top cell as drawn and turned 180 degrees about the centre, flat.

    Shapes that the turn lays exactly on their own copies are drawn once.
    """
    steps = [2 * value / layout.dbu for value in centre]
    if any(abs(step - round(step)) > 1e-6 for step in steps):
        raise ValueError(f"a turn about {centre} leaves the database grid")
    top.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans()))
    top.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans(2, False, round(steps[0]), round(steps[1]))))
    top.flatten(True)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        seen, repeats = set(), []
        for shape in shapes.each():
            key = (shape.is_box(), str(shape.polygon if not shape.is_box() else shape.box))
            if key in seen:
                repeats.append(shape)
            seen.add(key)
        for shape in repeats:
            shapes.erase(shape)


def turned_row(row, centre, nets, tags):
    """The record of a row after the turn, with the nets and tags of the other side."""
    image = Row(kind=row.kind, x0=row.x0, y0=row.y0, length=row.length, width=row.width, flip=not row.flip)
    image.gates = [(nets.get(net, net), tags.get(tag, tag)) + _turn_box(box, centre)
                   for net, tag, *box in row.gates]
    image.dummies = [(nets.get(gate, gate), nets.get(diffusion, diffusion)) + _turn_box(box, centre)
                     for gate, diffusion, *box in row.dummies]
    image.bbox = _turn_box(row.bbox, centre)
    return image


def check_dummies(rows, listed, cell):
    """The drawn dummies must be the netlist's dummy devices, so that LVS matches them."""
    drawn = Counter((gate, diffusion) for row in rows for gate, diffusion, *_ in row.dummies)
    netlist = Counter()
    for device in listed:
        netlist[(device.pins["g"], device.pins["d"])] += device.params["mult"]
    if drawn != netlist:
        raise ValueError(f"cell {cell}: dummies drawn {dict(drawn)} differ from the netlist's {dict(netlist)}")


def input_pair(kit, name="input_pair"):
    cell_net = integrator.input_pair()
    first_device, second_device = [device for device in cell_net.devices if not is_dummy(device)]
    listed = [device for device in cell_net.devices if is_dummy(device)]
    kind, rail, source = first_device.kind, first_device.pins["b"], first_device.pins["s"]
    if (second_device.kind, second_device.pins["b"], second_device.pins["s"]) != (kind, rail, source):
        raise ValueError("the pair's devices differ in type, body or source")
    size = first_device.params
    w, l = size["W"], size["L"]
    first, _ = cc_pattern(size["mult"], second_device.params["mult"])
    # a row that reads the same both ways keeps the common centroid under the turn
    if first != first[::-1]:
        raise ValueError(f"a pair of {size['mult']} fingers per device cannot be turned about its centre; "
                         f"use a multiple of 8")
    gp, gn = first_device.pins["g"], second_device.pins["g"]
    dp, dn = first_device.pins["d"], second_device.pins["d"]
    other_side = {gp: gn, gn: gp, dp: dn, dn: dp}

    layout = new_layout()
    top = layout.create_cell(name)
    half = layout.create_cell(f"{name}_half")
    canvas = Canvas(kit, layout, half)
    pitch = kit.choice("track_pitch")
    gate_tracks = channel([gp, gn], -kit.choice("gate_clearance"), -pitch)
    sd_start = w + kit.choice("source_drain_clearance")
    sd_tracks = channel([source, dp, dn], sd_start, pitch)
    centre_y = kit.snap(sd_start + 2 * pitch + kit.choice("stripe_clearance"))

    gates, regions = pair_row(first, {"A": gp, "B": gn}, {"A": dp, "B": dn}, source)
    row = mos_row(canvas, kind, w, l, gates, regions, 0.0, 0.0, sd_tracks, gate_tracks, rail=rail)
    centre = (row.x0 + row.length / 2, centre_y)
    columns = {dp: [("left", 0)], dn: [("right", 0)], source: [("left", 1), ("right", 1)],
               gp: [("left", 2)], gn: [("right", 2)]}
    placed, extent = route(canvas, [row], columns, top=centre_y)

    clearance = kit.choice("ring_clearance")
    inner = (extent[0] - clearance, extent[1] - clearance, extent[2] + clearance, 2 * centre_y - extent[1] + clearance)
    tie(canvas, row, inner[1] - ring_width(kit) / 2)
    turn(layout, top, half, centre)

    canvas = Canvas(kit, layout, top)
    outer, width = guard_ring(canvas, kind, *inner)
    # a tap across the middle keeps every diffusion within the latch-up distance of a tap
    tap_stripe(canvas, kind, outer[0] + width / 2, outer[2] - width / 2, centre_y)
    column_metal = kit.routing(2).metal
    for net in (gp, gn, dp, dn, source):
        _pin(canvas, column_metal, net, placed[net + ":column"][0])
    _pin(canvas, kit.first_metal, rail, (outer[0], outer[1], outer[0] + width, outer[3]))

    rows = [row, turned_row(row, centre, other_side, {"A": "B", "B": "A"})]
    check_dummies(rows, listed, name)
    return layout, {"rows": rows, "ring": outer, "kind": kind, "centre": centre}


def chopper(kit, name="chopper"):
    cell_net = integrator.chopper()
    switches = [device for device in cell_net.devices if not is_dummy(device)]
    listed = [device for device in cell_net.devices if is_dummy(device)]
    kind, rail = switches[0].kind, switches[0].pins["b"]
    if any((device.kind, device.pins["b"]) != (kind, rail) for device in switches) or len(switches) != 4:
        raise ValueError("a chopper is four switches of one type on one body")

    # one strip holds the two switches on a shared net; the other strip is its turned image
    first = switches[0]
    shared = first.pins["d"]
    partner = next((device for device in switches[1:] if device.pins["d"] == shared), None)
    others = [device for device in switches[1:] if device is not partner]
    if partner is None or len({device.pins["d"] for device in others}) != 1:
        raise ValueError("a chopper's switches must pair up on their drains")
    a_pos, a_neg, b_neg = first.pins["s"], partner.pins["s"], others[0].pins["d"]
    other_side = {a_pos: a_neg, a_neg: a_pos, shared: b_neg, b_neg: shared}
    images = {}
    for device in (first, partner):
        image = (other_side[device.pins["d"]], device.pins["g"], other_side[device.pins["s"]])
        match = [other for other in others if (other.pins["d"], other.pins["g"], other.pins["s"]) == image]
        if not match:
            raise ValueError(f"switch {device.name} has no image among the other side's switches")
        images[device.name] = match[0].name
    size = first.params
    w, l = size["W"], size["L"]

    layout = new_layout()
    top = layout.create_cell(name)
    half = layout.create_cell(f"{name}_half")
    canvas = Canvas(kit, layout, half)
    pitch = kit.choice("track_pitch")
    sd_start = w + kit.choice("source_drain_clearance")
    centre_y = kit.snap(sd_start + pitch / 2)
    sd_tracks = {a_pos: centre_y, a_neg: centre_y, shared: sd_start}
    phases = [first.pins["g"], partner.pins["g"]]
    gate_tracks = channel(phases, -kit.choice("gate_clearance"), -pitch)
    row = mos_row(canvas, kind, w, l, [(phases[0], first.name), (phases[1], partner.name)],
                  [a_pos, shared, a_neg], 0.0, 0.0, sd_tracks, gate_tracks, rail=rail)
    centre = (row.x0 + row.length / 2, centre_y)
    columns = {phases[0]: [("left", 0), ("right", 0)], phases[1]: [("left", 1), ("right", 1)]}
    placed, extent = route(canvas, [row], columns, top=centre_y)

    clearance = kit.choice("ring_clearance")
    inner = (extent[0] - clearance, extent[1] - clearance, extent[2] + clearance, 2 * centre_y - extent[1] + clearance)
    tie(canvas, row, inner[1] - ring_width(kit) / 2)
    turn(layout, top, half, centre)

    canvas = Canvas(kit, layout, top)
    outer, width = guard_ring(canvas, kind, *inner)
    track_metal, column_metal = kit.routing(1).metal, kit.routing(2).metal
    for net in (a_pos, a_neg, shared):
        _pin(canvas, track_metal, net, placed[net][0])
    _pin(canvas, track_metal, b_neg, _turn_box(placed[shared][0], centre))
    for net in phases:
        _pin(canvas, column_metal, net, placed[net + ":column"][0])
    _pin(canvas, kit.first_metal, rail, (outer[0], outer[1], outer[0] + width, outer[3]))

    rows = [row, turned_row(row, centre, other_side, images)]
    check_dummies(rows, listed, name)
    return layout, {"rows": rows, "ring": outer, "kind": kind, "centre": centre, "other_side": other_side}


def mim_cint(kit, name="mim_cint"):
    cell_net = integrator.mim_cint(kit)
    side = cell_net.devices[0].params["W"]
    units = cell_net.devices[0].params["MF"]
    layout = new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    columns = 4
    rows = 2 * units // columns
    pattern = [["A" if (column % 4 in (0, 3)) != (row % 2 == 1) else "B" for column in range(columns)]
               for row in range(rows)]
    nets = {"A": ("outp", "outn"), "B": ("outn", "outp")}
    spines = mim_array(canvas, pattern, side, nets, 0.0, 0.0)
    for net, box in spines.items():
        _pin(canvas, kit.devices["mim"]["top"], net, box)
    return layout, {"pattern": pattern}


def mim_cint_stack(kit, name="mim_cint_stack"):
    cell_net = integrator.mim_cint_stack(kit)
    lower = [device for device in cell_net.devices if "device" not in device.params]
    upper = [device for device in cell_net.devices if device.params.get("device") == "mim_upper"]
    if len(lower) != 2 or len(upper) != 2:
        raise ValueError(f"cell {name}: a stacked capacitor is two halves of a lower and an upper MIM")

    # a half's upper MIM sits on the plates of its lower one, the other way round
    nets = {}
    for letter, device in zip("AB", lower):
        outer, middle = device.pins["c1"], device.pins["c0"]
        partner = [other for other in upper if (other.pins["c0"], other.pins["c1"]) == (outer, middle)]
        if not partner or partner[0].params["MF"] != device.params["MF"]:
            raise ValueError(f"cell {name}: {device.name} has no upper MIM of its units on {outer} over {middle}")
        nets[letter] = (outer, middle)
    side = upper[0].params["W"]
    layout = new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    # the same interleaving of the halves as mim_cint
    columns = 4
    rows = 2 * lower[0].params["MF"] // columns
    pattern = [["A" if (column % 4 in (0, 3)) != (row % 2 == 1) else "B" for column in range(columns)]
               for row in range(rows)]
    spines = mim_stack_array(canvas, pattern, side, nets, 0.0, 0.0)
    for net, box in spines.items():
        _pin(canvas, kit.mim_upper["top"], net, box)
    return layout, {"pattern": pattern, "nets": nets}


BUILDERS = {"input_pair": input_pair, "chopper": chopper, "mim_cint": mim_cint, "mim_cint_stack": mim_cint_stack}
