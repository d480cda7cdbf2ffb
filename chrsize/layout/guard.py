from chrsize.layout.draw import Rect, box, contacts, ring
from chrsize.layout.tech import tech

KINDS = ("ptap", "ntap")
WIDTH = 0.36
SPACE = 0.5


def guard(cell, enclosed, kind, space=SPACE, width=WIDTH):
    if kind not in KINDS:
        raise ValueError(f"unknown guard kind '{kind}'")
    rules = tech().rule
    outer = enclosed.grown(space + width)
    ring(cell, "Activ", outer, width)
    ring(cell, "Metal1", outer, width)
    # ring implant or well
    if kind == "ptap":
        ring(cell, "pSD", outer.grown(rules("pSD_c1")), width + 2 * rules("pSD_c1"))
    else:
        box(cell, "NWell", outer.grown(rules("NW_e")))
    # the top and bottom rows take the corners, so the side rows stop short of them
    inset = rules("Cnt_c")
    cont = rules("Cnt_a")
    inner = outer.grown(-width)
    for bottom in (outer.bottom, inner.top):
        contacts(cell, Rect(outer.left + inset, bottom + inset, outer.right - inset, bottom + width - inset))
    for left in (outer.left, inner.right):
        side = Rect(left + inset, inner.bottom + rules("Cnt_b"), left + width - inset, inner.top - rules("Cnt_b"))
        if side.height >= cont:
            contacts(cell, side)
    return outer
