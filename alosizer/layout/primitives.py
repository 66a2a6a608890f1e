from dataclasses import dataclass, field

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6


@dataclass
class Row:
    kind: str
    x0: float
    y0: float
    length: float
    width: float
    flip: bool
    gates: list = field(default_factory=list)       # (net, tag, x1, y1, x2, y2) of each gate over diff
    dummies: list = field(default_factory=list)     # same, for dummy gates
    vias: dict = field(default_factory=dict)        # net -> [(x, y)] of via1 landings on tracks
    bbox: tuple = ()


def via1(canvas, x, y):
    kit = canvas.kit
    half = kit.rule("via.1a") / 2
    canvas.box("via1", x - half, y - half, x + half, y + half)


def via2(canvas, x, y, met3_width):
    kit = canvas.kit
    half = kit.rule("via2.1a") / 2
    canvas.box("via2", x - half, y - half, x + half, y + half)
    reach = half + kit.rule("m3.4")
    canvas.box("met3", x - met3_width / 2, y - reach, x + met3_width / 2, y + reach)


def row_pitch(kit, l):
    contact = kit.rule("licon.1")
    region = 2 * kit.rule("licon.11") + contact
    pad = max(l, contact + 2 * kit.rule("licon.8"))
    li_pad = contact + 2 * kit.rule("li.5")
    strap = kit.rule("via.1a") + 2 * kit.rule("via.4a")
    return kit.snap_up(max(l + region, pad + kit.rule("poly.2"), li_pad + kit.rule("li.3"),
                           strap + kit.rule("m1.2")))


def end_width(kit):
    return kit.snap_up(kit.rule("licon.11") + kit.rule("licon.1") + kit.rule("licon.5c"))


def row_length(kit, l, gate_count):
    return 2 * end_width(kit) + (gate_count - 1) * row_pitch(kit, l) + l


