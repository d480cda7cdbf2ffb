import os
from pathlib import Path

import klayout.db as db

from chrsize.layout.draw import Rect, label
from chrsize.layout.guard import WIDTH, guard
from chrsize.layout.mos import mos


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
    raise NotImplementedError("prim_pair is not drawn yet")


def prim_rppd(layout):
    raise NotImplementedError("prim_rppd is not drawn yet")


def prim_cmim(layout):
    raise NotImplementedError("prim_cmim is not drawn yet")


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
    partial = folder / f".{name}.gds.partial"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    os.replace(partial, path)
    return path
