import math
from dataclasses import dataclass, field


@dataclass
class Row:
    kind: str
    x0: float
    y0: float
    length: float
    width: float
    flip: bool
    gates: list = field(default_factory=list)       # (net, tag, x1, y1, x2, y2) of each gate over diffusion
    dummies: list = field(default_factory=list)     # (gate net, diffusion net, x1, y1, x2, y2) of each dummy
    vias: dict = field(default_factory=dict)        # net -> [(x, y)] of via landings on tracks
    ties: list = field(default_factory=list)        # (net, x, y) where a dummy gate's strap leaves its contact
    bbox: tuple = ()


def strap_width(kit):
    """First-metal strap that covers a contact column and lands a via on a track."""
    first, up = kit.routing(0), kit.routing(1)
    return kit.snap_up(max(first.width, first.cut_size + 2 * first.enclosure,
                           up.cut_size + 2 * up.below_enclosure))


def via_reach(kit):
    up = kit.routing(1)
    return up.cut_size / 2 + up.below_end_enclosure


def track_via(canvas, x, y):
    up = canvas.kit.routing(1)
    half = up.cut_size / 2
    canvas.box(up.cut, x - half, y - half, x + half, y + half)


def column_via(canvas, x, y, width):
    kit = canvas.kit
    level = kit.routing(2)
    half = level.cut_size / 2
    canvas.box(level.cut, x - half, y - half, x + half, y + half)
    reach = half + level.end_enclosure
    canvas.box(level.metal, x - width / 2, y - reach, x + width / 2, y + reach)


def pad_size(kit, level):
    """Conductor over one cut of a lower contact level: long side across the row, area met."""
    along = kit.snap_up(max(level.width, level.cut_size + 2 * level.end_enclosure))
    across = level.cut_size + 2 * kit.snap_up(max(level.enclosure, (level.width - level.cut_size) / 2))
    while along * across < level.area + 1e-9:
        across += 2 * kit.grid
    return along, round(across, 6)


def strip_width(kit, level):
    return kit.snap_up(max(level.width, level.cut_size + 2 * level.enclosure))


def row_pitch(kit, l):
    """Gate pitch; the space between gates is an even number of grid steps, so a row is mirror symmetric."""
    contact = kit.contacts[0]
    candidates = [
        l + 2 * kit.rule("contact_gate_space") + contact.cut_size,
        max(l, contact.cut_size + 2 * kit.rule("contact_poly_enclosure")) + kit.rule("poly_space"),
        strap_width(kit) + kit.routing(0).space,
    ]
    for level in kit.contacts[:-1]:
        candidates.append(pad_size(kit, level)[0] + level.space)
        candidates.append(strip_width(kit, level) + level.space)
    steps = math.ceil((max(candidates) - l) / (2 * kit.grid) - 1e-6)
    return round(l + 2 * steps * kit.grid, 6)


def contact_inset(kit):
    return max(kit.rule("contact_diffusion_end_enclosure"), kit.rule("contact_diffusion_enclosure"))


def end_width(kit):
    return kit.snap_up(max(kit.rule("contact_gate_space") + kit.contacts[0].cut_size + contact_inset(kit),
                           kit.rule("gate_extension")))


def row_length(kit, l, gate_count):
    return 2 * end_width(kit) + (gate_count - 1) * row_pitch(kit, l) + l


def gate_contact_top(kit, kind):
    """Top of the poly contact, below the diffusion, with every pad clear of the source and drain conductors."""
    contacts = kit.contacts
    first_cut = contacts[0].cut_size
    inset = contact_inset(kit)
    limits = [kit.rule("poly_contact_diffusion_space")]
    if kit.layer_list(kind, "implant") and kit.rule("poly_contact_implant_space") > 0:
        limits.append(kit.rule("implant_enclosure") + kit.rule("poly_contact_implant_space"))
    for level in contacts[:-1]:
        _, across = pad_size(kit, level)
        below = inset - level.end_enclosure - level.space
        limits.append((across - first_cut) / 2 - below)
    last = contacts[-1]
    below = inset - last.end_enclosure - last.space
    limits.append(last.cut_size / 2 + last.end_enclosure - first_cut / 2 - below)
    return -kit.snap_up(max(limits))


