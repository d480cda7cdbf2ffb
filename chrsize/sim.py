import concurrent.futures
import csv
import math
import shutil
import statistics
import time
import tomllib
from pathlib import Path

import numpy as np

from chrsize import ngspice, pdk, post

BENCHES = ("ac", "sp", "noise", "twotone", "trnoise")
# the sign-off corners as the kit names their MOS sections
PROCESSES = {"mos_tt": "tt", "mos_ss": "ss", "mos_ff": "ff"}
PASSIVES = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}
CELL = "lna"
DUT = "xdut"
S11_AGREEMENT_DB = 0.2


class SimError(pdk.KitError):
    pass


# specification

def load_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"limits file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"limits file {path} does not parse: {error}") from None
    corners = data.get("corner")
    rows = data.get("spec")
    if not corners or not rows:
        raise SimError(f"limits file {path} has no [[corner]] or no [[spec]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise SimError(f"a corner of {path} lacks {key}")
        if corner["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise SimError(f"corner {corner['name']} of {path} names process '{corner['process']}'")
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise SimError(f"a spec row of {path} lacks {key}")
        if "min" not in row and "max" not in row:
            raise SimError(f"spec row {row['name']} of {path} has neither min nor max")
    return corners, rows


def choose_corners(text, corners):
    chosen = []
    for item in [item.strip() for item in text.split(",")]:
        if item not in PROCESSES:
            raise SimError(f"unknown corner '{item}': choose from {', '.join(PROCESSES)}")
        found = [corner for corner in corners if corner["process"] == PROCESSES[item]]
        if len(found) != 1:
            raise SimError(f"the limits name {len(found)} corners of process {PROCESSES[item]}, not one")
        if found[0] in chosen:
            raise SimError(f"corner list '{text}' names {item} twice")
        chosen.append(found[0])
    return chosen


def typical(corners):
    found = [corner for corner in corners if corner["process"] == "tt"]
    if len(found) != 1:
        raise SimError("the limits name no single typical corner for the mismatch samples")
    return found[0]


# decks

def header(corner, seed, netlist, mismatch=False):
    models = pdk.kit_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    passive = {}
    for key in ("res", "cap"):
        if corner.get(key) not in PASSIVES:
            raise SimError(f"corner {corner['name']} names {key} '{corner.get(key)}', not typ, wcs or bcs")
        passive[key] = PASSIVES[corner.get(key)]
    lines = [
        f"* run at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C"
        + (f", mismatch seed {seed}" if mismatch else ""),
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive['res']}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}{suffix}",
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
    text = ngspice.run(folder, deck, name="run.sp")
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


def plan_runs(benches, corners, samples, seed, netlist, decks, folder, mismatch_benches):
    jobs = []
    for bench in benches:
        for corner in corners:
            deck = compose(decks[bench], corner, seed, netlist)
            jobs.append((bench, corner, seed, None, deck, folder / run_name(bench, corner)))
    if samples:
        corner = typical(corners)
        for bench in mismatch_benches:
            for sample in range(seed, seed + samples):
                deck = compose(decks[bench], corner, sample, netlist, mismatch=True)
                jobs.append((bench, corner, sample, sample, deck, folder / run_name(bench, corner, sample)))
    return jobs


def execute(jobs, workers):
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, job) for job in jobs]
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                result = future.result()
                results.append(result)
                where = result["corner"] + (f" seed {result['sample']}" if result["sample"] is not None else "")
                print(f"sim {count}/{len(jobs)} {result['bench']} {where}: {result['seconds']:.1f} s", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    order = {(job[0], job[1]["name"], job[3]): i for i, job in enumerate(jobs)}
    return sorted(results, key=lambda result: order[(result["bench"], result["corner"], result["sample"])])


# judging

def margin(row, value):
    # distance inside the nearer bound; a figure that is not a number has none
    if not math.isfinite(value):
        return -math.inf
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def misses(row, value):
    return margin(row, value) < 0


def worst(row, values):
    # values are (label, value) pairs; the worst lies nearest to a bound or furthest past it
    if not values:
        raise SimError(f"row {row['name']} has no values to judge")
    return min(values, key=lambda pair: margin(row, pair[1]))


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


def judge(rows, corners, results):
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
        status = "miss" if misses(row, value) else "pass"
        if row.get("stretch"):
            status = "stretch " + status
        lines.append({"row": row, "values": dict(nominal), "worst": (label, value), "status": status})
    return lines


def spread(row, results):
    bench = row["figure"].partition(".")[0]
    values = [(result["sample"], figure_of(result, row["figure"])) for result in results
              if result["sample"] is not None and result["bench"] == bench]
    if not values:
        return None
    numbers = [value for _, value in values]
    seed, value = worst(row, values)
    return {"row": row, "count": len(values), "mean": statistics.fmean(numbers),
            "sigma": statistics.stdev(numbers) if len(numbers) > 1 else 0.0,
            "worst": value, "seed": seed, "misses": sum(misses(row, number) for number in numbers)}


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
    kelvin = temp_c + post.KELVIN
    source = shares["rsource"]
    summed = sum(shares.values())
    rows, others = [], []
    for owner, value in shares.items():
        excess = value / source * kelvin / post.REFERENCE_TEMP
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
        text += markdown(["row", "samples", "mean", "sigma", "worst", "seed of worst", "samples that miss"],
                         [[s["row"]["name"], str(s["count"]), number(s["mean"]), number(s["sigma"], 3),
                           number(s["worst"]), str(s["seed"]), str(s["misses"])] for s in spreads]) + [""]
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
                kelvin = post.run_temperature(run) + post.KELVIN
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
    corners_all, rows = load_limits(args.limits)
    corners = choose_corners(args.corners, corners_all)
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
    out = Path(args.out)
    work = out.with_name(out.name + ".partial")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    ngspice.version()
    planned = plan_runs(benches, corners, args.mc, args.seed, netlist, decks, work / "runs", mismatch_benches)
    results = execute(planned, jobs)
    lines = judge(rows, corners, results)
    spreads = [item for item in (spread(row, results) for row in rows if row.get("samples")) if item]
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
    return 0
