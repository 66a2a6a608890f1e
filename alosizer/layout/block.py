import math
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as kdb

from ..netlist import Device
from .canvas import Canvas, new_layout
from .primitives import (Row, column_via, guard_ring, mim_array, mos_row, ring_width, row_length, tap_stripe,
                         via_reach)

# nets of the half drawn on the left and their images on the right; any other net, except the
# numbered nodes of a chain below one of these, is shared by both halves
LEFT = {"inp": "inn", "ga": "gb", "fa": "fb", "sa": "sb", "nn": "np", "outn": "outp", "pn": "pp",
        "la": "lb", "qa": "qb_load", "e3": "e1", "e4": "e2"}
# a device of a mirrored pair is drawn on the left when it touches one of these
ANCHORS = ("inp", "fa", "sa", "outn", "la", "qa", "e3", "e4")
CLOCKS = ("clk", "clkb", "clkd", "clke", "clm", "clmb", "cls", "clsb", "ph1", "ph2", "ph1b", "ph2b")

# Levels from the bottom up, each a row of columns in their own guard rings that share the level's
# track channels: (name, transistor type, ring net, [(side, [(role, share)])], placement, rows).
# Fingers on the "half" side are drawn left of the axis and mirrored, "centre" ones once; share is
# the part of a role's fingers there, None the rest. An "axis" column fills the level about the
# axis; "centre" columns form a block about it, "paired" ones flank the block and are mirrored,
# "side" ones go outward, and a "stacked" one sits over the column before it.
FLOORPLAN = [
    [("bias_n", "nmos", "vss", [("centre", [("mirror_n", None), ("bias_n", None)])], "side", 2),
     ("input_chopper", "nmos", "vss", [("half", [("switch_in", None)])], "paired", 1),
     ("clock_n", "nmos", "vss", [("centre", [("logic_n", None)])], "centre", 1),
     ("clock_p", "pmos", "vdd", [("centre", [("logic_p", None)])], "stacked", 1),
     ("bias_p", "pmos", "vdd", [("centre", [("mirror_p", None), ("bias_p", None)])], "side", 2)],
    [("input_pair", "pmos", "tail", "pair", "axis", None)],
    [("folding", "nmos", "vss", [("half", [("cascode_n", None), ("switch_n", None), ("sink_cascode", None),
                                          ("sink", None)])], "axis", None)],
    [("common_mode_caps", "mim", None, None, "paired", None),
     ("cmfb", "nmos", "vss", [("half", [("cmfb_degeneration", None), ("cmfb_tail", None), ("cmfb_pair", None)])],
      "axis", None)],
    [("tail", "pmos", "vdd", [("half", [("tail", None)])], "paired", 2),
     ("loads", "pmos", "vdd", [("half", [("cascode_p", None), ("load_cascode", None), ("switch_p", None),
                                         ("load", None), ("cmfb_diode", None)])], "axis", None)],
]

STRIP_GAP = 0.8          # between the implant edges of neighbouring strips
AXIS_GAP = 0.8           # between a left strip and its image
BAND_GAP = 0.4           # between the strap ends of neighbouring channels
CLEARANCE = 0.4          # from a column's devices and straps to its ring
GATE_FIRST = 0.7         # first gate track from the diffusion's gate edge
SOURCE_FIRST = 0.4       # first source and drain track from the diffusion's other edge
SAME_GAP = 0.8           # between rings in no well
# between rings where either lies in a well: two well enclosures and the kit's well spacing
# (1.27 um on SKY130), which the kit file does not carry yet
WELL_GAP = 2.0
MIM_GAP = 3.0            # around a MIM array, over the bottom plate's spacing to other metal
LANE_PITCH = 0.9
# the extraction couples shapes this far apart (sidehalo and fringeshieldhalo of Magic's SKY130
# tech), so mirrored columns keep this far from columns that are not mirrored
HALO = 8.5
TRACK_PITCH = 0.5        # tracks of the kit's width with the second metal's spacing and more
SPACE = 0.3              # between two pieces of track in one slot
SHORTEST_PIECE = 3       # fingers of the smallest piece a strip is split into
# rings and stripes are contacted every few um rather than at the least pitch: the extraction
# puts a node at each contact, and dense ones made the rc netlist of the block ten times larger
TAP_CONTACT_SPACING = 5.0
# farthest diffusion from a tap contact, under the kit's latch-up distance (15 um on SKY130)
TAP_REACH = 14.5


def mirror_net(net):
    for left, right in LEFT.items():
        for one, other in ((left, right), (right, left)):
            if net == one:
                return other
            if net.startswith(one + "_") and net[len(one) + 1:].isdigit():
                return other + net[len(one):]
    return net


def is_left(net):
    return mirror_net(net) != net and any(net == left or net.startswith(left + "_") for left in LEFT)


def _anchored(net):
    return any(net == anchor or (net.startswith(anchor + "_") and net[len(anchor) + 1:].isdigit())
               for anchor in ANCHORS)


def signature(kind, w, l, d, g, s, b):
    return (kind, round(w, 6), round(l, 6), g, tuple(sorted((d, s))), b)


def device_signature(device):
    pins, params = device.pins, device.params
    return signature(device.kind, params["W"], params["L"], pins["d"], pins["g"], pins["s"], pins["b"])


def mirror_signature(sig):
    kind, w, l, g, ends, b = sig
    return (kind, w, l, mirror_net(g), tuple(sorted(mirror_net(net) for net in ends)), mirror_net(b))


def sides(cell):
    """Each transistor's side: left, right (drawn as the left one's image) or shared."""
    by_signature = {}
    for device in cell.devices:
        if device.kind != "mim":
            by_signature.setdefault(device_signature(device), []).append(device)
    found = {}
    for device in cell.devices:
        if device.kind == "mim":
            continue
        own = device_signature(device)
        image = mirror_signature(own)
        if image == own:
            found[device.name] = "shared"
            continue
        partners = by_signature.get(image, [])
        if len(partners) != 1 or partners[0].params["mult"] != device.params["mult"]:
            raise ValueError(f"device {device.name} has no single mirror image in cell {cell.name}")
        left = any(_anchored(net) for net in device.pins.values())
        right = any(_anchored(net) for net in partners[0].pins.values())
        if left == right:
            raise ValueError(f"devices {device.name} and {partners[0].name} cannot be told apart by side")
        found[device.name] = "left" if left else "right"
    return found


def chain(fingers):
    """Fingers (tag, d, g, s) in diffusion strips, each finger sharing a region with the one before."""
    strips, gates, regions = [], [], []
    for index, (tag, d, g, s) in enumerate(fingers):
        if regions and regions[-1] in (d, s):
            gates.append((g, tag))
            regions.append(s if regions[-1] == d else d)
            continue
        if gates:
            strips.append((gates, regions))
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        first, second = s, d
        if following is not None and d not in (following[1], following[3]) and s in (following[1], following[3]):
            first, second = d, s
        gates, regions = [(g, tag)], [first, second]
    if gates:
        strips.append((gates, regions))
    return strips


def ordered(fingers):
    """The fingers reordered so that each shares a net with the one before wherever it can."""
    remaining = list(fingers)
    result, end = [], None
    while remaining:
        pick = next((index for index, finger in enumerate(remaining) if end in (finger[1], finger[3])), 0)
        tag, d, g, s = remaining.pop(pick)
        if end == s:
            d, s = s, d
        elif end != d and not any(s in (other[1], other[3]) for other in remaining):
            d, s = s, d
        end = s
        result.append((tag, d, g, s))
    return result


