import argparse
import json
import math
import random
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import candidates  # noqa: E402
from chrsize import circuit, config, ngspice, pdk, post  # noqa: E402

# the crossings outside the locked file's corners, as mos, passives, vdd and temperature
CROSSINGS = {
    "ss_cold": ("mos_ss", "typ", 1.2, -40),
    "ff_hot_low": ("mos_ff", "typ", 1.14, 85),
    "ss_bcs_hot_low": ("mos_ss", "bcs", 1.14, 85),
    "ss_bcs_hot_high": ("mos_ss", "bcs", 1.26, 85),
    "ff_wcs": ("mos_ff", "wcs", 1.2, 27),
    "sf": ("mos_sf", "typ", 1.2, 27),
    "fs": ("mos_fs", "typ", 1.2, 27),
}
SIGNOFF = {corner["name"]: config.kit_corner(corner)
           for corner in config.load_limits(Path(__file__).resolve().parents[1] / config.LIMITS_FILE)[0]}
BOUNDS = dict(finger=(1.5, 6), m6=(6, 40), m1=(1, 8), m2=(3, 30), m3=(1, 12), m4=(6, 36), m7=(2, 36),
              finger7=(0.5, 5), l7=(0.13, 1.0), R6=(60, 500), RB=(250, 1500), R1=(250, 1800), Rf=(150, 1500),
              RL4=(120, 1000), C6=(0.5e-12, 6e-12), C1=(0.5e-12, 5e-12), Cc=(0.3e-12, 4e-12), C3=(0.3e-12, 4e-12),
              Cz=(0.08e-12, 2e-12), I1=(0.2e-3, 2e-3), I6=(1e-3, 8e-3), I2=(0.5e-3, 4e-3), I7=(0.3e-3, 4e-3),
              V3=(0.03, 0.45), l1=(0.13, 0.3), l6=(0.13, 0.25))
BOOSTER = dict(m8=(1, 30), finger8=(1, 5), l8=(0.13, 0.2), C8=(0.5e-12, 6e-12), I8=(0.2e-3, 4e-3))
COUNTS = {"m1", "m2", "m3", "m4", "m6", "m7", "m8"}
# the start-up devices sit in triode by design
STARTUP = set(circuit.lna().named("startup"))
# the figures that ngspice prints, and the sweeps it writes for chrsize.post to read
FIGURES = {"idd": "idd_ma", "gain": "gain_db", "s11": "s11_db"}
OUTPUTS = ("ac.data", "noise.raw")
RSOURCE = 50.0


# layout allowance: cap_cmim has no plate-to-substrate capacitance in the kit's model, so 9 fF a pF is put
# on the gate side of each coupling plate, and a few femtofarads of wiring on the signal nodes
GATES = {device.pins[1] for device in circuit.lna().devices.values() if device.transistor}
PLATES = {name: next(pin for pin in pins if pin in GATES) for name, pins in circuit.lna().coupling().items()}
WIRING = {"in": 15e-15, "x": 5e-15, "gb": 5e-15, "z": 5e-15, "zo": 5e-15, "out": 5e-15}


def plates(values):
    # plate side lengths in um
    if "netlist" in values:
        found = re.findall(r"^x(\w+) \S+ \S+ cap_cmim w=(\S+) l=(\S+)", values["netlist"], re.M | re.I)
        return {name: (float(w) * 1e6, float(l) * 1e6) for name, w, l in found}
    return {name: (size["w"], size["l"]) for name, size in candidates.devices(values).items() if size["kind"] == "cmim"}


def allowance(values):
    lines = []
    for name, (w, l) in plates(values).items():
        if name in PLATES:
            farads = 1.5e-15 * w * l
            lines.append(f"cplate{name.lower()} xdut.{PLATES[name]} 0 {0.009 * farads:.4g}")
    lines += [f"cwire{node} xdut.{node} 0 {farads:.4g}" if node not in ("in", "out") else f"cwire{node} {node} 0 {farads:.4g}"
              for node, farads in WIRING.items()]
    return "\n".join(lines)


def transistors(values):
    if "netlist" in values:
        found = re.findall(r"^x(\w+) .* sg13_lv_(nmos|pmos) ", values["netlist"], re.M | re.I)
        return [(name.upper() if name.lower().startswith("m") else name, kind) for name, kind in found]
    return [(name, size["kind"]) for name, size in candidates.devices(values).items() if size["kind"] in ("nmos", "pmos")]


