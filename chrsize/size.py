import math
import tomllib
from pathlib import Path

import numpy as np

from chrsize import lut, passives, pdk
from chrsize.post import BOLTZMANN, KELVIN, REFERENCE_TEMP, noise_figure_db

LIMIT_KEYS = ("gain_db", "nf_db", "s11_db", "f3db_ghz", "idd_ma")
REQUIRED = {
    "block": ("name", "topology"),
    "conditions": ("vdd", "source", "load", "frequency", "band"),
    "limits": LIMIT_KEYS,
    "sizing": ("finger_width", "headroom", "input_window", "reserve"),
    "sizing.M1": ("l", "gm_id", "conductance", "vds"),
    "sizing.RB": ("ohms", "width"),
    "sizing.R1": ("width",),
    "sizing.M2": ("l", "gm_id", "current"),
    "sizing.M4": ("l", "gm_id", "current"),
    "sizing.RL4": ("ohms", "width"),
    "sizing.Rf": ("gain_db", "width"),
    "sizing.Cc": ("farads",),
    "sizing.C3": ("farads",),
    "sizing.pmos": ("l", "gm_id"),
    "sizing.bias": ("reference_current", "reference_ratio", "reference_l", "reference_gm_id",
                    "pmos_l", "pmos_gm_id", "replica_current", "gate_resistor", "filter_resistor", "bypass",
                    "resistor_width"),
}
CORNER_KEYS = ("mos", "passives", "vdd", "temp")
SIGNOFF_CORNERS = ("tt", "slow_hot", "fast_cold")
# the start-up pull-up is the narrowest, longest pmos that the tables hold, so that MS2, a copy of
# the reference, holds st low once the reference runs
STARTUP = {
    "MS1": {"kind": "nmos", "w": 1.0, "l": 0.13},
    "MS3": {"kind": "pmos", "w": 0.15, "l": 1.0},
}
RELEASE = 5.0
DEVICE_ORDER = ("M1", "M2", "M3", "M4", "M5", "M7", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7",
                "MB8", "MB9", "MB10", "MS1", "MS2", "MS3", "RB", "R1", "Rf", "RL4", "RG2", "RG3", "RREF", "RBR",
                "RF1", "RF2", "RFP", "Cc", "C3", "CF1", "CF2", "CFP")


class SizingError(pdk.KitError):
    pass


# relations of the first topology

def input_conductance(gm1, gmb1, rb):
    return gm1 + gmb1 + 1 / rb


def cancellation_gm3(gm2, r1, rs, rb):
    # RB shunts the source, so M1's noise divides between Rs and RB
    return gm2 * rs * rb / ((rs + rb) * r1)


def summing_transconductance(gm1, gmb1, gm2, gm3, r1):
    return gm2 + gm3 * (gm1 + gmb1) * r1


def matched_transconductance(gm2, rs, rb):
    return 2 * gm2 * rb / (rs + rb)


def cancelling_excess_noise(gamma, gm2, rs, rb):
    return gamma / (gm2 * rs) * ((rs + rb) / rb) ** 2


def summing_node_excess_noise(gamma, gm, gmz, rs):
    # gmz is taken from V(in), half the source EMF at match, hence the 4
    return 4 * gamma * gm / (gmz**2 * rs)


def summing_node_resistor_excess_noise(ohms, gmz, rs):
    return 4 / (ohms * gmz**2 * rs)


def voltage_gain(gmz, rf, loop_gain):
    return gmz * rf * loop_gain / (1 + loop_gain)


def capacitance_budget(conductance, frequency, rs, s11_db):
    # largest shunt capacitance beside a conductance that keeps |S11| at the limit
    gamma = 10 ** (s11_db / 20)
    g = conductance * rs
    square = (gamma**2 * (1 + g) ** 2 - (1 - g) ** 2) / (1 - gamma**2)
    if square <= 0:
        return 0.0
    return math.sqrt(square) / (rs * 2 * math.pi * frequency)


def window_misses(values, window):
    low, high = window
    return {name: value for name, value in values.items() if not low <= value <= high}


def worst_headroom(rows):
    if not rows:
        raise SizingError("no headroom rows to judge")
    return min(rows, key=lambda row: row["slack"])


# specification

def load_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"specification not found: {path}")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from error
    for section, keys in REQUIRED.items():
        table = spec
        for part in section.split("."):
            table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise SizingError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in table:
                raise SizingError(f"{path}: [{section}] has no '{key}'")
    corners = spec.get("corners", {})
    for name in SIGNOFF_CORNERS:
        if name not in corners:
            raise SizingError(f"{path}: corner [corners.{name}] is missing")
        for key in CORNER_KEYS:
            if key not in corners[name]:
                raise SizingError(f"{path}: [corners.{name}] has no '{key}'")
    if spec["block"]["topology"] != "first":
        raise SizingError(f"{path}: topology '{spec['block']['topology']}' has no relations in chrsize size")
    low, high = spec["sizing"]["input_window"]
    if not 0 < low < high:
        raise SizingError(f"{path}: input_window must be two increasing conductances")
    return spec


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
            table = lut.load(device, corner=settings["mos"], temp=settings["temp"], rf=rf, folder=self.folder)
            finger = float(table.metadata["finger_width"])
            wanted = self.spec["sizing"]["finger_width"]
            if abs(finger - wanted) > 1e-9:
                raise SizingError(f"the table of {device} at {settings['mos']} was swept with {finger} um fingers, "
                                  f"the sizing uses {wanted} um: run chrsize lut --finger-width {wanted}")
            self.loaded[key] = table
        return self.loaded[key]


