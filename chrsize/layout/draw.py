import math

import klayout.db as db

from chrsize.constants import snap
from chrsize.layout.tech import tech


def to_dbu(value):
    return int(round(snap(value) * 1000))


class Rect:
    # snapped box in um

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom = snap(min(left, right)), snap(min(bottom, top))
        self.right, self.top = snap(max(left, right)), snap(max(bottom, top))

    @property
    def width(self):
        return snap(self.right - self.left)

    @property
    def height(self):
        return snap(self.top - self.bottom)

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom),
                    max(self.right, other.right), max(self.top, other.top))

    def dbu(self):
        return db.Box(to_dbu(self.left), to_dbu(self.bottom), to_dbu(self.right), to_dbu(self.top))

    def __repr__(self):
        return f"Rect({self.left}, {self.bottom}, {self.right}, {self.top})"


def layer_index(cell, name):
    layer, datatype = tech().layer(name)
    return cell.layout().layer(layer, datatype)


def box(cell, name, rect):
    cell.shapes(layer_index(cell, name)).insert(rect.dbu())
    return rect


def ring(cell, name, outer, width):
    region = db.Region(outer.dbu()) - db.Region(outer.grown(-width).dbu())
    cell.shapes(layer_index(cell, name)).insert(region)
    return outer


def squares(cell, name, area, size, space):
    # centred square array
    pitch = size + space
    columns = int(math.floor((area.width - size) / pitch + 1e-6)) + 1
    rows = int(math.floor((area.height - size) / pitch + 1e-6)) + 1
    if area.width < size - 1e-9 or area.height < size - 1e-9:
        raise ValueError(f"{name} of {size} um does not fit in {area}")
    left = area.left + (area.width - (columns - 1) * pitch - size) / 2
    bottom = area.bottom + (area.height - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, name, Rect(x, y, x + size, y + size))
    return columns * rows


def contacts(cell, area):
    return squares(cell, "Cont", area, tech().rule("Cnt_a"), tech().rule("Cnt_b"))


def label(cell, metal, rect, text):
    # pin shape and text
    box(cell, metal + ".pin", rect)
    x, y = rect.center
    cell.shapes(layer_index(cell, metal + ".pin")).insert(
        db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))


def extent(cell, names):
    result = None
    for name in names:
        bbox = cell.dbbox_per_layer(layer_index(cell, name))
        if bbox.empty():
            continue
        rect = Rect(bbox.left, bbox.bottom, bbox.right, bbox.top)
        result = rect if result is None else result.union(rect)
    return result


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer_index(cell, name))).merged()
