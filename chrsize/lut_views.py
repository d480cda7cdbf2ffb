import math
from pathlib import Path

import numpy as np

from chrsize import lut

KEYS = ("gm_id", "vgs", "l", "vds", "vsb")
# the bias of every chart
VDS = 0.6
VSB = 0.0

# label, quantity, scale from the stored SI value, unit
ROWS = (
    ("gm/ID", "gm_id", 1.0, "1/V"),
    ("ID/W", "id_w", 1.0, "A/m"),
    ("fT", "ft", 1e-9, "GHz"),
    ("gm/gds", "gm_gds", 1.0, "V/V"),
    ("Cgg/W", "cgg_w", 1e9, "fF/um"),
    ("Cgs/W", "cgs_w", 1e9, "fF/um"),
    ("Cgd/W", "cgd_w", 1e9, "fF/um"),
    ("Cdb/W", "cdb_w", 1e9, "fF/um"),
    ("Csb/W", "csb_w", 1e9, "fF/um"),
)

# file suffix, x quantity, y quantity, x label, y label, y scale, logarithmic x
CHARTS = (
    ("gm_id", "id_w", "gm_id", "ID/W (A/m)", "gm/ID (1/V)", 1.0, True),
    ("ft", "gm_id", "ft", "gm/ID (1/V)", "fT (GHz)", 1e-9, False),
    ("gain", "gm_id", "gm_gds", "gm/ID (1/V)", "gm/gds (V/V)", 1.0, False),
)


def point(text):
    found = {}
    for item in text.split(","):
        key, equals, value = (part.strip() for part in item.partition("="))
        if not equals:
            raise lut.LutError(f"point item '{item.strip()}' is not KEY=VALUE, as in gm_id=10,l=0.2,vds=0.6")
        if key not in KEYS:
            raise lut.LutError(f"unknown point key '{key}': choose from {', '.join(KEYS)}")
        if key in found:
            raise lut.LutError(f"point '{text}' gives {key} twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise lut.LutError(f"point {key} '{value}' is not a number") from None
        if not math.isfinite(found[key]):
            raise lut.LutError(f"point {key} '{value}' is not a number")
    for key in ("l", "vds"):
        if key not in found:
            raise lut.LutError(f"point '{text}' lacks {key}")
    if ("gm_id" in found) == ("vgs" in found):
        raise lut.LutError(f"point '{text}' needs exactly one of gm_id and vgs")
    found.setdefault("vsb", 0.0)
    return found


def tables(args):
    runs, pre_layout = lut.requested(args)
    return [lut.load(dev, corner=section, temp=temp, rf=args.rf, folder=args.out, pre_layout=pre_layout,
                     finger_width=args.finger_width,
                     make=lut.command(dev, corner, temp, args.finger_width, args.rf, pre_layout, args.out))
            for dev, corner, section, temp in runs]


def figures(table, where):
    l, vds, vsb = where["l"], where["vds"], where["vsb"]
    if "vgs" in where:
        vgs = where["vgs"]
        rows = [("VGS", vgs, "V")]
        for label, quantity, scale, unit in ROWS:
            rows.append((label, scale * table.lookup(quantity, vgs, vds, l, vsb), unit))
        return rows
    gm_id = where["gm_id"]
    rows = [("VGS", table.at_gm_id("vgs", gm_id, l, vds, vsb), "V")]
    for label, quantity, scale, unit in ROWS:
        rows.append((label, scale * table.at_gm_id(quantity, gm_id, l, vds, vsb), unit))
    return rows


def describe(where):
    if "gm_id" in where:
        bias = f"gm/ID {where['gm_id']:g} 1/V"
    else:
        bias = f"VGS {where['vgs']:g} V"
    return f"{bias}, L {where['l']:g} um, VDS {where['vds']:g} V, VSB {where['vsb']:g} V"


def block(table, where):
    rows = [(label, f"{value:.4g}", unit) for label, value, unit in figures(table, where)]
    lines = [f"{table.source} at {describe(where)}", f"{'quantity':<10}{'value':>10}  unit"]
    lines += [f"{label:<10}{value:>10}  {unit}" for label, value, unit in rows]
    return "\n".join(lines)


def model(metadata):
    if metadata["rf"]:
        return f"rfmode=1 pre_layout={metadata['pre_layout']}"
    return "rfmode=0"


def title(table):
    metadata = table.metadata
    return (f"{metadata['dev']}, {metadata['corner']}, {float(metadata['temp']):g} C, {model(metadata)}\n"
            f"VDS {VDS:g} V, VSB {VSB:g} V")


def curves(table, across, along, logarithmic=False):
    result = []
    for length in table.axes["l"]:
        x = table.curve(across, VDS, length, VSB)
        y = table.curve(along, VDS, length, VSB)
        keep = np.isfinite(x) & np.isfinite(y)
        if logarithmic:
            keep &= x > 0
        result.append((float(length), x[keep], y[keep]))
    return result


def plot(table, folder):
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError:
        raise lut.LutError("matplotlib is not installed, so the charts can't be drawn: run make install") from None

    stem = Path(table.source).stem
    written = []
    for suffix, across, along, x_label, y_label, scale, logarithmic in CHARTS:
        # a figure of its own canvas leaves pyplot's global state alone
        figure = Figure(figsize=(6, 4.5))
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        for length, x, y in curves(table, across, along, logarithmic):
            axes.plot(x, scale * y, label=f"L {length:g} um")
        if logarithmic:
            axes.set_xscale("log")
        axes.set_xlabel(x_label)
        axes.set_ylabel(y_label)
        axes.set_title(title(table), fontsize=10)
        axes.grid(True, which="both", alpha=0.4)
        axes.legend()
        figure.tight_layout()
        path = folder / f"{stem}_{suffix}.png"
        figure.savefig(path, dpi=100)
        written.append(path)
    return written


def main(args):
    where = point(args.at) if args.at is not None else None
    loaded = tables(args)
    if where is not None:
        print("\n\n".join(block(table, where) for table in loaded), flush=True)
    if args.plot:
        folder = Path(args.out) / "plots"
        folder.mkdir(parents=True, exist_ok=True)
        for table in loaded:
            for path in plot(table, folder):
                print(path, flush=True)
    return 0
