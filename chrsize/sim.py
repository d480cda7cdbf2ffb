import concurrent.futures
import csv
import fnmatch
import heapq
import math
import re
import shutil
import statistics
import time
from pathlib import Path

import numpy as np

from chrsize import config, netlist as netlists, ngspice, pdk, post
from chrsize.constants import KELVIN, REFERENCE_TEMP

BENCHES = ("ac", "sp", "noise", "twotone", "trnoise")
CELL = "lna"
DUT = "xdut"
S11_AGREEMENT_DB = 0.2
# seconds of one run on one thread, from make sim on the schematic (README, Benches); they set the forecast
EXPECTED_SECONDS = {"ac": 1.3, "sp": 0.4, "noise": 0.5, "twotone": 39.0, "trnoise": 270.0}
# runs expected to take longer print their progress at each tenth of the simulated time
PROGRESS_SECONDS = 60.0
PENDING_KEY = re.compile(r"[\w*.-]+:[\w*.-]+(?::\S+)?")


class SimError(pdk.KitError):
    pass


# decks

def header(corner, seed, netlist, mismatch=False):
    models = pdk.kit_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    kit = config.kit_corner(corner)
    lines = [
        f"* run at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C"
        + (f", mismatch seed {seed}" if mismatch else ""),
        f".lib {models}/cornerMOSlv.lib {kit['mos']}{suffix}",
        f".lib {models}/cornerRES.lib res_{kit['res']}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{kit['cap']}{suffix}",
        f".option seed={seed}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    for name, value in sorted(corner.get("params", {}).items()):
        lines.append(f".param {name}={value:g}")
    lines.append(f".include {Path(netlist).resolve()}")
    return lines


def compose(bench_text, corner, seed, netlist, mismatch=False):
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SimError("a bench deck must begin with a title line")
    return "\n".join([lines[0]] + header(corner, seed, netlist, mismatch) + lines[1:]) + "\n"


# runs

def run_name(bench, corner, sample=None):
    return f"{bench}/{corner['name']}" + (f"_seed_{sample}" if sample is not None else "")


def simulate(job):
    bench, corner, seed, sample, deck, folder = job
    start = time.perf_counter()
    progress = None
    if EXPECTED_SECONDS.get(bench, 0.0) > PROGRESS_SECONDS:
        progress = Progress(f"{bench} {corner['name']}", transient_stop(deck), start)
    text = ngspice.run(folder, deck, name="run.sp", progress=progress)
    values = ngspice.figures(text, source=str(Path(folder) / ngspice.LOG))
    if bench in post.POSTS:
        try:
            extra = post.figures(bench, folder)
        except ngspice.SimulationError as error:
            raise SimError(f"bench {bench} failed in {folder}: {error}") from None
        for name, value in extra.items():
            if name in values and values[name] != value:
                raise SimError(f"bench {bench} in {folder} gives {name} twice")
            values[name] = value
    return {"bench": bench, "corner": corner["name"], "seed": seed, "sample": sample, "folder": str(folder),
            "figures": values, "seconds": time.perf_counter() - start}


def transient_stop(deck):
    # the stop time of the deck's one transient, as 'tran step stop ...' in its control block
    found = [line.split() for line in deck.splitlines() if line.split()[:1] == ["tran"]]
    if len(found) != 1 or len(found[0]) < 3:
        raise SimError(f"a bench that reports progress needs one 'tran step stop' line, not {len(found)}")
    try:
        stop = netlists.spice_number(found[0][2])
    except ValueError:
        raise SimError(f"the transient's stop time '{found[0][2]}' does not parse") from None
    if not stop > 0:
        raise SimError(f"the transient's stop time '{found[0][2]}' is not positive")
    return stop


class Progress:
    def __init__(self, label, stop, start):
        self.label, self.stop, self.start = label, stop, start
        self.tenths = 0

    def __call__(self, reached):
        tenths = min(10, int(reached / self.stop * 10 + 1e-9))
        if tenths > self.tenths and tenths < 10:
            self.tenths = tenths
            print(f"sim {self.label}: {tenths * 10} % of {self.stop * 1e9:g} ns simulated "
                  f"after {time.perf_counter() - self.start:.0f} s", flush=True)


def forecast(jobs, workers):
    # the pool hands the jobs out in order, each to the first worker that is free
    free = [0.0] * workers
    for job in jobs:
        heapq.heappush(free, heapq.heappop(free) + EXPECTED_SECONDS.get(job[0], 0.0))
    return max(free)


def plan_runs(benches, corners, samples, seed, netlist, decks, folder, mismatch_benches):
    jobs = []
    for bench in benches:
        for corner in corners:
            deck = compose(decks[bench], corner, seed, netlist)
            jobs.append((bench, corner, seed, None, deck, folder / run_name(bench, corner)))
    if samples:
        corner = config.typical(corners)
        for bench in mismatch_benches:
            for sample in range(seed, seed + samples):
                deck = compose(decks[bench], corner, sample, netlist, mismatch=True)
                jobs.append((bench, corner, sample, sample, deck, folder / run_name(bench, corner, sample)))
    return jobs


def execute(jobs, workers):
    results = []
    with ngspice.pool(workers) as pool:
        futures = [pool.submit(simulate, job) for job in jobs]
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            result = future.result()
            results.append(result)
            where = result["corner"] + (f" seed {result['sample']}" if result["sample"] is not None else "")
            print(f"sim {count}/{len(jobs)} {result['bench']} {where}: {result['seconds']:.1f} s", flush=True)
    order = {(job[0], job[1]["name"], job[3]): i for i, job in enumerate(jobs)}
    return sorted(results, key=lambda result: order[(result["bench"], result["corner"], result["sample"])])


# judging

def worst(row, values):
    # values are (label, value) pairs; the worst lies nearest to a bound or furthest past it
    if not values:
        raise SimError(f"row {row['name']} has no values to judge")
    return min(values, key=lambda pair: config.margin(row, pair[1]))


def figure_of(result, figure):
    bench, _, name = figure.partition(".")
    if result["bench"] != bench:
        return None
    if name not in result["figures"]:
        raise SimError(f"bench {bench} printed no {name} in {result['folder']}")
    return result["figures"][name]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def judge(rows, corners, results, pending=()):
    lines = []
    for row in rows:
        bench = row["figure"].partition(".")[0]
        nominal = [(result["corner"], figure_of(result, row["figure"])) for result in results
                   if result["sample"] is None and result["bench"] == bench]
        allowed = row.get("corners")
        if allowed:
            nominal = [pair for pair in nominal if pair[0] in allowed]
        if not nominal:
            lines.append({"row": row, "values": {}, "worst": None, "status": "not simulated"})
            continue
        label, value = worst(row, nominal)
        lines.append({"row": row, "values": dict(nominal), "worst": (label, value),
                      "status": status(row, config.misses(row, value), pending)})
    return lines


def spread(row, results, pending=()):
    bench = row["figure"].partition(".")[0]
    values = [(result["sample"], figure_of(result, row["figure"])) for result in results
              if result["sample"] is not None and result["bench"] == bench]
    if not values:
        return None
    numbers = [value for _, value in values]
    seed, value = worst(row, values)
    count = sum(config.misses(row, number) for number in numbers)
    return {"row": row, "count": len(values), "mean": statistics.fmean(numbers),
            "sigma": statistics.stdev(numbers) if len(numbers) > 1 else 0.0,
            "worst": value, "seed": seed, "misses": count, "status": status(row, count > 0, pending)}


def status(row, missed, pending=()):
    # a miss of a binding row passes only where signoff/pending lists its item
    if row.get("stretch"):
        return "stretch miss" if missed else "stretch pass"
    if not missed:
        return "pass"
    return "pending" if pending_key(pending, row["name"]) else "miss"


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"pending list {path} not found")
    keys = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not PENDING_KEY.fullmatch(fields[0]):
            raise SimError(f"{path} line {count} is not a key and a reason: {line.strip()}")
        if fields[0] in keys:
            raise SimError(f"{path} line {count} names {fields[0]} twice")
        keys[fields[0]] = fields[1].strip()
    return list(keys)


