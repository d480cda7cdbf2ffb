import klayout.db as db
import pytest

from chrsize.layout.cells import CELLS
from chrsize.layout.cmim import cmim
from chrsize.layout.draw import region
from chrsize.layout.rppd import rppd
from chrsize.layout.tech import tech


def nm(value):
    return int(round(value * 1000))


def test_rppd_below_minimum_width(cell):
    narrow = tech().rule("Rppd_a") - 0.05
    with pytest.raises(ValueError):
        rppd(cell, w=narrow, l=2.0)


def test_rppd_below_minimum_length(cell):
    with pytest.raises(ValueError):
        rppd(cell, w=1.0, l=tech().rule("Rppd_e") - 0.05)


def test_rppd_unknown_connect(cell):
    with pytest.raises(ValueError):
        rppd(cell, w=1.0, l=2.0, segments=2, connect="ladder")


def test_cmim_below_minimum_width(cell):
    narrow = tech().rule("Mim_a") - 0.05
    with pytest.raises(ValueError):
        cmim(cell, w=narrow, l=10.0)


@pytest.mark.parametrize("connect", ["series", "parallel"])
@pytest.mark.parametrize("segments", [1, 2, 3])
def test_rppd_bodies(cell, connect, segments):
    device = rppd(cell, w=1.0, l=2.0, segments=segments, connect=connect)
    bodies = region(cell, "GatPoly") & region(cell, "PolyRes")
    assert bodies.count() == segments
    assert bodies.area() == segments * nm(1.0) * nm(2.0)
    assert len(device.bodies) == segments


def test_rppd_series_chain(cell):
    device = rppd(cell, w=1.0, l=2.0, segments=3, connect="series")
    metal = region(cell, "Metal1")
    # two end heads and two links
    assert metal.count() == 4
    assert device.plus.top < device.bodies[0].bottom
    assert device.minus.bottom > device.bodies[-1].top


def test_rppd_parallel_ends_joined(cell):
    device = rppd(cell, w=1.0, l=2.0, segments=3, connect="parallel")
    metal = region(cell, "Metal1")
    assert metal.count() == 2
    contacts = region(cell, "Cont")
    for end in (device.plus, device.minus):
        bar = metal.interacting(db.Region(end.dbu()))
        assert bar.count() == 1
        for body in device.bodies:
            column = db.Region(db.Box(nm(body.left), bar.bbox().bottom, nm(body.right), bar.bbox().top))
            assert not (contacts & column).is_empty()


def test_rppd_layers_cover_the_bodies(cell):
    rppd(cell, w=0.5, l=0.5, segments=2)
    rules = tech().rule
    poly = region(cell, "GatPoly")
    for name, enclosure in (("pSD", rules("Rppd_b")), ("EXTBlock", rules("Rppd_d"))):
        assert (poly.sized(nm(enclosure)) - region(cell, name)).is_empty()
    # the salicide block ends where the contacts' distance rule wants it
    assert region(cell, "SalBlock").separation_check(region(cell, "Cont"), nm(rules("Rppd_c"))).is_empty()
    assert (region(cell, "SalBlock") & region(cell, "Cont")).is_empty()


def test_cmim_vias_inside_plate(cell):
    device = cmim(cell, w=18.2, l=18.2)
    rules = tech().rule
    vias = region(cell, "Vmim")
    plate = region(cell, "MIM")
    assert vias.count() > 1
    assert (vias.sized(nm(rules("Mim_d"))) - plate).is_empty()
    assert (vias.sized(nm(rules("TV1_d"))) - region(cell, "TopMetal1")).is_empty()
    assert (plate.sized(nm(rules("Mim_c"))) - region(cell, "Metal5")).is_empty()
    assert device.top.dbu() == region(cell, "TopMetal1").bbox()
    assert device.bottom.dbu() == region(cell, "Metal5").bbox()


def test_cmim_smallest_top_plate(cell):
    # the narrowest plate is just under the kit's smallest area when square
    device = cmim(cell, w=tech().rule("Mim_a"), l=1.2)
    assert region(cell, "Vmim").count() == 1
    assert min(device.top.width, device.top.height) >= tech().rule("TM1_a")


@pytest.mark.parametrize("name, ports", [("prim_rppd", {"a", "b", "vss"}),
                                         ("prim_cmim", {"top", "bottom", "vss"})])
def test_test_cells_label_their_ports(name, ports):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name](layout)
    texts = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            texts.add(shape.text_string)
    assert texts == ports
