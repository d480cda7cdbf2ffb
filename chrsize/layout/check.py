import sys
from pathlib import Path

import klayout.db as db

from chrsize.layout.tech import tech

# every GDS stream opens with a HEADER record of length 6, type 0 and data type 2
GDS_HEADER = b"\x00\x06\x00\x02"


class UnreadableLayout(RuntimeError):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise UnreadableLayout(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise UnreadableLayout(f"cannot read {path}: {error}") from error
    if start != GDS_HEADER:
        raise UnreadableLayout(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise UnreadableLayout(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise UnreadableLayout(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise UnreadableLayout(f"{path} has {len(tops)} top cells ({names}), the check takes one")
    return layout, tops[0]


def flat(layout, top, name):
    layer, datatype = tech().layer(name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return joined(db.Region(top.begin_shapes_rec(index)))


def joined(region):
    # corner touches stay apart
    return region.merged(True, 0)


def holes(region):
    result = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            result.append(db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
    return result


def enclosed(group, openings):
    return any((group - opening).is_empty() for opening in openings)


def groups(activ, channels):
    # channels per Activ piece
    result = []
    for piece in activ.each():
        found = channels.inside(db.Region(piece))
        if not found.is_empty():
            result.append(found)
    return result


def place(group, dbu):
    box = group.bbox()
    return ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def check_file(path):
    layout, top = read_top(path)
    activ = flat(layout, top, "Activ")
    poly = flat(layout, top, "GatPoly")
    nwell = flat(layout, top, "NWell")
    implant = flat(layout, top, "pSD")
    ties = flat(layout, top, "Cont") & flat(layout, top, "Metal1")

    # a channel in NWell without pSD is taken as nmos and so needs a p+ ring
    channels = joined(poly & activ)
    pmos = channels.inside(nwell).inside(implant)
    nmos = channels - pmos
    # a ring counts only where a contact under Metal1 ties it
    rings = {
        "nmos": holes(joined((activ & implant) - nwell).interacting(ties)),
        "pmos": holes(joined((activ & nwell) - implant).interacting(ties)),
    }

    # report unringed groups
    name = Path(path).name
    missing = []
    ringed = {"nmos": 0, "pmos": 0}
    for kind, found in (("nmos", nmos), ("pmos", pmos)):
        for group in groups(activ, found):
            if enclosed(group, rings[kind]):
                ringed[kind] += 1
            else:
                x, y = place(group, layout.dbu)
                missing.append(f"guard ring missing: {kind} group at ({x:.3f}, {y:.3f}) in {name}")
    return sorted(missing), ringed


def main(paths):
    if not paths:
        print("chrsize: layout check needs at least one GDS file", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        name = Path(path).name
        try:
            missing, ringed = check_file(path)
        except UnreadableLayout as error:
            print(f"chrsize: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            # any other fault while reading is a failure, never a pass
            print(f"chrsize: guard check of {path} stopped: {type(error).__name__}: {error}", file=sys.stderr)
            status = 2
            continue
        for line in missing:
            print(line)
        if missing:
            status = max(status, 1)
        elif not any(ringed.values()):
            print(f"guard rings: no MOS in {name}")
        else:
            print(f"guard rings: {ringed['nmos']} nmos and {ringed['pmos']} pmos groups ringed in {name}")
    return status
