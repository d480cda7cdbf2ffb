from dataclasses import dataclass, field

from chrsize.layout.draw import Rect, box, contacts, snap
from chrsize.layout.tech import tech

KINDS = ("nmos", "pmos")
GATE_ENDS = ("top", "both")
STRIP = 0.20


@dataclass
class Mos:
    kind: str
    source: Rect
    drain: Rect
    gates: list
    extent: Rect
    channels: list = field(default_factory=list)


def check_device(kind, w, l):
    if kind not in KINDS:
        raise ValueError(f"unknown device kind '{kind}'")
    if w < 0.3 or l < tech().rule("Gat_a"):
        raise ValueError(f"no such device: w {w} um, l {l} um")


def finger_pitch(l):
    rules = tech().rule
    return snap(l + rules("Cnt_a") + 2 * rules("Cnt_f"))


def edge_to_gate():
    rules = tech().rule
    return snap(rules("Cnt_c") + rules("Cnt_a") + rules("Cnt_f"))


def diffusion_width(l, fingers):
    return snap(2 * edge_to_gate() + fingers * l + (fingers - 1) * (finger_pitch(l) - l))


def column_centre(x, l, column):
    rules = tech().rule
    return x + rules("Cnt_c") + rules("Cnt_a") / 2 + column * finger_pitch(l)


def finger_left(x, l, finger):
    return x + edge_to_gate() + finger * finger_pitch(l)


def bar_heights():
    # poly and Metal1 heights
    rules = tech().rule
    return rules("Cnt_a") + 2 * rules("Cnt_d"), rules("Cnt_a") + 2 * rules("M1_c1")


def bar_span(first, last):
    poly, _ = bar_heights()
    middle = (first + last) / 2
    return min(first, middle - poly / 2), max(last, middle + poly / 2)


def gate_bar(cell, first, last, centre):
    rules = tech().rule
    poly, metal = bar_heights()
    left, right = bar_span(first, last)
    bar = box(cell, "GatPoly", Rect(left, centre - poly / 2, right, centre + poly / 2))
    contacts(cell, bar.grown(-rules("Cnt_d")))
    inset = rules("M1_c1") - rules("Cnt_d")
    return box(cell, "Metal1", Rect(left - inset, centre - metal / 2, right + inset, centre + metal / 2))


def implant(cell, kind, activ, extent):
    # pmos implant and well
    if kind != "pmos":
        return extent
    rules = tech().rule
    box(cell, "pSD", extent.grown(rules("pSD_c")))
    box(cell, "NWell", activ.grown(rules("NW_c")))
    return extent.grown(rules("pSD_c"))


def mos(cell, kind, w, l, fingers, gate_ends="both", strap=0.5, x=0.0, y=0.0):
    # origin at diffusion corner
    check_device(kind, w, l)
    if gate_ends not in GATE_ENDS:
        raise ValueError(f"gate_ends must be one of {GATE_ENDS}")
    if fingers < 1:
        raise ValueError(f"a device needs at least one finger, not {fingers}")
    rules = tech().rule
    cont = rules("Cnt_a")
    activ_enclosure = rules("Cnt_c")
    metal_space = rules("M1_b")
    wide_space = rules("M1_e")

    width = diffusion_width(l, fingers)
    activ = box(cell, "Activ", Rect(x, y, x + width, y + w))

    # source and drain straps
    source_strap = box(cell, "Metal1", Rect(x, y - metal_space - strap, x + width, y - metal_space))
    drain_strap = box(cell, "Metal1", Rect(x, y + w + metal_space, x + width, y + w + metal_space + strap))

    # sources even, drains odd
    for column in range(fingers + 1):
        centre = column_centre(x, l, column)
        contacts(cell, Rect(centre - cont / 2, y + activ_enclosure, centre + cont / 2, y + w - activ_enclosure))
        if column % 2 == 0:
            strip = Rect(centre - STRIP / 2, source_strap.top, centre + STRIP / 2, y + w)
        else:
            strip = Rect(centre - STRIP / 2, y, centre + STRIP / 2, drain_strap.bottom)
        box(cell, "Metal1", strip)

    # gate fingers and bars
    poly, metal = bar_heights()
    first = finger_left(x, l, 0)
    last = finger_left(x, l, fingers - 1) + l
    top_centre = drain_strap.top + wide_space + metal / 2
    bottom_centre = source_strap.bottom - wide_space - metal / 2
    poly_top = top_centre + poly / 2
    poly_bottom = bottom_centre - poly / 2 if gate_ends == "both" else y - rules("Gat_c")
    channels = []
    for finger in range(fingers):
        left = finger_left(x, l, finger)
        box(cell, "GatPoly", Rect(left, poly_bottom, left + l, poly_top))
        channels.append(Rect(left, y, left + l, y + w))
    centres = [top_centre] + ([bottom_centre] if gate_ends == "both" else [])
    gates = [gate_bar(cell, first, last, centre) for centre in centres]

    # device extent
    bar_left, bar_right = bar_span(first, last)
    extent = activ.union(Rect(bar_left, poly_bottom, bar_right, poly_top))
    for part in [source_strap, drain_strap] + gates:
        extent = extent.union(part)
    extent = implant(cell, kind, activ, extent)
    return Mos(kind, source_strap, drain_strap, gates, extent, channels)