def pair_pattern(count):
    """Tags of one row of the pair: count fingers, half of each device, which read backwards are the
    same with the devices exchanged. With count a multiple of 4 the fingers come in twos around
    shared drains and the row ends on sources; otherwise a lone finger at each end ends it on a drain."""
    if count < 2 or count % 2:
        raise ValueError(f"the pair needs an even finger count of at least 2 per device, not {count}")
    if count % 4 == 0:
        first = "".join("AA" if index % 2 == 0 else "BB" for index in range(count // 4))
    else:
        first = "A" + "".join("BB" if index % 2 == 0 else "AA" for index in range((count - 2) // 4))
    swap = {"A": "B", "B": "A"}
    return list(first) + [swap[tag] for tag in reversed(first)]


@dataclass
class Strip:
    kind: str
    w: float
    l: float
    gates: list
    regions: list
    rail: str
    body: str
    side: str
    x0: float = 0.0
    y0: float = 0.0
    flip: bool = False
    row: Row = None
    landings: dict = field(default_factory=dict)


@dataclass
class Channel:
    index: int
    level: int
    drain: bool = False
    width: float = 0.0
    items: list = field(default_factory=list)    # [({(net, piece): (x1, x2)}, slot)]
    count: int = 1
    origin: float = 0.0
    step: float = 0.0

    def y(self, slot):
        return round(self.origin + self.step * slot, 6)

    def slot_y(self, net, x):
        for spans, slot in self.items:
            for (name, _), (low, high) in spans.items():
                if name == net and low <= x <= high:
                    return self.y(slot)
        raise KeyError(f"no track of {net} at {x} in channel {self.index}")


@dataclass
class Band:
    strips: list = field(default_factory=list)
    flip: bool = False
    gate: Channel = None
    drain: Channel = None
    y: float = 0.0
    width: float = 0.0


@dataclass
class Column:
    name: str
    kind: str
    ring: str
    entries: object
    mode: str                 # axis, centre, side, paired, stacked or mim
    rows: object = None
    strips: list = field(default_factory=list)
    bands: list = field(default_factory=list)
    used: float = 0.0         # half width on the axis, else width
    x1: float = 0.0           # inner box of the ring
    x2: float = 0.0
    inner: tuple = ()
    outer: tuple = ()
    mim: dict = field(default_factory=dict)
    first: int = 0            # the level's band where the column's bands begin
    below: object = None      # the column a stacked one sits on


@dataclass
class Level:
    columns: list
    bands: list = field(default_factory=list)
    bottom: float = 0.0
    top: float = 0.0
    stripes: set = field(default_factory=set)     # bands with a tap stripe below them
    stripe_y: dict = field(default_factory=dict)
    splits: dict = field(default_factory=dict)    # band -> (top of the ring below, bottom of the one above)


class Plan:
    """Which fingers each column holds, before any is placed."""

    def __init__(self, kit, cell, floorplan=FLOORPLAN):
        self.kit = kit
        self.cell = cell
        self.side = sides(cell)
        self.devices = {device.name: device for device in cell.devices}
        halves = {role for level in floorplan for _, kind, _, entries, _, _ in level if kind != "mim"
                  and entries != "pair" for where, roles in entries if where == "half" for role, _ in roles}
        self.pool = {"half": {}, "centre": {}}
        for device in cell.devices:
            if device.kind == "mim":
                continue
            mult, side = device.params["mult"], self.side[device.name]
            if side == "left":
                self.pool["half"][device.name] = mult
            elif side == "shared" and device.role in halves:
                self.pool["half"][device.name] = mult // 2
                self.pool["centre"][device.name] = mult % 2
            elif side == "shared":
                self.pool["centre"][device.name] = mult
        self.levels = []
        for level in floorplan:
            columns = []
            for name, kind, ring, entries, mode, rows in level:
                if kind == "mim":
                    columns.append(Column(name, kind, ring, entries, "mim"))
                elif entries == "pair":
                    columns.append(self._pair(name, kind, ring))
                else:
                    halves_here = any(where == "half" for where, _ in entries)
                    if halves_here != (mode in ("axis", "paired")):
                        raise ValueError(f"column {name}: half fingers go on the axis or in paired columns")
                    column = Column(name, kind, ring, entries, mode, rows)
                    column.strips = self._strips(kind, ring, entries)
                    columns.append(column)
            self.levels.append(Level(columns))
        missing = sorted(name for side in self.pool.values() for name, count in side.items() if count)
        if missing:
            raise ValueError(f"the floorplan places no finger of {', '.join(missing)}")

    def _take(self, side, role, share):
        pool = self.pool[side]
        fingers = []
        for device in self.cell.devices:
            if device.kind == "mim" or device.role != role or not pool.get(device.name):
                continue
            whole = device.params["mult"] if self.side[device.name] == "left" else device.params["mult"] // 2
            count = pool[device.name] if share is None else min(pool[device.name], math.ceil(share * whole))
            pool[device.name] -= count
            pins = device.pins
            fingers += [(device.name, pins["d"], pins["g"], pins["s"])] * count
        return fingers

    def _strips(self, kind, ring, entries):
        strips = []
        rail = "vss" if kind == "nmos" else "vdd"
        body = ring if kind == "pmos" else "vss"
        for where, roles in entries:
            fingers = []
            for role, share in roles:
                fingers += self._take(where, role, share)
            by_size = {}
            for finger in fingers:
                params = self.devices[finger[0]].params
                by_size.setdefault((params["W"], params["L"]), []).append(finger)
            for (w, l), same in by_size.items():
                for gates, regions in chain(ordered(same)):
                    strips.append(Strip(kind, w, l, gates, regions, rail, body, where))
        return strips

    def _pair(self, name, kind, ring):
        devices = [device for device in self.cell.devices if device.kind != "mim" and device.role == "pair"]
        if len(devices) != 2:
            raise ValueError("the input pair must be two devices")
        first, second = sorted(devices, key=lambda device: not _anchored(device.pins["d"]))
        count = first.params["mult"]
        if second.params["mult"] != count:
            raise ValueError(f"the pair's devices need equal finger counts, not {count} and {second.params['mult']}")
        source = first.pins["s"]
        if second.pins["s"] != source or first.pins["b"] != source or second.pins["b"] != source:
            raise ValueError("the pair's devices must share their source, which is also their body")
        for device in devices:
            self.pool["half"].pop(device.name, None)
            self.pool["centre"].pop(device.name, None)
        by_tag = {"A": first, "B": second}
        swap = {"A": "B", "B": "A"}
        tags = pair_pattern(count)
        bands = []
        for flip, pattern in ((False, tags), (True, [swap[tag] for tag in tags])):
            regions = [by_tag[pattern[0]].pins["d"] if count % 4 else source]
            gates = []
            for tag in pattern:
                device = by_tag[tag]
                if regions[-1] not in (source, device.pins["d"]):
                    raise ValueError("a pair finger would share a drain with the other device")
                gates.append((device.pins["g"], device.name))
                regions.append(device.pins["d"] if regions[-1] == source else source)
            bands.append([Strip(kind, first.params["W"], first.params["L"], gates, regions, "vdd", source, "centre")])
        column = Column(name, kind, ring, "pair", "axis")
        column.bands = bands
        return column


def split(strip, count):
    """The first count fingers of a strip, and the rest."""
    head = Strip(strip.kind, strip.w, strip.l, strip.gates[:count], strip.regions[:count + 1], strip.rail,
                 strip.body, strip.side)
    tail = Strip(strip.kind, strip.w, strip.l, strip.gates[count:], strip.regions[count:], strip.rail,
                 strip.body, strip.side)
    return head, tail


class Block:
    """The whole integrator: placement, tracks, spines, rings and MIMs."""

    def __init__(self, kit, cell, floorplan=FLOORPLAN):
        self.kit = kit
        self.cell = cell
        self.plan = Plan(kit, cell, floorplan)
        self.levels = self.plan.levels
        self.track = kit.choice("track_width")
        self.pitch = TRACK_PITCH
        self.column = kit.choice("column_width")
        self.reach1 = via_reach(kit)
        self.reach2 = kit.routing(2).cut_size / 2 + kit.routing(1).below_end_enclosure
        self.edge1 = kit.routing(1).cut_size / 2 + kit.routing(1).end_enclosure
        self.grow = kit.rule("implant_enclosure")
        self.ring = ring_width(kit)
        self.mim = self._mims()
        self._place()
        self._channels()
        self._lanes()
        self._slots()
        self._stack()
        self._cint()

    # the MIM devices
    def _mims(self):
        caps = [device for device in self.cell.devices if device.kind == "mim"]
        floating = [device for device in caps if mirror_net(device.pins["c1"]) != device.pins["c1"]]
        tops = {device.pins["c0"] for device in floating}
        if len(floating) != 2 or tops != {device.pins["c1"] for device in floating}:
            raise ValueError("the integrating capacitor must be two antiparallel halves")
        first, second = floating
        if (first.params["W"], first.params["MF"]) != (second.params["W"], second.params["MF"]):
            raise ValueError("the integrating capacitor's halves differ")
        return {"floating": floating, "grounded": [device for device in caps if device not in floating]}

    def grounded(self):
        found = [device for device in self.mim["grounded"] if is_left(device.pins["c0"])]
        images = [device for device in self.mim["grounded"] if mirror_net(device.pins["c0"]) in
                  {left.pins["c0"] for left in found}]
        if len(found) != 1 or len(images) != 1 or len(self.mim["grounded"]) != 2:
            raise ValueError("the grounded capacitors must be one on each output")
        device, image = found[0], images[0]
        if (device.params["W"], device.params["MF"], device.pins["c1"]) != (
                image.params["W"], image.params["MF"], image.pins["c1"]):
            raise ValueError("the grounded capacitors differ")
        return device

    def array_size(self, side, columns, rows):
        kit = self.kit
        enclose = kit.rule("mim_bottom_enclosure")
        clear = kit.rule("mim_bottom_space")
        extra = kit.choice("mim_margin")
        gap = kit.snap_up(max(kit.rule("mim_space") - 2 * enclose, clear + extra))
        plate = side + 2 * enclose
        channel = 2 * (clear - enclose) + kit.choice("mim_bus_width")
        width = 2 * kit.choice("mim_spine_width") + 2 * (clear + extra) + (columns - 1) * (plate + gap) + plate
        height = rows * (plate + channel) + kit.choice("mim_bus_width")
        return round(width, 6), round(height, 6)

    # placement along x
    def _size(self, strip):
        return row_length(self.kit, strip.l, len(strip.gates) + 2) + 2 * self.grow

    def _need(self, strip, axis):
        """Half width a strip takes in a band: a centre strip on the axis takes half its length."""
        size = self._size(strip) + STRIP_GAP
        return size / 2 if axis and strip.side == "centre" else size

    def _least_capacity(self, strips, axis):
        """The narrowest band that holds the shortest piece of every strip."""
        base = AXIS_GAP / 2 if axis else 0.0
        return base + max((self._need(split(strip, min(SHORTEST_PIECE, len(strip.gates)))[0], axis)
                           for strip in strips), default=0.0)

    def _pack(self, strips, capacity, axis):
        """Strips in bands of at most capacity (half width on the axis), the widest first, split to fill."""
        queue = sorted(strips, key=lambda strip: (-strip.w, -self._size(strip)))
        bands = []

        def need(strip):
            return self._need(strip, axis)

        def fits(strip, room):
            count = len(strip.gates)
            while count and need(split(strip, count)[0]) > room + 1e-9:
                count -= 1
            return count

        while queue:
            strip = queue.pop(0)
            band = next((band for band in bands if band[1] + need(strip) <= capacity + 1e-9), None)
            if band is not None:
                band[0].append(strip)
                band[1] += need(strip)
                continue
            roomiest = max(bands, key=lambda band: capacity - band[1], default=None)
            count = fits(strip, capacity - roomiest[1]) if roomiest else 0
            if count >= SHORTEST_PIECE and len(strip.gates) - count >= SHORTEST_PIECE:
                head, rest = split(strip, count)
                roomiest[0].append(head)
                roomiest[1] += need(head)
                queue.insert(0, rest)
                continue
            base = (AXIS_GAP / 2 if axis else 0.0)
            count = fits(strip, capacity - base)
            if count == 0:
                raise ValueError(f"a finger of {strip.gates[0][1]} does not fit a band of {capacity:.1f} um")
            if count < len(strip.gates):
                strip, rest = split(strip, count)
                queue.insert(0, rest)
            bands.append([[strip], base + need(strip)])
        bands.sort(key=lambda band: -max(strip.w for strip in band[0]))
        return [band[0] for band in bands]

    def _arrange(self, bands, axis):
        """x of every strip: on the axis the centre strips in the middle and the half ones outward."""
        used = 0.0
        for band in bands:
            centre = [strip for strip in band if strip.side == "centre"]
            half = [strip for strip in band if strip.side == "half"]
            if axis:
                # a chopper's strip holds both sides' nets; beside the axis its crossing is shortest
                half.sort(key=lambda strip: not any(mirror_net(net) in strip.regions for net in strip.regions
                                                     if mirror_net(net) != net))
                total = sum(self._size(strip) for strip in centre) + STRIP_GAP * max(0, len(centre) - 1)
                x = -total / 2
                for strip in centre:
                    strip.x0 = self.kit.snap(x + self.grow)
                    x += self._size(strip) + STRIP_GAP
                right = -(total / 2 + STRIP_GAP) if centre else -AXIS_GAP / 2
                for strip in half:
                    strip.x0 = self.kit.snap(right - self._size(strip) + self.grow)
                    right = strip.x0 - self.grow - STRIP_GAP
                edge = max([total / 2] + [-(strip.x0 - self.grow) for strip in half])
            else:
                x = 0.0
                for strip in band:
                    strip.x0 = self.kit.snap(x + self.grow)
                    x += self._size(strip) + STRIP_GAP
                edge = x - STRIP_GAP
            used = max(used, edge)
        return used

    def _natural(self, column):
        """The narrowest width that holds a side column in its rows."""
        longest = max(self._size(split(strip, min(SHORTEST_PIECE, len(strip.gates)))[0]) for strip in column.strips)
        total = sum(self._size(strip) + STRIP_GAP for strip in column.strips)
        rows = column.rows or 1
        width = max(longest + STRIP_GAP, total / rows)
        while True:
            bands = self._pack(column.strips, width, axis=False)
            if len(bands) <= rows:
                return width
            width *= 1.05

    def _place(self):
        pair = [column for level in self.levels for column in level.columns if column.entries == "pair"]
        for column in pair:
            column.used = self._arrange(column.bands, axis=True)
        self.limit = max([column.used + CLEARANCE + self.ring for column in pair], default=0.0)
        for level in self.levels:
            columns = level.columns
            axis = [column for column in columns if column.mode == "axis"]
            if len(axis) > 1:
                raise ValueError("a level holds at most one column on the axis")
            for column in columns:
                if column.mode == "mim":
                    device = self.grounded()
                    width, height = self.array_size(device.params["W"], device.params["MF"], 1)
                    column.mim = {"device": device, "width": width, "height": height}
                    column.used = width
                elif column.mode in ("side", "paired", "centre", "stacked"):
                    width = self._natural(column)
                    column.bands = self._pack(column.strips, width, False)
                    column.used = self._arrange(column.bands, axis=False)
            for index, column in enumerate(columns):
                if column.mode == "stacked":
                    below = columns[index - 1] if index else None
                    if below is None or below.mode not in ("centre", "side", "paired"):
                        raise ValueError(f"column {column.name} has no column to stack on")
                    column.below = below
                    column.first = below.first + len(below.bands)
                    below.used = column.used = max(below.used, column.used)
            columns = [column for column in columns if column.mode != "stacked"]
            axis = [column for column in columns if column.mode == "axis"]
            block = [index for index, column in enumerate(columns) if column.mode in ("axis", "centre")]
            first = block[0] if block else len(columns)
            last = block[-1] if block else len(columns) - 1
            centre = columns[first:last + 1]
            left = [column for column in columns[:first] if column.mode not in ("paired", "mim")]
            paired = [column for column in columns[:first] if column.mode in ("paired", "mim")]
            right = columns[last + 1:]
            if any(column.mode in ("paired", "mim") for column in right):
                raise ValueError("paired columns are listed left of the centre")
            inner = next((column for column in centre if not self._mirrored(column)), centre[0] if centre else None)
            beside = self._outward(level, inner, paired) + max(
                self._outward(level, paired[-1] if paired else inner, left),
                self._outward(level, paired[-1] if paired else inner, right)) if inner is not None else 0.0
            if axis and axis[0].entries != "pair":
                others = sum(self._outer(column) + self._gap(column, level) for column in centre
                             if column is not axis[0])
                # the pair's width sets the band, unless a strip's shortest piece is wider: then the
                # block widens to it, so that every sizing is drawn (the closest design is written)
                capacity = max(self.limit - beside - others / 2 - self.ring - CLEARANCE,
                               self._least_capacity(axis[0].strips, axis=True))
                axis[0].bands = self._pack(axis[0].strips, capacity, axis=True)
                axis[0].used = self._arrange(axis[0].bands, axis=True)
            self._columns_x(level, centre, paired, left, right)
            for column in level.columns:
                if column.mode == "stacked":
                    self._set_x(column, column.below.outer[0])
        self.half_width = max(max(-column.outer[0], column.outer[2]) for level in self.levels
                              for column in level.columns)

    def _outer(self, column):
        if column.mode == "mim":
            return column.used
        if column.mode == "axis":
            return 2 * (column.used + CLEARANCE + self.ring)
        return column.used + 2 * (CLEARANCE + self.ring)

    def _gap(self, column, level):
        if column.mode == "mim":
            return MIM_GAP
        return WELL_GAP if any(other.kind == "pmos" for other in level.columns) else SAME_GAP

    @staticmethod
    def _mirrored(column):
        return column.mode in ("axis", "paired", "mim")

    def _between(self, inner, outer, level):
        """The gap between neighbouring columns; a mirrored one keeps the extraction's halo from
        one that is not, so that both its halves see the same."""
        gap = MIM_GAP if "mim" in (inner.mode, outer.mode) else self._gap(outer, level)
        if self._mirrored(inner) != self._mirrored(outer):
            gap = max(gap, HALO)
        return gap

    def _outward(self, level, inner, columns):
        """Width taken by columns placed outward from inner, with their gaps."""
        total = 0.0
        for column in columns:
            total += self._between(inner, column, level) + self._outer(column)
            inner = column
        return total

    def _columns_x(self, level, centre, paired, left, right):
        kit = self.kit
        total = sum(self._outer(column) for column in centre) + sum(
            self._gap(column, level) for column in centre[1:])
        edge = -total / 2
        for column in centre:
            if column.mode == "axis":
                column.x1, column.x2 = kit.snap(edge + self.ring), kit.snap(edge + self._outer(column) - self.ring)
                column.outer = (column.x1 - self.ring, 0.0, column.x2 + self.ring, 0.0)
                if abs(column.x1 + column.x2) > 1e-6:
                    raise ValueError(f"column {column.name} must sit on the axis")
            else:
                self._set_x(column, edge)
            edge = column.outer[2] + self._gap(column, level)
        inner = next((column for column in centre if not self._mirrored(column)), centre[0] if centre else None)
        low = -total / 2
        for column in paired + left:
            low -= self._between(inner, column, level) if inner is not None else 0.0
            self._set_x(column, low - self._outer(column))
            low = column.outer[0]
            inner = column
        high = max([total / 2] + [-column.outer[0] for column in paired])
        inner = paired[-1] if paired else next((column for column in centre if not self._mirrored(column)),
                                               centre[-1] if centre else None)
        for column in right:
            high += self._between(inner, column, level) if inner is not None else 0.0
            self._set_x(column, high)
            high = column.outer[2]
            inner = column

    def _set_x(self, column, left):
        kit = self.kit
        left = kit.snap(left)
        if column.mode == "mim":
            column.x1, column.x2 = left, kit.snap(left + column.used)
            column.outer = (column.x1, 0.0, column.x2, 0.0)
            return
        column.x1 = kit.snap(left + self.ring)
        column.x2 = kit.snap(column.x1 + column.used + 2 * CLEARANCE)
        shift = column.x1 + CLEARANCE
        for band in column.bands:
            for strip in band:
                strip.x0 = kit.snap(strip.x0 + shift)
        column.outer = (column.x1 - self.ring, 0.0, column.x2 + self.ring, 0.0)
        if column.mode == "paired" and column.outer[2] > -AXIS_GAP / 2:
            raise ValueError(f"column {column.name} reaches over the axis")

    # channels, and the landing point of every strap
    def _channels(self):
        kit = self.kit
        self.points = {}
        self.mirrored = set()
        self.channels = []
        self.rings = {}              # channel -> ring net -> [(left side centre, right side centre)]
        index = 0
        for number, level in enumerate(self.levels):
            devices = [column for column in level.columns if column.mode != "mim"]
            count = max((column.first + len(column.bands) for column in devices), default=0)
            level.bands = []
            for column in devices:
                if column.mode == "stacked":
                    level.splits[column.first] = None
            for band_index in range(count):
                strips, flip = [], False
                for column in devices:
                    if 0 <= band_index - column.first < len(column.bands):
                        strips += column.bands[band_index - column.first]
                        flip = flip or (column.entries == "pair" and band_index == 1)
                band = Band(strips, flip, width=max(strip.w for strip in strips))
                first, second = Channel(index, number), Channel(index + 1, number)
                band.gate, band.drain = (second, first) if flip else (first, second)
                band.drain.drain = True
                first.width = second.width = band.width
                self.channels += [first, second]
                index += 2
                level.bands.append(band)
                for strip in strips:
                    strip.flip = flip
                    self._dry(band, strip)
            for column in devices:
                sides = (column.x1 - self.ring / 2, column.x2 + self.ring / 2)
                stacked = column.mode == "stacked" or any(other.below is column for other in devices)
                bands = range(column.first, column.first + len(column.bands)) if stacked else range(count)
                for band_index in bands:
                    band = level.bands[band_index]
                    for channel in (band.gate, band.drain):
                        rings = self.rings.setdefault(channel.index, {})
                        rings.setdefault(column.ring, []).append(sides)
                        if column.mode == "paired":
                            rings[column.ring].append((-sides[1], -sides[0]))
        self.top_index = index

    def _dry(self, band, strip):
        """Where each strap of a strip lands, from a drawing on a scratch cell."""
        scratch = new_layout()
        canvas = Canvas(self.kit, scratch, scratch.create_cell("scratch"))
        above, below = strip.w + 1.0, -1.0
        sd = {net: (below if strip.flip else above) for net in strip.regions}
        gate = {net: (above if strip.flip else below) for net, _ in strip.gates}
        gate[strip.rail] = above if strip.flip else below
        row = mos_row(canvas, strip.kind, strip.w, strip.l, strip.gates, strip.regions, strip.x0, 0.0, sd, gate,
                      rail=strip.rail, flip=strip.flip)
        for net, places in row.vias.items():
            for x, y in places:
                on_gate = y > strip.w if strip.flip else y < 0
                channel = band.gate if on_gate else band.drain
                strip.landings.setdefault((channel.index, net), []).append(x)
                self.points.setdefault((channel.index, net), []).append(x)
                if strip.side == "half":
                    self.points.setdefault((channel.index, mirror_net(net)), []).append(-x)
                    self.mirrored |= {(channel.index, net), (channel.index, mirror_net(net))}

    def points_of(self, net):
        return [x for (index, name), places in self.points.items() if name == net for x in places]

    # a spine on the third metal for every net on more than one channel
    def _lanes(self):
        by_net = {}
        for index, net in self.points:
            by_net.setdefault(net, set()).add(index)
        top_nets = {device.pins["c0"] for device in self.mim["floating"]}
        for net in top_nets:
            by_net.setdefault(net, set()).add(self.top_index)
        self.blocked = []
        for number, level in enumerate(self.levels):
            indexes = [channel.index for channel in self.channels if channel.level == number]
            for column in level.columns:
                if column.mode == "mim" and indexes:
                    low, high = column.x1 - MIM_GAP / 2, column.x2 + MIM_GAP / 2
                    self.blocked += [(low, high, min(indexes), max(indexes)),
                                     (-high, -low, min(indexes), max(indexes))]
        self.spines = {}
        taken = []
        crossing = {net for index, net in self.points if self._split(net, index)}
        needs = [net for net, indexes in by_net.items() if len(indexes) > 1 or net in crossing]
        needs.sort(key=lambda net: (-(max(by_net[net]) - min(by_net[net])), net))
        for net in needs:
            if net in self.spines:
                continue
            image = mirror_net(net)
            owner = net if is_left(net) or image == net else image
            indexes = by_net[net] | by_net.get(image, set())
            low, high = min(indexes), max(indexes)
            xs = self.points_of(owner)
            other = image if owner == net else net
            if image != net and min(xs) < 0 < max(xs):
                lanes = []
                for name in (owner, other):
                    # near the mirrored strips, so that the crossing stays short
                    left = ([x for (index, each), places in self.points.items() if each == name
                             and (index, each) in self.mirrored for x in places if x < 0]
                            or [x for x in self.points_of(name) if x < 0] or [-LANE_PITCH])
                    x = self._free(taken, sum(left) / len(left), low, high, mirrored=True)
                    taken += [(x, low, high), (-x, low, high)]
                    lanes.append(x)
                self.spines[owner] = [lanes[0], -lanes[1]]
                self.spines[other] = [lanes[1], -lanes[0]]
            elif image != net or (xs and min(xs) < 0 < max(xs) and any(
                    (index, net) in self.mirrored for index in by_net[net])):
                left = [x for x in xs if x < 0] or [-LANE_PITCH]
                x = self._free(taken, sum(left) / len(left), low, high, mirrored=True)
                taken += [(x, low, high), (-x, low, high)]
                if image != net:
                    self.spines[owner], self.spines[other] = [x], [-x]
                else:
                    self.spines[net] = [x, -x]
            else:
                x = self._free(taken, sum(xs) / len(xs), low, high, mirrored=False)
                taken.append((x, low, high))
                self.spines[net] = [x]
        self.spine_range = {net: (min(by_net[net] | by_net.get(mirror_net(net), set())),
                                  max(by_net[net] | by_net.get(mirror_net(net), set()))) for net in self.spines}

    def _free(self, taken, wanted, low, high, mirrored):
        steps = int(self.half_width / LANE_PITCH)
        if mirrored:
            candidates = [-LANE_PITCH * k for k in range(1, steps)]
        else:
            candidates = [LANE_PITCH * k for k in range(-steps + 1, steps)]
        candidates.sort(key=lambda x: (abs(x - wanted), x))
        for x in candidates:
            xs = (x, -x) if mirrored else (x,)
            clear = all(not (abs(other - each) < LANE_PITCH - 1e-9 and other_low <= high and low <= other_high)
                        for each in xs for other, other_low, other_high in taken)
            open_ = all(not (x1 <= each <= x2 and other_low <= high and low <= other_high)
                        for each in xs for x1, x2, other_low, other_high in self.blocked)
            if clear and open_:
                return round(x, 6)
        raise ValueError("no free lane for a spine")

    def _split(self, net, index):
        """Whether a net's track in a channel is drawn as a piece on each side: a sided net with
        landings on both sides that are the mirror images of its image's, as in a chopper or the pair."""
        xs = self.points[(index, net)]
        image = mirror_net(net)
        if image == net or not min(xs) < 0 < max(xs) or (index, image) not in self.points:
            return False
        mirrored = sorted(round(-x, 6) for x in self.points[(index, image)])
        return sorted(round(x, 6) for x in xs) == mirrored

    def _reach(self, net, index, xs):
        spines = self.spines.get(net, [])
        if len(spines) < 2 or min(xs) < 0 < max(xs) and not self._split(net, index) or index == self.joint.get(net):
            return spines
        return [x for x in spines if (x < 0) == (xs[0] < 0)]

    def _joints(self):
        """The channel where each net with spines on both sides has a track joining them."""
        self.joint, self.crossing = {}, {}
        for net, spines in self.spines.items():
            if not (min(spines) < 0 < max(spines)):
                continue
            indexes = sorted(index for index, name in self.points if name == net)
            if any(min(self.points[(index, net)]) < 0 < max(self.points[(index, net)]) and not self._split(net, index)
                   for index in indexes):
                continue
            busiest = max(indexes, key=lambda index: len(self.points[(index, net)]))
            if mirror_net(net) == net:
                self.joint[net] = busiest
                continue
            # a crossing and its image's lie in neighbouring slots; over the widest diffusion in
            # reach both see the same below them
            low, high = self.spine_range[net]
            self.crossing[net] = max(range(low, min(high, self.top_index - 1) + 1),
                                     key=lambda index: (self.channels[index].drain, self.channels[index].width,
                                                        -abs(index - busiest)))

    def _pieces(self, channel):
        edge1, reach2 = self.edge1, self.reach2
        rings = self.rings.get(channel.index, {})
        pieces = {}

        def bounds(xs, spines, net):
            low = min([x - edge1 for x in xs] + [x - reach2 for x in spines])
            high = max([x + edge1 for x in xs] + [x + reach2 for x in spines])
            if net in rings:
                low = min([low] + [side[0] - edge1 for side in rings[net]])
                high = max([high] + [side[1] + edge1 for side in rings[net]])
            return low, high

        for (index, net), xs in sorted(self.points.items()):
            if index != channel.index:
                continue
            if self._split(net, index):
                for side, part in (("left", [x for x in xs if x < 0]), ("right", [x for x in xs if x > 0])):
                    spines = [x for x in self.spines.get(net, []) if (x < 0) == (side == "left")]
                    pieces[(net, side)] = bounds(part, spines, net)
            else:
                pieces[(net, "all")] = bounds(xs, self._reach(net, index, xs), net)
        for net, index in self.crossing.items():
            if index == channel.index:
                spines = self.spines[net]
                pieces[(net, "joint")] = (min(spines) - reach2, max(spines) + reach2)
        return pieces

    # tracks in the slots of each channel
    def _slots(self):
        self._joints()
        flip = {"left": "right", "right": "left", "all": "all", "joint": "joint"}
        for channel in self.channels:
            rings = self.rings.get(channel.index, {})
            pieces = self._pieces(channel)
            items, done = [], set()
            for key in sorted(pieces):
                if key in done:
                    continue
                net, side = key
                image = (mirror_net(net), flip[side])
                low, high = pieces[key]
                spans = {key: (low, high)}
                if image != key and image in pieces and image not in done and side != "joint":
                    other = pieces[image]
                    if other[0] > high + SPACE or low > other[1] + SPACE:
                        spans[image] = other
                    elif side != "all":
                        raise ValueError(f"the mirrored tracks of {net} overlap in channel {channel.index}")
                done |= set(spans)
                items.append((spans, net not in rings))
            items.sort(key=lambda item: (item[1], min(low for low, _ in item[0].values())))
            slots = []
            channel.items = []
            for spans, _ in items:
                for slot, taken in enumerate(slots):
                    if all(a > d + SPACE or c > b + SPACE for a, b in spans.values() for c, d in taken):
                        taken.extend(spans.values())
                        break
                else:
                    slot = len(slots)
                    slots.append(list(spans.values()))
                channel.items.append((spans, slot))
            channel.count = max(1, len(slots))
        self._check_mirror()
        self._check_joined()

    def _check_joined(self):
        """The pieces of track of every net and its spines form one whole."""
        parent = {}

        def find(node):
            while parent.setdefault(node, node) != node:
                node = parent[node]
            return node

        nets = {}
        for channel in self.channels:
            for spans, slot in channel.items:
                for (net, side), (low, high) in spans.items():
                    piece = (net, channel.index, side)
                    nets.setdefault(net, []).append(piece)
                    find(piece)
                    for x in self.spines.get(net, []):
                        if low < x < high:
                            parent[find(piece)] = find((net, "spine", x))
        for net, pieces in nets.items():
            if len({find(piece) for piece in pieces}) > 1:
                raise ValueError(f"the tracks of {net} are not joined")

    def _check_mirror(self):
        """Every track that a mirrored strap lands on has its image at the same height."""
        for level in self.levels:
            for band in level.bands:
                for strip in band.strips:
                    if strip.side != "half":
                        continue
                    for (index, net), xs in strip.landings.items():
                        channel = self.channels[index]
                        if any(channel.slot_y(net, x) != channel.slot_y(mirror_net(net), -x) for x in xs):
                                raise ValueError(f"the track of {net} in channel {channel.index} has no image")

    # heights, and every y
    def _stack(self):
        kit = self.kit
        y = 0.0
        previous = None
        for level in self.levels:
            if previous is not None:
                kinds = {column.kind for column in previous.columns + level.columns}
                gap = MIM_GAP if "mim" in kinds else WELL_GAP if "pmos" in kinds else SAME_GAP
                y = kit.snap(previous.top + gap)
            level.bottom = y
            while True:
                self._bands_y(level)
                far = self._far_band(level)
                if far is None:
                    break
                level.stripes.add(far)
            for column in level.columns:
                if column.mode == "mim":
                    column.mim["y"] = level.bottom
                    level.top = max(level.top, kit.snap(level.bottom + column.mim["height"]))
            for column in level.columns:
                if column.mode == "mim":
                    continue
                low, high = kit.snap(level.bottom + self.ring), kit.snap(level.top - self.ring)
                above = [other for other in level.columns if other.below is column]
                if above:
                    high = level.splits[above[0].first][0]
                if column.mode == "stacked":
                    low = level.splits[column.first][1]
                column.inner = (column.x1, low, column.x2, high)
                column.outer = (column.x1 - self.ring, low - self.ring, column.x2 + self.ring, high + self.ring)
            previous = level
        self.device_top = self.levels[-1].top

    def _bands_y(self, level):
        kit = self.kit
        y = level.bottom + self.ring + CLEARANCE
        level.stripe_y = {}
        for number, band in enumerate(level.bands):
            gate = GATE_FIRST + (band.gate.count - 1) * self.pitch + self.reach1
            # source and drain tracks run over the diffusion, from its gate edge outward
            edge = max(kit.rule("poly_endcap"), self.grow)
            drain = max(edge, SOURCE_FIRST + (band.drain.count - 1) * self.pitch + self.reach1 - band.width)
            below, above = (drain, gate) if band.flip else (gate, drain)
            if number in level.splits:
                lower = kit.snap(y + CLEARANCE)
                upper = kit.snap(lower + 2 * self.ring + WELL_GAP)
                level.splits[number] = (lower, upper)
                level.stripe_y[number] = kit.snap((lower + upper) / 2)
                y = upper + CLEARANCE
            elif number in level.stripes:
                level.stripe_y[number] = kit.snap(y + CLEARANCE + self.ring / 2)
                y += 2 * CLEARANCE + self.ring
            elif number:
                y += BAND_GAP
            band.y = kit.snap(y + below)
            if band.flip:
                band.drain.origin, band.drain.step = band.y + band.width - SOURCE_FIRST, -self.pitch
                band.gate.origin, band.gate.step = band.y + band.width + GATE_FIRST, self.pitch
            else:
                band.gate.origin, band.gate.step = band.y - GATE_FIRST, -self.pitch
                band.drain.origin, band.drain.step = band.y + SOURCE_FIRST, self.pitch
            for strip in band.strips:
                strip.y0 = band.y + (band.width - strip.w if band.flip else 0.0)
            y = band.y + band.width + above
        level.top = kit.snap(y + CLEARANCE) + self.ring

    def _far_band(self, level):
        """The first band whose diffusion lies farther than TAP_REACH from every tap, or None."""
        taps = [level.bottom + self.ring / 2, level.top - self.ring / 2] + list(level.stripe_y.values())
        for number, band in enumerate(level.bands):
            low, high = band.y, band.y + band.width
            if min(max(abs(low - tap), abs(high - tap)) for tap in taps) <= TAP_REACH:
                continue
            below = [tap for tap in taps if tap < low]
            free = lambda index: index not in level.stripes and index not in level.splits
            if number and free(number) and low - max(below) > high - min(tap for tap in taps if tap > high):
                return number
            if number + 1 < len(level.bands) and free(number + 1):
                return number + 1
            if number and free(number):
                return number
            raise ValueError(f"band {number} of a level is too far from a tap even with stripes")
        return None

    # the integrating capacitor above the devices
    def arrangement(self, units):
        """The least block area with 2 units of C_int in a full array: (area, columns, rows, width, height)."""
        side = self.mim["floating"][0].params["W"]
        total = 2 * units
        low, bottom, high = self._devices_extent()
        device_height = self.device_top - bottom
        best = None
        for columns in range(1, total + 1):
            if total % columns:
                continue
            rows = total // columns
            array_width, array_height = self.array_size(side, columns, rows)
            array_height += self._balancing(rows)
            area = (max(high, array_width / 2) - min(low, -array_width / 2)) * (
                device_height + MIM_GAP + 2 * self.pitch + array_height)
            if best is None or area < best[0] - 1e-6:
                best = (area, columns, rows, array_width, array_height)
        return best

    def _balancing(self, rows):
        """Height of the extra bus that an even number of rows needs: the array's channels alternate
        between the two nets, and the one of the outer channels would otherwise have one more."""
        if rows % 2:
            return 0.0
        return self.kit.choice("mim_bus_width") + self.kit.routing(3).space + self.kit.choice("mim_margin")

    def _cint(self):
        kit = self.kit
        _, columns, rows, array_width, array_height = self.arrangement(self.mim["floating"][0].params["MF"])
        self.cint = {"columns": columns, "rows": rows, "width": array_width, "height": array_height,
                     "x": kit.snap(-array_width / 2), "strap": kit.snap(self.device_top + MIM_GAP / 2),
                     "y": kit.snap(self.device_top + MIM_GAP + 2 * self.pitch)}
        low, bottom, high = self._devices_extent()
        self.box = (min(low, self.cint["x"]), bottom, max(high, -self.cint["x"]), self.cint["y"] + array_height)

    def _devices_extent(self):
        """Left, bottom and right edge of the device levels, pmos rings' wells and nmos rings' implant included."""
        well = self.kit.rule("well_enclosure")
        implant = self.kit.rule("implant_enclosure")
        boxes = []
        for level in self.levels:
            for column in level.columns:
                x1, y1, x2, y2 = column.outer
                if column.mode == "mim":
                    y1 = column.mim["y"]
                grow = well if column.kind == "pmos" else implant if column.kind == "nmos" else 0.0
                boxes.append((x1 - grow, y1 - grow, x2 + grow))
                if column.mode in ("paired", "mim"):
                    boxes.append((-x2 - grow, y1 - grow, -x1 + grow))
        return min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes)

    @property
    def area(self):
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1)

    # drawing
    def draw(self, name):
        kit = self.kit
        layout = new_layout()
        top = layout.create_cell(name)
        half = layout.create_cell(f"{name}_half")
        canvas = Canvas(kit, layout, top)
        left = Canvas(kit, layout, half)
        for level in self.levels:
            for band in level.bands:
                for strip in band.strips:
                    sd = {net: self._track(band.drain, net) for net in strip.regions}
                    gate = {net: self._track(band.gate, net) for net, _ in strip.gates}
                    gate[strip.rail] = self._track(band.gate, strip.rail)
                    target = left if strip.side == "half" else canvas
                    strip.row = mos_row(target, strip.kind, strip.w, strip.l, strip.gates, strip.regions,
                                        strip.x0, strip.y0, sd, gate, rail=strip.rail, flip=strip.flip)
            for column in level.columns:
                if column.mode == "mim":
                    self._grounded(left, column)
                    continue
                target = left if column.mode == "paired" else canvas
                outer, width = guard_ring(target, column.kind, *column.inner, spacing=TAP_CONTACT_SPACING)
                for y in level.stripe_y.values():
                    if column.inner[1] < y < column.inner[3]:
                        tap_stripe(target, column.kind, outer[0] + width / 2, outer[2] - width / 2, y,
                                   spacing=TAP_CONTACT_SPACING)
        self._tracks(canvas)
        self._spines(canvas)
        self._integrating(canvas, left)
        top.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans()))
        top.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans(kdb.Trans.M90)))
        top.flatten(True)
        self._pins(canvas)
        return layout

    @staticmethod
    def _track(channel, net):
        return lambda x: channel.slot_y(net, x)

    def _tracks(self, canvas):
        kit = self.kit
        up = kit.routing(1)
        half = self.track / 2
        size = up.cut_size / 2
        for channel in self.channels:
            rings = self.rings.get(channel.index, {})
            for spans, slot in channel.items:
                y = channel.y(slot)
                for (net, _), (x1, x2) in spans.items():
                    canvas.box(up.metal, x1, y - half, x2, y + half)
                    for sides in rings.get(net, []):
                        for x in sides:
                            canvas.box(up.cut, x - size, y - size, x + size, y + size)

    def _landings(self, net, x):
        """The y of every track of a net that reaches a spine at x."""
        return sorted({channel.y(slot) for channel in self.channels for spans, slot in channel.items
                       for (name, _), (low, high) in spans.items() if name == net and low < x < high})

    def _spines(self, canvas):
        kit = self.kit
        level = kit.routing(2)
        reach = level.cut_size / 2 + level.end_enclosure
        self.spine_boxes = {}
        tops = {device.pins["c0"] for device in self.mim["floating"]}
        for net, xs in self.spines.items():
            for x in xs:
                ys = self._landings(net, x)
                if not ys:
                    raise ValueError(f"the spine of {net} at {x} meets no track")
                for y in ys:
                    column_via(canvas, x, y, self.column)
                low, high = ys[0] - reach, (self.cint["strap"] if net in tops else ys[-1]) + reach
                short = kit.snap_up(level.area / self.column) - (high - low)
                if short > 0:
                    low, high = low - short / 2, high + short / 2
                box = canvas.box(level.metal, x - self.column / 2, low, x + self.column / 2, high)
                self.spine_boxes.setdefault(net, []).append(box)

    def _via3(self, canvas, x, y):
        kit = self.kit
        level = kit.routing(3)
        half = level.cut_size / 2
        canvas.box(level.cut, x - half, y - half, x + half, y + half)

    def _grounded(self, left, column):
        """A grounded capacitor's array, drawn left and mirrored, its plates joined to the output above
        and to the lower rail beside it."""
        kit = self.kit
        device = column.mim["device"]
        top_net, bottom_net = device.pins["c0"], device.pins["c1"]
        pattern = [["A"] * device.params["MF"]]
        spines = mim_array(left, pattern, device.params["W"], {"A": (top_net, bottom_net)}, column.x1, column.mim["y"])
        column.mim["spines"] = spines
        metal = kit.devices["mim"]["top"]
        strap = self.strap_width()
        x1, y1, x2, y2 = spines[top_net]
        left.box(metal, x1, y2, x2, self.cint["strap"] + strap / 2)
        # the rail's plate spine drops below the array and turns inward to the nearest rail spine
        x1, y1, x2, y2 = spines[bottom_net]
        low = kit.snap(y1 - MIM_GAP / 2)
        target = min((x for x in self.spines.get(bottom_net, []) if x > x2), default=None)
        if target is None:
            raise ValueError(f"no spine of {bottom_net} lies inward of the grounded capacitor")
        left.box(metal, x1, low - strap / 2, x2, y1)
        left.box(metal, x1, low - strap / 2, target + strap / 2, low + strap / 2)
        self._via3(left, target, low)
        column.mim["rail"] = (target, low)

    def strap_width(self):
        return self.kit.snap_up(max(self.kit.routing(3).width, self.kit.routing(3).cut_size + 2 * 0.1))

    def _integrating(self, canvas, left):
        kit = self.kit
        first, second = self.mim["floating"]
        if is_left(second.pins["c0"]):
            first, second = second, first
        nets = {"A": (first.pins["c0"], first.pins["c1"]), "B": (second.pins["c0"], second.pins["c1"])}
        pattern = [["A" if (row + column) % 2 == 0 else "B" for column in range(self.cint["columns"])]
                   for row in range(self.cint["rows"])]
        self.cint["pattern"] = pattern
        spines = mim_array(canvas, pattern, first.params["W"], nets, self.cint["x"], self.cint["y"])
        self.cint["spines"] = spines
        if self._balancing(self.cint["rows"]):
            self._balance_bus(canvas, spines, nets["A"][1], nets["A"][0])
        net = first.pins["c0"]
        x1, y1, x2, y2 = spines[net]
        metal = kit.devices["mim"]["top"]
        strap = self.strap_width()
        y = self.cint["strap"]
        ends = [x1, x2]
        left.box(metal, x1, y - strap / 2, x2, y1)
        for x in self.spines[net]:
            self._via3(left, x, y)
            ends += [x - strap / 2, x + strap / 2]
        for column in (column for level in self.levels for column in level.columns if column.mode == "mim"):
            cx1, _, cx2, _ = column.mim["spines"][net] if net in column.mim.get("spines", {}) else (None,) * 4
            if cx1 is not None:
                ends += [cx1, cx2]
        left.box(metal, min(ends), y - strap / 2, max(ends), y + strap / 2)

    def _balance_bus(self, canvas, spines, net, other):
        """A bus of the net with one channel fewer, on both plate metals like the channels, beyond the
        top channel and joined to that net's spine (the right one)."""
        kit = self.kit
        mim = kit.devices["mim"]
        joint = kit.level(mim["top"])
        bus = kit.choice("mim_bus_width")
        x1, y1, x2, y2 = spines[net]
        _, _, left_edge, _ = spines[other]
        low = y2 + joint.space + kit.choice("mim_margin")
        high = low + bus
        start = left_edge + joint.space + kit.choice("mim_margin")
        stop = x1 - 2 * kit.choice("mim_margin")
        canvas.box(mim["top"], start, low, x2, high)
        canvas.box(mim["top"], x1, y2, x2, high)
        canvas.box(mim["bottom"], start, low, stop, high)
        edge = joint.below_end_enclosure
        window = joint.cut_size + 2 * edge
        for end_x in (start + edge, stop - edge - window):
            canvas.cuts(joint.cut, end_x, low + edge, end_x + window, high - edge, joint.cut_size, joint.cut_space)
        spines[net] = (x1, y1, x2, high)

    def _pins(self, canvas):
        kit = self.kit
        metal = kit.routing(2).metal
        top = kit.devices["mim"]["top"]
        for net in self.cell.port_names():
            if net in self.cint["spines"]:
                box = self.cint["spines"][net]
                x1, y1, x2, y2 = box
                canvas.label(top, net, (x1 + x2) / 2, (y1 + y2) / 2, box)
                continue
            boxes = self.spine_boxes.get(net)
            if boxes:
                x1, y1, x2, y2 = boxes[0]
                canvas.label(metal, net, (x1 + x2) / 2, (y1 + y2) / 2, boxes[0])
                continue
            placed = False
            for channel in self.channels:
                for spans, slot in channel.items:
                    for (name, _), (x1, x2) in spans.items():
                        if name != net or placed:
                            continue
                        y = channel.y(slot)
                        box = (x1, y - self.track / 2, x1 + self.track, y + self.track / 2)
                        canvas.label(kit.routing(1).metal, net, x1 + self.track / 2, y, box)
                        placed = True
            if not placed:
                raise ValueError(f"port {net} has no metal to label")

    # what the netlist must hold to match the drawing
    def strips(self):
        for level in self.levels:
            for band in level.bands:
                yield from band.strips

    def dummies(self):
        """The drawn dummies as devices of the netlist: off, with both diffusions on one net."""
        found = Counter()
        for strip in self.strips():
            ends = [strip.regions[0], strip.regions[-1]]
            copies = [ends] + ([[mirror_net(net) for net in ends]] if strip.side == "half" else [])
            for copy in copies:
                for net in copy:
                    found[(strip.kind, strip.w, strip.l, strip.rail, net, strip.body)] += 1
        devices = []
        for number, ((kind, w, l, rail, net, body), count) in enumerate(sorted(found.items()), 1):
            device = Device(f"MZ{number}", kind, {"d": net, "g": rail, "s": net, "b": body},
                            {"W": w, "L": l, "nf": 1, "mult": count})
            device.role = "dummy"
            devices.append(device)
        return devices

    def check(self):
        wanted = Counter()
        for device in self.cell.devices:
            if device.kind != "mim":
                wanted[device_signature(device)] += device.params["mult"]
        drawn = Counter()
        for strip in self.strips():
            for index, (gate, _) in enumerate(strip.gates):
                sig = signature(strip.kind, strip.w, strip.l, strip.regions[index], gate, strip.regions[index + 1],
                                strip.body)
                drawn[sig] += 1
                if strip.side == "half":
                    drawn[mirror_signature(sig)] += 1
        if drawn != wanted:
            raise ValueError(f"the drawn transistors differ from the netlist's: drawn only {dict(drawn - wanted)}, "
                             f"listed only {dict(wanted - drawn)}")


