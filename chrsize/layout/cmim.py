from dataclasses import dataclass

from chrsize.layout.draw import Rect, box, squares
from chrsize.layout.tech import tech


@dataclass
class Cmim:
    top: Rect
    bottom: Rect
    extent: Rect


def cmim(cell, w, l, x=0.0, y=0.0):
    # origin at MIM plate corner
    rules = tech().rule
    if w < rules("Mim_a") or l < rules("Mim_a"):
        raise ValueError(f"cmim of w {w} um and l {l} um is below the kit's minimum width of {rules('Mim_a')} um")
    if not rules("Mim_f") <= w * l <= rules("Mim_g"):
        raise ValueError(f"cmim area {w * l:.2f} um2 is outside the kit's {rules('Mim_f')} to {rules('Mim_g')} um2")
    # the Metal5 rim outside the MIM is free for the bottom plate's connection
    plate = box(cell, "MIM", Rect(x, y, x + w, y + l))
    bottom = box(cell, "Metal5", plate.grown(rules("Mim_c")))

    # via array and top plate
    field = plate.grown(-rules("Mim_d"))
    squares(cell, "Vmim", field, rules("TV1_a"), rules("TV1_b"))
    top = field.grown(rules("TV1_d"))
    short = max(rules("TM1_a") - top.width, rules("TM1_a") - top.height, 0)
    top = box(cell, "TopMetal1", top.grown(short / 2))
    return Cmim(top, bottom, bottom.union(top))