def mos_row(canvas, kind, w, l, gates, regions, x0, y0, sd_tracks, gate_tracks,
            dummies=1, flip=False):
    """One diffusion strip with gate fingers and dummy fingers at both ends.

    gates are (net, tag) per active finger, regions the nets of the diffusions between and around
    them. Each dummy's gate and both diffusions are on the net of the row's end region, so it is a
    shorted device. Source and drain straps go up to sd_tracks[net] (a y) on met2, gate straps down
    to gate_tracks[net]; flip mirrors the row so that gates are contacted on top.
    """
    kit = canvas.kit
    if len(regions) != len(gates) + 1:
        raise ValueError("a row needs one more diffusion region than gates")
    if w < kit.rule("difftap.1") or l < kit.rule("poly.1a"):
        raise ValueError(f"finger of W {w} um and L {l} um is below the kit's minimum")
    w = kit.snap(w)
    l = kit.snap(l)
    left_end, right_end = regions[0], regions[-1]
    all_gates = ([(left_end, "dummy")] * dummies + list(gates) + [(right_end, "dummy")] * dummies)
    all_regions = [left_end] * dummies + list(regions) + [right_end] * dummies
    count = len(all_gates)
    pitch = row_pitch(kit, l)
    end = end_width(kit)
    length = row_length(kit, l, count)

    def ty(y):
        return y0 + (w - y if flip else y)

    def box(layer, x1, y1, x2, y2):
        return canvas.box(layer, x0 + x1, ty(y1), x0 + x2, ty(y2))

    row = Row(kind=kind, x0=x0, y0=y0, length=length, width=w, flip=flip)
    device = kit.devices[kind]
    contact = kit.rule("licon.1")
    half = contact / 2
    strap = kit.rule("via.1a") + 2 * kit.rule("via.4a")
    via_reach = kit.rule("via.1a") / 2 + kit.rule("via.5a")

    # diffusion and implant
    box("diff", 0, 0, length, w)
    grow = kit.rule("nsd.5a")
    box(device["implant"], -grow, -grow, length + grow, w + grow)

    # source and drain columns
    for index, net in enumerate(all_regions):
        if index == 0:
            centre = kit.rule("licon.5c") + half
        elif index == count:
            centre = length - kit.rule("licon.5c") - half
        else:
            centre = end + (index - 1) * pitch + l + (pitch - l) / 2
        centre = kit.snap(centre)
        inset = kit.rule("licon.5c")
        _column(canvas, "licon", x0 + centre, ty(inset), ty(w - inset), contact, kit.rule("licon.2"))
        box("li", centre - half, inset - kit.rule("li.5"), centre + half, w - inset + kit.rule("li.5"))
        _column(canvas, "mcon", x0 + centre, ty(inset), ty(w - inset), kit.rule("ct.1"), kit.rule("ct.2"))
        target = sd_tracks[net]
        reach = target - ty(0) if not flip else ty(w) - target
        # strap from the first mcon to beyond the track
        if not flip:
            canvas.box("met1", x0 + centre - strap / 2, ty(inset - kit.rule("m1.5")),
                       x0 + centre + strap / 2, target + via_reach)
        else:
            canvas.box("met1", x0 + centre - strap / 2, target - via_reach,
                       x0 + centre + strap / 2, ty(inset - kit.rule("m1.5")))
        if reach <= 0:
            raise ValueError(f"track of {net} lies inside the row")
        via1(canvas, x0 + centre, target)
        row.vias.setdefault(net, []).append((x0 + centre, target))

    # gate fingers, contacted on one side
    pad = max(l, contact + 2 * kit.rule("licon.8"))
    licon_top = -kit.snap_up(kit.rule("licon.14") + 0.11)
    licon_bottom = licon_top - contact
    li_pad = contact + 2 * kit.rule("li.5")
    gate_centres = []
    for index, (net, tag) in enumerate(all_gates):
        left = end + index * pitch
        centre = kit.snap(left + l / 2)
        gate_centres.append(centre)
        # magic measures the end cap alone against the poly width
        endcap = max(kit.rule("poly.8"), kit.rule("poly.1a"))
        box("poly", left, licon_top + kit.rule("licon.8a"), left + l, w + endcap)
        box("poly", centre - pad / 2, licon_bottom - kit.rule("licon.8a"), centre + pad / 2,
            licon_top + kit.rule("licon.8a"))
        box("licon", centre - half, licon_bottom, centre + half, licon_top)
        box("li", centre - li_pad / 2, licon_bottom - 0.03, centre + li_pad / 2, licon_top + 0.03)
        box("mcon", centre - half, licon_bottom, centre + half, licon_top)
        target = gate_tracks[net]
        if not flip:
            canvas.box("met1", x0 + centre - strap / 2, target - via_reach,
                       x0 + centre + strap / 2, ty(licon_top + kit.rule("m1.5")))
        else:
            canvas.box("met1", x0 + centre - strap / 2, ty(licon_top + kit.rule("m1.5")),
                       x0 + centre + strap / 2, target + via_reach)
        via1(canvas, x0 + centre, target)
        row.vias.setdefault(net, []).append((x0 + centre, target))
        gate_box = (x0 + left, min(ty(0), ty(w)), x0 + left + l, max(ty(0), ty(w)))
        (row.dummies if tag == "dummy" else row.gates).append((net, tag) + gate_box)

    # nitride poly cut over every poly contact
    reach = kit.rule("licon.15")
    npc_bottom = licon_bottom - reach
    npc_top = max(licon_top + reach, npc_bottom + kit.rule("npc.1"))
    box("npc", gate_centres[0] - half - reach, npc_bottom, gate_centres[-1] + half + reach, npc_top)

    low = licon_bottom - kit.rule("licon.8a")
    row.bbox = (x0 - grow, min(ty(low), ty(w + grow)), x0 + length + grow, max(ty(low), ty(w + grow)))
    return row


def _column(canvas, layer, x, y_a, y_b, size, space):
    y1, y2 = sorted((y_a, y_b))
    return canvas.cuts(layer, x - size / 2, y1, x + size / 2, y2, size, space)