def pending_key(keys, row_name, cell=CELL):
    # NAME:spec covers every row, NAME:spec:ROW one row, and ROW/FORM one row in one form
    for key in keys:
        name, check, item = (key.split(":", 2) + ["*"])[:3]
        if check == "spec" and fnmatch.fnmatchcase(cell, name) \
                and fnmatch.fnmatchcase(row_name, item.partition("/")[0]):
            return key
    return None


def verdict(lines, spreads):
    # the binding rows that miss where signoff/pending does not list them, at a corner or in the samples
    failed = [line["row"]["name"] for line in lines if line["status"] == "miss"]
    failed += [f"{item['row']['name']} (samples)" for item in spreads if item["status"] == "miss"]
    return failed


def check_s11(results):
    # S11 at 5.8 GHz from the sp analysis against 2 V(in)/V(src) - 1 from the ac bench
    found = {}
    for result in results:
        if result["sample"] is None and result["bench"] in ("ac", "sp"):
            found.setdefault(result["corner"], {})[result["bench"]] = result["figures"]["s11_edge_db"]
    lines = []
    for corner, pair in found.items():
        if len(pair) == 2:
            lines.append(s11_agreement(corner, pair["sp"], pair["ac"]))
    return lines


def s11_agreement(corner, sp_db, ac_db):
    difference = sp_db - ac_db
    if not abs(difference) <= S11_AGREEMENT_DB:
        raise SimError(f"at {corner} S11 at 5.8 GHz reads {sp_db:.3f} dB from sp and {ac_db:.3f} dB from ac, "
                       f"{abs(difference):.3f} dB apart, more than {S11_AGREEMENT_DB} dB")
    return corner, sp_db, ac_db, difference


