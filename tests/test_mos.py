import klayout.db as db
import pytest

from chrsize.layout.draw import region
from chrsize.layout.mos import finger_pitch, mos
from chrsize.layout.tech import tech


def draw(**parameters):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("device")
    return layout, cell, mos(cell, **parameters)


def test_channels_match_the_request():
    _, cell, device = draw(kind="nmos", w=5.0, l=0.13, fingers=10)
    channels = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    assert channels.count() == 10
    assert channels.area() == pytest.approx(10 * 5000 * 130)
    assert len(device.channels) == 10
    assert device.channels[1].left - device.channels[0].left == pytest.approx(finger_pitch(0.13))


def test_pitch_by_hand():
    # contact 0.16 um and 0.11 um from each gate edge
    assert finger_pitch(0.13) == pytest.approx(0.51)


def test_gate_bars():
    *_, both = draw(kind="nmos", w=2.0, l=0.13, fingers=4, gate_ends="both")
    *_, top = draw(kind="nmos", w=2.0, l=0.13, fingers=4, gate_ends="top")
    assert len(both.gates) == 2
    assert len(top.gates) == 1
    assert both.gates[0].bottom > both.drain.top
    assert both.gates[1].top < both.source.bottom


def test_straps_take_their_own_columns():
    _, cell, device = draw(kind="nmos", w=2.0, l=0.13, fingers=4)
    metal = region(cell, "Metal1").merged()
    source = metal.interacting(db.Region(device.source.dbu()))
    drain = metal.interacting(db.Region(device.drain.dbu()))
    assert source.count() == 1 and drain.count() == 1
    assert not source.interacting(drain).count()


def test_pmos_well_encloses_diffusion():
    layout, cell, _ = draw(kind="pmos", w=2.0, l=0.13, fingers=2)
    enclosure = tech().rule("NW_c")
    grown = region(cell, "Activ").sized(int(enclosure * 1000))
    assert (grown - region(cell, "NWell")).is_empty()
    assert (region(cell, "Activ") - region(cell, "pSD")).is_empty()


def test_nmos_has_no_well():
    layout, cell, _ = draw(kind="nmos", w=2.0, l=0.13, fingers=2)
    assert region(cell, "NWell").is_empty()


@pytest.mark.parametrize("parameters", [
    {"kind": "nokind", "w": 1.0, "l": 0.13, "fingers": 1},
    {"kind": "nmos", "w": 0.2, "l": 0.13, "fingers": 1},
    {"kind": "nmos", "w": 1.0, "l": 0.1, "fingers": 1},
    {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 0},
    {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1, "gate_ends": "left"},
])
def test_bad_device(parameters):
    with pytest.raises(ValueError):
        draw(**parameters)
