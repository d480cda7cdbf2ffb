import os
from pathlib import Path

import klayout.db as db

from chrsize.layout.cmim import cmim
from chrsize.layout.draw import Rect, label
from chrsize.layout.guard import WIDTH, guard
from chrsize.layout.mos import mos
from chrsize.layout.pair import pair
from chrsize.layout.rppd import rppd


def bottom_side(ring):
    return Rect(ring.left, ring.bottom, ring.right, ring.bottom + WIDTH)


def prim_nmos(layout):
    cell = layout.create_cell("prim_nmos")
    device = mos(cell, "nmos", w=5.0, l=0.13, fingers=10)
    ring = guard(cell, device.extent, "ptap")
    label(cell, "Metal1", device.drain, "d")
    label(cell, "Metal1", device.gates[0], "g")
    label(cell, "Metal1", device.source, "s")
    label(cell, "Metal1", bottom_side(ring), "vss")
    return cell


def prim_pmos(layout):
    cell = layout.create_cell("prim_pmos")
    device = mos(cell, "pmos", w=5.0, l=0.13, fingers=10)
    ring = guard(cell, device.extent, "ntap")
    label(cell, "Metal1", device.drain, "d")
    label(cell, "Metal1", device.gates[0], "g")
    label(cell, "Metal1", device.source, "s")
    label(cell, "Metal1", bottom_side(ring), "vdd")
    return cell


def prim_pair(layout):
    cell = layout.create_cell("prim_pair")
    devices = pair(cell, "nmos", w=5.0, l=0.13, fingers=8)
    ring = guard(cell, devices.extent, "ptap")
    label(cell, "Metal1", devices.drain_a, "da")
    label(cell, "Metal1", devices.drain_b, "db")
    label(cell, "Metal1", devices.gate_a, "ga")
    label(cell, "Metal1", devices.gate_b, "gb")
    label(cell, "Metal2", devices.source, "s")
    label(cell, "Metal1", bottom_side(ring), "vss")
    return cell


def prim_rppd(layout):
    cell = layout.create_cell("prim_rppd")
    device = rppd(cell, w=2.0, l=1.27, segments=2, connect="series")
    ring = guard(cell, device.extent, "ptap")
    label(cell, "Metal1", device.plus, "a")
    label(cell, "Metal1", device.minus, "b")
    label(cell, "Metal1", bottom_side(ring), "vss")
    return cell


def prim_cmim(layout):
    cell = layout.create_cell("prim_cmim")
    device = cmim(cell, w=18.2, l=18.2)
    ring = guard(cell, device.extent, "ptap")
    # the bottom plate's label sits on its rim, where Metal5 is not under the MIM
    rim = Rect(device.bottom.left, device.bottom.bottom, device.top.left, device.bottom.top)
    label(cell, "TopMetal1", device.top, "top")
    label(cell, "Metal5", rim, "bottom")
    label(cell, "Metal1", bottom_side(ring), "vss")
    return cell


CELLS = {
    "prim_nmos": prim_nmos,
    "prim_pmos": prim_pmos,
    "prim_pair": prim_pair,
    "prim_rppd": prim_rppd,
    "prim_cmim": prim_cmim,
}


def write(name, folder):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}': known cells are {', '.join(sorted(CELLS))}")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name](layout)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    # replace only when written
    partial = folder / f".{name}.gds.partial"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    os.replace(partial, path)
    return path