def settings(corner):
    # the kit's sections, supply and temperature of a corner of the locked file or of a crossing
    if corner in SIGNOFF:
        kit = SIGNOFF[corner]
        return kit["mos"], kit["res"], kit["cap"], kit["vdd"], kit["temp"]
    mos, passive, vdd, temp = CROSSINGS[corner]
    return mos, passive, passive, vdd, temp


def deck(values, corner):
    mos, res, cap, vdd, temp = settings(corner)
    extra = allowance(values) if values.get("allowance") else ""
    headroom = "\n".join(
        f"print @n.xdut.x{name.lower()}.nsg13_lv_{kind}[vds] @n.xdut.x{name.lower()}.nsg13_lv_{kind}[vdss]"
        for name, kind in transistors(values))
    subcircuit = values["netlist"] if "netlist" in values else candidates.subcircuit(values)
    return f"""study candidate at {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.temp {temp}
{subcircuit}
xdut in out vdd 0 lna
{extra}
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source block {RSOURCE:g}
.csparam rsource_ohm = {RSOURCE:g}
cblock block in 10n
cload out 0 200f
.options reltol=1e-4
.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1e3
print idd_ma
print rsource_ohm
{headroom}
* a 50 MHz grid that holds 2, 5.2 and 5.8 GHz, up to the benches' 40 GHz
ac lin 800 0.05e9 40e9
let gain = db(v(out) / v(in))
let s11 = db(2 * v(in) / v(source) - 1)
meas ac gain_db find gain at=5.2e9
meas ac s11_db max s11 from=2e9 to=5.8e9
set wr_singlescale
set wr_vecnames
wrdata ac.data gain
noise v(out) vsource lin 1 5.2e9 5.2e9
setplot noise1
set filetype=ascii
write noise.raw inoise_spectrum
.endc
.end
"""


def simulate(values, corner):
    # a failed run keeps its folder for reading, and its message names it
    folder = Path(tempfile.mkdtemp(prefix="study."))
    try:
        text = ngspice.run(folder, deck(values, corner), outputs=OUTPUTS, name="deck.sp")
    except ngspice.SimulationError as error:
        raise type(error)(f"the study's {corner} run failed: {error}") from None
    try:
        result = read(text, values, source=str(folder / ngspice.LOG))
        result.update(sweeps(folder, text))
    except ngspice.SimulationError as error:
        raise type(error)(f"the study's {corner} run in {folder} gave no figures: {error}") from None
    shutil.rmtree(folder)
    return result


def read(text, values, source="ngspice output"):
    printed = ngspice.figures(text, FIGURES.values(), source=source)
    result = {key: printed[name] for key, name in FIGURES.items()}
    headroom = {}
    for name, kind in transistors(values):
        if name in STARTUP:
            continue
        base = f"@n.xdut.x{name.lower()}.nsg13_lv_{kind}"
        missing = [key for key in ("vds", "vdss") if f"{base}[{key}]" not in printed]
        if missing:
            raise ngspice.SimulationError(f"{source} lacks {' and '.join(missing)} of {name}")
        headroom[name] = abs(printed[f"{base}[vds]"]) - abs(printed[f"{base}[vdss]"])
    if not headroom:
        raise ngspice.SimulationError("the candidate has no transistor whose headroom could be judged")
    result["headroom"] = headroom
    return result


def sweeps(folder, text):
    # the edge and NF from the ac and noise benches' own post scripts
    folder = Path(folder)
    return {"edge": post.post_ac(folder, text)["f3db_ghz"], "nf": post.post_noise(folder, text)["nf_db"]}


def evaluate(values, corners=tuple(SIGNOFF), pool=None):
    if pool is None:
        with ThreadPoolExecutor(len(corners)) as own:
            return dict(zip(corners, own.map(lambda corner: simulate(values, corner), corners)))
    return dict(zip(corners, pool.map(lambda corner: simulate(values, corner), corners)))


# the rows with margins for mismatch, and VDsat + 0.1 V on every device with 20 mV to spare
TARGETS = {"gain": 15.5, "s11": -10.5, "edge": 5.93, "idd": 11.4, "headroom": 0.12}