# operating-point helpers on one table; widths in um, densities in A/m

def metres(um):
    return um * 1e-6


def settle(step, start, what, tolerance=1e-7, count=80):
    value = start
    for _ in range(count):
        following = step(value)
        if abs(following - value) < tolerance:
            return following
        value = following
    raise SizingError(f"{what} did not settle in {count} steps")


def diode_vgs(table, density, l, vsb=0.0):
    # from the top of the grid down, where any reachable density can be found
    return settle(lambda vgs: table.vgs_at("id_w", density, vgs, l, vsb), 1.3,
                  f"diode voltage at {density:.3g} A/m, L {l} um")


def bisect(function, low, high, what, count=80):
    low_value, high_value = function(low), function(high)
    if low_value * high_value > 0:
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (low_value > 0):
            low, low_value = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def diode_gm_id(table, gm_id, l):
    return settle(lambda vgs: table.vgs_at("gm_id", gm_id, vgs, l), 0.6, f"diode at gm/ID {gm_id}, L {l} um")


def guarded_vgs(table, density, vds, l, vsb=0.0):
    # a density off the grid reads as a gate voltage below or far above it, which keeps a search bracketed
    try:
        return table.vgs_at("id_w", density, vds, l, vsb)
    except lut.LutError:
        return 0.0 if density < table.lookup("id_w", 0.0, vds, l, vsb) else 10.0


def clamp(vds, low=0.01, high=1.3):
    return min(max(vds, low), high)


# sizing at tt

