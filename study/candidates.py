import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chrsize import netlist, passives  # noqa: E402

# the study's starting point: the plan's gm-boosted sizes with a real bias (attempt 2)
PLAN = dict(finger=3.14, m6=25, m1=2, m2=12, m3=2, m4=19, m7=18, finger7=1.31, l7=0.14,
            R6=164.0, RB=906.5, R1=676.0, Rf=312.5, RL4=248.4,
            C6=5e-12, C1=2.85e-12, Cc=1.82e-12, C3=1.40e-12, Cz=0.23e-12,
            I1=0.57e-3, I6=4.19e-3, I2=1.68e-3, I7=1.68e-3, V3=0.15, l1=0.13, l6=0.13)
REFERENCE = 50e-6
REFERENCE_PMOS = 55.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def devices(values):
    found = {}
    unit = 2 * values["finger"]

    def mos(name, kind, rf, pins, w, l, ng, m):
        found[name] = (kind, rf, pins, {"w": snap(w), "l": l, "ng": ng, "m": int(m)})

    def resistor(name, pins, ohms, w):
        found[name] = ("rppd", None, pins, {"w": w, "l": max(0.5, passives.rppd_length(ohms, w)), "b": 0, "m": 1})

    def capacitor(name, pins, farads):
        side = passives.cmim_side(farads)
        found[name] = ("cmim", None, pins, {"w": side, "l": side, "m": 1})

    # signal path
    mos("M6", "nmos", True, ("gb", "g6", "vss", "vss"), unit, values["l6"], 2, values["m6"])
    resistor("R6", ("vdd", "gb", "vss"), values["R6"], 3.0)
    capacitor("C6", ("in", "g6"), values["C6"])
    if values.get("m8", 0) >= 1:
        # complementary booster of attempts 4 and 6
        mos("M8", "pmos", True, ("gb", "g8", "vdd", "vdd"), 2 * values["finger8"], values["l8"], 2, values["m8"])
        capacitor("C8", ("in", "g8"), values["C8"])
    mos("M1", "nmos", True, ("x", "g1", "in", "vss"), unit, values["l1"], 2, values["m1"])
    resistor("RB", ("in", "vss", "vss"), values["RB"], 1.0)
    resistor("R1", ("vdd", "x", "vss"), values["R1"], 1.0)
    capacitor("C1", ("gb", "g1"), values["C1"])
    mos("M2", "nmos", True, ("z", "g2", "vss", "vss"), unit, 0.13, 2, values["m2"])
    capacitor("Cc", ("gb", "g2"), values["Cc"])
    mos("M3", "nmos", True, ("vdd", "g3", "z", "vss"), unit, 0.13, 2, values["m3"])
    capacitor("C3", ("x", "g3"), values["C3"])
    capacitor("Cz", ("z", "zo"), values["Cz"])
    mos("M4", "nmos", True, ("out", "zo", "vss", "vss"), unit, 0.13, 2, values["m4"])
    resistor("Rf", ("out", "zo", "vss"), values["Rf"], 2.0)
    resistor("RL4", ("vdd", "out", "vss"), values["RL4"], 2.0)
    mos("M7", "pmos", True, ("out", "vbp", "vdd", "vdd"), 2 * values["finger7"], values["l7"], 2, values["m7"])
    # gate resistors
    gates = [("g6", "vb6"), ("g1", "vb1"), ("g2", "vb2"), ("g3", "vb3")]
    if values.get("m8", 0) >= 1:
        gates.append(("g8", "vb8"))
    for gate, line in gates:
        resistor("RG" + gate[1:], (line, gate, "vss"), 10e3, 0.5)
    # constant-gm reference with start-up
    mos("MB1", "nmos", False, ("nb", "nb", "vss", "vss"), 15.0, 1.0, 3, 1)
    mos("MB2", "nmos", False, ("pb", "nb", "nr", "vss"), 60.0, 1.0, 12, 1)
    found["RREF"] = ("rppd", None, ("nr", "vss", "vss"), {"w": 1.0, "l": 6.785, "b": 0, "m": 1})
    mos("MB3", "pmos", False, ("nb", "pb", "vdd", "vdd"), REFERENCE_PMOS, 0.4, 11, 1)
    mos("MB4", "pmos", False, ("pb", "pb", "vdd", "vdd"), REFERENCE_PMOS, 0.4, 11, 1)
    mos("MS1", "nmos", False, ("pb", "st", "nb", "vss"), 1.0, 0.13, 1, 1)
    mos("MS2", "nmos", False, ("st", "nb", "vss", "vss"), 20.0, 1.0, 4, 1)
    mos("MS3", "pmos", False, ("st", "vss", "vdd", "vdd"), 0.15, 1.0, 1, 1)

    # replicas are one unit of their device, fed by a pmos copy of the reference
    def copy(name, node, current):
        w = max(0.5, current / (REFERENCE / REFERENCE_PMOS))
        mos(name, "pmos", False, (node, "pb", "vdd", "vdd"), w, 0.4, max(1, round(w / 5.0)), 1)

    def sink(name, node, current):
        w = 15.0 * current / REFERENCE
        mos(name, "nmos", False, (node, "nb", "vss", "vss"), w, 1.0, max(1, round(w / 5.0)), 1)

    fingers = values.get("replica", 2)
    copy("MB7", "vb1", values["I1"] * fingers / (2 * values["m1"]))
    mos("MB8", "nmos", False, ("vb1", "vb1", "rbr", "vss"), fingers * values["finger"], values["l1"], fingers, 1)
    resistor("RBR", ("rbr", "vss", "vss"), values["RB"] * 2 * values["m1"] / fingers, 1.0)
    copy("MB5", "vb2", values["I2"] * fingers / (2 * values["m2"]))
    mos("MB6", "nmos", False, ("vb2", "vb2", "vss", "vss"), fingers * values["finger"], 0.13, fingers, 1)
    copy("MB11", "vb6", values["I6"] * fingers / (2 * values["m6"]))
    mos("MB12", "nmos", False, ("vb6", "vb6", "vss", "vss"), fingers * values["finger"], values["l6"], fingers, 1)
    # M3 gate line: a reference copy through an rppd below vdd
    mos("MB13", "nmos", False, ("vb3", "nb", "vss", "vss"), 15.0, 1.0, 3, 1)
    resistor("RB3", ("vdd", "vb3", "vss"), values["V3"] / REFERENCE, 1.0)
    # M7 line: an nmos copy into a pmos diode of one M7 finger
    sink("MB10", "pc", values["I7"] / (2 * values["m7"]))
    mos("MB9", "pmos", False, ("pc", "pc", "vdd", "vdd"), values["finger7"], values["l7"], 1, 1)
    resistor("RFP", ("pc", "vbp", "vss"), 5e3, 0.5)
    lines = [("vb1", "vss"), ("vb2", "vss"), ("vb6", "vss"), ("vb3", "vss"), ("vbp", "vdd")]
    if values.get("m8", 0) >= 1:
        sink("MB15", "vb8", values["I8"] / (2 * values["m8"]))
        mos("MB14", "pmos", False, ("vb8", "vb8", "vdd", "vdd"), values["finger8"], values["l8"], 1, 1)
        lines.append(("vb8", "vdd"))
    # line bypass
    for line, other in lines:
        capacitor("CF" + line[2:].upper(), (line, other), 2e-12)
    return found


