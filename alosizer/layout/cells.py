from ..blocks import integrator
from .canvas import Canvas, new_layout
from .primitives import (TRACK_PITCH, TRACK_WIDTH, cc_pattern, guard_ring, mim_array, mos_row,
                         pair_row, tap_stripe, via2)

COLUMN_WIDTH = 0.4
COLUMN_PITCH = 0.9
RING_CLEARANCE = 1.0


def channel(nets, start, step):
    return {net: round(start + index * step, 6) for index, net in enumerate(nets)}


def draw_tracks(canvas, rows, columns_left, columns_right, port_nets, ring=None):
    """Met2 tracks through every via1 of a net, met3 columns for nets with more than one track."""
    kit = canvas.kit
    tracks = {}
    for row in rows:
        for net, vias in row.vias.items():
            for x, y in vias:
                tracks.setdefault(net, {}).setdefault(y, []).append(x)
    left = min(row.bbox[0] for row in rows)
    right = max(row.bbox[2] for row in rows)
    placed = {}
    column_x = {}
    sides = [("left", index) for index in range(columns_left)] + [("right", index) for index in range(columns_right)]
    joined = [net for net in tracks if len(tracks[net]) > 1 and net != ring]
    if len(joined) > len(sides):
        raise ValueError(f"{len(joined)} nets need columns, only {len(sides)} planned")
    for net, (side, index) in zip(joined, sides):
        if side == "left":
            column_x[net] = kit.snap(left - RING_CLEARANCE / 2 - COLUMN_PITCH * (index + 1))
        else:
            column_x[net] = kit.snap(right + RING_CLEARANCE / 2 + COLUMN_PITCH * (index + 1))
    extent = [min(column_x.values(), default=left), max(column_x.values(), default=right)]
    margin = kit.rule("via.1a") / 2 + kit.rule("m2.5")
    for net, by_y in tracks.items():
        for y, xs in by_y.items():
            x1, x2 = min(xs) - margin, max(xs) + margin
            if net in column_x:
                x1 = min(x1, column_x[net] - COLUMN_WIDTH / 2)
                x2 = max(x2, column_x[net] + COLUMN_WIDTH / 2)
                via2(canvas, column_x[net], y, COLUMN_WIDTH)
            placed.setdefault(net, []).append(canvas.box("met2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2))
    for net, x in column_x.items():
        ys = sorted(tracks[net])
        reach = kit.rule("via2.1a") / 2 + kit.rule("m3.4")
        placed[net + ":column"] = [canvas.box("met3", x - COLUMN_WIDTH / 2, ys[0] - reach,
                                              x + COLUMN_WIDTH / 2, ys[-1] + reach)]
    for net in port_nets:
        if net + ":column" in placed:
            _pin(canvas, "met3", net, placed[net + ":column"][0])
        elif net in placed:
            _pin(canvas, "met2", net, placed[net][0])
    bottom = min(row.bbox[1] for row in rows)
    top = max(row.bbox[3] for row in rows)
    for boxes in placed.values():
        for box in boxes:
            bottom, top = min(bottom, box[1]), max(top, box[3])
            extent[0], extent[1] = min(extent[0], box[0]), max(extent[1], box[2])
    return placed, (extent[0], bottom, extent[1], top)


def _pin(canvas, metal, net, box):
    x1, y1, x2, y2 = box
    size = min(x2 - x1, y2 - y1)
    canvas.label(metal, net, x1 + size / 2, y1 + size / 2, (x1, y1, x1 + size, y1 + size))


def input_pair(kit, name="input_pair"):
    cell_net = integrator.input_pair()
    size = cell_net.devices[0].params
    fingers = size["mult"]
    first, second = cc_pattern(fingers, cell_net.devices[1].params["mult"])
    gate_nets = {"A": "gp", "B": "gn"}
    drain_nets = {"A": "dp", "B": "dn"}
    w, l = size["W"], size["L"]

    layout = new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)

    lower_gates = channel(["gp", "gn", "tail"], -1.0 - 2 * TRACK_PITCH, TRACK_PITCH)
    middle = w + 0.8
    lower_sd = channel(["tail", "dp", "dn"], middle, TRACK_PITCH)
    # an n-tap strip between the two groups of tracks keeps every p-diff within the latch-up distance
    stripe_y = middle + 2 * TRACK_PITCH + 1.0
    upper_sd = channel(["tail", "dp", "dn"], stripe_y + 1.0, TRACK_PITCH)
    upper_row_y = stripe_y + 1.0 + 2 * TRACK_PITCH + 0.8
    upper_gates = channel(["tail", "gn", "gp"], upper_row_y + w + 1.0, TRACK_PITCH)

    gates, regions = pair_row(first, gate_nets, drain_nets, "tail")
    lower = mos_row(canvas, "pmos", w, l, gates, regions, 0.0, 0.0, lower_sd, lower_gates)
    gates, regions = pair_row(second, gate_nets, drain_nets, "tail")
    upper = mos_row(canvas, "pmos", w, l, gates, regions, 0.0, upper_row_y, upper_sd, upper_gates, flip=True)

    placed, extent = draw_tracks(canvas, [lower, upper], 3, 3, ["gp", "gn", "dp", "dn", "tail"])
    outer, width = guard_ring(canvas, "n", extent[0] - RING_CLEARANCE, extent[1] - RING_CLEARANCE,
                              extent[2] + RING_CLEARANCE, extent[3] + RING_CLEARANCE)
    tap_stripe(canvas, "n", outer[0] + width / 2, outer[2] - width / 2, stripe_y)
    side = (outer[0], outer[1], outer[0] + width, outer[3])
    _pin(canvas, "met1", "vdd", side)
    return layout, {"rows": [lower, upper], "ring": outer, "kind": "n"}


def chopper(kit, name="chopper"):
    cell_net = integrator.chopper()
    size = cell_net.devices[0].params
    w, l = size["W"], size["L"]
    layout = new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)

    order = {device.name: device for device in cell_net.devices}
    sequence = ["M1", "M3", "M2", "M4"]
    regions = [order["M1"].pins["d"]]
    gates = []
    for device_name in sequence:
        device = order[device_name]
        nets = (device.pins["d"], device.pins["s"])
        here = regions[-1]
        if here not in nets:
            raise ValueError(f"switch {device_name} does not touch {here}")
        gates.append((device.pins["g"], device_name))
        regions.append(nets[1] if nets[0] == here else nets[0])
    sd = channel(["ap", "an", "bp", "bn"], w + 0.8, TRACK_PITCH)
    gate_tracks = channel(["ph1", "ph2", regions[0]], -1.0 - 2 * TRACK_PITCH, TRACK_PITCH)
    row = mos_row(canvas, "nmos", w, l, gates, regions, 0.0, 0.0, sd, gate_tracks)
    placed, extent = draw_tracks(canvas, [row], 1, 1, ["ap", "an", "bp", "bn", "ph1", "ph2"])
    outer, width = guard_ring(canvas, "p", extent[0] - RING_CLEARANCE, extent[1] - RING_CLEARANCE,
                              extent[2] + RING_CLEARANCE, extent[3] + RING_CLEARANCE)
    _pin(canvas, "met1", "vss", (outer[0], outer[1], outer[0] + width, outer[3]))
    return layout, {"rows": [row], "ring": outer, "kind": "p"}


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
        _pin(canvas, "met4", net, box)
    return layout, {"pattern": pattern}


BUILDERS = {"input_pair": input_pair, "chopper": chopper, "mim_cint": mim_cint}