def size(spec, tables):
    sizing = spec["sizing"]
    bias = sizing["bias"]
    vdd = spec["corners"]["tt"]["vdd"]
    rs = spec["conditions"]["source"]
    finger = sizing["finger_width"]
    unit = 2 * finger
    nmos_rf = tables.get("nmos", "tt", True)
    pmos_rf = tables.get("pmos", "tt", True)
    nmos = tables.get("nmos", "tt", False)
    pmos = tables.get("pmos", "tt", False)
    devices = {}

    def signal_device(name, kind, l, width):
        # units of two fingers, the form that the RF model and the layout share
        m = max(1, round(width / unit))
        devices[name] = {"kind": kind, "rf": True, "w": unit, "l": l, "ng": 2, "m": m}
        return m * unit

    def bias_device(name, kind, l, width):
        # whole fingers of the tables' finger width, so that the tables hold for narrow devices too
        fingers = max(1, round(width / finger))
        devices[name] = {"kind": kind, "rf": False, "w": fingers * finger, "l": l, "ng": fingers, "m": 1}
        return fingers * finger

    # constant-gm reference
    reference = bias["reference_current"]
    lr, lp = bias["reference_l"], bias["pmos_l"]
    vgs_a = diode_gm_id(nmos, bias["reference_gm_id"], lr)
    width_a = bias_device("MB1", "nmos", lr, reference / nmos.lookup("id_w", vgs_a, vgs_a, lr) * 1e6)
    reference = metres(width_a) * nmos.lookup("id_w", vgs_a, vgs_a, lr)
    vsg = diode_gm_id(pmos, bias["pmos_gm_id"], lp)
    width_p = bias_device("MB4", "pmos", lp, reference / pmos.lookup("id_w", vsg, vsg, lp) * 1e6)
    vsg = diode_vgs(pmos, reference / metres(width_p), lp)
    bias_device("MB3", "pmos", lp, width_p)
    width_b = bias_device("MB2", "nmos", lr, bias["reference_ratio"] * width_a)
    rref = settle(lambda ohms: (vgs_a - nmos.vgs_at("id_w", reference / metres(width_b),
                                                    clamp(vdd - vsg - reference * ohms), lr, reference * ohms)) / reference,
                  0.0, "RREF", 1e-6)

    def feed_width(current, vsd, gate=None, table=pmos, l=lp):
        gate = vsg if gate is None else gate
        return current / table.lookup("id_w", gate, clamp(vsd), l) * 1e6

    # signal line of M5 and M7: an nmos copy of the reference into a pmos diode
    signal = sizing["pmos"]
    lq = signal["l"]
    vsg_signal = diode_gm_id(pmos_rf, signal["gm_id"], lq)
    width9 = bias_device("MB9", "pmos", lq, feed_width(reference, vsg_signal, vsg_signal, pmos, lq))
    line = metres(width9) * pmos.lookup("id_w", vsg_signal, vsg_signal, lq)
    width10 = bias_device("MB10", "nmos", lr, line / nmos.lookup("id_w", vgs_a, clamp(vdd - vsg_signal), lr) * 1e6)
    line = metres(width10) * nmos.lookup("id_w", vgs_a, clamp(vdd - vsg_signal), lr)
    vsg_signal = diode_vgs(pmos, line / metres(width9), lq)

    # output stage: z and out sit at VGS4 with no current in Rf
    target = sizing["M4"]
    l4 = target["l"]
    vout = diode_gm_id(nmos_rf, target["gm_id"], l4)
    density4 = nmos_rf.lookup("id_w", vout, vout, l4)
    current4 = metres(signal_device("M4", "nmos", l4, target["current"] / density4 * 1e6)) * density4

    # cancelling device at the voltage of z, and its replica on the gate line
    target = sizing["M2"]
    l2 = target["l"]
    vgs2 = nmos_rf.vgs_at("gm_id", target["gm_id"], vout, l2)
    density2 = nmos_rf.lookup("id_w", vgs2, vout, l2)
    width2 = signal_device("M2", "nmos", l2, target["current"] / density2 * 1e6)
    width6 = bias_device("MB6", "nmos", l2, bias["replica_current"] / nmos.lookup("id_w", vgs2, vgs2, l2) * 1e6)
    feed2 = metres(width6) * nmos.lookup("id_w", vgs2, vgs2, l2)
    width5 = bias_device("MB5", "pmos", lp, feed_width(feed2, vdd - vgs2))
    feed2 = metres(width5) * pmos.lookup("id_w", vsg, clamp(vdd - vgs2), lp)
    vgs2 = diode_vgs(nmos, feed2 / metres(width6), l2)
    current2 = metres(width2) * nmos_rf.lookup("id_w", vgs2, vout, l2)

    # common-gate input device: match and headroom
    target = sizing["M1"]
    l1 = target["l"]
    rb = sizing["RB"]["ohms"]
    vds1 = target["vds"]
    current1 = (target["conductance"] - 1 / rb) / target["gm_id"]
    if current1 <= 0:
        raise SizingError("RB alone exceeds the input conductance target")

    def match(current):
        vgs = nmos_rf.vgs_at("gm_id", target["gm_id"], vds1, l1, current * rb)
        body = nmos_rf.lookup("gmb_gm", vgs, vds1, l1, current * rb)
        return (target["conductance"] - 1 / rb) / (target["gm_id"] * (1 + body))

    current1 = settle(match, current1, "M1 current for the match", 1e-10)
    vgs1 = nmos_rf.vgs_at("gm_id", target["gm_id"], vds1, l1, current1 * rb)
    density1 = nmos_rf.lookup("id_w", vgs1, vds1, l1, current1 * rb)
    current1 = metres(signal_device("M1", "nmos", l1, current1 / density1 * 1e6)) * density1
    vin = current1 * rb

    # summing device at the cancelling device's density, R1 from the cancellation at whole units
    r1_headroom = (vdd - vin - vds1) / current1
    if r1_headroom <= 0:
        raise SizingError(f"no room for R1: V(in) {vin:.3f} V and VDS1 {vds1} V exceed vdd")
    m2 = devices["M2"]["m"]
    m3 = max(1, math.ceil(m2 * rs * rb / ((rs + rb) * r1_headroom)))
    r1 = m2 * rs * rb / ((rs + rb) * m3)
    current3 = metres(signal_device("M3", "nmos", l2, m3 * unit)) * nmos_rf.lookup("id_w", vgs2, vout, l2)

    # replica of M1 over RBR, which is chosen after rounding so that V(in) holds
    vgs1 = nmos_rf.vgs_at("id_w", density1, clamp(vdd - current1 * r1 - vin), l1, vin)
    vb1 = vgs1 + vin
    width8 = bias_device("MB8", "nmos", l1, bias["replica_current"] / nmos.lookup("id_w", vgs1, vgs1, l1, vin) * 1e6)
    feed1 = metres(width8) * nmos.lookup("id_w", vgs1, vgs1, l1, vin)
    width7 = bias_device("MB7", "pmos", lp, feed_width(feed1, vdd - vb1))
    feed1 = metres(width7) * pmos.lookup("id_w", vsg, clamp(vdd - vb1), lp)
    source = settle(lambda v: vb1 - diode_vgs(nmos, feed1 / metres(width8), l1, min(v, 0.45)), vin, "RBR")
    rbr = source / feed1

    # pmos sources on the signal line: M5 tied to W2 + W3, M7 carrying what RL4 does not
    current5 = current2 + current3
    signal_device("M5", "pmos", lq, feed_width(current5, vdd - vout, vsg_signal, pmos_rf, lq))
    rl4 = sizing["RL4"]["ohms"]
    current7 = current4 - (vdd - vout) / rl4
    if current7 <= 0:
        raise SizingError(f"RL4 of {rl4} ohm carries more than the {current4 * 1e3:.2f} mA of M4")
    signal_device("M7", "pmos", lq, feed_width(current7, vdd - vout, vsg_signal, pmos_rf, lq))

    for name, settings in STARTUP.items():
        devices[name] = {"kind": settings["kind"], "rf": False, "w": settings["w"], "l": settings["l"], "ng": 1, "m": 1}
    bias_device("MS2", "nmos", lr, 4 * finger)

    def resistor(name, ohms, width):
        devices[name] = {"kind": "rppd", "w": width, "l": passives.rppd_length(ohms, width), "b": 0, "m": 1}

    def capacitor(name, farads):
        side = passives.cmim_side(farads)
        devices[name] = {"kind": "cmim", "w": side, "l": side, "m": 1}

    resistor("RB", rb, sizing["RB"]["width"])
    resistor("R1", r1, sizing["R1"]["width"])
    resistor("RL4", rl4, sizing["RL4"]["width"])
    resistor("Rf", 400.0, sizing["Rf"]["width"])
    narrow = bias["resistor_width"]
    for name in ("RG2", "RG3"):
        resistor(name, bias["gate_resistor"], narrow)
    for name in ("RF1", "RF2", "RFP"):
        resistor(name, bias["filter_resistor"], narrow)
    resistor("RREF", rref, narrow * 2)
    resistor("RBR", rbr, narrow * 2)
    capacitor("Cc", sizing["Cc"]["farads"])
    capacitor("C3", sizing["C3"]["farads"])
    for name in ("CF1", "CF2", "CFP"):
        capacitor(name, bias["bypass"])
    design = {"devices": devices}

    # Rf from the gain relation, with the loop gain of the output stage at its operating point
    point = operating_point(design, spec, tables, "tt")
    d = point["devices"]
    gmz = summing_transconductance(d["M1"]["gm"], d["M1"]["gmb"], d["M2"]["gm"], d["M3"]["gm"], point["resistors"]["R1"])
    load = 1 / (1 / point["resistors"]["RL4"] + d["M4"]["gds"] + d["M7"]["gds"])
    loop = d["M4"]["gm"] * load
    ohms = 10 ** (sizing["Rf"]["gain_db"] / 20) / voltage_gain(gmz, 1.0, loop)
    devices["Rf"]["l"] = passives.rppd_length(ohms, sizing["Rf"]["width"])
    return design