def number(value):
    return format(value, ".6g")


def subcircuit(values):
    lines = [".subckt lna in out vdd vss"]
    for name, (kind, rf, pins, size) in devices(values).items():
        nodes = " ".join(pins)
        if kind in ("nmos", "pmos"):
            form = " rfmode=1 pre_layout=1" if rf else ""
            lines.append(f"x{name} {nodes} sg13_lv_{kind} w={number(size['w'])}u l={number(size['l'])}u "
                         f"ng={size['ng']} m={size['m']}{form}")
        elif kind == "rppd":
            lines.append(f"x{name} {nodes} rppd w={number(size['w'])}u l={number(size['l'])}u b=0 m=1")
        else:
            lines.append(f"x{name} {nodes} cap_cmim w={number(size['w'])}u l={number(size['l'])}u m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def sizes(values, title):
    lines = [f"# {title}",
             "# written by study/candidates.py; widths and lengths in um, w is one instance of ng fingers, m the units", ""]
    for name, (kind, rf, pins, size) in devices(values).items():
        lines.append(f"[device.{name}]")
        lines.append(f'kind = "{kind}"')
        if rf is not None:
            lines.append(f"rf = {'true' if rf else 'false'}")
        lines += [f"{key} = {value if isinstance(value, int) else round(float(value), 4)}" for key, value in size.items()]
        lines.append("")
    return "\n".join(lines)


def area(found):
    # drawn area estimate before layout: MIM plates, rppd bodies with heads, and two-finger units, plus half again
    total = 0.0
    for kind, size in found:
        if kind == "cmim":
            total += (size["w"] + 2) * (size["l"] + 2)
        elif kind == "rppd":
            total += (size["w"] + 1.5) * (size["l"] + 2.5)
        else:
            total += size["m"] * (size["w"] / size["ng"] + 1.5) * (size["ng"] * (size["l"] + 0.6) + 1.5)
    return 1.5 * total


def load(path):
    # an attempt names only what it changes against the plan's sizes
    values = dict(PLAN)
    values.update(json.loads(Path(path).read_text()))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a study candidate as a sizes file or a subcircuit")
    parser.add_argument("values", help="JSON file of the candidate's values, or a sizes file for its area alone")
    parser.add_argument("--sizes", help="sizes file to write")
    parser.add_argument("--title", default="a candidate of the topology study")
    parser.add_argument("--subcircuit", help="subcircuit file to write")
    args = parser.parse_args(argv)
    if args.values.endswith(".toml"):
        table = netlist.read_sizes(args.values)
        print(f"estimated area {area((device['kind'], device) for device in table.values()):.0f} um2")
        return 0
    values = load(args.values)
    if args.sizes:
        Path(args.sizes).write_text(sizes(values, args.title))
    if args.subcircuit:
        Path(args.subcircuit).write_text(subcircuit(values))
    print(f"estimated area {area((kind, size) for kind, rf, pins, size in devices(values).values()):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
