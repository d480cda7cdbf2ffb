import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chrsize import cli, lut, ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Times chrsize lut on the default grid, both devices, three corners at 27 C.")
    parser.add_argument("--out", default="build/lut_benchmark", help="folder for the tables")
    parser.add_argument("--jobs", type=int, default=ngspice.cores(), help="worker count")
    args = parser.parse_args()
    lengths = lut.lengths(cli.parser().parse_args(["lut", "--dev", lut.DEVICES[0]]).l)
    runs = [(dev, corner, 27.0) for dev in lut.DEVICES for corner in lut.CORNERS]

    # the ngspice process alone, apart from parsing and writing its table
    process_seconds = {}
    run = ngspice.run

    def timed(folder, *rest, **options):
        start = time.perf_counter()
        text = run(folder, *rest, **options)
        process_seconds[Path(folder).name] = time.perf_counter() - start
        return text

    ngspice.run = timed
    start = time.perf_counter()
    results = lut.build(runs, lengths, folder=args.out, jobs=args.jobs)
    wall = time.perf_counter() - start
    print(f"lengths {', '.join(f'{value:g}' for value in lengths)} um, {len(lut.VSB)} VSB, {lut.grid(lut.VGS_STEP).size} VGS by {lut.grid(lut.VDS_STEP).size} VDS points")
    for path, seconds in sorted(results):
        print(f"{path.stem}: ngspice {process_seconds[path.stem]:.2f} s, with its table {seconds:.2f} s")
    print(f"wall {wall:.2f} s for {len(runs)} processes on {args.jobs} workers, {ngspice.cores()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