# DC operating point at a corner from that corner's tables and passives

def resistance(design, spec, name, corner):
    device = design["devices"][name]
    settings = spec["corners"][corner]
    return passives.rppd_resistance(device["w"], device["l"], settings["passives"], settings["temp"], device["m"])


def width(design, name):
    device = design["devices"][name]
    return device["w"] * device["m"]


def operating_point(design, spec, tables, corner):
    devices = design["devices"]
    settings = spec["corners"][corner]
    vdd = settings["vdd"]
    nmos_rf = tables.get("nmos", corner, True)
    pmos_rf = tables.get("pmos", corner, True)
    nmos = tables.get("nmos", corner, False)
    pmos = tables.get("pmos", corner, False)
    lp = devices["MB4"]["l"]
    lr = devices["MB1"]["l"]
    resistor = {name: resistance(design, spec, name, corner)
                for name, device in devices.items() if device["kind"] == "rppd"}

    def pmos_gate(current):
        return diode_vgs(pmos, current / metres(width(design, "MB4")), lp)

    # constant-gm reference: MB4 and MB2 carry the searched current, MB3 copies it into MB1 at its own
    # VDS, and the zero-current state is left out of the search
    def left_branch(current):
        vsg = pmos_gate(current)

        def step(other):
            vgs_a = diode_vgs(nmos, other / metres(width(design, "MB1")), lr)
            return metres(width(design, "MB3")) * pmos.lookup("id_w", vsg, clamp(vdd - vgs_a), lp)

        other = settle(step, current, "MB3 current", 1e-13)
        return vsg, other, diode_vgs(nmos, other / metres(width(design, "MB1")), lr)

    def reference_error(current):
        # a current past the top of the grid, or one that MB3 cannot carry, reads as too much current
        try:
            vsg, _, vgs_a = left_branch(current)
        except (lut.LutError, SizingError):
            return -1.0
        drop = current * resistor["RREF"]
        vgs_b = guarded_vgs(nmos, current / metres(width(design, "MB2")), clamp(vdd - vsg - drop), lr, min(drop, 0.45))
        return vgs_a - vgs_b - drop

    reference = bisect(reference_error, 2e-6, 2e-3, f"reference current at {corner}")
    vsg, reference_copy, vgs_a = left_branch(reference)
    lq = devices["MB9"]["l"]

    # signal line: the nmos copy MB10 into the pmos diode MB9
    def line_step(current):
        vsg_signal = diode_vgs(pmos, current / metres(width(design, "MB9")), lq)
        return metres(width(design, "MB10")) * nmos.lookup("id_w", vgs_a, clamp(vdd - vsg_signal), lr)

    line = settle(line_step, reference, "signal line current", 1e-12)
    vsg_signal = diode_vgs(pmos, line / metres(width(design, "MB9")), lq)

    def copy(name, vsd, table=pmos):
        if table is pmos_rf:
            return metres(width(design, name)) * table.lookup("id_w", vsg_signal, clamp(vsd), lq)
        return metres(width(design, name)) * table.lookup("id_w", vsg, clamp(vsd), lp)

    # M2 replica and its feed
    def replica2(current):
        return diode_vgs(nmos, current / metres(width(design, "MB6")), devices["MB6"]["l"])

    feed2 = settle(lambda current: copy("MB5", vdd - replica2(current)), copy("MB5", vdd - 0.5), "MB5 current", 1e-12)
    vb2 = replica2(feed2)

    # M1 replica over RBR and its feed
    def replica1(current):
        source = current * resistor["RBR"]
        return diode_vgs(nmos, current / metres(width(design, "MB8")), devices["MB8"]["l"], min(source, 0.45))

    feed1 = settle(lambda current: copy("MB7", vdd - replica1(current) - current * resistor["RBR"]),
                   copy("MB7", vdd - 0.8), "MB7 current", 1e-12)
    vgs8 = replica1(feed1)
    vb1 = vgs8 + feed1 * resistor["RBR"]

    # common-gate device between RB and R1
    rb, r1 = resistor["RB"], resistor["R1"]
    l1 = devices["M1"]["l"]

    def input_error(current):
        vin = current * rb
        vds = vdd - current * (r1 + rb)
        if vds < 0.01 or vin > 0.45:
            return 1.0
        return guarded_vgs(nmos_rf, current / metres(width(design, "M1")), vds, l1, vin) + vin - vb1

    current1 = bisect(input_error, 1e-6, 0.999 * vdd / (r1 + rb), f"M1 current at {corner}")
    vin = current1 * rb
    vx = vdd - current1 * r1

    # summing node and output: Rf carries I5 - I2 - I3
    l2, l4 = devices["M2"]["l"], devices["M4"]["l"]

    def branch(vz):
        current2 = metres(width(design, "M2")) * nmos_rf.lookup("id_w", vb2, clamp(vz), l2)
        current3 = metres(width(design, "M3")) * nmos_rf.lookup("id_w", vb2, clamp(vz), l2)
        current5 = copy("M5", vdd - vz, pmos_rf)
        return current2, current3, current5

    def summing_voltage(vout):
        def error(vz):
            current2, current3, current5 = branch(vz)
            return vz - vout - resistor["Rf"] * (current5 - current2 - current3)
        return bisect(error, 0.01, vdd - 0.01, f"V(z) at {corner}")

    def output_error(vout):
        vz = summing_voltage(vout)
        current2, current3, current5 = branch(vz)
        current4 = metres(width(design, "M4")) * nmos_rf.lookup("id_w", vz, clamp(vout), l4)
        return current4 - copy("M7", vdd - vout, pmos_rf) - (vdd - vout) / resistor["RL4"] - (current5 - current2 - current3)

    vout = bisect(output_error, 0.05, vdd - 0.05, f"V(out) at {corner}")
    vz = summing_voltage(vout)
    current2, current3, current5 = branch(vz)
    current7 = copy("M7", vdd - vout, pmos_rf)
    current4 = metres(width(design, "M4")) * nmos_rf.lookup("id_w", vz, clamp(vout), l4)
    vpb = vdd - vsg
    drop = reference * resistor["RREF"]
    startup = metres(width(design, "MS3")) * pmos.lookup("id_w", clamp(vdd), clamp(vdd), devices["MS3"]["l"])
    # MS2 must sink several times what MS3 sources, with st near ground, or MS1 stays on
    release = metres(width(design, "MS2")) * nmos.lookup("id_w", vgs_a, 0.1, devices["MS2"]["l"]) / startup

    # bias of every device: table, gate, drain, bulk, magnitude of each
    bias = {
        "M1": (nmos_rf, vb1 - vin, vx - vin, vin),
        "M2": (nmos_rf, vb2, vz, 0.0),
        "M3": (nmos_rf, vb2, vz, 0.0),
        "M4": (nmos_rf, vz, vout, 0.0),
        "M5": (pmos_rf, vsg_signal, vdd - vz, 0.0),
        "M7": (pmos_rf, vsg_signal, vdd - vout, 0.0),
        "MB1": (nmos, vgs_a, vgs_a, 0.0),
        "MB2": (nmos, vgs_a - drop, vpb - drop, drop),
        "MB3": (pmos, vsg, vdd - vgs_a, 0.0),
        "MB4": (pmos, vsg, vsg, 0.0),
        "MB5": (pmos, vsg, vdd - vb2, 0.0),
        "MB6": (nmos, vb2, vb2, 0.0),
        "MB7": (pmos, vsg, vdd - vb1, 0.0),
        "MB8": (nmos, vgs8, vgs8, min(feed1 * resistor["RBR"], 0.45)),
        "MB9": (pmos, vsg_signal, vsg_signal, 0.0),
        "MB10": (nmos, vgs_a, vdd - vsg_signal, 0.0),
    }
    points = {}
    for name, (table, vgs, vds, vsb) in bias.items():
        l = devices[name]["l"]
        w = metres(width(design, name))
        vds_grid = clamp(vds)
        values = {quantity: float(table.lookup(quantity, vgs, vds_grid, l, vsb))
                  for quantity in ("id_w", "gm_w", "gmb_w", "gds_w", "vdsat", "cgg_w", "cgs_w", "cgd_w", "cdb_w",
                                  "csb_w", "gamma", "rg_w")}
        point = {"vgs": vgs, "vds": vds, "vsb": vsb, "id": values["id_w"] * w, "gm": values["gm_w"] * w,
                 "gmb": values["gmb_w"] * w, "gds": values["gds_w"] * w, "vdsat": values["vdsat"],
                 "cgs": values["cgs_w"] * w, "cgd": values["cgd_w"] * w, "cdb": values["cdb_w"] * w,
                 "cgb": (values["cgg_w"] - values["cgs_w"] - values["cgd_w"]) * w,
                 "gamma": values["gamma"], "csb": values["csb_w"] * w, "rg": values["rg_w"] / w}
        points[name] = point
    idd = (reference + reference_copy + line + feed1 + feed2 + startup + current1 + current5 + current7 + (vdd - vout) / resistor["RL4"])
    return {
        "corner": corner, "vdd": vdd, "temp": spec["corners"][corner]["temp"], "resistors": resistor,
        "capacitors": {name: passives.cmim_capacitance(device["w"], device["l"], spec["corners"][corner]["passives"], device["m"])
                       for name, device in devices.items() if device["kind"] == "cmim"},
        "nodes": {"in": vin, "x": vx, "z": vz, "out": vout, "g1": vb1, "vb2": vb2, "pb": vpb, "vbp": vdd - vsg_signal},
        "currents": {"reference": reference, "I1": current1, "I2": current2, "I3": current3, "I4": current4,
                     "I5": current5, "I7": current7, "imbalance": current5 - current2 - current3,
                     "feed1": feed1, "feed2": feed2, "line": line, "startup": startup},
        "release": release,
        "idd": idd, "devices": points,
    }