def cost(results):
    penalty = 0.0
    noise = []
    for result in results.values():
        penalty += 2 * max(0, TARGETS["gain"] - result["gain"]) + 2 * max(0, result["s11"] - TARGETS["s11"])
        penalty += 10 * max(0, TARGETS["edge"] - result["edge"]) + 3 * max(0, result["idd"] - TARGETS["idd"])
        penalty += 20 * sum(max(0, TARGETS["headroom"] - value) for value in result["headroom"].values())
        noise.append(result["nf"])
    return max(noise) + 0.2 * sum(noise) / len(noise) + penalty


def clip(values, bounds):
    result = dict(values)
    for key, (low, high) in bounds.items():
        result[key] = min(high, max(low, result[key]))
        if key in COUNTS:
            result[key] = int(round(result[key]))
    return result


def mutate(values, bounds, sigma, generator):
    result = dict(values)
    for key in generator.sample(sorted(bounds), generator.randint(1, 4)):
        step = values[key] * math.exp(generator.gauss(0, sigma))
        if key in COUNTS and generator.random() < 0.3:
            step += generator.choice((-1, 1))
        result[key] = step
    return clip(result, bounds)


def search(values, bounds, seed, count, log):
    # a (1+1) evolution strategy in log space: one candidate a step, kept only when it costs less
    generator = random.Random(seed)
    with ThreadPoolExecutor(len(SIGNOFF)) as pool:
        best = clip(values, bounds)
        best_cost = cost(evaluate(best, pool=pool))
        sigma = 0.15
        for step in range(count):
            trial = mutate(best, bounds, sigma, generator)
            results = evaluate(trial, pool=pool)
            trial_cost = cost(results)
            if trial_cost < best_cost:
                best, best_cost = trial, trial_cost
                sigma = min(0.4, sigma * 1.3)
                with open(log, "a") as stream:
                    stream.write(json.dumps({"step": step, "cost": best_cost, "values": best}) + "\n")
            else:
                sigma = max(0.02, sigma * 0.95)
    return best, best_cost


def show(results):
    for corner, result in results.items():
        least = min(result["headroom"].items(), key=lambda item: item[1])
        print(f"{corner:16s} gain {result['gain']:6.2f} dB  nf {result['nf']:5.2f} dB  s11 {result['s11']:6.2f} dB  "
              f"edge {result['edge']:5.2f} GHz  idd {result['idd']:5.2f} mA  least headroom {least[1]:+.3f} V ({least[0]})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="search or show candidates of the topology study")
    parser.add_argument("values", help="JSON file of the starting values, or a netlist of the subcircuit lna to show")
    parser.add_argument("--search", type=int, default=0, help="steps of the search, 0 to only show the candidate")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--booster", action="store_true", help="search the complementary booster's values too")
    parser.add_argument("--allowance", action="store_true", help="judge with the layout allowance")
    parser.add_argument("--halve", action="store_true", help="show the candidate with M2 halved")
    parser.add_argument("--crossings", action="store_true", help="show the crossings outside the sign-off corners")
    parser.add_argument("--log", default="build/study/search.jsonl")
    args = parser.parse_args(argv)
    if args.values.endswith((".spice", ".sp")):
        # an exported netlist, shown as it is
        values = {"netlist": Path(args.values).read_text()}
    else:
        values = candidates.load(args.values)
    if args.allowance:
        values["allowance"] = 1
    if args.halve and "netlist" in values:
        parser.error("--halve takes a JSON file of values; for a netlist, patch its sizes file and export it")
    try:
        if args.search:
            bounds = dict(BOUNDS, **BOOSTER) if args.booster else BOUNDS
            Path(args.log).parent.mkdir(parents=True, exist_ok=True)
            values, best = search(values, bounds, args.seed, args.search, args.log)
            print(json.dumps(values))
        if args.halve:
            # the fault halves M2 alone, so the replica line stays and M2's current halves with its width
            values = dict(values, m2=values["m2"] // 2, I2=values["I2"] * (values["m2"] // 2) / values["m2"])
        corners = list(CROSSINGS) if args.crossings else list(SIGNOFF)
        show(evaluate(values, corners))
    except pdk.KitError as error:
        print(f"search: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
