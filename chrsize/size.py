from pathlib import Path

import numpy as np

from chrsize import admittance, circuit, config, lut, passives, report, sizes
from chrsize.bias import clamp, metres, operating_point
from chrsize.constants import GRID, snap
from chrsize.solve import settle
from chrsize.stage import (SizingError, booster_resistance, booster_voltage, cancellation_load, input_conductance,
                           output_current, parallel, replica_current, replica_resistance, resistance_beside)

TOPOLOGY = "gm_boosted"
KINDS = ("nmos", "pmos")
# figures the sizing predicts
FIGURES = ("gain_db", "nf_db", "s11_db", "f3db_ghz", "idd_ma")
SPEC = config.Table({
    "block": config.Table({"name": config.STRING, "topology": config.STRING}),
    "conditions": config.Table({"vdd": config.NUMBER, "source": config.NUMBER, "load": config.NUMBER,
                                "frequency": config.NUMBER, "band": config.Array(config.NUMBER, 2)}),
    "sizing": config.Table({
        "finger_width": config.numbers(*KINDS),
        "headroom": config.NUMBER,
        "input_window": config.Array(config.NUMBER, 2),
        "conductance": config.NUMBER,
        "reserve": config.NUMBER,
        "M6": config.numbers("l", "gm_id", "current", "gain"),
        "R6": config.numbers("width"),
        "C6": config.numbers("farads"),
        "M8": config.numbers("l", "gm_id", "current"),
        "C8": config.numbers("farads"),
        "M1": config.numbers("l", "gm_id", "current"),
        "RB": config.numbers("width"),
        "R1": config.numbers("cancellation", "width"),
        "C1": config.numbers("farads"),
        "M2": config.numbers("l", "gm_id", "current", "vds"),
        "Cc": config.numbers("farads"),
        "M3": config.numbers("l", "gm_id"),
        "C3": config.numbers("farads"),
        "Cz": config.numbers("farads"),
        "M4": config.numbers("l", "gm_id"),
        "Rf": config.numbers("ohms", "width"),
        "RL4": config.numbers("ohms", "width"),
        "M7": config.numbers("l", "gm_id", "current"),
        "bias": config.numbers("reference_current", "reference_ratio", "reference_l", "reference_gm_id", "pmos_l",
                               "pmos_gm_id", "gate_resistor", "filter_resistor", "bypass", "resistor_width",
                               "replica_fingers"),
    }),
})
# the pull-up MS3 is the narrowest, longest pmos the tables hold, so MS2, a reference copy, holds st low
# once the reference runs
STARTUP = {
    "MS1": {"kind": "nmos", "w": 1.0, "l": 0.13},
    "MS3": {"kind": "pmos", "w": 0.15, "l": 1.0},
}
RELEASE_WIDTH = 20.0
CALIBRATION_STEPS = 20
# relative on currents, volts on V(z)
CALIBRATION_TOLERANCE = 1e-3
LUT_FOLDER = "build/lut"


def load_spec(path, limits=config.LIMITS_FILE):
    path = Path(path)
    try:
        data = config.read(path, "specification")
        named = [key for key in ("limits", "corners") if key in data]
        if named:
            raise SizingError(f"{path} names [{'] and ['.join(named)}], which only the locked limits file {limits} "
                              f"holds")
        spec = config.check(data, SPEC, path)
        corners, rows = config.load_limits(limits)
    except config.ConfigError as error:
        raise SizingError(str(error)) from None
    if spec["block"]["topology"] != TOPOLOGY:
        raise SizingError(f"{path}: topology '{spec['block']['topology']}' has no relations in chrsize size")
    fingers = spec["sizing"]["finger_width"]
    if not isinstance(fingers, dict) or any(not isinstance(fingers.get(kind), (int, float)) or fingers[kind] <= 0
                                            for kind in KINDS):
        raise SizingError(f"{path}: finger_width must give a positive width for nmos and for pmos")
    low, high = spec["sizing"]["input_window"]
    if not 0 < low < high:
        raise SizingError(f"{path}: input_window must be two increasing conductances")
    if not low <= spec["sizing"]["conductance"] <= high:
        raise SizingError(f"{path}: the conductance target lies outside input_window")
    replica = spec["sizing"]["bias"]["replica_fingers"]
    if isinstance(replica, bool) or not isinstance(replica, int) or replica < 1:
        raise SizingError(f"{path}: replica_fingers must be a whole number of fingers, at least 1")
    # corners and limit rows
    spec["corners"] = {corner["name"]: config.kit_corner(corner) for corner in corners}
    spec["typical"] = config.typical(corners)["name"]
    for corner in corners:
        for condition, parameter in (("source", "rsource"), ("load", "cload")):
            if corner["params"][parameter] != spec["conditions"][condition]:
                raise SizingError(f"{path}: the {condition} {spec['conditions'][condition]:g} differs from "
                                  f"{parameter} {corner['params'][parameter]:g} of corner {corner['name']} in {limits}")
    spec["limits"] = {}
    for figure in FIGURES:
        found = [row for row in rows if not row.get("stretch") and row["figure"].split(".")[-1] == figure]
        if len(found) != 1:
            raise SizingError(f"{limits} holds {len(found)} rows of {figure}, and the sizing predicts one")
        spec["limits"][figure] = found[0]
    return spec