def headroom_rows(point, margin):
    rows = []
    for name, device in point["devices"].items():
        need = device["vdsat"] + margin
        rows.append({"device": name, "vds": device["vds"], "need": need, "slack": device["vds"] - need})
    return rows


# small-signal model of the signal path, with the gate lines of M1 and of M5 and M7, whose bypass
# capacitors hold them only to a few percent of the signal that Cgs and Cgd couple onto them

NODES = ("in", "x", "g2", "g3", "z", "out", "g1", "vbp")


class Network:
    def __init__(self, size):
        self.matrix = np.zeros((size, size), dtype=complex)

    def admittance(self, a, b, value):
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                self.matrix[i, j] += sign * value

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, gm):
        # current gm * (v(in_plus) - v(in_minus)) flows from out_plus through the device to out_minus
        for row, row_sign in ((out_plus, 1), (out_minus, -1)):
            if row is None:
                continue
            for column, column_sign in ((in_plus, 1), (in_minus, -1)):
                if column is not None:
                    self.matrix[row, column] += row_sign * column_sign * gm


def network(point, spec, frequency, input_scale=1.0, with_source=True):
    index = {name: i for i, name in enumerate(NODES)}
    s = 2j * math.pi * frequency
    resistor, capacitor, device = point["resistors"], point["capacitors"], point["devices"]
    net = Network(len(NODES))
    vin, x, g2, g3, z, out, g1, vbp = (index[name] for name in NODES)
    if with_source:
        net.admittance(vin, None, 1 / spec["conditions"]["source"])
    net.admittance(vin, None, 1 / resistor["RB"])
    net.admittance(x, None, 1 / resistor["R1"])
    net.admittance(out, None, 1 / resistor["RL4"] + s * spec["conditions"]["load"])
    net.admittance(vin, g2, s * capacitor["Cc"])
    net.admittance(x, g3, s * capacitor["C3"])
    net.admittance(g2, None, 1 / resistor["RG2"])
    net.admittance(g3, None, 1 / resistor["RG3"])
    net.admittance(z, out, 1 / resistor["Rf"])
    # the filter resistors end on diode-connected devices, taken as AC ground
    net.admittance(g1, None, s * capacitor["CF1"] + 1 / resistor["RF1"])
    net.admittance(vbp, None, s * capacitor["CFP"] + 1 / resistor["RFP"])

    def mos(name, drain, gate, source, scale=1.0):
        d = device[name]
        net.transconductance(drain, source, gate, source, d["gm"] * scale)
        net.transconductance(drain, source, None, source, d["gmb"] * scale)
        net.admittance(drain, source, d["gds"])
        net.admittance(gate, source, s * d["cgs"])
        net.admittance(gate, drain, s * d["cgd"])
        net.admittance(gate, None, s * d["cgb"])
        net.admittance(drain, None, s * d["cdb"])
        if source is not None:
            net.admittance(source, None, s * d["csb"])

    mos("M1", x, g1, vin, input_scale)
    mos("M2", z, g2, None)
    mos("M3", z, g3, None)
    mos("M4", out, z, None)
    mos("M5", z, vbp, None)
    mos("M7", out, vbp, None)
    return net, index