def cc_pattern(fingers_a, fingers_b):
    """Units of two fingers around a shared drain, ABBA in the first row and BAAB in the second."""
    if fingers_a != fingers_b:
        raise ValueError(f"a common-centroid pair needs equal finger counts, not {fingers_a} and {fingers_b}")
    if fingers_a <= 0 or fingers_a % 4:
        raise ValueError(f"a common-centroid pair needs a multiple of 4 fingers per device, not {fingers_a}")
    units = fingers_a // 2
    first = ["A" if index % 4 in (0, 3) else "B" for index in range(units)]
    second = ["B" if unit == "A" else "A" for unit in first]
    return first, second


def pair_row(pattern, gate_nets, drain_nets, source):
    gates, regions = [], [source]
    for unit in pattern:
        gates += [(gate_nets[unit], unit), (gate_nets[unit], unit)]
        regions += [drain_nets[unit], source]
    return gates, regions


def guard_ring(canvas, kind, x1, y1, x2, y2):
    """Closed tap ring around a box, with contacts, li and met1; an n-tap ring also draws the n-well.

    Returns the ring's outer box and the centre line of its met1.
    """
    kit = canvas.kit
    contact = kit.rule("licon.1")
    width = kit.snap_up(contact + 2 * kit.rule("licon.7"))
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    implant = "nsdm" if kind == "n" else "psdm"
    grow = kit.rule("nsd.5a")
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li", *side)
        canvas.box("met1", *side)
        canvas.box(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)
    if kind == "n":
        well = kit.rule("nwell.5")
        canvas.box("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # contacts along the sides, clear of the corners
    inset = kit.rule("licon.7")
    for horizontal in sides[:2]:
        canvas.cuts("licon", horizontal[0] + width, horizontal[1] + (width - contact) / 2,
                    horizontal[2] - width, horizontal[1] + (width + contact) / 2, contact, kit.rule("licon.2"))
        canvas.cuts("mcon", horizontal[0] + width, horizontal[1] + (width - contact) / 2,
                    horizontal[2] - width, horizontal[1] + (width + contact) / 2, kit.rule("ct.1"), kit.rule("ct.2"))
    for vertical in sides[2:]:
        canvas.cuts("licon", vertical[0] + (width - contact) / 2, vertical[1] + inset,
                    vertical[0] + (width + contact) / 2, vertical[3] - inset, contact, kit.rule("licon.2"))
        canvas.cuts("mcon", vertical[0] + (width - contact) / 2, vertical[1] + inset,
                    vertical[0] + (width + contact) / 2, vertical[3] - inset, kit.rule("ct.1"), kit.rule("ct.2"))
    return outer, width


def mim_array(canvas, pattern, side, nets, x0, y0):
    """Square MIM units in rows; pattern holds 'A' or 'B' per unit, nets maps each to (top, bottom).

    Each row has its top plates' buses on one side and its bottom plates' buses on the other, on met4
    and met3 over each other, and alternate rows are mirrored so that neighbouring rows share a bus.
    Returns the met4 spines: {net: box}.
    """
    kit = canvas.kit
    enclose = kit.rule("capm.3")
    clear = kit.rule("capm.11")
    gap = kit.snap_up(max(kit.rule("capm.2b"), clear + 0.2))
    bus = 1.0
    plate = side + 2 * enclose
    channel = 2 * (clear - enclose) + bus
    pitch_x = plate + gap
    pitch_y = plate + channel
    columns = len(pattern[0])
    rows = len(pattern)
    spine = 2.0
    margin = clear + 0.5
    left_spine = (x0, x0 + spine)
    first_x = x0 + spine + margin
    last_x = first_x + (columns - 1) * pitch_x + plate
    right_spine = (last_x + margin, last_x + margin + spine)
    top_net, bottom_net = nets["A"][0], nets["A"][1]

    channel_nets = []
    for index in range(rows + 1):
        channel_nets.append(top_net if index % 2 == 0 else bottom_net)

    def channel_y(index):
        return y0 + index * pitch_y + bus / 2

    cut = kit.rule("via3.1")
    cut_space = 1.0
    for row_index, row in enumerate(pattern):
        plate_bottom = y0 + bus + (clear - enclose) + row_index * pitch_y
        below = channel_nets[row_index]
        for column_index, unit in enumerate(row):
            top, bottom = nets[unit]
            px = first_x + column_index * pitch_x
            canvas.box("met3", px, plate_bottom, px + plate, plate_bottom + plate)
            cx1, cy1 = px + enclose, plate_bottom + enclose
            canvas.box("capm", cx1, cy1, cx1 + side, cy1 + side)
            inner = kit.rule("capm.4") + 0.06
            canvas.cuts("via3", cx1 + inner, cy1 + inner, cx1 + side - inner, cy1 + side - inner, cut, cut_space)
            canvas.box("met4", cx1, cy1, cx1 + side, cy1 + side)
            tab = 2.0
            mid = px + plate / 2
            # top plate tab on met4, bottom plate tab on met3, each to its net's channel
            top_channel = row_index if below == top else row_index + 1
            bottom_channel = row_index if below == bottom else row_index + 1
            if top_channel == bottom_channel:
                raise ValueError("a unit's plates would share a channel")
            ty_ = channel_y(top_channel)
            if top_channel == row_index:
                canvas.box("met4", mid - tab / 2, ty_, mid + tab / 2, cy1 + 0.5)
            else:
                canvas.box("met4", mid - tab / 2, cy1 + side - 0.5, mid + tab / 2, ty_)
            by_ = channel_y(bottom_channel)
            if bottom_channel == row_index:
                canvas.box("met3", mid - tab / 2, by_, mid + tab / 2, plate_bottom + 0.5)
            else:
                canvas.box("met3", mid - tab / 2, plate_bottom + plate - 0.5, mid + tab / 2, by_)

    spines = {top_net: left_spine, bottom_net: right_spine}
    height = rows * pitch_y + bus
    for index, net in enumerate(channel_nets):
        yc = channel_y(index)
        own = spines[net]
        other = spines[bottom_net if net == top_net else top_net]
        if own[0] < other[0]:
            x1, x2 = own[0], other[0] - kit.rule("m4.2") - 0.2
        else:
            x1, x2 = other[1] + kit.rule("m4.2") + 0.2, own[1]
        canvas.box("met4", x1, yc - bus / 2, x2, yc + bus / 2)
        # met3 bus joined to met4 at both ends, clear of the plates
        m3_left = x1 + (spine if own[0] < other[0] else 0.4)
        m3_right = x2 - (0.4 if own[0] < other[0] else spine)
        canvas.box("met3", m3_left, yc - bus / 2, m3_right, yc + bus / 2)
        for end_x in (m3_left + 0.3, m3_right - 0.7):
            canvas.cuts("via3", end_x, yc - 0.3, end_x + 0.4, yc + 0.3, cut, kit.rule("via3.2"))
    boxes = {}
    for net, (sx1, sx2) in spines.items():
        boxes[net] = canvas.box("met4", sx1, y0, sx2, y0 + height)
    return boxes


def tap_stripe(canvas, kind, x1, x2, y):
    """Tap strip across a ring, joined to it in tap and li; it has no met1, so straps may cross it."""
    kit = canvas.kit
    contact = kit.rule("licon.1")
    width = kit.snap_up(contact + 2 * kit.rule("licon.7"))
    bottom, top = y - width / 2, y + width / 2
    canvas.box("tap", x1, bottom, x2, top)
    canvas.box("li", x1, bottom, x2, top)
    grow = kit.rule("nsd.5a")
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - grow, bottom - grow, x2 + grow, top + grow)
    canvas.cuts("licon", x1 + width, y - contact / 2, x2 - width, y + contact / 2, contact, kit.rule("licon.2"))
    return (x1, bottom, x2, top)