# noise breakdown

def contributions(folder, frequency=post.SPOT):
    names, values = post.read_raw(Path(folder) / "noise.raw")
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise SimError(f"the noise sweep in {folder} lacks {needed}")
    sweep = values[:, names.index("frequency")]
    index = int(np.argmin(np.abs(sweep - frequency)))
    if abs(sweep[index] - frequency) > 1.0:
        raise SimError(f"the noise sweep in {folder} has no point at {frequency / 1e9:g} GHz")
    row = values[index]
    total = row[names.index("onoise_spectrum")]
    # a source's total is a name of which its parts are extensions, as onoise_rsource of onoise_rsource_thermal
    totals = {}
    for i in sorted(range(len(names)), key=lambda i: len(names[i])):
        name = names[i]
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name.startswith(total + "_") for total in totals):
            continue
        totals[name] = row[i]
    shares = {}
    for name, value in totals.items():
        parts = name.split(".")
        owner = parts[2] if len(parts) > 2 and parts[1] == DUT else name[len("onoise_"):]
        if owner in shares:
            raise SimError(f"the noise sweep in {folder} names the source {owner} twice")
        shares[owner] = value ** 2
    if "rsource" not in shares:
        raise SimError(f"the noise sweep in {folder} lacks the source resistor's contribution")
    summed = sum(shares.values())
    if not math.isclose(summed, total ** 2, rel_tol=1e-3):
        raise SimError(f"the noise contributions in {folder} sum to {summed:.4g} V^2/Hz, "
                       f"not the total {total ** 2:.4g}")
    return shares


def instance_names(netlist):
    # ngspice lowers the schematic's names, so they are taken back from the netlist
    names = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            names[fields[0].lower()] = fields[0][1:]
    return names


def excess_table(shares, temp_c, names=None, smallest=5e-4):
    # excess noise factor of each source, referred to the source at 290 K; the source's own is T / 290
    names = names or {}
    kelvin = temp_c + KELVIN
    source = shares["rsource"]
    summed = sum(shares.values())
    rows, others = [], []
    for owner, value in shares.items():
        excess = value / source * kelvin / REFERENCE_TEMP
        row = ("source resistor" if owner == "rsource" else names.get(owner, owner), excess, value / summed)
        (rows if owner == "rsource" or excess >= smallest else others).append(row)
    rows.sort(key=lambda row: -row[1])
    if others:
        rows.append((f"{len(others)} others, each below {smallest:g}", sum(row[1] for row in others),
                     sum(row[2] for row in others)))
    return rows