def response(point, spec, frequency, input_scale=1.0):
    net, index = network(point, spec, frequency, input_scale)
    drive = np.zeros(len(NODES), dtype=complex)
    drive[index["in"]] = 1 / spec["conditions"]["source"]
    voltages = np.linalg.solve(net.matrix, drive)
    return voltages, net, index


def gain_db(point, spec, frequency, input_scale=1.0):
    voltages, _, index = response(point, spec, frequency, input_scale)
    return 20 * math.log10(abs(voltages[index["out"]] / voltages[index["in"]]))


def input_admittance(point, spec, frequency, input_scale=1.0):
    net, index = network(point, spec, frequency, input_scale, with_source=False)
    drive = np.zeros(len(NODES), dtype=complex)
    drive[index["in"]] = 1.0
    voltages = np.linalg.solve(net.matrix, drive)
    return 1 / voltages[index["in"]]


def s11_db(point, spec, frequency, input_scale=1.0):
    rs = spec["conditions"]["source"]
    impedance = 1 / input_admittance(point, spec, frequency, input_scale)
    return 20 * math.log10(abs((impedance - rs) / (impedance + rs)))


def edge_ghz(point, spec, input_scale=1.0):
    frequencies = np.geomspace(0.1e9, 40e9, 801)
    gains = np.array([gain_db(point, spec, f, input_scale) for f in frequencies])
    peak = int(np.argmax(gains))
    below = np.nonzero(gains[peak:] <= gains[peak] - 3)[0]
    if not below.size:
        return None
    j = peak + below[0]
    level = gains[peak] - 3
    fraction = (gains[j - 1] - level) / (gains[j - 1] - gains[j])
    return float(frequencies[j - 1] + fraction * (frequencies[j] - frequencies[j - 1])) / 1e9


def noise_sources(point, spec, input_scale=1.0):
    kelvin = point["temp"] + KELVIN
    four_kt = 4 * BOLTZMANN * kelvin
    resistor, device = point["resistors"], point["devices"]
    sources = [("RB", "in", None, four_kt / resistor["RB"]),
               ("R1", "x", None, four_kt / resistor["R1"]),
               ("Rf", "z", "out", four_kt / resistor["Rf"]),
               ("RL4", "out", None, four_kt / resistor["RL4"]),
               ("RG2", "g2", None, four_kt / resistor["RG2"]),
               ("RG3", "g3", None, four_kt / resistor["RG3"]),
               ("RF1", "g1", None, four_kt / resistor["RF1"]),
               ("RFP", "vbp", None, four_kt / resistor["RFP"])]
    # channel noise, and the gate resistance as a drain current gm^2 4kT Rg
    placement = {"M1": ("x", "in"), "M2": ("z", None), "M3": ("z", None), "M4": ("out", None),
                 "M5": ("z", None), "M7": ("out", None)}
    for name, (drain, source) in placement.items():
        d = device[name]
        scale = input_scale if name == "M1" else 1.0
        channel = four_kt * d["gamma"] * d["gm"] * scale
        gate = four_kt * d["rg"] * (d["gm"] * scale) ** 2 if name in ("M1", "M2", "M3", "M4") else 0.0
        sources.append((name, drain, source, channel + gate))
    return sources, kelvin


