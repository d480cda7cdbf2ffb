import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chrsize import circuit, passives, sizes  # noqa: E402
from chrsize.constants import snap  # noqa: E402

# the study's starting point: the plan's gm-boosted sizes with a real bias (attempt 2)
PLAN = dict(finger=3.14, m6=25, m1=2, m2=12, m3=2, m4=19, m7=18, finger7=1.31, l7=0.14,
            R6=164.0, RB=906.5, R1=676.0, Rf=312.5, RL4=248.4,
            C6=5e-12, C1=2.85e-12, Cc=1.82e-12, C3=1.40e-12, Cz=0.23e-12,
            I1=0.57e-3, I6=4.19e-3, I2=1.68e-3, I7=1.68e-3, V3=0.15, l1=0.13, l6=0.13)
REFERENCE = 50e-6
REFERENCE_PMOS = 55.0


def circuit_of(values):
    # the complementary booster of attempts 4 and 6 has M8, the other attempts the boosted stage
    return circuit.lna().topology("complementary" if values.get("m8", 0) >= 1 else "boosted")


def devices(values):
    found = {}
    unit = 2 * values["finger"]

    def mos(name, kind, rf, w, l, ng, m):
        found[name] = {"kind": kind, "rf": rf, "w": snap(w), "l": l, "ng": ng, "m": int(m)}

    def resistor(name, ohms, w):
        found[name] = {"kind": "rppd", "w": w, "l": max(0.5, passives.rppd_length(ohms, w)), "b": 0, "m": 1}

    def capacitor(name, farads):
        side = passives.cmim_side(farads)
        found[name] = {"kind": "cmim", "w": side, "l": side, "m": 1}

    # signal path
    mos("M6", "nmos", True, unit, values["l6"], 2, values["m6"])
    resistor("R6", values["R6"], 3.0)
    capacitor("C6", values["C6"])
    if values.get("m8", 0) >= 1:
        mos("M8", "pmos", True, 2 * values["finger8"], values["l8"], 2, values["m8"])
        capacitor("C8", values["C8"])
    mos("M1", "nmos", True, unit, values["l1"], 2, values["m1"])
    resistor("RB", values["RB"], 1.0)
    resistor("R1", values["R1"], 1.0)
    capacitor("C1", values["C1"])
    mos("M2", "nmos", True, unit, 0.13, 2, values["m2"])
    capacitor("Cc", values["Cc"])
    mos("M3", "nmos", True, unit, 0.13, 2, values["m3"])
    capacitor("C3", values["C3"])
    capacitor("Cz", values["Cz"])
    mos("M4", "nmos", True, unit, 0.13, 2, values["m4"])
    resistor("Rf", values["Rf"], 2.0)
    resistor("RL4", values["RL4"], 2.0)
    mos("M7", "pmos", True, 2 * values["finger7"], values["l7"], 2, values["m7"])
    # gate resistors
    for name in circuit_of(values).gate_lines():
        resistor(name, 10e3, 0.5)
    # constant-gm reference with start-up
    mos("MB1", "nmos", False, 15.0, 1.0, 3, 1)
    mos("MB2", "nmos", False, 60.0, 1.0, 12, 1)
    found["RREF"] = {"kind": "rppd", "w": 1.0, "l": 6.785, "b": 0, "m": 1}
    mos("MB3", "pmos", False, REFERENCE_PMOS, 0.4, 11, 1)
    mos("MB4", "pmos", False, REFERENCE_PMOS, 0.4, 11, 1)
    mos("MS1", "nmos", False, 1.0, 0.13, 1, 1)
    mos("MS2", "nmos", False, 20.0, 1.0, 4, 1)
    mos("MS3", "pmos", False, 0.15, 1.0, 1, 1)

    # replicas are one unit of their device, fed by a pmos copy of the reference
    def copy(name, current):
        w = max(0.5, current / (REFERENCE / REFERENCE_PMOS))
        mos(name, "pmos", False, w, 0.4, max(1, round(w / 5.0)), 1)

    def sink(name, current):
        w = 15.0 * current / REFERENCE
        mos(name, "nmos", False, w, 1.0, max(1, round(w / 5.0)), 1)

    fingers = values.get("replica", 2)
    copy("MB7", values["I1"] * fingers / (2 * values["m1"]))
    mos("MB8", "nmos", False, fingers * values["finger"], values["l1"], fingers, 1)
    resistor("RBR", values["RB"] * 2 * values["m1"] / fingers, 1.0)
    copy("MB5", values["I2"] * fingers / (2 * values["m2"]))
    mos("MB6", "nmos", False, fingers * values["finger"], 0.13, fingers, 1)
    copy("MB11", values["I6"] * fingers / (2 * values["m6"]))
    mos("MB12", "nmos", False, fingers * values["finger"], values["l6"], fingers, 1)
    # M3 gate line: a reference copy through an rppd below vdd
    mos("MB13", "nmos", False, 15.0, 1.0, 3, 1)
    resistor("RB3", values["V3"] / REFERENCE, 1.0)
    # M7 line: an nmos copy into a pmos diode of one M7 finger
    sink("MB10", values["I7"] / (2 * values["m7"]))
    mos("MB9", "pmos", False, values["finger7"], values["l7"], 1, 1)
    resistor("RFP", 5e3, 0.5)
    if values.get("m8", 0) >= 1:
        sink("MB15", values["I8"] / (2 * values["m8"]))
        mos("MB14", "pmos", False, values["finger8"], values["l8"], 1, 1)
    # line bypass
    for name in circuit_of(values).bypass().values():
        capacitor(name, 2e-12)
    return found


def subcircuit(values):
    table = circuit_of(values)
    lines = [".subckt lna in out vdd vss"]
    lines += [sizes.instance_line(f"x{name}", table[name].pins, device) for name, device in devices(values).items()]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def sizes_text(values, title):
    header = (f"# {title}",
              "# written by study/candidates.py; widths and lengths in um, w is one instance of ng fingers, m the units")
    return sizes.text(devices(values), circuit_of(values), header)


def area(found):
    # drawn area estimate before layout: MIM plates, rppd bodies with heads, and two-finger units, plus half again
    total = 0.0
    for size in found:
        kind = size["kind"]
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
        print(f"estimated area {area(sizes.read(args.values).values()):.0f} um2")
        return 0
    values = load(args.values)
    if args.sizes:
        Path(args.sizes).write_text(sizes_text(values, args.title))
    if args.subcircuit:
        Path(args.subcircuit).write_text(subcircuit(values))
    print(f"estimated area {area(devices(values).values()):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
