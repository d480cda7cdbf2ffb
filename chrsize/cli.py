import argparse
import sys

from chrsize import config, pdk

PENDING = "signoff/pending"


class Formatter(argparse.HelpFormatter):
    # each option's default follows its help, where it has one
    def _get_help_string(self, action):
        text = action.help or ""
        shown = action.default is not None and action.default is not False and action.default != argparse.SUPPRESS
        if shown and action.option_strings:
            text += " (default: %(default)s)"
        return text


def not_built(verb, row):
    raise pdk.KitError(f"{verb} is not built yet, and stands as the row {row} of {PENDING}")


def layout(args):
    from chrsize.layout import cells

    if args.names[0] == "check":
        from chrsize.layout import check

        return check.main(args.names[1:])
    names = sorted(cells.CELLS) if args.names == ["prims"] else args.names
    for name in names:
        if name == "lna":
            not_built("the lna layout", "chrsize:layout:lna")
        print(f"layout {name}: {cells.write(name, args.out)}")
    return 0


def lut(args):
    from chrsize import lut

    return lut.main(args)


def sizing(args):
    from chrsize import size

    return size.main(args)


def simulating(args):
    from chrsize import sim

    return sim.main(args)


def exporting(args):
    from chrsize import netlist

    return netlist.main(args)


def parser():
    result = argparse.ArgumentParser(prog="chrsize", description="Sizes, simulates, lays out and diagnoses the LNA.",
                                     formatter_class=Formatter)
    result.add_argument("--kit", default=pdk.KIT, help="process kit under PDK_ROOT")
    verbs = result.add_subparsers(dest="verb", required=True, parser_class=lambda **keywords: argparse.ArgumentParser(
        formatter_class=Formatter, **keywords))
    drawing = verbs.add_parser("layout", help="draw cells, or 'check GDS...' for the guard-ring check")
    drawing.add_argument("names", nargs="+", help="cell names, 'prims' for every test cell, or check GDS...")
    drawing.add_argument("--out", default="build/gds", help="folder for the GDS files")
    drawing.set_defaults(run=layout)
    tables = verbs.add_parser("lut", help="sweep devices in ngspice and store gm/ID lookup tables")
    tables.add_argument("--dev", required=True, help="sg13_lv_nmos, sg13_lv_pmos, or both comma-separated")
    tables.add_argument("--l", default="0.13,0.2,0.4,1.0", help="comma-separated channel lengths in um")
    tables.add_argument("--corners", default="tt", help="comma-separated corners of the limits file")
    tables.add_argument("--temp", help="comma-separated temperatures in C, each corner's own unless given")
    tables.add_argument("--limits", default=config.LIMITS_FILE, help="the locked specification's corners")
    tables.add_argument("--rf", action="store_true", help="use the RF model (rfmode=1)")
    tables.add_argument("--pre-layout", type=int, choices=(0, 1), help="pre_layout of the RF model, 1 unless given")
    tables.add_argument("--finger-width", type=float, default=5.0, help="finger width in um of the two-finger unit")
    tables.add_argument("--jobs", type=int, help="worker count, the cores this process may run on unless given")
    tables.add_argument("--out", default="build/lut", help="folder for the tables")
    tables.add_argument("--at", help="print the stored figures at a point such as gm_id=10,l=0.2,vds=0.6")
    tables.add_argument("--plot", action="store_true", help="draw the gm/ID, fT and gain charts into OUT/plots/")
    tables.set_defaults(run=lut)
    sizer = verbs.add_parser("size", help="size a block from its specification and the lookup tables")
    sizer.add_argument("block", help="the block to size: lna")
    sizer.add_argument("--spec", default="specs/lna_5g.toml", help="specification and sizing targets")
    sizer.add_argument("--lut", default="build/lut", help="folder of the lookup tables")
    sizer.add_argument("--limits", default=config.LIMITS_FILE, help="the locked specification's corners and rows")
    sizer.add_argument("--out", default="design/lna_sizes.toml", help="sizes file to write")
    sizer.add_argument("--schematic", default="xschem/lna.sch", help="schematic that receives the values, or none")
    sizer.set_defaults(run=sizing)
    exporter = verbs.add_parser("netlist", help="write the sizes into the schematic and export its netlist")
    exporter.add_argument("--sizes", default="design/lna_sizes.toml", help="sizes file")
    exporter.add_argument("--schematic", default="xschem/lna.sch", help="schematic that receives the values")
    exporter.add_argument("--out", default="build/netlist", help="folder for the netlist")
    exporter.add_argument("--topology", default="complementary", choices=("complementary", "boosted"),
                          help="topology of the device table that the export is held to")
    exporter.set_defaults(run=exporting)
    simulator = verbs.add_parser("sim", help="run the benches over corners and mismatch and judge the rows")
    simulator.add_argument("block", help="the block to simulate: lna")
    simulator.add_argument("--corners", help="comma-separated corners of the limits file, all of them unless given")
    simulator.add_argument("--mc", type=int, default=0, help="mismatch samples at the typical corner")
    simulator.add_argument("--seed", type=int, default=11, help="seed of the first sample; sample k has seed + k")
    simulator.add_argument("--benches", help="comma-separated benches to run, all of them unless given")
    simulator.add_argument("--netlist", default="build/netlist/lna.spice", help="schematic or extracted netlist")
    simulator.add_argument("--limits", default=config.LIMITS_FILE, help="the locked specification's corners and rows")
    simulator.add_argument("--bench-folder", default="benches", help="folder of the bench decks")
    simulator.add_argument("--jobs", type=int, help="worker count, the cores this process may run on unless given")
    simulator.add_argument("--out", default="build/sim", help="folder for the tables, plots and run folders")
    simulator.add_argument("--pending", help=f"pending list, such as {PENDING}, whose rows let a miss of theirs pass")
    simulator.set_defaults(run=simulating)
    diagnosis = verbs.add_parser("diag", help="name the part of the block that has shifted (not built yet)")
    diagnosis.add_argument("block", choices=("lna",), help="the block to diagnose")
    diagnosis.add_argument("--freq", default="5200,5775", help="comma-separated test frequencies in MHz")
    diagnosis.set_defaults(run=lambda args: not_built("chrsize diag", "chrsize:diag"))
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        pdk.kit_root(args.kit)
        return args.run(args)
    except KeyboardInterrupt:
        print("chrsize: interrupted", file=sys.stderr)
        return 130
    except (pdk.KitError, KeyError, ValueError, NotImplementedError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"chrsize: {message}", file=sys.stderr)
        return 2
