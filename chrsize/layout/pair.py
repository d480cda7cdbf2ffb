from dataclasses import dataclass, field

from chrsize.layout.draw import Rect, box, contacts, snap, squares
from chrsize.layout.mos import (STRIP, bar_heights, bar_span, check_device, column_centre, diffusion_width, finger_left,
                                gate_bar, implant)
from chrsize.layout.tech import tech


@dataclass
class Pair:
    kind: str
    order: str
    gate_a: Rect
    gate_b: Rect
    drain_a: Rect
    drain_b: Rect
    source: Rect
    extent: Rect
    channels_a: list = field(default_factory=list)
    channels_b: list = field(default_factory=list)
    dummies: list = field(default_factory=list)


def finger_order(fingers):
    # two fingers around one drain make a unit, and the units run A B B A from the
    # left edge to the centre and mirror about it, so AABBBBAA for four fingers each
    if fingers < 4 or fingers % 2:
        raise ValueError(f"a pair needs an even number of fingers a device, at least 4, not {fingers}")
    if fingers % 4:
        raise ValueError(f"{fingers} fingers a device make an odd number of two-finger units, "
                         "which cannot be mirrored about the centre: use a multiple of 4")
    units = fingers // 2
    half = ("ABBA" * units)[:units]
    return "".join(device * 2 for device in half + half[::-1])


def pair(cell, kind, w, l, fingers, strap=0.5, x=0.0, y=0.0):
    check_device(kind, w, l)
    order = finger_order(fingers)
    rules = tech().rule
    cont = rules("Cnt_a")
    activ_enclosure = rules("Cnt_c")
    metal_space = rules("M1_b")
    wide_space = rules("M1_e")
    poly_enclosure = rules("Cnt_d")
    endcap = rules("Gat_c")
    via = rules("V1_a")
    # the long Metal2 strap gives Via1 its endcap sideways, so Mn_c is enough across it
    via_side = rules("Mn_c")
    via_strip = snap(via + 2 * rules("V1_c"))
    if strap < max(via + 2 * via_side, rules("Mn_a")):
        raise ValueError(f"a strap of {strap} um cannot hold Via1")

    total = len(order) + 2
    width = diffusion_width(l, total)
    top = snap(y + w)
    activ = box(cell, "Activ", Rect(x, y, x + width, top))

    def centre(column):
        return column_centre(x, l, column)

    def left(finger):
        return finger_left(x, l, finger)

    # fingers count from the left dummy, and each even column drains the two fingers beside it
    device = {finger + 1: name for finger, name in enumerate(order)}
    drains = {"A": [], "B": []}
    for column in range(2, total - 1, 2):
        drains[device[column]].append(centre(column))

    def span(centres):
        return min(centres) - STRIP / 2, max(centres) + STRIP / 2

    a_left, a_right = span(drains["A"])
    b_left, b_right = span(drains["B"])
    drain_a = box(cell, "Metal1", Rect(a_left, top + metal_space, a_right, top + metal_space + strap))
    drain_b = box(cell, "Metal1", Rect(b_left, y - metal_space - strap, b_right, y - metal_space))
    # the shared source runs on Metal2 so that no Metal1 strap crosses another
    middle = y + w / 2
    source = box(cell, "Metal2", Rect(x, middle - strap / 2, x + width, middle + strap / 2))

    # column contacts and strips
    for column in range(total + 1):
        cx = centre(column)
        contacts(cell, Rect(cx - cont / 2, y + activ_enclosure, cx + cont / 2, top - activ_enclosure))
        if column % 2 or column in (0, total):
            box(cell, "Metal1", Rect(cx - via_strip / 2, y, cx + via_strip / 2, top))
            squares(cell, "Via1", Rect(cx - via / 2, source.bottom + via_side, cx + via / 2, source.top - via_side),
                    via, rules("V1_b"))
        elif device[column] == "A":
            box(cell, "Metal1", Rect(cx - STRIP / 2, y, cx + STRIP / 2, drain_a.bottom))
        else:
            box(cell, "Metal1", Rect(cx - STRIP / 2, drain_b.top, cx + STRIP / 2, top))

    # gate fingers and bars
    bar_height, metal_bar = bar_heights()
    centres = {"A": drain_a.top + wide_space + metal_bar / 2,
               "B": drain_b.bottom - wide_space - metal_bar / 2}
    channels = {"A": [], "B": []}
    gates = {}
    extent = activ.union(drain_a).union(drain_b)
    for name in "AB":
        fingers_of = [finger for finger in device if device[finger] == name]
        first, last = left(fingers_of[0]), left(fingers_of[-1]) + l
        gates[name] = gate_bar(cell, first, last, centres[name])
        bar_left, bar_right = bar_span(first, last)
        bar = Rect(bar_left, centres[name] - bar_height / 2, bar_right, centres[name] + bar_height / 2)
        for finger in fingers_of:
            if name == "A":
                box(cell, "GatPoly", Rect(left(finger), y - endcap, left(finger) + l, bar.top))
            else:
                box(cell, "GatPoly", Rect(left(finger), bar.bottom, left(finger) + l, top + endcap))
            channels[name].append(Rect(left(finger), y, left(finger) + l, top))
        extent = extent.union(bar).union(gates[name])

    # dummy gates tied to source
    dummies = []
    tie = y - endcap - bar_height / 2
    for finger, columns in ((0, (0, 1)), (total - 1, (total - 1, total))):
        middle_x = left(finger) + l / 2
        dummies.append(box(cell, "GatPoly", Rect(left(finger), tie, left(finger) + l, top + endcap)))
        pad = box(cell, "GatPoly", Rect(middle_x - bar_height / 2, tie - bar_height / 2,
                                        middle_x + bar_height / 2, tie + bar_height / 2))
        contacts(cell, pad.grown(-poly_enclosure))
        strips = Rect(centre(columns[0]) - via_strip / 2, tie - metal_bar / 2, centre(columns[1]) + via_strip / 2, y)
        box(cell, "Metal1", strips)
        extent = extent.union(pad).union(strips)

    extent = implant(cell, kind, activ, extent)
    return Pair(kind, order, gates["A"], gates["B"], drain_a, drain_b, source, extent,
                channels["A"], channels["B"], dummies)