# output

def markdown(header_cells, rows):
    lines = ["| " + " | ".join(header_cells) + " |", "|" + "---|" * len(header_cells)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def report(lines, spreads, agreements, checks, noise_rows, corners, samples, seed, netlist):
    names = [corner["name"] for corner in corners]
    text = [f"# chrsize sim lna", "",
            f"Netlist {netlist}, corners {', '.join(names)}"
            + (f", {samples} mismatch samples at the typical corner from seed {seed}." if samples else "."), ""]
    rows = []
    for line in lines:
        row = line["row"]
        cells = [row["name"], row["figure"], limit_text(row)]
        for name in names:
            value = line["values"].get(name)
            mark = " (worst)" if line["worst"] and line["worst"][0] == name and len(names) > 1 else ""
            cells.append(number(value) + mark)
        cells.append(line["status"])
        rows.append(cells)
    text += markdown(["row", "figure", "limit"] + names + ["status"], rows) + [""]
    if spreads:
        text += ["## Mismatch", ""]
        text += markdown(["row", "samples", "mean", "sigma", "worst", "seed of worst", "samples that miss", "status"],
                         [[s["row"]["name"], str(s["count"]), number(s["mean"]), number(s["sigma"], 3),
                           number(s["worst"]), str(s["seed"]), str(s["misses"]), s["status"]] for s in spreads])
        text += [""]
    if agreements:
        text += ["## S11 at 5.8 GHz, sp against ac", ""]
        text += markdown(["corner", "sp (dB)", "ac (dB)", "difference (dB)"],
                         [[c, f"{a:.3f}", f"{b:.3f}", f"{d:+.3f}"] for c, a, b, d in agreements]) + [""]
    if checks:
        text += ["## trnoise against .noise", ""]
        text += markdown(["corner", "difference (dB)", "estimates"],
                         [[result["corner"], f"{result['figures']['trnoise_error_db']:+.3f}",
                           f"{result['figures']['estimates']:.0f}"] for result in checks]) + [""]
    for corner, rows in noise_rows.items():
        text += [f"## Noise at 5.2 GHz, {corner}", ""]
        text += markdown(["source", "excess noise factor", "share of output noise"],
                         [[name, f"{excess:.3f}", f"{share * 100:.1f} %"] for name, excess, share in rows]) + [""]
    return "\n".join(text)


def values_csv(results, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "seed", "mismatch", "figure", "value"])
        for result in results:
            for name, value in sorted(result["figures"].items()):
                writer.writerow([result["bench"], result["corner"], result["seed"],
                                 "yes" if result["sample"] is not None else "no", name, repr(value)])