def table_lengths(spec, kind):
    # lengths the tables must hold
    sizing = spec["sizing"]
    lna = circuit.lna()
    found = [target["l"] for name, target in sizing.items() if name in lna and lna[name].kind == kind]
    found.append(sizing["bias"]["reference_l" if kind == "nmos" else "pmos_l"])
    found += [device["l"] for device in STARTUP.values() if device["kind"] == kind]
    return sorted(set(round(float(length), 6) for length in found))


def lut_command(spec, kind, corner, rf, folder):
    lengths = ",".join(f"{length:g}" for length in table_lengths(spec, kind))
    return (f"chrsize lut --dev sg13_lv_{kind} --corners {corner} --l {lengths} "
            f"--finger-width {spec['sizing']['finger_width'][kind]:g} --out {folder}" + (" --rf" if rf else ""))


class Tables:
    def __init__(self, spec, folder):
        self.spec = spec
        self.folder = folder
        self.loaded = {}

    def get(self, kind, corner, rf):
        settings = self.spec["corners"][corner]
        device = f"sg13_lv_{kind}"
        key = (device, settings["mos"], settings["temp"], rf)
        if key not in self.loaded:
            # make lut sweeps every table of the sizing into build/lut, and another folder needs the full command
            make = "make lut"
            if Path(self.folder).resolve() != Path(LUT_FOLDER).resolve():
                make += f", or for {self.folder} {lut_command(self.spec, kind, corner, rf, self.folder)}"
            finger = self.spec["sizing"]["finger_width"][kind]
            path = Path(self.folder) / lut.table_name(device, settings["mos"], settings["temp"], finger, rf)
            try:
                table = lut.load(device, corner=settings["mos"], temp=settings["temp"], rf=rf, folder=self.folder,
                                 finger_width=finger)
            except lut.LutError as error:
                reason = "does not exist" if not path.is_file() else f"is not usable ({error})"
                raise SizingError(f"the sizing needs the table {path}, which {reason}: run {make}") from None
            # the sizing reads its lengths where they were swept, without the interpolation error in L
            swept = table.axes["l"]
            for length in table_lengths(self.spec, kind):
                if not np.any(np.abs(swept - length) < 1e-9):
                    raise SizingError(f"the table of {device} at {settings['mos']} holds no L {length:g} um: "
                                      f"run {make}")
            self.loaded[key] = table
        return self.loaded[key]


