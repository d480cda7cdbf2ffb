import math
import tempfile
from pathlib import Path

import numpy as np

from chrsize import config, lut, ngspice, passives, pdk, post
from chrsize.post import BOLTZMANN, KELVIN, REFERENCE_TEMP, noise_figure_db

TOPOLOGY = "gm_boosted"
KINDS = ("nmos", "pmos")
LIMIT_KEYS = ("gain_db", "nf_db", "s11_db", "f3db_ghz", "idd_ma")
SIGNOFF_CORNERS = ("tt", "slow_hot", "fast_cold")
CORNER = config.Table({"mos": config.STRING, "passives": config.STRING, "vdd": config.NUMBER, "temp": config.NUMBER})
SPEC = config.Table({
    "block": config.Table({"name": config.STRING, "topology": config.STRING}),
    "conditions": config.Table({"vdd": config.NUMBER, "source": config.NUMBER, "load": config.NUMBER,
                                "frequency": config.NUMBER, "band": config.Array(config.NUMBER, 2)}),
    "limits": config.numbers(*LIMIT_KEYS),
    "corners": config.Table({name: CORNER for name in SIGNOFF_CORNERS}),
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
SIGNAL_DEVICES = ("M6", "M8", "M1", "M2", "M3", "M4", "M7")
# the start-up pull-up is the narrowest, longest pmos that the tables hold, so that MS2, a copy of
# the reference, holds st low once the reference runs
STARTUP = {
    "MS1": {"kind": "nmos", "w": 1.0, "l": 0.13},
    "MS3": {"kind": "pmos", "w": 0.15, "l": 1.0},
}
RELEASE = 5.0
RELEASE_WIDTH = 20.0
CALIBRATION_STEPS = 20
# relative on the currents, in volts on V(z)
CALIBRATION_TOLERANCE = 1e-3
DEVICE_ORDER = ("M6", "R6", "C6", "M8", "C8", "M1", "RB", "R1", "C1", "M2", "Cc", "M3", "C3", "Cz", "M4", "Rf",
                "RL4", "M7", "RG6", "RG1", "RG2", "RG3", "RG8", "MB1", "MB2", "RREF", "MB3", "MB4", "MS1", "MS2",
                "MS3", "MB7", "MB8", "RBR", "MB5", "MB6", "MB11", "MB12", "MB13", "RB3", "MB10", "MB9", "RFP",
                "MB15", "MB14", "CF1", "CF2", "CF6", "CF3", "CFP", "CF8")
GATE_LINES = {"RG6": ("g6", "vb6"), "RG1": ("g1", "vb1"), "RG2": ("g2", "vb2"), "RG3": ("g3", "vb3"),
              "RG8": ("g8", "vb8")}
BYPASS = {"vb1": "CF1", "vb2": "CF2", "vb6": "CF6", "vb3": "CF3", "vbp": "CFP", "vb8": "CF8"}
# the gate feeds that hang on gb through C1 and Cc, and those on the input through C6 and C8
BOOSTER_FEEDS = ("RG1", "RG2")
INPUT_FEEDS = ("RG6", "RG8")
TERMINALS = ("d", "g", "s", "b")
NOISE_TERMINALS = ("d", "g")
NOISE_RAW = "noise.raw"
LUT_FOLDER = "build/lut"
# the second frequency of the capacitance run, below the spot frequency by this factor
LOSS_DIVIDER = 100.0


class SizingError(pdk.KitError):
    pass


# relations of the gm-boosted noise-cancelling stage

def booster_gain(gm6, gm8, gds6, gds8, r6, load):
    # both gates follow the input, so the complementary pair adds its transconductances into gb; load is
    # the conductance that the gate feeds of M1 and M2 hang on gb through C1 and Cc
    return (gm6 + gm8) / (gds6 + gds8 + 1 / r6 + load)


def booster_resistance(gm6, gm8, gds6, gds8, gain, load):
    rest = (gm6 + gm8) / gain - gds6 - gds8 - load
    if rest <= 0:
        raise SizingError(f"M6 and M8 with gm {(gm6 + gm8) * 1e3:.2f} mS and gds {(gds6 + gds8) * 1e3:.2f} mS "
                          f"cannot give a booster gain of {gain:g} beside {load * 1e3:.2f} mS of gate feeds")
    return 1 / rest


def booster_voltage(vdd, r6, current6, current8):
    # R6 carries what M6 sinks beyond what M8 sources
    return vdd - r6 * (current6 - current8)


def parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


def resistance_beside(total, other):
    # the resistance that beside other leaves total
    if total >= other:
        raise SizingError(f"{total:.1f} ohm cannot be made beside {other:.1f} ohm")
    return 1 / (1 / total - 1 / other)


def input_conductance(gm1, gmb1, gds1, gain, rx, shunt):
    # M1's gate moves by -A v(in), gds1 feeds v(x) back to the source, rx loads the drain, and shunt is
    # what else holds the input: RB, and RG6 and RG8 through C6 and C8
    return 1 / shunt + (gm1 * (1 + gain) + gmb1 + gds1) / (1 + gds1 * rx)


def input_device_gain(gm1, gmb1, gds1, gain, rx):
    # v(x) / v(in) of the common-gate device with its boosted gate
    return (gm1 * (1 + gain) + gmb1 + gds1) * rx / (1 + gds1 * rx)


def cancellation_load(gm2, gm3, gain, rs, shunt, ratio=1.0):
    # M1's noise current i gives v(in) = i Rp / (1 + G Rp) and v(x) = -v(in) / (Rp Gx) whatever gds1 is,
    # with Rp = Rs || shunt, and v(gb) = -A v(in); M3 and M2 turn v(x) and v(gb) into currents into z, so
    # the noise cancels when gm3 / Gx = A gm2 Rp. The follower's and M2's own conductances load z alike
    # for both currents and leave the condition. ratio scales M3's share, 1 cancelling below the poles.
    return ratio * gain * gm2 * parallel(rs, shunt) / gm3


def cancellation_ratio(gm2, gm3, gain, rs, shunt, rx):
    return gm3 * rx / (gain * gm2 * parallel(rs, shunt))


def summing_transconductance(gm2, gm3, gain, x_gain):
    # current into a held z per volt at the input: M2 from v(gb) = -A v(in), M3 from v(x)
    return gm2 * gain + gm3 * x_gain


def output_current(current7, vdd, vout, rl4):
    return current7 + (vdd - vout) / rl4


def voltage_gain(gmz, follower, gm4, rf, load):
    # z feeds M4 and Rf; follower is the conductance that M3's source and M2's drain put on z,
    # load the conductance on out
    out_per_z = (gm4 * rf - 1) / (1 + load * rf)
    return gmz * out_per_z / (follower + (load + gm4) / (1 + load * rf))


def shunt_excess_noise(rs, ohms):
    # a resistor on the input node adds its noise current beside the source's
    return rs / ohms


def replica_resistance(rb, units, replica_fingers, fingers=2):
    # the replica is replica_fingers of the fingers of M1's units, so its source resistor is that many times RB
    return units * fingers / replica_fingers * rb


def replica_current(current, units, replica_fingers, fingers=2):
    return current * replica_fingers / (units * fingers)


def summing_node_excess_noise(gamma, gm, gmz, rs):
    # gmz is taken from V(in), half the source EMF at match, hence the 4
    return 4 * gamma * gm / (gmz**2 * rs)


def drain_load_excess_noise(r1, gm3, rx, gmz, rs):
    # R1's noise current reaches z through M3 as gm3 rx
    return 4 * (gm3 * rx) ** 2 / (r1 * gmz**2 * rs)


def booster_excess_noise(gamma, gm, gm2, r6_load, gmz, rs):
    # at cancellation the noise of either booster device reaches z only through M2, as M1's does not
    return 4 * gamma * gm * (gm2 * r6_load) ** 2 / (gmz**2 * rs)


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


def capacitance_matrix(cgs, cgd, cgb, cdb, csb):
    # charge into each terminal d, g, s, b per volt on each, for a device whose capacitances are reciprocal
    return np.array([[cgd + cdb, -cgd, 0.0, -cdb],
                     [-cgd, cgs + cgd + cgb, -cgs, -cgb],
                     [0.0, -cgs, cgs + csb, -csb],
                     [-cdb, -cgb, -csb, cdb + cgb + csb]])


# specification

def load_spec(path):
    path = Path(path)
    try:
        spec = config.check(config.read(path, "specification"), SPEC, path)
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
    return spec


def table_lengths(spec, kind):
    # every length that the sizing looks up, which the tables must hold as swept lengths
    sizing = spec["sizing"]
    if kind == "nmos":
        found = [sizing[name]["l"] for name in ("M6", "M1", "M2", "M3", "M4")] + [sizing["bias"]["reference_l"]]
    else:
        found = [sizing["M7"]["l"], sizing["M8"]["l"], sizing["bias"]["pmos_l"]]
    found += [device["l"] for device in STARTUP.values() if device["kind"] == kind]
    return sorted(set(round(float(length), 6) for length in found))


def lut_command(spec, kind, corner, rf, folder):
    settings = spec["corners"][corner]
    lengths = ",".join(f"{length:g}" for length in table_lengths(spec, kind))
    return (f"chrsize lut --dev sg13_lv_{kind} --corners {settings['mos']} --temp={settings['temp']:g} "
            f"--l {lengths} --finger-width {spec['sizing']['finger_width'][kind]:g} --out {folder}"
            + (" --rf" if rf else ""))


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
            # make lut sweeps every table of the sizing into build/lut; another folder needs the command itself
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


# operating-point helpers on one table; widths in um, densities in A/m

def metres(um):
    return um * 1e-6


def snap(um):
    return max(passives.GRID, round(um / passives.GRID) * passives.GRID)


def settle(step, start, what, tolerance=1e-7, count=80):
    value = start
    for _ in range(count):
        following = step(value)
        if abs(following - value) < tolerance:
            return following
        value = following
    raise SizingError(f"{what} did not settle in {count} steps")


def bisect(function, low, high, what, count=80, tolerance=1e-9):
    low_value, high_value = function(low), function(high)
    if low_value * high_value > 0:
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(count):
        if abs(high - low) <= tolerance * (abs(low) + abs(high)):
            break
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (low_value > 0):
            low, low_value = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def body_lookup(table, quantity, vgs, vds, l, vsb=0.0):
    # the tables end at VSB 0.45 V, which the source of M3 passes at the fast corner, so the body axis
    # goes on linearly from its last two points
    axis = table.axes["vsb"]
    top = float(axis[-1])
    if vsb <= top or axis.size < 2:
        return table.lookup(quantity, vgs, vds, l, vsb)
    below = float(axis[-2])
    high = table.lookup(quantity, vgs, vds, l, top)
    low = table.lookup(quantity, vgs, vds, l, below)
    return high + (vsb - top) * (high - low) / (top - below)


def body_vgs(table, density, vds, l, vsb=0.0):
    # VGS where ID/W takes density, on the body axis of body_lookup
    if vsb <= float(table.axes["vsb"][-1]):
        return table.vgs_at("id_w", density, vds, l, vsb)
    top = float(table.axes["vgs"][-1])
    if not body_lookup(table, "id_w", 0.0, vds, l, vsb) < density < body_lookup(table, "id_w", top, vds, l, vsb):
        raise lut.LutError(f"ID/W {density:g} is outside the table at VDS {vds:g}, L {l:g}, VSB {vsb:g}")
    return bisect(lambda vgs: body_lookup(table, "id_w", vgs, vds, l, vsb) - density, 0.0, top,
                  f"VGS at {density:.3g} A/m")


def diode_vgs(table, density, l, vsb=0.0):
    # from the top of the grid down, where any reachable density can be found
    return settle(lambda vgs: body_vgs(table, density, vgs, l, vsb), 1.3,
                  f"diode voltage at {density:.3g} A/m, L {l} um")


def diode_gm_id(table, gm_id, l):
    return settle(lambda vgs: table.vgs_at("gm_id", gm_id, vgs, l), 0.6, f"diode at gm/ID {gm_id}, L {l} um")


def guarded_vgs(table, density, vds, l, vsb=0.0):
    # a density off the grid reads as a gate voltage below or far above it, which keeps a search bracketed
    try:
        return body_vgs(table, density, vds, l, vsb)
    except lut.LutError:
        return 0.0 if density < body_lookup(table, "id_w", 0.0, vds, l, vsb) else 10.0


def clamp(vds, low=0.01, high=1.3):
    return min(max(vds, low), high)


# sizing at tt

def size(spec, tables):
    sizing = spec["sizing"]
    bias = sizing["bias"]
    vdd = spec["corners"]["tt"]["vdd"]
    rs = spec["conditions"]["source"]
    fingers = sizing["finger_width"]
    nmos_rf = tables.get("nmos", "tt", True)
    pmos_rf = tables.get("pmos", "tt", True)
    nmos = tables.get("nmos", "tt", False)
    pmos = tables.get("pmos", "tt", False)
    devices = {}

    def signal_device(name, kind, l, width):
        # units of two fingers, the form that the RF model and the layout share
        unit = 2 * fingers[kind]
        m = max(1, round(width / unit))
        devices[name] = {"kind": kind, "rf": True, "w": unit, "l": l, "ng": 2, "m": m}
        return m * unit

    def bias_device(name, kind, l, width):
        # fingers near the tables' finger width, at the width that carries the wanted current
        width = snap(width)
        devices[name] = {"kind": kind, "rf": False, "w": width, "l": l,
                         "ng": max(1, round(width / fingers[kind])), "m": 1}
        return width

    def replica(name, l, kind="nmos", count=1):
        # count fingers of its signal device
        return bias_device(name, kind, l, count * fingers[kind])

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
    # MB2 is MB1 repeated, so that their fingers match and the VGS difference across RREF holds
    devices["MB2"]["ng"] = bias["reference_ratio"] * devices["MB1"]["ng"]
    rref = settle(lambda ohms: (vgs_a - nmos.vgs_at("id_w", reference / metres(width_b),
                                                    clamp(vdd - vsg - reference * ohms), lr, reference * ohms)) / reference,
                  0.0, "RREF", 1e-6)

    def feed(name, current, vsd):
        # a pmos copy of pb
        return bias_device(name, "pmos", lp, current / pmos.lookup("id_w", vsg, clamp(vsd), lp) * 1e6)

    # booster: R6 from the gain of the pair at their operating points, which move with V(gb)
    target6, target8 = sizing["M6"], sizing["M8"]
    l6, current6, gain = target6["l"], target6["current"], target6["gain"]
    l8, current8 = target8["l"], target8["current"]
    if current8 >= current6:
        raise SizingError(f"M8's {current8 * 1e3:.2f} mA must stay below M6's {current6 * 1e3:.2f} mA, "
                          f"or R6 carries no current")
    load = len(BOOSTER_FEEDS) / bias["gate_resistor"]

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

    vgb = settle(gate_bias(), vdd / 2, "V(gb)", 1e-6)
    six, eight, _ = booster(vgb)
    width6 = signal_device("M6", "nmos", l6, six[1])
    width8 = signal_device("M8", "pmos", l8, eight[1])
    vgb = settle(gate_bias((width6, width8)), vgb, "V(gb) at whole units", 1e-6)
    (vb6, *_), (vsg8, *_), r6 = booster(vgb, width6, width8)
    replica_fingers = bias["replica_fingers"]
    width_replica = replica("MB12", l6, count=replica_fingers)
    feed("MB11", metres(width_replica) * nmos.lookup("id_w", vb6, vb6, l6), vdd - vb6)
    # M8's gate line: an nmos copy of the reference out of one finger of M8 as a diode
    width14 = replica("MB14", l8, "pmos")
    line8 = metres(width14) * pmos.lookup("id_w", vsg8, vsg8, l8)
    bias_device("MB15", "nmos", lr, line8 / nmos.lookup("id_w", vgs_a, clamp(vdd - vsg8), lr) * 1e6)

    # cancelling device at the voltage of z, holding its current at whole units
    target = sizing["M2"]
    l2, current2, vz = target["l"], target["current"], target["vds"]
    vgs2 = nmos_rf.vgs_at("gm_id", target["gm_id"], vz, l2)
    width2 = signal_device("M2", "nmos", l2, current2 / nmos_rf.lookup("id_w", vgs2, vz, l2) * 1e6)
    vb2 = nmos_rf.vgs_at("id_w", current2 / metres(width2), vz, l2)
    gm2 = metres(width2) * nmos_rf.lookup("gm_w", vb2, vz, l2)
    width_replica = replica("MB6", l2, count=replica_fingers)
    feed("MB5", metres(width_replica) * nmos.lookup("id_w", vb2, vb2, l2), vdd - vb2)

    # the follower carries M2's current, its gate a reference copy below vdd
    target = sizing["M3"]
    l3 = target["l"]
    vds3 = vdd - vz
    vgs3 = nmos_rf.vgs_at("gm_id", target["gm_id"], vds3, l3, vz)
    width3 = signal_device("M3", "nmos", l3, current2 / body_lookup(nmos_rf, "id_w", vgs3, vds3, l3, vz) * 1e6)
    vgs3 = body_vgs(nmos_rf, current2 / metres(width3), vds3, l3, vz)
    gm3 = metres(width3) * body_lookup(nmos_rf, "gm_w", vgs3, vds3, l3, vz)
    vb3 = vz + vgs3
    width13 = bias_device("MB13", "nmos", lr, width_a)
    if vb3 >= vdd:
        raise SizingError(f"M3's gate would sit at {vb3:.3f} V, above vdd: lower M2's vds or raise M3's gm/ID")
    rb3 = (vdd - vb3) / (metres(width13) * nmos.lookup("id_w", vgs_a, clamp(vb3), lr))

    # common-gate device: RB completes the input conductance and R1 follows from the cancellation
    target = sizing["M1"]
    l1, current1 = target["l"], target["current"]
    wanted = sizing["conductance"]
    rg3 = bias["gate_resistor"]
    # RG6 and RG8 reach the input through C6 and C8
    input_feeds = bias["gate_resistor"] / len(INPUT_FEEDS)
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
            width = current1 / body_lookup(nmos_rf, "id_w", vgs, vds, l1, vin) * 1e6
        else:
            vgs = body_vgs(nmos_rf, current1 / metres(width), vds, l1, vin)
        values = {quantity: metres(width) * body_lookup(nmos_rf, quantity, vgs, vds, l1, vin)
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

    # replica of M1 over RBR, fed with its share of M1's current
    units1 = devices["M1"]["m"]
    replica("MB8", l1, count=replica_fingers)
    feed("MB7", replica_current(current1, units1, replica_fingers), vdd - vb1)

    # output stage: V(out) = VGS4, and M4 carries M7's current and RL4's
    target = sizing["M4"]
    l4 = target["l"]
    rl4 = sizing["RL4"]["ohms"]
    target7 = sizing["M7"]
    l7, current7 = target7["l"], target7["current"]
    vout = diode_gm_id(nmos_rf, target["gm_id"], l4)
    width4 = signal_device("M4", "nmos", l4, output_current(current7, vdd, vout, rl4)
                           / nmos_rf.lookup("id_w", vout, vout, l4) * 1e6)
    vout = settle(lambda v: diode_vgs(nmos_rf, output_current(current7, vdd, v, rl4) / metres(width4), l4),
                  vout, "V(out)")
    vsd7 = clamp(vdd - vout)
    vsg7 = pmos_rf.vgs_at("gm_id", target7["gm_id"], vsd7, l7)
    width7 = signal_device("M7", "pmos", l7, current7 / pmos_rf.lookup("id_w", vsg7, vsd7, l7) * 1e6)
    vsg7 = pmos_rf.vgs_at("id_w", current7 / metres(width7), vsd7, l7)
    # M7's gate line: an nmos copy of the reference into one finger of M7 as a diode
    width9 = replica("MB9", l7, "pmos")
    line = metres(width9) * pmos.lookup("id_w", vsg7, vsg7, l7)
    bias_device("MB10", "nmos", lr, line / nmos.lookup("id_w", vgs_a, clamp(vdd - vsg7), lr) * 1e6)

    for name, settings in STARTUP.items():
        devices[name] = {"kind": settings["kind"], "rf": False, "w": settings["w"], "l": settings["l"], "ng": 1, "m": 1}
    bias_device("MS2", "nmos", lr, RELEASE_WIDTH)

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
    for name in GATE_LINES:
        resistor(name, bias["gate_resistor"], narrow)
    resistor("RFP", bias["filter_resistor"], narrow)
    resistor("RREF", rref, narrow * 2)
    resistor("RBR", replica_resistance(rb, units1, replica_fingers), narrow * 2)
    resistor("RB3", rb3, narrow * 2)
    for name in ("C6", "C8", "C1", "Cc", "C3", "Cz"):
        capacitor(name, sizing[name]["farads"])
    for name in BYPASS.values():
        capacitor(name, bias["bypass"])
    design = {"devices": devices}

    # each mirror copies the reference at another drain voltage than its own, so the feeds and RB3 are
    # scaled until the operating point carries the targets
    targets = (("MB11", "I6", current6), ("MB15", "I8", current8), ("MB7", "I1", current1), ("MB5", "I2", current2),
               ("MB10", "I7", current7))
    for _ in range(CALIBRATION_STEPS):
        point = operating_point(design, spec, tables, "tt")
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

    def width_of(name):
        return metres(width(design, name))

    def length_of(name):
        return devices[name]["l"]

    def pmos_gate(current):
        return diode_vgs(pmos, current / width_of("MB4"), lp)

    # constant-gm reference: MB4 and MB2 carry the searched current, MB3 copies it into MB1 at its own
    # VDS, and the zero-current state is left out of the search
    def left_branch(current):
        vsg = pmos_gate(current)

        def step(other):
            vgs_a = diode_vgs(nmos, other / width_of("MB1"), lr)
            return width_of("MB3") * pmos.lookup("id_w", vsg, clamp(vdd - vgs_a), lp)

        other = settle(step, current, "MB3 current", 1e-13)
        return vsg, other, diode_vgs(nmos, other / width_of("MB1"), lr)

    def reference_error(current):
        # a current past the top of the grid, or one that MB3 cannot carry, reads as too much current
        try:
            vsg, _, vgs_a = left_branch(current)
        except (lut.LutError, SizingError):
            return -1.0
        drop = current * resistor["RREF"]
        vgs_b = guarded_vgs(nmos, current / width_of("MB2"), clamp(vdd - vsg - drop), lr, drop)
        return vgs_a - vgs_b - drop

    reference = bisect(reference_error, 2e-6, 2e-3, f"reference current at {corner}")
    vsg, reference_copy, vgs_a = left_branch(reference)

    def copy(name, vsd):
        return width_of(name) * pmos.lookup("id_w", vsg, clamp(vsd), lp)

    def sink(name, vds):
        return width_of(name) * nmos.lookup("id_w", vgs_a, clamp(vds), lr)

    # gate lines of M7 and M8: an nmos copy of the reference out of a one-finger pmos diode
    def pmos_line(sink_name, diode):
        def gate(current):
            return diode_vgs(pmos, current / width_of(diode), length_of(diode))

        current = settle(lambda value: sink(sink_name, vdd - gate(value)), reference, f"{sink_name} current", 1e-12)
        return current, gate(current)

    line, vsg7 = pmos_line("MB10", "MB9")
    line8, vsg8 = pmos_line("MB15", "MB14")

    # replica lines of M2 and M6: a pmos copy into a diode of replica_fingers fingers
    def replica_line(feed_name, diode):
        def gate(current):
            return diode_vgs(nmos, current / width_of(diode), length_of(diode))

        current = settle(lambda value: copy(feed_name, vdd - gate(value)), copy(feed_name, vdd - 0.6),
                         f"{feed_name} current", 1e-12)
        return current, gate(current)

    feed2, vb2 = replica_line("MB5", "MB6")
    feed6, vb6 = replica_line("MB11", "MB12")

    # M1 replica over RBR and its feed
    def replica1(current):
        return diode_vgs(nmos, current / width_of("MB8"), length_of("MB8"), current * resistor["RBR"])

    feed1 = settle(lambda current: copy("MB7", vdd - replica1(current) - current * resistor["RBR"]),
                   copy("MB7", vdd - 0.8), "MB7 current", 1e-12)
    vgs8 = replica1(feed1)
    vrbr = feed1 * resistor["RBR"]
    vb1 = vgs8 + vrbr

    # M3's gate line: a reference copy through RB3 below vdd
    current13 = settle(lambda current: sink("MB13", vdd - current * resistor["RB3"]), reference, "MB13 current",
                       1e-12)
    vb3 = vdd - current13 * resistor["RB3"]

    # booster: R6 carries what M6 sinks beyond what M8 sources
    def booster_currents(vgb):
        return (width_of("M6") * nmos_rf.lookup("id_w", vb6, clamp(vgb), length_of("M6")),
                width_of("M8") * pmos_rf.lookup("id_w", vsg8, clamp(vdd - vgb), length_of("M8")))

    vgb = bisect(lambda vgb: booster_voltage(vdd, resistor["R6"], *booster_currents(vgb)) - vgb, 0.01, vdd - 0.01,
                 f"V(gb) at {corner}")
    current6, current8 = booster_currents(vgb)

    # common-gate device between RB and R1
    rb, r1 = resistor["RB"], resistor["R1"]

    def input_error(current):
        vin = current * rb
        vds = vdd - current * (r1 + rb)
        if vds < 0.01:
            return 1.0
        return guarded_vgs(nmos_rf, current / width_of("M1"), vds, length_of("M1"), vin) + vin - vb1

    current1 = bisect(input_error, 1e-6, 0.999 * vdd / (r1 + rb), f"M1 current at {corner}")
    vin = current1 * rb
    vx = vdd - current1 * r1

    # z, where the follower delivers what M2 sinks
    def summing_error(vz):
        current2 = width_of("M2") * nmos_rf.lookup("id_w", vb2, clamp(vz), length_of("M2"))
        current3 = width_of("M3") * body_lookup(nmos_rf, "id_w", max(vb3 - vz, 0.0), clamp(vdd - vz),
                                                length_of("M3"), vz)
        return current3 - current2

    vz = bisect(summing_error, 0.01, min(vb3, vdd) - 1e-3, f"V(z) at {corner}")
    current2 = width_of("M2") * nmos_rf.lookup("id_w", vb2, clamp(vz), length_of("M2"))

    # output stage: M4 sinks M7's current and RL4's
    def output_error(vout):
        current4 = width_of("M4") * nmos_rf.lookup("id_w", vout, clamp(vout), length_of("M4"))
        current7 = width_of("M7") * pmos_rf.lookup("id_w", vsg7, clamp(vdd - vout), length_of("M7"))
        return current4 - output_current(current7, vdd, vout, resistor["RL4"])

    vout = bisect(output_error, 0.05, vdd - 0.05, f"V(out) at {corner}")
    current7 = width_of("M7") * pmos_rf.lookup("id_w", vsg7, clamp(vdd - vout), length_of("M7"))
    current4 = output_current(current7, vdd, vout, resistor["RL4"])
    vpb = vdd - vsg
    drop = reference * resistor["RREF"]
    startup = width_of("MS3") * pmos.lookup("id_w", clamp(vdd), clamp(vdd), length_of("MS3"))
    # MS2 must sink several times what MS3 sources, with st near ground, or MS1 stays on
    release = width_of("MS2") * nmos.lookup("id_w", vgs_a, 0.1, length_of("MS2")) / startup

    # bias of every device but the start-up devices, which sit off or in triode by design:
    # table, gate, drain, bulk, magnitude of each
    bias = {
        "M6": (nmos_rf, vb6, vgb, 0.0),
        "M8": (pmos_rf, vsg8, vdd - vgb, 0.0),
        "M1": (nmos_rf, vb1 - vin, vx - vin, vin),
        "M2": (nmos_rf, vb2, vz, 0.0),
        "M3": (nmos_rf, vb3 - vz, vdd - vz, vz),
        "M4": (nmos_rf, vout, vout, 0.0),
        "M7": (pmos_rf, vsg7, vdd - vout, 0.0),
        "MB1": (nmos, vgs_a, vgs_a, 0.0),
        "MB2": (nmos, vgs_a - drop, vpb - drop, drop),
        "MB3": (pmos, vsg, vdd - vgs_a, 0.0),
        "MB4": (pmos, vsg, vsg, 0.0),
        "MB5": (pmos, vsg, vdd - vb2, 0.0),
        "MB6": (nmos, vb2, vb2, 0.0),
        "MB7": (pmos, vsg, vdd - vb1, 0.0),
        "MB8": (nmos, vgs8, vgs8, vrbr),
        "MB11": (pmos, vsg, vdd - vb6, 0.0),
        "MB12": (nmos, vb6, vb6, 0.0),
        "MB13": (nmos, vgs_a, vb3, 0.0),
        "MB9": (pmos, vsg7, vsg7, 0.0),
        "MB10": (nmos, vgs_a, vdd - vsg7, 0.0),
        "MB14": (pmos, vsg8, vsg8, 0.0),
        "MB15": (nmos, vgs_a, vdd - vsg8, 0.0),
    }
    points = {}
    four_kt = 4 * BOLTZMANN * (settings["temp"] + KELVIN)
    for name, (table, vgs, vds, vsb) in bias.items():
        scale = width_of(name)
        values = {quantity: float(body_lookup(table, quantity, vgs, clamp(vds), length_of(name), vsb))
                  for quantity in ("id_w", "gm_w", "gmb_w", "gds_w", "vdsat", "cgg_w", "cgs_w", "cgd_w", "cdb_w",
                                   "csb_w", "gamma", "rg_w")}
        cgs, cgd, cdb, csb = (values[key] * scale for key in ("cgs_w", "cgd_w", "cdb_w", "csb_w"))
        cgb = (values["cgg_w"] - values["cgs_w"] - values["cgd_w"]) * scale
        gm, rg = values["gm_w"] * scale, values["rg_w"] / scale
        # the tables' channel noise and the gate resistance as a drain current gm^2 4kT Rg, until the noise
        # run of the signal devices replaces them
        points[name] = {"vgs": vgs, "vds": vds, "vsb": vsb, "id": values["id_w"] * scale, "gm": gm,
                        "gmb": values["gmb_w"] * scale, "gds": values["gds_w"] * scale, "vdsat": values["vdsat"],
                        "gamma": values["gamma"], "rg": rg, "capacitance": capacitance_matrix(cgs, cgd, cgb, cdb, csb),
                        "loss": np.zeros((4, 4)), "drain_noise": four_kt * (values["gamma"] * gm + rg * gm**2),
                        "gate_noise": 0.0}
    # M6 sinks both R6's current and M8's
    idd = (reference + reference_copy + line + line8 + feed1 + feed2 + feed6 + current13 + startup + current6
           + current1 + current2 + current7 + (vdd - vout) / resistor["RL4"])
    # AC conductance of each gate line beside its bypass: the diode that drives it, or its resistor
    diode8 = points["MB8"]
    lines = {"vb1": diode8["gm"] / (1 + (diode8["gm"] + diode8["gmb"]) * resistor["RBR"]),
             "vb2": points["MB6"]["gm"] + points["MB6"]["gds"] + points["MB5"]["gds"],
             "vb6": points["MB12"]["gm"] + points["MB12"]["gds"] + points["MB11"]["gds"],
             "vb3": 1 / resistor["RB3"] + points["MB13"]["gds"],
             "vbp": 1 / resistor["RFP"],
             "vb8": points["MB14"]["gm"] + points["MB14"]["gds"] + points["MB15"]["gds"]}
    return {
        "corner": corner, "vdd": vdd, "temp": settings["temp"], "resistors": resistor,
        "capacitors": {name: passives.cmim_capacitance(device["w"], device["l"], settings["passives"], device["m"])
                       for name, device in devices.items() if device["kind"] == "cmim"},
        "lines": lines,
        "nodes": {"in": vin, "x": vx, "gb": vgb, "z": vz, "out": vout, "vb1": vb1, "vb2": vb2, "vb3": vb3,
                  "vb6": vb6, "vbp": vdd - vsg7, "vb8": vdd - vsg8, "pb": vpb, "nb": vgs_a},
        "currents": {"reference": reference, "I6": current6, "I8": current8, "I1": current1, "I2": current2,
                     "I4": current4, "I7": current7, "feed1": feed1, "feed2": feed2, "feed6": feed6, "line": line,
                     "line8": line8, "vb3": current13, "startup": startup},
        "release": release,
        "idd": idd, "devices": points,
    }


def headroom_rows(point, margin):
    rows = []
    for name, device in point["devices"].items():
        need = device["vdsat"] + margin
        rows.append({"device": name, "vds": device["vds"], "need": need, "slack": device["vds"] - need})
    return rows


# admittances from an ac run: the tables hold a reciprocal set of capacitances, without the
# transcapacitance Cdg of about twice Cgd, which moves the predicted S11 by more than 1 dB, so the signal
# devices take the full matrix that an ac run of each device at its bias sees. The same run gives the
# conductance that the gate resistance and the channel's delay add, which grows as f^2, and a noise run
# at the spot frequency gives the noise current of each device's drain and gate with its terminals held:
# channel, induced gate, gate and bulk resistance noise together, as ngspice's breakdown counts them.

def terminal_levels(device, bias):
    # the source at ground; a pmos mirrors every voltage
    sign = 1 if device["kind"] == "nmos" else -1
    return {"d": sign * bias["vds"], "g": sign * bias["vgs"], "s": 0.0, "b": -sign * bias["vsb"]}


def instance(name, nodes, device):
    return (f"x{name} {' '.join(nodes)} sg13_lv_{device['kind']} w={device['w']:g}u l={device['l']:g}u "
            f"ng={device['ng']} m={device['m']} rfmode=1 pre_layout=1")


def capacitance_deck(point, design, spec):
    settings = spec["corners"][point["corner"]]
    frequency = spec["conditions"]["frequency"]
    low = frequency / LOSS_DIVIDER
    lines = [f"capacitances of the signal devices at {point['corner']}", f".lib cornerMOSlv.lib {settings['mos']}",
             f".temp {settings['temp']}"]
    spot, base = [], []
    for name in SIGNAL_DEVICES:
        device = design["devices"][name]
        level = terminal_levels(device, point["devices"][name])
        for driven in TERMINALS:
            nodes = []
            for terminal in TERMINALS:
                node = f"{name}_{driven}_{terminal}".lower()
                lines.append(f"v{node} {node} 0 dc {level[terminal]:.6g}" + (" ac 1" if terminal == driven else ""))
                nodes.append(node)
                # current into the device is the negative of the source's
                spot += [f"let c_{node} = -imag(i(v{node})) / (2 * pi * {frequency:g})", f"print c_{node}",
                         f"let g_{node} = -real(i(v{node}))", f"print g_{node}"]
                base += [f"let r_{node} = -real(i(v{node}))", f"print r_{node}"]
            lines.append(instance(f"{name}_{driven}", nodes, device))
    # each held terminal's current, 1 V per A, stacked in series on a noiseless reference, so that one
    # noise run lists every device's own share
    lines += ["vnoise noise_reference 0 dc 0 ac 1", "enoise noise_0 0 noise_reference 0 1"]
    below = "noise_0"
    for name in SIGNAL_DEVICES:
        device = design["devices"][name]
        level = terminal_levels(device, point["devices"][name])
        for sensed in NOISE_TERMINALS:
            nodes = []
            for terminal in TERMINALS:
                node = f"{name}_n{sensed}_{terminal}".lower()
                lines.append(f"v{node} {node} 0 dc {level[terminal]:.6g}")
                if terminal == sensed:
                    lines.append(f"vsense_{node} {node} {node}_held 0")
                    above = f"noise_{name}_{sensed}".lower()
                    lines.append(f"h{above} {above} {below} vsense_{node} 1")
                    below = above
                    node = f"{node}_held"
                nodes.append(node)
            lines.append(instance(f"{name}_n{sensed}", nodes, device))
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}"] + spot
    lines += [f"ac lin 1 {low:g} {low:g}"] + base
    # the spectral densities are the current plot after the run; their plot's number depends on the build
    lines += [f"noise v({below}) vnoise lin 1 {frequency:g} {frequency:g} 1", "set filetype=ascii", f"write {NOISE_RAW}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def noise_currents(path, design, frequency):
    # the density of each device's own noise at its held drain and gate, in A^2/Hz
    names, values = post.read_raw(path)
    if "frequency" not in names or values.shape[0] != 1:
        raise SizingError(f"{path} does not hold one noise point")
    if abs(values[0, names.index("frequency")] - frequency) > 1.0:
        raise SizingError(f"{path} holds no noise point at {frequency / 1e9:g} GHz")
    result = {}
    for name in SIGNAL_DEVICES:
        for sensed in NOISE_TERMINALS:
            label = f"onoise_n.x{name}_n{sensed}.nsg13_lv_{design['devices'][name]['kind']}".lower()
            if label not in names:
                raise SizingError(f"{path} lists no {label}")
            result[(name, sensed)] = float(values[0, names.index(label)]) ** 2
    return result


def measured_admittances(point, design, spec, folder=None):
    frequency = spec["conditions"]["frequency"]
    deck = capacitance_deck(point, design, spec)
    with tempfile.TemporaryDirectory(prefix="chrsize_size_") as scratch:
        run = Path(folder or scratch) / f"capacitance_{point['corner']}"
        found = ngspice.figures(ngspice.run(run, deck, outputs=(NOISE_RAW,)))
        currents = noise_currents(run / NOISE_RAW, design, frequency)
    result = {}
    for name in SIGNAL_DEVICES:
        matrices = {key: np.zeros((4, 4)) for key in "cgr"}
        for column, driven in enumerate(TERMINALS):
            for row, terminal in enumerate(TERMINALS):
                for key, matrix in matrices.items():
                    label = f"{key}_{name}_{driven}_{terminal}".lower()
                    if label not in found:
                        raise SizingError(f"the capacitance run at {point['corner']} printed no {label}")
                    matrix[row, column] = found[label]
        loss = (matrices["g"] - matrices["r"]) / (frequency**2 - (frequency / LOSS_DIVIDER) ** 2)
        result[name] = {"capacitance": matrices["c"], "loss": loss, "drain_noise": currents[(name, "d")],
                        "gate_noise": currents[(name, "g")]}
    return result


def with_measured_admittances(point, design, spec, folder=None):
    measured = measured_admittances(point, design, spec, folder)
    devices = {name: dict(device, **measured.get(name, {})) for name, device in point["devices"].items()}
    return dict(point, devices=devices)


# small-signal model of the signal path, with the gate lines held by their bypass capacitors

NODES = ("in", "g6", "g8", "gb", "g1", "x", "g2", "g3", "z", "zo", "out", "vb6", "vb8", "vb1", "vb2", "vb3",
         "vbp")
# drain, gate, source of each signal device; bulk and supply are AC ground
PLACEMENT = {"M6": ("gb", "g6", None), "M8": ("gb", "g8", None), "M1": ("x", "g1", "in"), "M2": ("z", "g2", None),
             "M3": (None, "g3", "z"), "M4": ("out", "zo", None), "M7": ("out", "vbp", None)}
COUPLING = {"C6": ("in", "g6"), "C8": ("in", "g8"), "C1": ("gb", "g1"), "Cc": ("gb", "g2"), "C3": ("x", "g3"),
            "Cz": ("z", "zo")}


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

    def block(self, nodes, values):
        # an admittance matrix between the given nodes, None for ground
        for i, row in enumerate(nodes):
            for j, column in enumerate(nodes):
                if row is not None and column is not None:
                    self.matrix[row, column] += values[i, j]


def network(point, spec, frequency, input_scale=1.0, with_source=True):
    index = {name: i for i, name in enumerate(NODES)}
    s = 2j * math.pi * frequency
    resistor, capacitor, device = point["resistors"], point["capacitors"], point["devices"]
    net = Network(len(NODES))
    node = index.get
    if with_source:
        net.admittance(node("in"), None, 1 / spec["conditions"]["source"])
    net.admittance(node("in"), None, 1 / resistor["RB"])
    net.admittance(node("gb"), None, 1 / resistor["R6"])
    net.admittance(node("x"), None, 1 / resistor["R1"])
    net.admittance(node("out"), None, 1 / resistor["RL4"] + s * spec["conditions"]["load"])
    net.admittance(node("zo"), node("out"), 1 / resistor["Rf"])
    for name, (a, b) in COUPLING.items():
        net.admittance(node(a), node(b), s * capacitor[name])
    for name, (gate, line) in GATE_LINES.items():
        net.admittance(node(gate), node(line), 1 / resistor[name])
    # the lines' own drivers are slow beside the bypass, whose far end is ground or vdd
    for line, name in BYPASS.items():
        net.admittance(node(line), None, s * capacitor[name] + point["lines"][line])

    for name, (drain, gate, source) in PLACEMENT.items():
        d = device[name]
        scale = input_scale if name == "M1" else 1.0
        drain, gate, source = node(drain) if drain else None, node(gate), node(source) if source else None
        net.transconductance(drain, source, gate, source, d["gm"] * scale)
        net.transconductance(drain, source, None, source, d["gmb"] * scale)
        net.admittance(drain, source, d["gds"])
        net.block((drain, gate, source, None), s * d["capacitance"] + frequency**2 * d["loss"])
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
               ("R6", "gb", None, four_kt / resistor["R6"]),
               ("R1", "x", None, four_kt / resistor["R1"]),
               ("Rf", "zo", "out", four_kt / resistor["Rf"]),
               ("RL4", "out", None, four_kt / resistor["RL4"]),
               ("RB3", "vb3", None, four_kt / resistor["RB3"]),
               ("RFP", "vbp", None, four_kt / resistor["RFP"])]
    sources += [(name, gate, line, four_kt / resistor[name]) for name, (gate, line) in GATE_LINES.items()]
    # each device's noise at its drain and gate, the two taken as uncorrelated; M1's scales with its gm
    for name, (drain, gate, source) in PLACEMENT.items():
        d = device[name]
        scale = input_scale if name == "M1" else 1.0
        sources.append((name, drain, source, d["drain_noise"] * scale))
        sources.append((name, gate, source, d["gate_noise"] * scale))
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
        shares[name] = shares.get(name, 0.0) + density * abs(column[index["out"]]) ** 2 / abs(transfer) ** 2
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


def gate_load(point):
    return sum(1 / point["resistors"][name] for name in BOOSTER_FEEDS)


def boost(point):
    six, eight = point["devices"]["M6"], point["devices"]["M8"]
    return booster_gain(six["gm"], eight["gm"], six["gds"], eight["gds"], point["resistors"]["R6"], gate_load(point))


def drain_resistance(point):
    return parallel(point["resistors"]["R1"], point["resistors"]["RG3"])


def input_shunt(point):
    return parallel(point["resistors"]["RB"], *(point["resistors"][name] for name in INPUT_FEEDS))


def conductance(point, input_scale=1.0):
    device = point["devices"]["M1"]
    return input_conductance(device["gm"] * input_scale, device["gmb"] * input_scale, device["gds"], boost(point),
                             drain_resistance(point), input_shunt(point))


# The closed form takes the coupling capacitors as shorts, but the gates of M6 and M8 divide the input
# with C6 and C8 against their own and Miller capacitance, which takes about 10 percent off the boost at
# the complementary booster's sizes. The window is therefore judged on the network at the top of the band.

def band_conductance(point, spec, input_scale=1.0):
    return input_admittance(point, spec, spec["conditions"]["band"][1], input_scale).real


def scale_for_band_conductance(point, spec, target):
    # the factor on M1's gm and gmb that moves the conductance at the top of the band to target
    return bisect(lambda scale: band_conductance(point, spec, scale) - target, 0.01, 10.0,
                  f"M1 scale for {target * 1e3:g} mS at the top of the band")


def cancellation(point, spec):
    d = point["devices"]
    return cancellation_ratio(d["M2"]["gm"], d["M3"]["gm"], boost(point), spec["conditions"]["source"],
                              input_shunt(point), drain_resistance(point))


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


def headroom_misses(points, margin):
    misses = []
    for corner, point in points.items():
        for row in headroom_rows(point, margin):
            if row["slack"] < 0:
                misses.append(f"{row['device']} at {corner}: VDS {row['vds']:.3f} V below {row['need']:.3f} V")
    return misses


def report(spec, design, points):
    limits = spec["limits"]
    window = spec["sizing"]["input_window"]
    tt = points["tt"]
    failures = []
    scale_low, scale_high = (scale_for_band_conductance(tt, spec, end) for end in window)
    columns = {"tt": predict(tt, spec),
               f"G {window[0] * 1e3:g} mS": predict(tt, spec, scale_low),
               f"G {window[1] * 1e3:g} mS": predict(tt, spec, scale_high)}
    for corner in ("slow_hot", "fast_cold"):
        columns[corner] = predict(points[corner], spec)

    def judged(key, value):
        if value is None:
            return "none"
        limit = limits[key]
        meets = value >= limit if key in ("gain_db", "f3db_ghz") else value <= limit
        return f"{value:.2f}" + ("" if meets else " miss")

    print("signal devices at tt")
    rows = []
    for name in SIGNAL_DEVICES:
        device, bias = design["devices"][name], tt["devices"][name]
        total = device["w"] * device["m"]
        rows.append([name, device["kind"], str(device["m"]), f"{total:.1f}", f"{device['l']:g}",
                     f"{bias['id'] * 1e3:.3f}", f"{bias['gm'] / bias['id']:.2f}", f"{bias['id'] / metres(total):.1f}",
                     f"{bias['vgs']:.3f}", f"{bias['vds']:.3f}"])
    print_table(["device", "kind", "units", "W (um)", "L (um)", "ID (mA)", "gm/ID (1/V)", "ID/W (A/m)", "VGS (V)",
                 "VDS (V)"], rows)

    print()
    print("resistors at tt (ohm)")
    print_table(["resistor", "ohm"], [[name, f"{tt['resistors'][name]:.1f}"]
                                      for name in DEVICE_ORDER if design["devices"][name]["kind"] == "rppd"])

    print()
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
    for value, scale in ((window[0], scale_low), (window[1], scale_high)):
        name = f"G {value * 1e3:g} mS"
        for frequency in spec["conditions"]["band"]:
            budget = capacitance_budget(value, frequency, spec["conditions"]["source"], limits["s11_db"])
            present = input_admittance(tt, spec, frequency, scale).imag / (2 * math.pi * frequency) + reserve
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
    for key in ("in", "x", "gb", "z", "out", "vb1", "vb2", "vb3", "vb6", "vb8", "vbp"):
        rows.append([f"V({key}) (V)"] + [f"{points[c]['nodes'][key]:.3f}" for c in SIGNOFF_CORNERS])
    for key in ("reference", "I6", "I8", "I1", "I2", "I4", "I7"):
        rows.append([f"{key} (mA)"] + [f"{points[c]['currents'][key] * 1e3:.3f}" for c in SIGNOFF_CORNERS])
    rows.append(["booster gain A"] + [f"{boost(points[c]):.2f}" for c in SIGNOFF_CORNERS])
    rows.append(["gm3 Rx / (A gm2 Rp)"] + [f"{cancellation(points[c], spec):.2f}" for c in SIGNOFF_CORNERS])
    rows.append(["input conductance, closed form (mS)"]
                + [f"{conductance(points[c]) * 1e3:.2f}" for c in SIGNOFF_CORNERS])
    rows.append([f"input conductance at {spec['conditions']['band'][1] / 1e9:g} GHz (mS)"]
                + [f"{band_conductance(points[c], spec) * 1e3:.2f}" for c in SIGNOFF_CORNERS])
    rows.append(["supply current (mA)"] + [f"{points[c]['idd'] * 1e3:.2f}" for c in SIGNOFF_CORNERS])
    print_table(["quantity"] + list(SIGNOFF_CORNERS), rows)

    print()
    margin = spec["sizing"]["headroom"]
    print(f"headroom: VDS against VDsat + {margin:g} V")
    rows = []
    for name in tt["devices"]:
        cells = [name]
        for corner in SIGNOFF_CORNERS:
            device = points[corner]["devices"][name]
            slack = device["vds"] - device["vdsat"] - margin
            cells.append(f"{device['vds']:.3f}/{device['vdsat'] + margin:.3f}" + ("" if slack >= 0 else " miss"))
        rows.append(cells)
    print_table(["device"] + [f"{c} VDS/need" for c in SIGNOFF_CORNERS], rows)
    for corner in SIGNOFF_CORNERS:
        worst = worst_headroom(headroom_rows(points[corner], margin))
        print(f"least headroom at {corner}: {worst['device']} {worst['slack'] * 1e3:+.0f} mV")
    for miss in headroom_misses(points, margin):
        failures.append(f"headroom miss: {miss}")

    for corner in SIGNOFF_CORNERS:
        release = points[corner]["release"]
        print(f"start-up release at {corner}: MS2 sinks {release:.1f} times the MS3 current")
        if release < RELEASE:
            failures.append(f"start-up at {corner}: MS2 sinks only {release:.1f} times the MS3 current, "
                            f"below {RELEASE:g}, so MS1 may stay on")

    misses = window_misses({c: band_conductance(points[c], spec) for c in SIGNOFF_CORNERS}, window)
    for corner, value in misses.items():
        failures.append(f"input conductance {value * 1e3:.2f} mS at {corner} and "
                        f"{spec['conditions']['band'][1] / 1e9:g} GHz is outside "
                        f"{window[0] * 1e3:g} to {window[1] * 1e3:g} mS")
    return failures


def main(args):
    if args.block != "lna":
        raise SizingError(f"unknown block '{args.block}': chrsize size knows lna")
    spec = load_spec(args.spec)
    tables = Tables(spec, args.lut)
    design = size(spec, tables)
    points = {corner: with_measured_admittances(operating_point(design, spec, tables, corner), design, spec)
              for corner in SIGNOFF_CORNERS}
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
