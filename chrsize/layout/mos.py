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


def finger_pitch(l):
    rules = tech().rule
    return snap(l + rules("Cnt_a") + 2 * rules("Cnt_f"))


def mos(cell, kind, w, l, fingers, gate_ends="both", strap=0.5, x=0.0, y=0.0):
    """Draw a multi-finger device with its lower-left diffusion corner at (x, y).

    Sources are the even diffusion columns and join the strap below, drains the
    odd ones and join the strap above. The gate bars lie outside the straps.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown device kind '{kind}'")
    if gate_ends not in GATE_ENDS:
        raise ValueError(f"gate_ends must be one of {GATE_ENDS}")
    if fingers < 1 or w < 0.3 or l < tech().rule("Gat_a"):
        raise ValueError(f"no such device: w {w} um, l {l} um, {fingers} fingers")
    rules = tech().rule
    cont = rules("Cnt_a")
    activ_enclosure = rules("Cnt_c")
    to_gate = rules("Cnt_f")
    metal_space = rules("M1_b")
    wide_space = rules("M1_e")
    poly_enclosure = rules("Cnt_d")
    metal_end = rules("M1_c1")

    outer = activ_enclosure + cont + to_gate
    pitch = finger_pitch(l)
    width = snap(2 * outer + fingers * l + (fingers - 1) * (pitch - l))
    activ = box(cell, "Activ", Rect(x, y, x + width, y + w))

    source_strap = Rect(x, y - metal_space - strap, x + width, y - metal_space)
    drain_strap = Rect(x, y + w + metal_space, x + width, y + w + metal_space + strap)
    box(cell, "Metal1", source_strap)
    box(cell, "Metal1", drain_strap)

    # diffusion columns: contacts and Metal1 strips to the straps
    for column in range(fingers + 1):
        centre = x + activ_enclosure + cont / 2 + column * pitch
        area = Rect(centre - cont / 2, y + activ_enclosure, centre + cont / 2, y + w - activ_enclosure)
        contacts(cell, area)
        if column % 2 == 0:
            strip = Rect(centre - STRIP / 2, source_strap.top, centre + STRIP / 2, y + w)
        else:
            strip = Rect(centre - STRIP / 2, y, centre + STRIP / 2, drain_strap.bottom)
        box(cell, "Metal1", strip)

    # gate fingers and contacted poly bars
    bar_height = cont + 2 * poly_enclosure
    metal_bar = cont + 2 * metal_end
    first = x + outer
    last = x + outer + (fingers - 1) * pitch + l
    bar_left = min(first, (first + last) / 2 - bar_height / 2)
    bar_right = max(last, (first + last) / 2 + bar_height / 2)
    top_centre = drain_strap.top + wide_space + metal_bar / 2
    bottom_centre = source_strap.bottom - wide_space - metal_bar / 2
    poly_top = top_centre + bar_height / 2
    poly_bottom = bottom_centre - bar_height / 2 if gate_ends == "both" else y - rules("Gat_c")
    channels = []
    for finger in range(fingers):
        left = x + outer + finger * pitch
        box(cell, "GatPoly", Rect(left, poly_bottom, left + l, poly_top))
        channels.append(Rect(left, y, left + l, y + w))
    gates = []
    centres = [top_centre] + ([bottom_centre] if gate_ends == "both" else [])
    for centre in centres:
        poly = box(cell, "GatPoly", Rect(bar_left, centre - bar_height / 2, bar_right, centre + bar_height / 2))
        contacts(cell, poly.grown(-poly_enclosure))
        gates.append(box(cell, "Metal1", Rect(bar_left - metal_end + poly_enclosure, centre - metal_bar / 2,
                                              bar_right + metal_end - poly_enclosure, centre + metal_bar / 2)))

    extent = activ.union(Rect(bar_left, poly_bottom, bar_right, poly_top))
    for part in [source_strap, drain_strap] + gates:
        extent = extent.union(part)
    if kind == "pmos":
        box(cell, "pSD", extent.grown(rules("pSD_c")))
        box(cell, "NWell", activ.grown(rules("NW_c")))
        extent = extent.grown(rules("pSD_c"))
    return Mos(kind, source_strap, drain_strap, gates, extent, channels)