class AreaError(ValueError):
    pass


@dataclass
class Fit:
    area: float               # um2 of the block as sized
    budget: float             # um2 allowed
    units: int                # C_int units a half, as sized
    largest: int              # the most units a half that fit the budget, 0 if none
    unit_pf: float

    @property
    def fits(self):
        return self.area <= self.budget + 1e-6

    def message(self):
        found = (f"at most {2 * self.largest * self.unit_pf:.1f} pF ({self.largest} units a half) fits"
                 if self.largest else "no C_int fits beside the devices")
        return (f"C_int of {2 * self.units * self.unit_pf:.1f} pF ({self.units} units a half) makes the block "
                f"{self.area:.0f} um2, over the {self.budget:.0f} um2 area; {found}")


def area_budget(kit, path=None):
    """The area row's limit in um2, from the specification's limits file."""
    import tomllib
    from pathlib import Path

    root = Path(__file__).resolve().parents[2]
    path = Path(path) if path else root / "signoff" / f"integrator_{kit.name}.limits.toml"
    if not path.is_file():
        raise AreaError(f"{path}: no limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path}: not readable ({error})") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == "area"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0]["max"] <= 0:
        raise AreaError(f"{path}: no area row with a positive max")
    return float(rows[0]["max"])


def fit(kit, sizes, budget=None):
    """The block's area as sized, and the largest C_int that keeps it within budget (um2)."""
    from ..blocks.chopper_integrator import integrator_cell

    c_int = sizes.get("c_int") if isinstance(sizes, dict) else None
    if not (isinstance(c_int, dict) and isinstance(c_int.get("mult"), int) and c_int["mult"] >= 1
            and isinstance(c_int.get("w"), (int, float)) and c_int["w"] > 0):
        raise AreaError(f"the sizes give C_int as no whole number of units with a side: {c_int!r}")
    budget = area_budget(kit) if budget is None else budget
    block = Block(kit, integrator_cell(sizes))
    units = sizes["c_int"]["mult"]
    side = sizes["c_int"]["w"]
    mim = kit.devices["mim"]
    unit_pf = (mim["density_ff_um2"] * side * side + 4 * mim["perimeter_ff_um"] * side) / 1000
    largest = 0
    for count in range(1, units * 4 + 1):
        if block.arrangement(count)[0] <= budget + 1e-6:
            largest = count
    return Fit(block.arrangement(units)[0], budget, units, largest, unit_pf)