def noise(point, spec, frequency, input_scale=1.0):
    rs = spec["conditions"]["source"]
    voltages, net, index = response(point, spec, frequency, input_scale)
    # output per volt of source EMF: the drive above is the Norton current of 1 V behind Rs
    transfer = voltages[index["out"]]
    inverse = np.linalg.inv(net.matrix)
    sources, kelvin = noise_sources(point, spec, input_scale)
    shares = {}
    for name, a, b, density in sources:
        column = np.zeros(len(NODES), dtype=complex)
        if a is not None:
            column += inverse[:, index[a]]
        if b is not None:
            column -= inverse[:, index[b]]
        shares[name] = density * abs(column[index["out"]]) ** 2 / abs(transfer) ** 2
    source_noise = 4 * BOLTZMANN * kelvin * rs
    total = source_noise + sum(shares.values())
    reference = 4 * BOLTZMANN * REFERENCE_TEMP * rs
    excess = {name: value / reference for name, value in shares.items()}
    return noise_figure_db(total, kelvin, rs), excess


def predict(point, spec, input_scale=1.0):
    low, high = spec["conditions"]["band"]
    frequency = spec["conditions"]["frequency"]
    # a linear grid that holds both band edges exactly
    band = np.linspace(low, high, int(round((high - low) / 10e6)) + 1)
    s11 = max(s11_db(point, spec, f, input_scale) for f in band)
    nf, excess = noise(point, spec, frequency, input_scale)
    admittance = input_admittance(point, spec, high, input_scale)
    return {
        "gain_db": gain_db(point, spec, frequency, input_scale),
        "nf_db": nf,
        "s11_db": s11,
        "f3db_ghz": edge_ghz(point, spec, input_scale),
        "idd_ma": point["idd"] * 1e3,
        "conductance_ms": admittance.real * 1e3,
        "capacitance_ff": admittance.imag / (2 * math.pi * high) * 1e15,
        "excess": excess,
    }


def conductance(point):
    device = point["devices"]["M1"]
    return input_conductance(device["gm"], device["gmb"], point["resistors"]["RB"])


# output

def write_sizes(design, path):
    lines = ["# chrsize size lna writes this file from specs/lna_5g.toml; make netlist and chrsize layout read it",
             "# widths and lengths in um; w is the width of one instance of ng fingers, m the number of such units"]
    keys = {"nmos": ("kind", "rf", "w", "l", "ng", "m"), "pmos": ("kind", "rf", "w", "l", "ng", "m"),
            "rppd": ("kind", "w", "l", "b", "m"), "cmim": ("kind", "w", "l", "m")}
    for name in DEVICE_ORDER:
        device = design["devices"][name]
        lines += ["", f"[device.{name}]"]
        for key in keys[device["kind"]]:
            value = device[key]
            if isinstance(value, bool):
                text = "true" if value else "false"
            elif isinstance(value, str):
                text = f'"{value}"'
            elif isinstance(value, float):
                text = f"{value:.3f}".rstrip("0").rstrip(".") if value != int(value) else f"{value:.1f}"
            else:
                text = str(value)
            lines.append(f"{key} = {text}")
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".toml.part")
    temporary.write_text(text)
    temporary.replace(path)


def format_row(cells, widths):
    return "  ".join(str(cell).rjust(width) if i else str(cell).ljust(width)
                     for i, (cell, width) in enumerate(zip(cells, widths)))


def print_table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    print(format_row(header, widths))
    for row in rows:
        print(format_row(row, widths))


