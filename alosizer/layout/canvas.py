import math

import klayout.db as kdb


class Canvas:
    """Boxes in um on one cell, snapped to the kit's grid."""

    def __init__(self, kit, layout, cell):
        kit.require("roles", "layers", "labels", "pins", "rules", "contact_stack", "metal_stack", "drawing")
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self._indexes = {}

    def index(self, layer, purpose="layers"):
        key = (purpose, layer)
        if key not in self._indexes:
            number, datatype = getattr(self.kit, purpose)[layer]
            self._indexes[key] = self.layout.layer(number, datatype)
        return self._indexes[key]

    def units(self, value):
        step = round(self.kit.grid / self.dbu)
        return int(round(value / self.dbu / step)) * step

    def box(self, layer, x1, y1, x2, y2, purpose="layers"):
        left, right = sorted((self.units(x1), self.units(x2)))
        bottom, top = sorted((self.units(y1), self.units(y2)))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.index(layer, purpose)).insert(kdb.Box(left, bottom, right, top))
        return (left * self.dbu, bottom * self.dbu, right * self.dbu, top * self.dbu)

    def label(self, metal, text, x, y, box=None):
        self.cell.shapes(self.index(metal, "labels")).insert(
            kdb.Text(text, kdb.Trans(self.units(x), self.units(y))))
        if box is not None:
            self.box(metal, *box, purpose="pins")

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside a box; at least one cut."""
        pitch = size + space
        columns = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1)
        rows = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1)
        x0 = self.kit.snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        y0 = self.kit.snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        placed = []
        for column in range(columns):
            for row in range(rows):
                left = x0 + column * pitch
                bottom = y0 + row * pitch
                placed.append(self.box(layer, left, bottom, left + size, bottom + size))
        return placed


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