def mos_row(canvas, kind, w, l, gates, regions, x0, y0, sd_tracks, gate_tracks,
            rail=None, dummies=1, flip=False):
    """One diffusion strip with gate fingers and dummy fingers at both ends.

    gates are (net, tag) per active finger, regions the nets of the diffusions between and around
    them. A dummy's gate is on the rail and both its diffusions are on the net of the row's end, so
    no current flows through it. Source and drain straps go up to sd_tracks[net] (a y, or a function
    of the strap's x giving one) on the first metal, gate straps down to gate_tracks[net]; a dummy
    gate's strap is left to tie(). flip mirrors the row so that gates are contacted on top.
    """
    kit = canvas.kit
    if len(regions) != len(gates) + 1:
        raise ValueError("a row needs one more diffusion region than gates")
    if dummies and rail is None:
        raise ValueError("dummy gates need the rail that turns them off")
    if w < kit.rule("diffusion_width") or l < kit.rule("gate_length"):
        raise ValueError(f"finger of W {w} um and L {l} um is below the kit's minimum")
    w = kit.snap(w)
    l = kit.snap(l)
    left_end, right_end = regions[0], regions[-1]
    all_gates = [(rail, "dummy")] * dummies + list(gates) + [(rail, "dummy")] * dummies
    all_regions = [left_end] * dummies + list(regions) + [right_end] * dummies
    count = len(all_gates)
    pitch = row_pitch(kit, l)
    end = end_width(kit)
    length = row_length(kit, l, count)
    contacts = kit.contacts
    first_metal = contacts[-1]

    def ty(y):
        return y0 + (w - y if flip else y)

    def box(layer, x1, y1, x2, y2):
        return canvas.box(layer, x0 + x1, ty(y1), x0 + x2, ty(y2))

    def strap(x, y_from, y_to):
        half = strap_width(kit) / 2
        canvas.box(first_metal.metal, x - half, y_from, x + half, y_to)

    row = Row(kind=kind, x0=x0, y0=y0, length=length, width=w, flip=flip)
    reach = via_reach(kit)

    # diffusion and implant
    box(kit.role("diffusion"), 0, 0, length, w)
    grow = kit.rule("implant_enclosure")
    for implant in kit.layer_list(kind, "implant"):
        box(implant, -grow, -grow, length + grow, w + grow)

    # source and drain columns
    inset = contact_inset(kit)
    for index, net in enumerate(all_regions):
        if index == 0:
            centre = inset + contacts[0].cut_size / 2
        elif index == count:
            centre = length - inset - contacts[0].cut_size / 2
        else:
            centre = end + (index - 1) * pitch + l + (pitch - l) / 2
        centre = kit.snap(centre)
        for level in contacts:
            _column(canvas, level.cut, x0 + centre, ty(inset), ty(w - inset), level.cut_size, level.cut_space)
            if level is not first_metal:
                half = strip_width(kit, level) / 2
                box(level.metal, centre - half, inset - level.end_enclosure,
                    centre + half, w - inset + level.end_enclosure)
        target = _at(sd_tracks[net], x0 + centre)
        start = ty(inset - first_metal.end_enclosure)
        if (target - start) * (-1 if flip else 1) <= 0:
            raise ValueError(f"track of {net} lies inside the row")
        # a track over the diffusion still needs the strap over every contact of the column
        landing = target + (-reach if flip else reach)
        cover = ty(w - inset + first_metal.end_enclosure)
        strap(x0 + centre, start, min(landing, cover) if flip else max(landing, cover))
        track_via(canvas, x0 + centre, target)
        row.vias.setdefault(net, []).append((x0 + centre, target))

    # gate fingers, contacted on one side
    first_cut = contacts[0].cut_size
    top = gate_contact_top(kit, kind)
    middle = top - first_cut / 2
    pad = max(l, first_cut + 2 * kit.rule("contact_poly_enclosure"))
    poly_end = kit.rule("contact_poly_end_enclosure")
    # magic measures the end cap alone against the poly width
    endcap = max(kit.rule("poly_endcap"), kit.rule("gate_length"))
    gate_centres = []
    for index, (net, tag) in enumerate(all_gates):
        left = end + index * pitch
        centre = kit.snap(left + l / 2)
        gate_centres.append(centre)
        box(kit.role("gate"), left, top + poly_end, left + l, w + endcap)
        box(kit.role("gate"), centre - pad / 2, top - first_cut - poly_end, centre + pad / 2, top + poly_end)
        for level in contacts:
            half = level.cut_size / 2
            box(level.cut, centre - half, middle - half, centre + half, middle + half)
            if level is not first_metal:
                along, across = pad_size(kit, level)
                box(level.metal, centre - along / 2, middle - across / 2, centre + along / 2, middle + across / 2)
        upper = ty(middle + first_metal.cut_size / 2 + first_metal.end_enclosure)
        lower = ty(middle - first_metal.cut_size / 2 - first_metal.end_enclosure)
        if tag == "dummy" and gate_tracks.get(net) is None:
            strap(x0 + centre, lower, upper)
            row.ties.append((net, x0 + centre, lower))
        else:
            target = _at(gate_tracks[net], x0 + centre)
            strap(x0 + centre, target + (reach if flip else -reach), upper)
            track_via(canvas, x0 + centre, target)
            row.vias.setdefault(net, []).append((x0 + centre, target))
        gate_box = (x0 + left, min(ty(0), ty(w)), x0 + left + l, max(ty(0), ty(w)))
        if tag == "dummy":
            diffusion = left_end if index < dummies else right_end
            row.dummies.append((net, diffusion) + gate_box)
        else:
            row.gates.append((net, tag) + gate_box)

    # marker over every poly contact, where the kit has one
    marker = kit.role("poly_contact_marker")
    if marker:
        around = kit.rule("poly_contact_marker_enclosure")
        bottom = top - first_cut - around
        box(marker, gate_centres[0] - first_cut / 2 - around, bottom, gate_centres[-1] + first_cut / 2 + around,
            max(top + around, bottom + kit.rule("poly_contact_marker_width")))

    low = top - first_cut - poly_end
    row.bbox = (x0 - grow, min(ty(low), ty(w + grow)), x0 + length + grow, max(ty(low), ty(w + grow)))
    return row