def plots(results, folder):
    try:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise SimError("matplotlib is not installed, so the plots can't be drawn: run make install") from None

    nominal = [result for result in results if result["sample"] is None]
    written = []
    panels = (("ac", "gain", "gain (dB)", "ac.data"), ("ac", "phase", "phase (degrees)", "ac.data"),
              ("sp", "s11", "S11 (dB)", "sp.data"), ("noise", "nf", "NF (dB)", "noise.raw"))
    for bench, name, label, data in panels:
        runs = [result for result in nominal if result["bench"] == bench]
        if not runs:
            continue
        figure, axes = pyplot.subplots(figsize=(6, 4))
        for result in runs:
            run = Path(result["folder"])
            if bench == "noise":
                names, values = post.read_raw(run / data)
                frequency = values[:, names.index("frequency")]
                kelvin = post.run_temperature(run) + KELVIN
                rs = result["figures"]["rsource_ohm"]
                curve = [post.noise_figure_db(v ** 2, kelvin, rs) for v in values[:, names.index("inoise_spectrum")]]
            else:
                table = post.read_table(run / data)
                frequency, curve = table["frequency"], table[name]
            axes.plot(np.asarray(frequency) / 1e9, curve, label=result["corner"])
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.grid(True)
        axes.legend()
        path = folder / f"{name}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def main(args):
    if args.block != CELL:
        raise SimError(f"unknown block '{args.block}': chrsize sim knows {CELL}")
    corners_all, rows = config.load_limits(args.limits)
    corners = config.named_corners(args.corners, corners_all)
    benches = list(BENCHES) if args.benches is None else [item.strip() for item in args.benches.split(",")]
    if len(set(benches)) != len(benches):
        raise SimError(f"bench list '{args.benches}' names a bench twice")
    for bench in benches:
        if bench not in BENCHES:
            raise SimError(f"unknown bench '{bench}': choose from {', '.join(BENCHES)}")
    if args.mc < 0:
        raise SimError("--mc must not be negative")
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise SimError(f"netlist {netlist} not found: make it with make netlist")
    if f".subckt {CELL} " not in netlist.read_text().lower():
        raise SimError(f"netlist {netlist} holds no .subckt {CELL}")
    decks = {}
    for bench in benches:
        path = Path(args.bench_folder) / f"{bench}.sp"
        if not path.is_file():
            raise SimError(f"bench deck {path} not found")
        decks[bench] = path.read_text()
    cores = ngspice.cores()
    jobs = cores if args.jobs is None else args.jobs
    if not 1 <= jobs <= cores:
        raise SimError(f"--jobs {jobs} must lie between 1 and the {cores} cores this process may run on")
    # mismatch runs the benches of the rows that the specification judges on samples
    sampled = {row["figure"].partition(".")[0] for row in rows if row.get("samples")}
    mismatch_benches = [bench for bench in benches if bench in sampled]
    pending = read_pending(args.pending) if args.pending else []
    out = Path(args.out)
    work = out.with_name(out.name + ".partial")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    ngspice.version()
    planned = plan_runs(benches, corners, args.mc, args.seed, netlist, decks, work / "runs", mismatch_benches)
    expected = forecast(planned, jobs)
    print(f"sim: {len(planned)} runs on {jobs} workers, expected to take about "
          + (f"{expected:.0f} s" if expected < 90 else f"{expected / 60:.0f} min"), flush=True)
    try:
        results = execute(planned, jobs)
    except KeyboardInterrupt:
        # the runs of a stopped simulation are no result, and the previous result stays
        shutil.rmtree(work, ignore_errors=True)
        raise
    lines = judge(rows, corners, results, pending)
    spreads = [item for item in (spread(row, results, pending) for row in rows if row.get("samples")) if item]
    agreements = check_s11(results)
    noise_rows = {}
    for result in results:
        if result["bench"] == "noise" and result["sample"] is None:
            temp = next(corner["temp"] for corner in corners if corner["name"] == result["corner"])
            noise_rows[result["corner"]] = excess_table(contributions(result["folder"]), temp,
                                                        instance_names(netlist))
    checks = [result for result in results if result["bench"] == "trnoise"]
    text = report(lines, spreads, agreements, checks, noise_rows, corners, args.mc, args.seed, netlist)
    (work / "table.md").write_text(text + "\n")
    values_csv(results, work / "values.csv")
    plots(results, work)
    # the finished result replaces the previous one only now, with the run folders renamed inside it
    shutil.rmtree(out, ignore_errors=True)
    work.rename(out)
    print(text.replace(str(work), str(out)))
    failed = verdict(lines, spreads)
    if failed:
        listed = f", which {args.pending} does not list" if args.pending else ""
        print(f"sim: {', '.join(failed)} missed{listed}")
        return 1
    excused = sorted({line["row"]["name"] for line in lines if line["status"] == "pending"}
                     | {item["row"]["name"] for item in spreads if item["status"] == "pending"})
    print("sim: every binding row simulated here is met" +
          (f", but for {', '.join(excused)}, listed in {args.pending}" if excused else ""))
    return 0
