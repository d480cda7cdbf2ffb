from dataclasses import dataclass, field

from chrsize.layout.draw import Rect, box, contacts, snap
from chrsize.layout.tech import tech

CONNECTS = ("series", "parallel")


@dataclass
class Rppd:
    plus: Rect
    minus: Rect
    extent: Rect
    bodies: list = field(default_factory=list)


def head_length():
    rules = tech().rule
    return snap(rules("Rppd_c") + rules("Cnt_a") + rules("Cnt_d"))


def segment_gap():
    # the Metal1 heads sit inside the poly, so their gap is wider than the poly's
    rules = tech().rule
    inset = rules("Cnt_d") - rules("M1_c1")
    return snap(max(rules("Gat_b"), rules("M1_e") - 2 * inset))


def rppd(cell, w, l, segments=1, connect="series", x=0.0, y=0.0):
    # origin at first body corner
    rules = tech().rule
    if connect not in CONNECTS:
        raise ValueError(f"unknown connect mode '{connect}': use one of {CONNECTS}")
    if w < rules("Rppd_a") or l < rules("Rppd_e"):
        raise ValueError(f"rppd of w {w} um and l {l} um is below the kit's minimum of "
                         f"w {rules('Rppd_a')} um and l {rules('Rppd_e')} um")
    if segments < 1:
        raise ValueError(f"rppd needs at least one segment, not {segments}")
    head = head_length()
    to_salblock = rules("Rppd_c")
    cont = rules("Cnt_a")
    poly_enclosure = rules("Cnt_d")
    metal_enclosure = rules("M1_c1")
    pitch = snap(w + segment_gap())

    # one device a segment
    bodies, bottoms, tops = [], [], []
    for segment in range(segments):
        left = x + segment * pitch
        body = Rect(left, y, left + w, y + l)
        box(cell, "GatPoly", Rect(left, y - head, left + w, y + l + head))
        box(cell, "PolyRes", body)
        bodies.append(body)
        # one contact row a head
        for bottom, heads in ((y - to_salblock - cont, bottoms), (y + l + to_salblock, tops)):
            row = Rect(left + poly_enclosure, bottom, left + w - poly_enclosure, bottom + cont)
            contacts(cell, row)
            heads.append(box(cell, "Metal1", row.grown(metal_enclosure)))

    # links between the heads
    if connect == "parallel" and segments > 1:
        plus = box(cell, "Metal1", bottoms[0].union(bottoms[-1]))
        minus = box(cell, "Metal1", tops[0].union(tops[-1]))
    else:
        for segment in range(segments - 1):
            heads = tops if segment % 2 == 0 else bottoms
            box(cell, "Metal1", heads[segment].union(heads[segment + 1]))
        plus = bottoms[0]
        minus = tops[-1] if segments % 2 else bottoms[-1]

    # salicide, implant and resistor blocks
    span = Rect(x, y, x + (segments - 1) * pitch + w, y + l)
    box(cell, "SalBlock", span.grown(rules("Sal_c"), 0))
    end = max(rules("Rppd_b"), rules("Rppd_d"))
    side = max(end, rules("Sal_c"))
    implant = span.grown(side, head + end)
    box(cell, "pSD", implant)
    box(cell, "EXTBlock", implant)
    return Rppd(plus, minus, implant, bodies)