def report(spec, design, points):
    limits = spec["limits"]
    window = spec["sizing"]["input_window"]
    tt = points["tt"]
    failures = []
    ratio_low = (window[0] - 1 / tt["resistors"]["RB"]) / (conductance(tt) - 1 / tt["resistors"]["RB"])
    ratio_high = (window[1] - 1 / tt["resistors"]["RB"]) / (conductance(tt) - 1 / tt["resistors"]["RB"])
    columns = {"tt": predict(tt, spec),
               f"G {window[0] * 1e3:g} mS": predict(tt, spec, ratio_low),
               f"G {window[1] * 1e3:g} mS": predict(tt, spec, ratio_high)}
    for corner in ("slow_hot", "fast_cold"):
        columns[corner] = predict(points[corner], spec)

    def judged(key, value):
        if value is None:
            return "none"
        limit = limits[key]
        meets = value >= limit if key in ("gain_db", "f3db_ghz") else value <= limit
        return f"{value:.2f}" + ("" if meets else " miss")

    print("predicted figures (small-signal model of the schematic form, pre_layout=1, no wiring)")
    rows = []
    for key, label in (("gain_db", "gain at 5.2 GHz (dB)"), ("nf_db", "NF at 5.2 GHz (dB)"),
                       ("s11_db", "S11 worst 2 to 5.8 GHz (dB)"), ("f3db_ghz", "-3 dB edge (GHz)"),
                       ("idd_ma", "supply current (mA)")):
        rows.append([label, f"{limits[key]:g}"] + [judged(key, column[key]) for column in columns.values()])
    rows.append(["input conductance at 5.8 GHz (mS)", ""] + [f"{c['conductance_ms']:.1f}" for c in columns.values()])
    rows.append(["input capacitance at 5.8 GHz (fF)", ""] + [f"{c['capacitance_ff']:.0f}" for c in columns.values()])
    print_table(["figure", "limit"] + list(columns), rows)

    print()
    reserve = spec["sizing"]["reserve"]
    print(f"capacitance budget at the ends of the input-conductance window, {reserve * 1e15:g} fF kept for the layout")
    rows = []
    for name, value in ((f"G {window[0] * 1e3:g} mS", window[0]), (f"G {window[1] * 1e3:g} mS", window[1])):
        for frequency in spec["conditions"]["band"]:
            budget = capacitance_budget(value, frequency, spec["conditions"]["source"], limits["s11_db"])
            present = input_admittance(tt, spec, frequency, ratio_low if value == window[0] else ratio_high).imag
            present = present / (2 * math.pi * frequency) + reserve
            rows.append([name, f"{frequency / 1e9:g}", f"{budget * 1e15:.0f}", f"{present * 1e15:.0f}",
                         "ok" if present <= budget else "over"])
            if present > budget:
                failures.append(f"input capacitance {present * 1e15:.0f} fF with the reserve exceeds the "
                                f"{budget * 1e15:.0f} fF budget at {name} and {frequency / 1e9:g} GHz")
    print_table(["window end", "GHz", "budget (fF)", "present (fF)", ""], rows)

    print()
    print("excess noise factor at 5.2 GHz, tt")
    excess = columns["tt"]["excess"]
    rows = [[name, f"{value:.3f}"] for name, value in sorted(excess.items(), key=lambda item: -item[1])]
    rows.append(["total", f"{sum(excess.values()):.3f}"])
    print_table(["source", "excess"], rows)

    print()
    print("operating point")
    rows = []
    for key, label, unit, scale in (("in", "V(in)", "V", 1), ("x", "V(x)", "V", 1), ("z", "V(z)", "V", 1),
                                    ("out", "V(out)", "V", 1)):
        rows.append([label] + [f"{points[c]['nodes'][key] * scale:.3f}" for c in SIGNOFF_CORNERS])
    for key in ("I1", "I2", "I3", "I4", "I5", "I7", "imbalance", "reference"):
        label = "I5 - I2 - I3 (mA)" if key == "imbalance" else f"{key} (mA)"
        rows.append([label] + [f"{points[c]['currents'][key] * 1e3:.3f}" for c in SIGNOFF_CORNERS])
    rows.append(["input conductance (mS)"] + [f"{conductance(points[c]) * 1e3:.2f}" for c in SIGNOFF_CORNERS])
    rows.append(["supply current (mA)"] + [f"{points[c]['idd'] * 1e3:.2f}" for c in SIGNOFF_CORNERS])
    print_table(["quantity"] + list(SIGNOFF_CORNERS), rows)

    print()
    margin = spec["sizing"]["headroom"]
    print(f"headroom: VDS against VDsat + {margin:g} V")
    rows = []
    for name in points["tt"]["devices"]:
        cells = [name]
        for corner in SIGNOFF_CORNERS:
            device = points[corner]["devices"][name]
            slack = device["vds"] - device["vdsat"] - margin
            cells.append(f"{device['vds']:.3f}/{device['vdsat'] + margin:.3f}" + ("" if slack >= 0 else " FAIL"))
            if slack < 0:
                failures.append(f"{name} at {corner}: VDS {device['vds']:.3f} V below {device['vdsat'] + margin:.3f} V")
        rows.append(cells)
    print_table(["device"] + [f"{c} VDS/need" for c in SIGNOFF_CORNERS], rows)
    for corner in SIGNOFF_CORNERS:
        worst = worst_headroom(headroom_rows(points[corner], margin))
        print(f"worst headroom at {corner}: {worst['device']} {worst['slack'] * 1e3:+.0f} mV")

    for corner in SIGNOFF_CORNERS:
        release = points[corner]["release"]
        print(f"start-up release at {corner}: MS2 sinks {release:.1f} times the MS3 current")
        if release < RELEASE:
            failures.append(f"start-up at {corner}: MS2 sinks only {release:.1f} times the MS3 current, "
                            f"below {RELEASE:g}, so MS1 may stay on")

    misses = window_misses({c: conductance(points[c]) for c in SIGNOFF_CORNERS}, window)
    for corner, value in misses.items():
        failures.append(f"input conductance {value * 1e3:.2f} mS at {corner} is outside "
                        f"{window[0] * 1e3:g} to {window[1] * 1e3:g} mS")
    return failures


def main(args):
    if args.block != "lna":
        raise SizingError(f"unknown block '{args.block}': chrsize size knows lna")
    spec = load_spec(args.spec)
    tables = Tables(spec, args.lut)
    design = size(spec, tables)
    points = {corner: operating_point(design, spec, tables, corner) for corner in SIGNOFF_CORNERS}
    failures = report(spec, design, points)
    if failures:
        print()
        for failure in failures:
            print(f"sizing failure: {failure}")
        print(f"sizes not written to {args.out}")
        return 1
    write_sizes(design, args.out)
    print(f"\nsizes written to {args.out}")
    if args.schematic != "none":
        from chrsize import netlist

        netlist.write_values(args.out, args.schematic)
        print(f"values written to {args.schematic}")
    return 0
