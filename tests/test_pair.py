import klayout.db as db
import pytest

from chrsize.layout.draw import region
from chrsize.layout.pair import finger_order, pair

# Activ is left out: the one diffusion strip would join every net
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")


def net(cell, name, rect):
    """Every conductor shape joined to the shapes of layer name under rect."""
    shapes = {layer: region(cell, layer) for layer in CONDUCTORS}
    found = {layer: db.Region() for layer in CONDUCTORS}
    found[name] = shapes[name].interacting(db.Region(rect.dbu()))
    size = -1
    while size != sum(part.count() for part in found.values()):
        size = sum(part.count() for part in found.values())
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            found[upper] = (found[upper] + shapes[upper].interacting(found[lower])).merged()
            found[lower] = (found[lower] + shapes[lower].interacting(found[upper])).merged()
    return found


def centroid(channels):
    return sum(channel.center[0] for channel in channels) / len(channels)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_centroids_agree(cell, fingers):
    devices = pair(cell, "nmos", w=5.0, l=0.13, fingers=fingers, x=0.3)
    assert len(devices.channels_a) == fingers
    assert len(devices.channels_b) == fingers
    assert centroid(devices.channels_a) == pytest.approx(centroid(devices.channels_b), abs=0.005)


@pytest.mark.parametrize("fingers", [4, 8, 16])
def test_order_is_mirrored(cell, fingers):
    order = finger_order(fingers)
    assert order == order[::-1]
    assert order.count("A") == order.count("B") == fingers
    devices = pair(cell, "nmos", w=2.0, l=0.13, fingers=fingers)
    middle = (devices.dummies[0].left + devices.dummies[1].right) / 2
    lefts = sorted(round(channel.left, 3) for channel in devices.channels_a)
    mirrored = sorted(round(2 * middle - channel.right, 3) for channel in devices.channels_a)
    assert lefts == mirrored


def test_four_fingers_make_abba():
    assert finger_order(4) == "AABBBBAA"


@pytest.mark.parametrize("fingers", [3, 5, 6, 2, 0])
def test_fingers_must_be_a_multiple_of_four(cell, fingers):
    with pytest.raises(ValueError):
        pair(cell, "nmos", w=2.0, l=0.13, fingers=fingers)


def test_unknown_kind(cell):
    with pytest.raises(ValueError):
        pair(cell, "nokind", w=2.0, l=0.13, fingers=4)


def test_every_finger_crosses_the_diffusion(cell):
    pair(cell, "nmos", w=2.0, l=0.13, fingers=8)
    channels = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    assert channels.count() == 2 * 8 + 2


def test_dummy_gates_are_on_the_source(cell):
    devices = pair(cell, "nmos", w=2.0, l=0.13, fingers=4)
    source = net(cell, "Metal2", devices.source)
    for dummy in devices.dummies:
        assert not source["GatPoly"].interacting(db.Region(dummy.dbu())).is_empty()


def test_five_separate_nets(cell):
    devices = pair(cell, "pmos", w=2.0, l=0.13, fingers=8)
    terminals = [("Metal1", devices.gate_a), ("Metal1", devices.gate_b), ("Metal1", devices.drain_a),
                 ("Metal1", devices.drain_b), ("Metal2", devices.source)]
    nets = [net(cell, name, rect)["Metal1"] for name, rect in terminals]
    for index, one in enumerate(nets):
        for other in nets[index + 1:]:
            assert (one & other).is_empty()
