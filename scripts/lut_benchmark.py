import argparse
import contextlib
import io
import statistics
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chrsize import lut, ngspice, sweep  # noqa: E402

CORNER = "mos_tt"
TEMP = 27.0
LENGTHS = (0.13, 0.2, 0.4, 1.0)
VSB = (0.0, 0.15, 0.3, 0.45)
VGS_STEP = 0.025
VDS_STEP = 0.05
TOP = 1.3
FINGERS = 2
FINGER_WIDTH = 3.24
ROUNDS = 7
OUTPUT = "plain.raw"
# operating-point values of the PSP instance inside the kit's subcircuit, the ones that chrsize lut saves
QUANTITIES = ("ids", "gm", "gmb", "gds", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cbd", "cjd", "cbs", "cjs",
              "sid", "vth", "rg")


def grid(step):
    return np.round(np.arange(round(TOP / step) + 1) * step, 6)


def plain_deck(dev):
    # the same instances, sweep and saved values as chrsize lut, written out by ngspice as a binary raw file
    polarity = 1 if dev.endswith("nmos") else -1
    lines = [
        f"plain lut sweep {dev} {CORNER} {TEMP:g} C",
        f".lib cornerMOSlv.lib {CORNER}",
        f".temp {TEMP:g}",
        "vg g 0 0" if polarity > 0 else "vg 0 g 0",
        "vd d 0 0" if polarity > 0 else "vd 0 d 0",
    ]
    names = ["v(g)", "v(d)"]
    count = 0
    for length in LENGTHS:
        for vsb in VSB:
            lines.append(f"vb{count} b{count} 0 {-polarity * vsb:g}")
            lines.append(f"x{count} d g 0 b{count} {dev} w={FINGERS * FINGER_WIDTH:g}u l={length:g}u ng={FINGERS} "
                         "pre_layout=1")
            names += [f"@n.x{count}.n{dev}[{quantity}]" for quantity in QUANTITIES]
            count += 1
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(names),
        f"dc vg 0 {TOP:g} {VGS_STEP:g} vd 0 {TOP:g} {VDS_STEP:g}",
        f"write {OUTPUT} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check(dev, plain, table_path):
    # the ratio means nothing unless both sides swept the same points and saved the same values
    polarity = 1 if dev.endswith("nmos") else -1
    vgs, vds = grid(VGS_STEP), grid(VDS_STEP)
    expected = {"l": LENGTHS, "vsb": VSB, "vgs": vgs, "vds": vds}
    with np.load(table_path) as stored:
        table = {key: stored[key] for key in ("l", "vsb", "vgs", "vds", "id_w", "finger_width", "ng")}
    for key, axis in expected.items():
        if table[key].shape != np.shape(axis) or not np.allclose(table[key], axis):
            raise SystemExit(f"{table_path} has the {key} axis {table[key]}, the plain deck sweeps {np.asarray(axis)}")
    if float(table["finger_width"]) != FINGER_WIDTH or int(table["ng"]) != FINGERS:
        raise SystemExit(f"{table_path} is not of {FINGERS} fingers of {FINGER_WIDTH:g} um")
    plots = ngspice.read_binary(plain)
    instances = len(LENGTHS) * len(VSB)
    # ngspice puts the sweep's scale before the saved vectors
    shape = (vgs.size * vds.size, 3 + instances * len(QUANTITIES))
    if len(plots) != 1 or plots[0].values.shape != shape:
        shapes = ", ".join(str(plot.values.shape) for plot in plots)
        raise SystemExit(f"{plain} holds {shapes}, not one plot of {shape}")
    values = plots[0].values
    # the first source of the dc line is the inner loop
    if not (np.allclose(polarity * values[:, 1], np.tile(vgs, vds.size))
            and np.allclose(polarity * values[:, 2], np.repeat(vds, vgs.size))):
        raise SystemExit(f"{plain} does not follow the VGS by VDS grid")
    ids = values[:, 3::len(QUANTITIES)].reshape(vds.size, vgs.size, instances).transpose(2, 1, 0)
    id_w = ids.reshape(table["id_w"].shape) / (FINGERS * FINGER_WIDTH * 1e-6)
    if not np.allclose(id_w, table["id_w"], rtol=1e-6, atol=1e-12):
        raise SystemExit(f"{plain} and {table_path} differ in the drain current")


def main():
    parser = argparse.ArgumentParser(description="Times chrsize lut against a plain ngspice deck that sweeps the same "
                                                 "grid, one device at mos_tt and 27 C, on one worker.")
    parser.add_argument("--dev", default="sg13_lv_nmos", choices=lut.DEVICES, help="device")
    parser.add_argument("--out", default="build/lut_benchmark", help="folder for the tables and run folders")
    args = parser.parse_args()
    out = Path(args.out)
    if tuple(sweep.RAW) != QUANTITIES:
        raise SystemExit(f"chrsize lut saves {', '.join(sweep.RAW)}, the plain deck {', '.join(QUANTITIES)}")
    deck = plain_deck(args.dev)

    # the ngspice process of chrsize's run alone, apart from parsing and writing its table
    process_seconds = []
    run = ngspice.run

    def timed(folder, *rest, **options):
        start = time.perf_counter()
        text = run(folder, *rest, **options)
        process_seconds.append(time.perf_counter() - start)
        return text

    ngspice.run = timed
    # sweep.build asks ngspice for its version once, which should not count against the first round
    ngspice.version()
    chrsize_times, process_times, plain_times = [], [], []
    print(f"{args.dev} {CORNER} {TEMP:g} C, {FINGERS} fingers of {FINGER_WIDTH:g} um, "
          f"L {', '.join(f'{value:g}' for value in LENGTHS)} um, VSB {', '.join(f'{value:g}' for value in VSB)} V, "
          f"{grid(VGS_STEP).size} VGS by {grid(VDS_STEP).size} VDS points")
    for count in range(1, ROUNDS + 1):
        process_seconds.clear()
        start = time.perf_counter()
        # sweep.build's progress line would break up the report
        with contextlib.redirect_stdout(io.StringIO()):
            results = sweep.build([(args.dev, CORNER, TEMP)], list(LENGTHS), FINGER_WIDTH, folder=out / "lut", jobs=1)
        chrsize_times.append(time.perf_counter() - start)
        process_times.append(sum(process_seconds))

        start = time.perf_counter()
        run(out / "plain", deck, outputs=[OUTPUT])
        plain_times.append(time.perf_counter() - start)
        check(args.dev, out / "plain" / OUTPUT, results[0][0])
        print(f"round {count}: chrsize {chrsize_times[-1]:.2f} s (its ngspice {process_times[-1]:.2f} s), "
              f"plain {plain_times[-1]:.2f} s")
    chrsize_median, plain_median = statistics.median(chrsize_times), statistics.median(plain_times)
    print(f"median: chrsize {chrsize_median:.2f} s (its ngspice {statistics.median(process_times):.2f} s), "
          f"plain {plain_median:.2f} s, chrsize / plain {chrsize_median / plain_median:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