def _at(track, x):
    return track(x) if callable(track) else track


def tie(canvas, row, y):
    """Carry each dummy gate's strap on the first metal to y, a rail's metal such as a ring side."""
    half = strap_width(canvas.kit) / 2
    metal = canvas.kit.first_metal
    for _, x, start in row.ties:
        canvas.box(metal, x - half, start, x + half, y)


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


def ring_width(kit):
    return kit.snap_up(kit.contacts[0].cut_size + 2 * kit.rule("contact_tap_enclosure"))


def _tap_contacts(canvas, x1, y1, x2, y2, spacing=None):
    for level in canvas.kit.contacts:
        canvas.cuts(level.cut, x1, y1, x2, y2, level.cut_size, max(spacing or 0.0, level.cut_space))


def guard_ring(canvas, kind, x1, y1, x2, y2, spacing=None):
    """Closed ring of the body tap of `kind` devices around a box, contacted up to the first metal.

    The ring carries the kind's tap implants and sits in its wells. spacing, where given, spreads
    the contacts. Returns the ring's outer box and its width.
    """
    kit = canvas.kit
    contact = kit.contacts[0].cut_size
    width = ring_width(kit)
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    grow = kit.rule("implant_enclosure")
    for side in sides:
        canvas.box(kit.role("tap_diffusion"), *side)
        for level in kit.contacts:
            canvas.box(level.metal, *side)
        for implant in kit.layer_list(kind, "tap_implant"):
            canvas.box(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)
    well = kit.rule("well_enclosure")
    for layer in kit.layer_list(kind, "well"):
        canvas.box(layer, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # contacts along the sides, clear of the corners
    inset = kit.rule("contact_tap_enclosure")
    for horizontal in sides[:2]:
        _tap_contacts(canvas, horizontal[0] + width, horizontal[1] + (width - contact) / 2,
                      horizontal[2] - width, horizontal[1] + (width + contact) / 2, spacing)
    for vertical in sides[2:]:
        _tap_contacts(canvas, vertical[0] + (width - contact) / 2, vertical[1] + inset,
                      vertical[0] + (width + contact) / 2, vertical[3] - inset, spacing)
    return outer, width


def tap_stripe(canvas, kind, x1, x2, y, spacing=None):
    """Tap strip across a ring, contacted up to the first metal and joined to the ring at both ends."""
    kit = canvas.kit
    contact = kit.contacts[0].cut_size
    width = ring_width(kit)
    bottom, top = y - width / 2, y + width / 2
    canvas.box(kit.role("tap_diffusion"), x1, bottom, x2, top)
    for level in kit.contacts:
        canvas.box(level.metal, x1, bottom, x2, top)
    grow = kit.rule("implant_enclosure")
    for implant in kit.layer_list(kind, "tap_implant"):
        canvas.box(implant, x1 - grow, bottom - grow, x2 + grow, top + grow)
    _tap_contacts(canvas, x1 + width, y - contact / 2, x2 - width, y + contact / 2, spacing)
    return (x1, bottom, x2, top)


def route(canvas, rows, columns, top=None):
    """Tracks on the metal above the first through every via of a net, and columns one metal higher.

    columns maps a net to [(side, index)] with side "left" or "right" of the rows; a net with a column
    has every track carried to it. A column runs from the net's lowest track to its highest, or up to
    `top` when the upper half is drawn by turning this one about a centre at that height.
    Returns the boxes drawn, {net: [box]} and {net + ":column": [box]}, and their extent.
    """
    kit = canvas.kit
    track, column, pitch = kit.choice("track_width"), kit.choice("column_width"), kit.choice("column_pitch")
    clearance = kit.choice("ring_clearance")
    tracks = {}
    for row in rows:
        for net, vias in row.vias.items():
            for x, y in vias:
                tracks.setdefault(net, {}).setdefault(y, []).append(x)
    left = min(row.bbox[0] for row in rows)
    right = max(row.bbox[2] for row in rows)
    column_x = {}
    for net, places in columns.items():
        if net not in tracks:
            raise ValueError(f"a column is planned for {net}, which has no track")
        for side, index in places:
            if side == "left":
                x = left - clearance / 2 - pitch * (index + 1)
            elif side == "right":
                x = right + clearance / 2 + pitch * (index + 1)
            else:
                raise ValueError(f"column side must be left or right, not {side!r}")
            column_x.setdefault(net, []).append(kit.snap(x))

    up = kit.routing(1)
    margin = up.cut_size / 2 + up.end_enclosure
    placed = {}
    for net, by_y in tracks.items():
        for y, xs in by_y.items():
            x1, x2 = min(xs) - margin, max(xs) + margin
            # a track of one via can fall short of the metal's least area
            short = up.area / track - (x2 - x1)
            if short > 1e-9:
                grow = kit.snap_up(short / 2)
                x1, x2 = x1 - grow, x2 + grow
            for x in column_x.get(net, []):
                x1, x2 = min(x1, x - column / 2), max(x2, x + column / 2)
                column_via(canvas, x, y, column)
            placed.setdefault(net, []).append(canvas.box(up.metal, x1, y - track / 2, x2, y + track / 2))
    level = kit.routing(2)
    reach = level.cut_size / 2 + level.end_enclosure
    for net, xs in column_x.items():
        ys = sorted(tracks[net])
        high = ys[-1] + reach if top is None else top
        for x in xs:
            placed.setdefault(net + ":column", []).append(
                canvas.box(level.metal, x - column / 2, ys[0] - reach, x + column / 2, high))

    boxes = [box for group in placed.values() for box in group] + [row.bbox for row in rows]
    extent = (min(box[0] for box in boxes), min(box[1] for box in boxes),
              max(box[2] for box in boxes), max(box[3] for box in boxes))
    return placed, extent


def mim_array(canvas, pattern, side, nets, x0, y0):
    """Square MIM units in rows; pattern holds 'A' or 'B' per unit, nets maps each to (top, bottom).

    Each row has its top plates' buses on one side and its bottom plates' buses on the other, on the
    top and bottom-plate metals over each other, and alternate rows are mirrored so that neighbouring
    rows share a bus. Returns the top-metal spines: {net: box}.
    """
    kit = canvas.kit
    if side < kit.rule("mim_width"):
        raise ValueError(f"a MIM unit of {side} um is below the kit's {kit.rule('mim_width')} um")
    if side > kit.rule("mim_side_max") + 1e-9:
        raise ValueError(f"a MIM unit of {side} um is over the kit's {kit.rule('mim_side_max')} um a side "
                         f"({kit.rule_name('mim_side_max')})")
    mim = kit.devices["mim"]
    bottom_metal, top_metal = mim["bottom"], mim["top"]
    joint = kit.level(top_metal)
    enclose = kit.rule("mim_bottom_enclosure")
    # the top metal covers each MIM, so a bus keeps the top metal's own spacing from it too
    clear = max(kit.rule("mim_bottom_space"), joint.space)
    extra = kit.choice("mim_margin")
    gap = kit.snap_up(max(kit.rule("mim_space") - 2 * enclose, clear + extra))
    bus = kit.choice("mim_bus_width")
    spine = kit.choice("mim_spine_width")
    tab = kit.choice("mim_tab_width")
    overlap = kit.choice("mim_tab_overlap")
    plate = side + 2 * enclose
    channel = 2 * (clear - enclose) + bus
    pitch_x = plate + gap
    pitch_y = plate + channel
    columns = len(pattern[0])
    rows = len(pattern)
    margin = clear + extra
    left_spine = (x0, x0 + spine)
    first_x = x0 + spine + margin
    last_x = first_x + (columns - 1) * pitch_x + plate
    right_spine = (last_x + margin, last_x + margin + spine)
    top_net, bottom_net = nets["A"][0], nets["A"][1]

    channel_nets = [top_net if index % 2 == 0 else bottom_net for index in range(rows + 1)]

    def channel_y(index):
        return y0 + index * pitch_y + bus / 2

    cut = kit.rule("mim_cut_size")
    inner = max(kit.rule("mim_cut_enclosure"), joint.enclosure) + extra / 2
    for row_index, row in enumerate(pattern):
        plate_bottom = y0 + bus + (clear - enclose) + row_index * pitch_y
        below = channel_nets[row_index]
        for column_index, unit in enumerate(row):
            top, bottom = nets[unit]
            px = first_x + column_index * pitch_x
            canvas.box(bottom_metal, px, plate_bottom, px + plate, plate_bottom + plate)
            cx1, cy1 = px + enclose, plate_bottom + enclose
            canvas.box(mim["mim"], cx1, cy1, cx1 + side, cy1 + side)
            canvas.cuts(mim["cut"], cx1 + inner, cy1 + inner, cx1 + side - inner, cy1 + side - inner,
                        cut, kit.choice("mim_cut_gap"))
            canvas.box(top_metal, cx1, cy1, cx1 + side, cy1 + side)
            mid = px + plate / 2

            # top plate tab on the top metal, bottom plate tab on the bottom metal, each to its net's channel
            top_channel = row_index if below == top else row_index + 1
            bottom_channel = row_index if below == bottom else row_index + 1
            if top_channel == bottom_channel:
                raise ValueError("a unit's plates would share a channel")
            top_y = channel_y(top_channel)
            if top_channel == row_index:
                canvas.box(top_metal, mid - tab / 2, top_y, mid + tab / 2, cy1 + overlap)
            else:
                canvas.box(top_metal, mid - tab / 2, cy1 + side - overlap, mid + tab / 2, top_y)
            bottom_y = channel_y(bottom_channel)
            if bottom_channel == row_index:
                canvas.box(bottom_metal, mid - tab / 2, bottom_y, mid + tab / 2, plate_bottom + overlap)
            else:
                canvas.box(bottom_metal, mid - tab / 2, plate_bottom + plate - overlap, mid + tab / 2, bottom_y)

    spines = {top_net: left_spine, bottom_net: right_spine}
    height = rows * pitch_y + bus
    space = joint.space + extra
    inset = 2 * extra
    for index, net in enumerate(channel_nets):
        yc = channel_y(index)
        own = spines[net]
        other = spines[bottom_net if net == top_net else top_net]
        if own[0] < other[0]:
            x1, x2 = own[0], other[0] - space
        else:
            x1, x2 = other[1] + space, own[1]
        canvas.box(top_metal, x1, yc - bus / 2, x2, yc + bus / 2)

        # bottom-metal bus under it, joined at both ends, clear of the spines
        low = x1 + (spine if own[0] < other[0] else inset)
        high = x2 - (inset if own[0] < other[0] else spine)
        canvas.box(bottom_metal, low, yc - bus / 2, high, yc + bus / 2)
        edge = max(joint.below_end_enclosure, joint.end_enclosure)
        window = joint.cut_size + 2 * edge
        for end_x in (low + edge, high - edge - window):
            canvas.cuts(joint.cut, end_x, yc - bus / 2 + edge, end_x + window, yc + bus / 2 - edge,
                        joint.cut_size, joint.cut_space)
    return {net: canvas.box(top_metal, sx1, y0, sx2, y0 + height) for net, (sx1, sx2) in spines.items()}


def mim_stack_strip(kit):
    """How far the lower MIM of a stacked unit runs past the upper one, for the row of its vias."""
    extra = kit.choice("mim_margin")
    joint = kit.level(kit.devices["mim"]["top"])
    return kit.snap_up(kit.rule("mim_upper_lower_cut_space") + kit.rule("mim_cut_size")
                       + max(kit.rule("mim_cut_enclosure"), joint.enclosure) + extra)


def mim_stack_check(kit, side):
    """Refuse a stacked unit whose upper MIM side is below either MIM's width or whose lower MIM is too long."""
    widest = max(("mim_width", "mim_upper_width"), key=kit.rule)
    if side < kit.rule(widest):
        raise ValueError(f"a stacked MIM unit of {side} um is below the kit's {kit.rule(widest)} um "
                         f"({kit.rule_name(widest)})")
    longest = round(side + mim_stack_strip(kit), 6)
    limit = kit.rule("mim_stack_side_max")
    if longest > limit + 1e-9:
        raise ValueError(f"a stacked MIM unit of {side} um has a lower MIM {longest} um long, over the kit's "
                         f"{limit} um ({kit.rule_name('mim_stack_side_max')})")
    return longest


def mim_stack_array(canvas, pattern, side, nets, x0, y0):
    """Stacked MIM units in rows; pattern holds 'A' or 'B' per unit, nets maps each to (outer, middle).

    A unit is the upper MIM over the lower one in one footprint: the lower MIM's bottom plate and the
    upper MIM's top metal are the outer net, the metal between them the middle net. The lower MIM runs
    past the upper one on the side of its middle net's channel, where its vias lie. Each channel holds
    one net on all three metals, joined at that net's spine on the top metal. Returns the spines.
    """
    kit = canvas.kit
    longest = mim_stack_check(kit, side)
    lower, upper = kit.devices["mim"], kit.mim_upper
    bottom_metal, middle_metal, top_metal = lower["bottom"], lower["top"], upper["top"]
    lower_joint, upper_joint = kit.level(middle_metal), kit.level(top_metal)
    extra = kit.choice("mim_margin")
    enclose = max(kit.rule("mim_bottom_enclosure"), kit.rule("mim_upper_bottom_enclosure"))
    clear = max(kit.rule("mim_bottom_space"), kit.rule("mim_upper_bottom_space"))
    top_space = upper_joint.space
    strip = longest - side
    bus = kit.choice("mim_bus_width")
    top_bus = kit.snap_up(max(bus, upper_joint.width, upper_joint.cut_size + 2 * upper_joint.enclosure))
    spine = max(kit.choice("mim_spine_width"), top_bus)
    tab = kit.choice("mim_tab_width")
    overlap = kit.choice("mim_tab_overlap")

    # a channel's bus must clear the plates of the other net on every metal
    plate_gap = max(clear - enclose, kit.rule("mim_space"), kit.rule("mim_upper_space"))
    channel = kit.snap_up(max(2 * plate_gap + bus, 2 * (top_space - enclose - strip) + top_bus))
    gap = kit.snap_up(max(clear, top_space - 2 * enclose) + extra)
    margin = kit.snap_up(max(clear, top_space - enclose) + extra)
    end_space = kit.snap_up(max(top_space, plate_gap) + extra)
    plate_x = side + 2 * enclose
    plate_y = longest + 2 * enclose
    pitch_x = plate_x + gap
    pitch_y = plate_y + channel
    columns = len(pattern[0])
    rows = len(pattern)
    left_spine = (x0, x0 + spine)
    first_x = x0 + spine + margin
    last_x = first_x + (columns - 1) * pitch_x + plate_x
    right_spine = (last_x + margin, last_x + margin + spine)
    first_net, second_net = nets["A"]
    channel_nets = [first_net if index % 2 == 0 else second_net for index in range(rows + 1)]

    def channel_y(index):
        return y0 + top_bus / 2 + index * pitch_y

    lower_cut = kit.rule("mim_cut_size")
    lower_gap = kit.rule("mim_upper_lower_cut_space") + extra / 2
    lower_inner = max(kit.rule("mim_cut_enclosure"), lower_joint.enclosure) + extra / 2
    upper_inner = max(kit.rule("mim_upper_cut_enclosure"), upper_joint.enclosure) + extra / 2
    upper_gap = max(upper_joint.cut_space, kit.choice("mim_cut_gap"))
    for row_index, row in enumerate(pattern):
        below, above = channel_nets[row_index], channel_nets[row_index + 1]
        plate_bottom = channel_y(row_index) + channel / 2
        plate_top = plate_bottom + plate_y
        for column_index, unit in enumerate(row):
            outer, middle = nets[unit]
            if {outer, middle} != {below, above}:
                raise ValueError(f"unit {unit} on {outer} and {middle} has no channel of its own between "
                                 f"{below} and {above}")
            strip_up = middle == above
            px = first_x + column_index * pitch_x
            for metal in (bottom_metal, middle_metal):
                canvas.box(metal, px, plate_bottom, px + plate_x, plate_top)
            x1, x2 = px + enclose, px + enclose + side
            canvas.box(lower["mim"], x1, plate_bottom + enclose, x2, plate_top - enclose)
            if strip_up:
                y1 = plate_bottom + enclose
                cut_y = y1 + side + lower_gap
            else:
                y1 = plate_top - enclose - side
                cut_y = y1 - lower_gap - lower_cut
            y2 = y1 + side

            # lower MIM's vias along its free edge, none under the upper MIM
            canvas.cuts(lower["cut"], x1 + lower_inner, cut_y, x2 - lower_inner, cut_y + lower_cut,
                        lower_cut, kit.choice("mim_cut_gap"))
            canvas.box(upper["mim"], x1, y1, x2, y2)
            canvas.cuts(upper["cut"], x1 + upper_inner, y1 + upper_inner, x2 - upper_inner, y2 - upper_inner,
                        upper_joint.cut_size, upper_gap)

            # the top metal reaches its channel over the unit's whole width, because a tab would leave
            # notches beside it narrower than the top metal's spacing
            mid = px + plate_x / 2
            if strip_up:
                outer_y, middle_y = channel_y(row_index), channel_y(row_index + 1)
                canvas.box(top_metal, x1, outer_y, x2, y2)
                canvas.box(bottom_metal, mid - tab / 2, outer_y, mid + tab / 2, plate_bottom + overlap)
                canvas.box(middle_metal, mid - tab / 2, plate_top - overlap, mid + tab / 2, middle_y)
            else:
                outer_y, middle_y = channel_y(row_index + 1), channel_y(row_index)
                canvas.box(top_metal, x1, y1, x2, outer_y)
                canvas.box(bottom_metal, mid - tab / 2, plate_top - overlap, mid + tab / 2, outer_y)
                canvas.box(middle_metal, mid - tab / 2, middle_y, mid + tab / 2, plate_bottom + overlap)

    spines = {first_net: left_spine, second_net: right_spine}
    height = rows * pitch_y + top_bus
    window = lower_joint.cut_size + 2 * lower_joint.below_end_enclosure
    for index, net in enumerate(channel_nets):
        yc = channel_y(index)
        own = spines[net]
        other = spines[second_net if net == first_net else first_net]
        if own[0] < other[0]:
            outside, inside, far = own[0], own[1], other[0] - end_space
            joint_x = inside + lower_joint.below_end_enclosure
        else:
            outside, inside, far = own[1], own[0], other[1] + end_space
            joint_x = inside - lower_joint.below_end_enclosure - window
        canvas.box(top_metal, outside, yc - top_bus / 2, far, yc + top_bus / 2)
        canvas.box(middle_metal, outside, yc - bus / 2, far, yc + bus / 2)
        canvas.box(bottom_metal, inside, yc - bus / 2, far, yc + bus / 2)

        # each bus meets the top metal under its own spine and the bottom metal beside it
        canvas.box(middle_metal, own[0], yc - top_bus / 2, own[1], yc + top_bus / 2)
        inset = max(upper_joint.below_enclosure, upper_joint.enclosure)
        canvas.cuts(upper_joint.cut, own[0] + inset, yc - top_bus / 2 + inset, own[1] - inset,
                    yc + top_bus / 2 - inset, upper_joint.cut_size, upper_joint.cut_space)
        edge = lower_joint.below_end_enclosure
        canvas.cuts(lower_joint.cut, joint_x, yc - bus / 2 + edge, joint_x + window, yc + bus / 2 - edge,
                    lower_joint.cut_size, lower_joint.cut_space)
    return {net: canvas.box(top_metal, sx1, y0, sx2, y0 + height) for net, (sx1, sx2) in spines.items()}