def require_fit(kit, sizes, budget=None):
    found = fit(kit, sizes, budget)
    if not found.fits:
        raise AreaError(found.message())
    return found


def closest(kit, sizes, budget=None):
    """The sizes with the largest C_int, in units of the same side, that fit the budget."""
    found = fit(kit, sizes, budget)
    if not found.largest:
        raise AreaError(found.message())
    result = {role: dict(value) for role, value in sizes.items()}
    result["c_int"]["mult"] = min(found.largest, found.units) if not found.fits else found.units
    return result


def picture(found, path, title):
    """A floorplan of the drawn block: each ring with its group's name, the strips, the MIM arrays."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    fills = {"nmos": "#cfe3c4", "pmos": "#f3e6a8", "mim": "#c9c9d6"}
    figure, axes = plt.subplots(figsize=(6.4, 7.6))

    def rectangle(x1, y1, x2, y2, **style):
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, **style))

    for level in found.levels:
        for column in level.columns:
            boxes = [column.outer]
            if column.mode in ("paired", "mim"):
                x1, y1, x2, y2 = column.outer
                boxes.append((-x2, y1, -x1, y2))
            for x1, y1, x2, y2 in boxes:
                if column.mode == "mim":
                    y1, y2 = column.mim["y"], column.mim["y"] + column.mim["height"]
                rectangle(x1, y1, x2, y2, facecolor=fills[column.kind], edgecolor="#404040", linewidth=0.6)
                label = column.name.replace("_", " ")
                axes.text((x1 + x2) / 2, (y1 + y2) / 2, label, ha="center", va="center", fontsize=6.5)
        for band in level.bands:
            for strip in band.strips:
                x1, y1, x2, y2 = strip.row.bbox
                copies = [(x1, x2)] + ([(-x2, -x1)] if strip.side == "half" else [])
                for low, high in copies:
                    rectangle(low, strip.y0, high, strip.y0 + strip.w, facecolor="#8c6d4a", alpha=0.45,
                              linewidth=0)
    x, y = found.cint["x"], found.cint["y"]
    rectangle(x, y, x + found.cint["width"], y + found.cint["height"], facecolor=fills["mim"], edgecolor="#404040",
              linewidth=0.6)
    axes.text(0, y + found.cint["height"] / 2, f"C_int, {2 * found.mim['floating'][0].params['MF']} units",
              ha="center", va="center", fontsize=8)
    x1, y1, x2, y2 = found.box
    axes.axvline(0, color="#606060", linewidth=0.5, linestyle="--")
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{title}: {x2 - x1:.0f} um by {y2 - y1:.0f} um, {found.area:.0f} um2", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": "alosizer", "Description": f"generated by {title}"})
    plt.close(figure)
    return path
