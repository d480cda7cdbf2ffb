import numpy as np

from chrsize import circuit, lut, passives, solve
from chrsize.constants import BOLTZMANN, KELVIN
from chrsize.solve import bisect, settle
from chrsize.stage import SizingError, booster_voltage, capacitance_matrix, output_current

# MS2 must sink this many times what MS3 sources, with st near ground, or MS1 stays on
RELEASE = 5.0

def metres(um):
    return um * 1e-6


def clamp(vds, low=0.01, high=1.3):
    return min(max(vds, low), high)


def resistance(design, spec, name, corner):
    device = design["devices"][name]
    settings = spec["corners"][corner]
    return passives.rppd_resistance(device["w"], device["l"], settings["res"], settings["temp"], device["m"])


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
        return pmos.diode_vgs(current / width_of("MB4"), lp)

    # constant-gm reference
    # MB4 and MB2 carry the searched current, and MB3 copies it into MB1 at its own VDS
    def left_branch(current):
        vsg = pmos_gate(current)

        def step(other):
            vgs_a = nmos.diode_vgs(other / width_of("MB1"), lr)
            return width_of("MB3") * pmos.lookup("id_w", vsg, clamp(vdd - vgs_a), lp)

        other = settle(step, current, "MB3 current", 1e-13)
        return vsg, other, nmos.diode_vgs(other / width_of("MB1"), lr)

    def reference_error(current):
        # a current past the top of the grid, or one that MB3 cannot carry, reads as too much current
        try:
            vsg, _, vgs_a = left_branch(current)
        except (lut.LutError, solve.SolveError, SizingError):
            return -1.0
        drop = current * resistor["RREF"]
        vgs_b = nmos.guarded_vgs(current / width_of("MB2"), clamp(vdd - vsg - drop), lr, drop)
        return vgs_a - vgs_b - drop

    # the search range leaves out the zero-current state
    reference = bisect(reference_error, 2e-6, 2e-3, f"reference current at {corner}")
    vsg, reference_copy, vgs_a = left_branch(reference)

    # reference copies
    def copy(name, vsd):
        return width_of(name) * pmos.lookup("id_w", vsg, clamp(vsd), lp)

    def sink(name, vds):
        return width_of(name) * nmos.lookup("id_w", vgs_a, clamp(vds), lr)

    # gate lines of M7 and M8
    def pmos_line(sink_name, diode):
        def gate(current):
            return pmos.diode_vgs(current / width_of(diode), length_of(diode))

        current = settle(lambda value: sink(sink_name, vdd - gate(value)), reference, f"{sink_name} current", 1e-12)
        return current, gate(current)

    line, vsg7 = pmos_line("MB10", "MB9")
    line8, vsg8 = pmos_line("MB15", "MB14")

    # replica lines of M2 and M6
    def replica_line(feed_name, diode):
        def gate(current):
            return nmos.diode_vgs(current / width_of(diode), length_of(diode))

        current = settle(lambda value: copy(feed_name, vdd - gate(value)), copy(feed_name, vdd - 0.6),
                         f"{feed_name} current", 1e-12)
        return current, gate(current)

    feed2, vb2 = replica_line("MB5", "MB6")
    feed6, vb6 = replica_line("MB11", "MB12")

    # replica of M1 over RBR
    def replica1(current):
        return nmos.diode_vgs(current / width_of("MB8"), length_of("MB8"), current * resistor["RBR"])

    feed1 = settle(lambda current: copy("MB7", vdd - replica1(current) - current * resistor["RBR"]),
                   copy("MB7", vdd - 0.8), "MB7 current", 1e-12)
    vgs8 = replica1(feed1)
    vrbr = feed1 * resistor["RBR"]
    vb1 = vgs8 + vrbr

    # gate line of M3
    current13 = settle(lambda current: sink("MB13", vdd - current * resistor["RB3"]), reference, "MB13 current",
                       1e-12)
    vb3 = vdd - current13 * resistor["RB3"]

    # booster gate voltage
    def booster_currents(vgb):
        return (width_of("M6") * nmos_rf.lookup("id_w", vb6, clamp(vgb), length_of("M6")),
                width_of("M8") * pmos_rf.lookup("id_w", vsg8, clamp(vdd - vgb), length_of("M8")))

    vgb = bisect(lambda vgb: booster_voltage(vdd, resistor["R6"], *booster_currents(vgb)) - vgb, 0.01, vdd - 0.01,
                 f"V(gb) at {corner}")
    current6, current8 = booster_currents(vgb)

    # common-gate device
    rb, r1 = resistor["RB"], resistor["R1"]

    def input_error(current):
        vin = current * rb
        vds = vdd - current * (r1 + rb)
        if vds < 0.01:
            return 1.0
        return nmos_rf.guarded_vgs(current / width_of("M1"), vds, length_of("M1"), vin) + vin - vb1

    current1 = bisect(input_error, 1e-6, 0.999 * vdd / (r1 + rb), f"M1 current at {corner}")
    vin = current1 * rb
    vx = vdd - current1 * r1

    # summing node z
    def summing_error(vz):
        current2 = width_of("M2") * nmos_rf.lookup("id_w", vb2, clamp(vz), length_of("M2"))
        current3 = width_of("M3") * nmos_rf.lookup_extended("id_w", max(vb3 - vz, 0.0), clamp(vdd - vz),
                                                length_of("M3"), vz)
        return current3 - current2

    vz = bisect(summing_error, 0.01, min(vb3, vdd) - 1e-3, f"V(z) at {corner}")
    current2 = width_of("M2") * nmos_rf.lookup("id_w", vb2, clamp(vz), length_of("M2"))

    # output stage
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
    # start-up release ratio
    release = width_of("MS2") * nmos.lookup("id_w", vgs_a, 0.1, length_of("MS2")) / startup

    # table and gate, drain and bulk magnitudes of each device
    # the start-up devices are left out, as they sit off or in triode by design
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
    # small-signal values of each device
    points = {}
    four_kt = 4 * BOLTZMANN * (settings["temp"] + KELVIN)
    for name, (table, vgs, vds, vsb) in bias.items():
        scale = width_of(name)
        values = {quantity: float(table.lookup_extended(quantity, vgs, clamp(vds), length_of(name), vsb))
                  for quantity in ("id_w", "gm_w", "gmb_w", "gds_w", "vdsat", "cgg_w", "cgs_w", "cgd_w", "cdb_w",
                                   "csb_w", "gamma", "rg_w")}
        cgs, cgd, cdb, csb = (values[key] * scale for key in ("cgs_w", "cgd_w", "cdb_w", "csb_w"))
        cgb = (values["cgg_w"] - values["cgs_w"] - values["cgd_w"]) * scale
        gm, rg = values["gm_w"] * scale, values["rg_w"] / scale
        # channel noise and gate resistance noise gm^2 4kT Rg, until the signal devices' noise run replaces them
        points[name] = {"vgs": vgs, "vds": vds, "vsb": vsb, "id": values["id_w"] * scale, "gm": gm,
                        "gmb": values["gmb_w"] * scale, "gds": values["gds_w"] * scale, "vdsat": values["vdsat"],
                        "gamma": values["gamma"], "rg": rg, "capacitance": capacitance_matrix(cgs, cgd, cgb, cdb, csb),
                        "loss": np.zeros((4, 4)), "drain_noise": four_kt * (values["gamma"] * gm + rg * gm**2),
                        "gate_noise": 0.0}
    # I6 already holds R6's current and M8's
    idd = (reference + reference_copy + line + line8 + feed1 + feed2 + feed6 + current13 + startup + current6
           + current1 + current2 + current7 + (vdd - vout) / resistor["RL4"])
    # conductance driving each gate line
    diode8 = points["MB8"]
    lines = {"vb1": diode8["gm"] / (1 + (diode8["gm"] + diode8["gmb"]) * resistor["RBR"]),
             "vb2": points["MB6"]["gm"] + points["MB6"]["gds"] + points["MB5"]["gds"],
             "vb6": points["MB12"]["gm"] + points["MB12"]["gds"] + points["MB11"]["gds"],
             "vb3": 1 / resistor["RB3"] + points["MB13"]["gds"],
             "vbp": 1 / resistor["RFP"],
             "vb8": points["MB14"]["gm"] + points["MB14"]["gds"] + points["MB15"]["gds"]}
    return {
        "corner": corner, "vdd": vdd, "temp": settings["temp"], "circuit": design.get("circuit", circuit.lna()),
        "resistors": resistor,
        "capacitors": {name: passives.cmim_capacitance(device["w"], device["l"], settings["cap"], device["m"])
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


def worst_headroom(rows):
    if not rows:
        raise SizingError("no headroom rows to judge")
    return min(rows, key=lambda row: row["slack"])


def headroom_misses(points, margin):
    misses = []
    for corner, point in points.items():
        for row in headroom_rows(point, margin):
            if row["slack"] < 0:
                misses.append(f"{row['device']} at {corner}: VDS {row['vds']:.3f} V below {row['need']:.3f} V")
    return misses


def release_report(corner, release):
    line = f"start-up release at {corner}: MS2 sinks {release:.1f} times the MS3 current"
    if release >= RELEASE:
        return line, None
    return line, (f"start-up at {corner}: MS2 sinks only {release:.1f} times the MS3 current, below {RELEASE:g}, "
                  f"so MS1 may stay on")
