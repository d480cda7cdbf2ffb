import argparse
import sys

from chrsize import pdk

LATER = {
    "lut": "chrsize lut is not built yet",
    "size": "chrsize size is not built yet",
    "sim": "chrsize sim is not built yet",
    "diag": "chrsize diag is not built yet",
}


def layout(args):
    from chrsize.layout import cells

    if args.names[0] == "check":
        from chrsize.layout import check

        return check.main(args.names[1:])
    names = sorted(cells.CELLS) if args.names == ["prims"] else args.names
    for name in names:
        if name == "lna":
            raise pdk.KitError("the lna layout is not drawn yet")
        print(f"layout {name}: {cells.write(name, args.out)}")
    return 0


def parser():
    result = argparse.ArgumentParser(prog="chrsize", description="Sizes, simulates, lays out and diagnoses the LNA.")
    result.add_argument("--kit", default=pdk.KIT, help="process kit under PDK_ROOT")
    verbs = result.add_subparsers(dest="verb", required=True)
    drawing = verbs.add_parser("layout", help="draw cells, or 'check GDS...' for the guard-ring check")
    drawing.add_argument("names", nargs="+", help="cell names, 'prims' for every test cell, or check GDS...")
    drawing.add_argument("--out", default="build/gds", help="folder for the GDS files")
    drawing.set_defaults(run=layout)
    for verb, text in LATER.items():
        later = verbs.add_parser(verb, help=text)
        later.add_argument("rest", nargs=argparse.REMAINDER)
        later.set_defaults(run=lambda args, text=text: fail(text))
    return result


def fail(text):
    raise pdk.KitError(text)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        pdk.kit_root(args.kit)
        return args.run(args)
    except (pdk.KitError, KeyError, ValueError, NotImplementedError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"chrsize: {message}", file=sys.stderr)
        return 2