def size(spec, tables):
    sizing = spec["sizing"]
    bias = sizing["bias"]
    typical = spec["typical"]
    vdd = spec["corners"][typical]["vdd"]
    rs = spec["conditions"]["source"]
    fingers = sizing["finger_width"]
    nmos_rf = tables.get("nmos", typical, True)
    pmos_rf = tables.get("pmos", typical, True)
    nmos = tables.get("nmos", typical, False)
    pmos = tables.get("pmos", typical, False)
    devices = {}

    def signal_device(name, kind, l, width):
        # units of two fingers, the form that the RF model and the layout share
        unit = 2 * fingers[kind]
        m = max(1, round(width / unit))
        devices[name] = {"kind": kind, "rf": True, "w": unit, "l": l, "ng": 2, "m": m}
        return m * unit

    def bias_device(name, kind, l, width):
        # fingers near the tables' width
        width = max(GRID, snap(width))
        devices[name] = {"kind": kind, "rf": False, "w": width, "l": l,
                         "ng": max(1, round(width / fingers[kind])), "m": 1}
        return width

    def replica(name, l, kind="nmos", count=1):
        # fingers of its signal device
        return bias_device(name, kind, l, count * fingers[kind])

    # constant-gm reference
    reference = bias["reference_current"]
    lr, lp = bias["reference_l"], bias["pmos_l"]
    vgs_a = nmos.diode_at_gm_id(bias["reference_gm_id"], lr)
    width_a = bias_device("MB1", "nmos", lr, reference / nmos.lookup("id_w", vgs_a, vgs_a, lr) * 1e6)
    reference = metres(width_a) * nmos.lookup("id_w", vgs_a, vgs_a, lr)
    vsg = pmos.diode_at_gm_id(bias["pmos_gm_id"], lp)
    width_p = bias_device("MB4", "pmos", lp, reference / pmos.lookup("id_w", vsg, vsg, lp) * 1e6)
    vsg = pmos.diode_vgs(reference / metres(width_p), lp)
    bias_device("MB3", "pmos", lp, width_p)
    width_b = bias_device("MB2", "nmos", lr, bias["reference_ratio"] * width_a)
    # MB2 is MB1 repeated, so that their fingers match and the VGS difference across RREF holds
    devices["MB2"]["ng"] = bias["reference_ratio"] * devices["MB1"]["ng"]
    rref = settle(lambda ohms: (vgs_a - nmos.vgs_at("id_w", reference / metres(width_b),
                                                    clamp(vdd - vsg - reference * ohms), lr, reference * ohms)) / reference,
                  0.0, "RREF", 1e-6)

    def feed(name, current, vsd):
        # a pmos copy of pb
        return bias_device(name, "pmos", lp, current / pmos.lookup("id_w", vsg, clamp(vsd), lp) * 1e6)

    # booster pair and R6
    target6, target8 = sizing["M6"], sizing["M8"]
    l6, current6, gain = target6["l"], target6["current"], target6["gain"]
    l8, current8 = target8["l"], target8["current"]
    if current8 >= current6:
        raise SizingError(f"M8's {current8 * 1e3:.2f} mA must stay below M6's {current6 * 1e3:.2f} mA, "
                          f"or R6 carries no current")
    lna = circuit.lna()
    load = len(lna.feeds_through("gb")) / bias["gate_resistor"]

    def transistor(table, target, current, vds, l, width=None):
        if width is None:
            vgs = table.vgs_at("gm_id", target["gm_id"], vds, l)
            width = current / table.lookup("id_w", vgs, vds, l) * 1e6
        else:
            vgs = table.vgs_at("id_w", current / metres(width), vds, l)
        return (vgs, width, metres(width) * table.lookup("gm_w", vgs, vds, l),
                metres(width) * table.lookup("gds_w", vgs, vds, l))

    def booster(vgb, width6=None, width8=None):
        vds6, vsd8 = clamp(vgb), clamp(vdd - vgb)
        six = transistor(nmos_rf, target6, current6, vds6, l6, width6)
        eight = transistor(pmos_rf, target8, current8, vsd8, l8, width8)
        ohms = booster_resistance(six[2], eight[2], six[3], eight[3], gain, load)
        if booster_voltage(vdd, ohms, current6, current8) < 0.01:
            raise SizingError(f"R6 of {ohms:.0f} ohm drops more than vdd at the "
                              f"{(current6 - current8) * 1e3:.2f} mA that M6 sinks beyond M8")
        return six, eight, ohms

    def gate_bias(widths=(None, None)):
        return lambda vgb: booster_voltage(vdd, booster(vgb, *widths)[2], current6, current8)

    # the pair's operating points move with V(gb), so R6 and V(gb) settle together
    vgb = settle(gate_bias(), vdd / 2, "V(gb)", 1e-6)
    six, eight, _ = booster(vgb)
    width6 = signal_device("M6", "nmos", l6, six[1])
    width8 = signal_device("M8", "pmos", l8, eight[1])
    vgb = settle(gate_bias((width6, width8)), vgb, "V(gb) at whole units", 1e-6)
    (vb6, *_), (vsg8, *_), r6 = booster(vgb, width6, width8)
    replica_fingers = bias["replica_fingers"]
    width_replica = replica("MB12", l6, count=replica_fingers)
    feed("MB11", metres(width_replica) * nmos.lookup("id_w", vb6, vb6, l6), vdd - vb6)
    # gate line of M8
    width14 = replica("MB14", l8, "pmos")
    line8 = metres(width14) * pmos.lookup("id_w", vsg8, vsg8, l8)
    bias_device("MB15", "nmos", lr, line8 / nmos.lookup("id_w", vgs_a, clamp(vdd - vsg8), lr) * 1e6)

    # cancelling device M2
    target = sizing["M2"]
    l2, current2, vz = target["l"], target["current"], target["vds"]
    vgs2 = nmos_rf.vgs_at("gm_id", target["gm_id"], vz, l2)
    width2 = signal_device("M2", "nmos", l2, current2 / nmos_rf.lookup("id_w", vgs2, vz, l2) * 1e6)
    vb2 = nmos_rf.vgs_at("id_w", current2 / metres(width2), vz, l2)
    gm2 = metres(width2) * nmos_rf.lookup("gm_w", vb2, vz, l2)
    width_replica = replica("MB6", l2, count=replica_fingers)
    feed("MB5", metres(width_replica) * nmos.lookup("id_w", vb2, vb2, l2), vdd - vb2)

    # follower M3
    target = sizing["M3"]
    l3 = target["l"]
    vds3 = vdd - vz
    vgs3 = nmos_rf.vgs_at("gm_id", target["gm_id"], vds3, l3, vz)
    width3 = signal_device("M3", "nmos", l3, current2 / nmos_rf.lookup_extended("id_w", vgs3, vds3, l3, vz) * 1e6)
    vgs3 = nmos_rf.vgs_extended(current2 / metres(width3), vds3, l3, vz)
    gm3 = metres(width3) * nmos_rf.lookup_extended("gm_w", vgs3, vds3, l3, vz)
    vb3 = vz + vgs3
    width13 = bias_device("MB13", "nmos", lr, width_a)
    if vb3 >= vdd:
        raise SizingError(f"M3's gate would sit at {vb3:.3f} V, above vdd: lower M2's vds or raise M3's gm/ID")
    rb3 = (vdd - vb3) / (metres(width13) * nmos.lookup("id_w", vgs_a, clamp(vb3), lr))

    # common-gate device
    target = sizing["M1"]
    l1, current1 = target["l"], target["current"]
    wanted = sizing["conductance"]
    rg3 = bias["gate_resistor"]
    # RG6 and RG8 reach the input through C6 and C8
    input_feeds = bias["gate_resistor"] / len(lna.feeds_through("in"))
    ratio = sizing["R1"]["cancellation"]
    state = {}

    def input_step(rb, width=None):
        rx = cancellation_load(gm2, gm3, gain, rs, parallel(rb, input_feeds), ratio)
        r1 = resistance_beside(rx, rg3)
        vin = current1 * rb
        vds = vdd - current1 * r1 - vin
        if vin > nmos_rf.axes["vsb"][-1]:
            raise SizingError(f"RB of {rb:.0f} ohm lifts V(in) to {vin:.3f} V: M1 and the booster give nearly the "
                              f"whole {wanted * 1e3:.2f} mS, so lower M1's current or the booster gain")
        if vds < 0.01:
            raise SizingError(f"no room for M1: R1 of {r1:.0f} ohm and V(in) {vin:.3f} V leave {vds:.3f} V")
        if width is None:
            vgs = nmos_rf.vgs_at("gm_id", target["gm_id"], vds, l1, vin)
            width = current1 / nmos_rf.lookup_extended("id_w", vgs, vds, l1, vin) * 1e6
        else:
            vgs = nmos_rf.vgs_extended(current1 / metres(width), vds, l1, vin)
        values = {quantity: metres(width) * nmos_rf.lookup_extended(quantity, vgs, vds, l1, vin)
                  for quantity in ("gm_w", "gmb_w", "gds_w")}
        device = input_conductance(values["gm_w"], values["gmb_w"], values["gds_w"], gain, rx, float("inf"))
        if device >= wanted:
            raise SizingError(f"M1 alone gives {device * 1e3:.2f} mS, above the {wanted * 1e3:.2f} mS target")
        state.update(width=width, vgs=vgs, vin=vin, r1=r1)
        return resistance_beside(1 / (wanted - device), input_feeds)

    # from RB alone carrying the whole conductance, which keeps V(in) low while the search starts
    rb = settle(input_step, resistance_beside(1 / wanted, input_feeds), "RB", 1e-6)
    width1 = signal_device("M1", "nmos", l1, state["width"])
    rb = settle(lambda ohms: input_step(ohms, width1), rb, "RB at whole units", 1e-6)
    r1, vin, vb1 = state["r1"], state["vin"], state["vin"] + state["vgs"]

    # replica of M1 over RBR
    units1 = devices["M1"]["m"]
    replica("MB8", l1, count=replica_fingers)
    feed("MB7", replica_current(current1, units1, replica_fingers), vdd - vb1)

    # output stage
    target = sizing["M4"]
    l4 = target["l"]
    rl4 = sizing["RL4"]["ohms"]
    target7 = sizing["M7"]
    l7, current7 = target7["l"], target7["current"]
    vout = nmos_rf.diode_at_gm_id(target["gm_id"], l4)
    width4 = signal_device("M4", "nmos", l4, output_current(current7, vdd, vout, rl4)
                           / nmos_rf.lookup("id_w", vout, vout, l4) * 1e6)
    vout = settle(lambda v: nmos_rf.diode_vgs(output_current(current7, vdd, v, rl4) / metres(width4), l4),
                  vout, "V(out)")
    vsd7 = clamp(vdd - vout)
    vsg7 = pmos_rf.vgs_at("gm_id", target7["gm_id"], vsd7, l7)
    width7 = signal_device("M7", "pmos", l7, current7 / pmos_rf.lookup("id_w", vsg7, vsd7, l7) * 1e6)
    vsg7 = pmos_rf.vgs_at("id_w", current7 / metres(width7), vsd7, l7)
    # gate line of M7
    width9 = replica("MB9", l7, "pmos")
    line = metres(width9) * pmos.lookup("id_w", vsg7, vsg7, l7)
    bias_device("MB10", "nmos", lr, line / nmos.lookup("id_w", vgs_a, clamp(vdd - vsg7), lr) * 1e6)

    # start-up devices
    for name, settings in STARTUP.items():
        devices[name] = {"kind": settings["kind"], "rf": False, "w": settings["w"], "l": settings["l"], "ng": 1, "m": 1}
    bias_device("MS2", "nmos", lr, RELEASE_WIDTH)

    # resistors and capacitors
    def resistor(name, ohms, width):
        try:
            length = passives.rppd_length(ohms, width)
        except ValueError as error:
            raise SizingError(f"{name}: {error}") from None
        devices[name] = {"kind": "rppd", "w": width, "l": length, "b": 0, "m": 1}

    def capacitor(name, farads):
        side = passives.cmim_side(farads)
        devices[name] = {"kind": "cmim", "w": side, "l": side, "m": 1}

    resistor("R6", r6, sizing["R6"]["width"])
    resistor("RB", rb, sizing["RB"]["width"])
    resistor("R1", r1, sizing["R1"]["width"])
    resistor("Rf", sizing["Rf"]["ohms"], sizing["Rf"]["width"])
    resistor("RL4", rl4, sizing["RL4"]["width"])
    narrow = bias["resistor_width"]
    for name in lna.gate_lines():
        resistor(name, bias["gate_resistor"], narrow)
    resistor("RFP", bias["filter_resistor"], narrow)
    resistor("RREF", rref, narrow * 2)
    resistor("RBR", replica_resistance(rb, units1, replica_fingers), narrow * 2)
    resistor("RB3", rb3, narrow * 2)
    for name in lna.coupling():
        capacitor(name, sizing[name]["farads"])
    for name in lna.bypass().values():
        capacitor(name, bias["bypass"])
    design = {"devices": devices, "circuit": lna}

    # mirrors copy the reference at other drain voltages, so the feeds and RB3 scale until the targets hold
    targets = (("MB11", "I6", current6), ("MB15", "I8", current8), ("MB7", "I1", current1), ("MB5", "I2", current2),
               ("MB10", "I7", current7))
    for _ in range(CALIBRATION_STEPS):
        point = operating_point(design, spec, tables, typical)
        misses = [abs(point["currents"][key] / wanted - 1) for _, key, wanted in targets]
        misses.append(abs(point["nodes"]["z"] - vz))
        if max(misses) < CALIBRATION_TOLERANCE:
            return design
        for name, key, wanted in targets:
            bias_device(name, devices[name]["kind"], devices[name]["l"],
                        devices[name]["w"] * wanted / point["currents"][key])
        gate = point["nodes"]["vb3"] + vz - point["nodes"]["z"]
        resistor("RB3", (vdd - gate) / point["currents"]["vb3"], narrow * 2)
    raise SizingError(f"the bias currents did not reach their targets in {CALIBRATION_STEPS} steps")


def main(args):
    if args.block != "lna":
        raise SizingError(f"unknown block '{args.block}': chrsize size knows lna")
    spec = load_spec(args.spec, args.limits)
    tables = Tables(spec, args.lut)
    design = size(spec, tables)
    points = {corner: admittance.with_measured_admittances(operating_point(design, spec, tables, corner),
                                                          design, spec)
              for corner in spec["corners"]}
    failures = report.report(spec, design, points)
    if failures:
        print()
        for failure in failures:
            print(f"sizing failure: {failure}")
        print(f"sizes not written to {args.out}")
        return 1
    sizes.write(design["devices"], args.out, design["circuit"])
    print(f"\nsizes written to {args.out}")
    if args.schematic != "none":
        from chrsize import netlist

        netlist.write_values(args.out, args.schematic)
        print(f"values written to {args.schematic}")
    return 0
