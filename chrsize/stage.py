import math

import numpy as np

from chrsize import pdk


class SizingError(pdk.KitError):
    pass


def booster_gain(gm6, gm8, gds6, gds8, r6, load):
    # both gates follow the input, so the complementary pair adds its transconductances into gb. load is
    # the conductance that the gate feeds of M1 and M2 hang on gb through C1 and Cc.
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
    # inverse of parallel
    if total >= other:
        raise SizingError(f"{total:.1f} ohm cannot be made beside {other:.1f} ohm")
    return 1 / (1 / total - 1 / other)


def input_conductance(gm1, gmb1, gds1, gain, rx, shunt):
    # M1's gate moves by -A v(in), gds1 feeds v(x) back to the source and rx loads the drain. shunt is
    # the rest of the input's load, RB beside RG6 and RG8 through C6 and C8.
    return 1 / shunt + (gm1 * (1 + gain) + gmb1 + gds1) / (1 + gds1 * rx)


def input_device_gain(gm1, gmb1, gds1, gain, rx):
    # gain from in to x
    return (gm1 * (1 + gain) + gmb1 + gds1) * rx / (1 + gds1 * rx)


def cancellation_load(gm2, gm3, gain, rs, shunt, ratio=1.0):
    # M1's noise current i gives v(in) = i Rp / (1 + G Rp) and v(x) = -v(in) / (Rp Gx) whatever gds1 is,
    # with Rp = Rs || shunt, and v(gb) = -A v(in). M3 and M2 turn v(x) and v(gb) into currents into z, so
    # the noise cancels when gm3 / Gx = A gm2 Rp. The follower's and M2's own conductances load z alike
    # for both currents and leave the condition. ratio scales M3's share, 1 cancelling below the poles.
    return ratio * gain * gm2 * parallel(rs, shunt) / gm3


def cancellation_ratio(gm2, gm3, gain, rs, shunt, rx):
    return gm3 * rx / (gain * gm2 * parallel(rs, shunt))


def summing_transconductance(gm2, gm3, gain, x_gain):
    # current into a held z per volt at the input, M2's from v(gb) = -A v(in) and M3's from v(x)
    return gm2 * gain + gm3 * x_gain


def output_current(current7, vdd, vout, rl4):
    return current7 + (vdd - vout) / rl4


def voltage_gain(gmz, follower, gm4, rf, load):
    # z feeds M4 and Rf. follower is the conductance that M3's source and M2's drain put on z, and load
    # the conductance on out.
    out_per_z = (gm4 * rf - 1) / (1 + load * rf)
    return gmz * out_per_z / (follower + (load + gm4) / (1 + load * rf))


def shunt_excess_noise(rs, ohms):
    # a resistor on the input node adds its noise current beside the source's
    return rs / ohms


def replica_resistance(rb, units, replica_fingers, fingers=2):
    # the replica holds replica_fingers of M1's fingers, so its source resistor scales RB by their ratio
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


def capacitance_matrix(cgs, cgd, cgb, cdb, csb):
    # d, g, s, b matrix of a device whose capacitances are reciprocal
    return np.array([[cgd + cdb, -cgd, 0.0, -cdb],
                     [-cgd, cgs + cgd + cgb, -cgs, -cgb],
                     [0.0, -cgs, cgs + csb, -csb],
                     [-cdb, -cgb, -csb, cdb + cgb + csb]])


# relations on an operating point

def gate_load(point):
    return sum(1 / point["resistors"][name] for name in point["circuit"].feeds_through("gb"))


def boost(point):
    six, eight = point["devices"]["M6"], point["devices"]["M8"]
    return booster_gain(six["gm"], eight["gm"], six["gds"], eight["gds"], point["resistors"]["R6"], gate_load(point))


def drain_resistance(point):
    return parallel(point["resistors"]["R1"], point["resistors"]["RG3"])


def input_shunt(point):
    feeds = point["circuit"].feeds_through("in")
    return parallel(point["resistors"]["RB"], *(point["resistors"][name] for name in feeds))


def conductance(point, input_scale=1.0):
    device = point["devices"]["M1"]
    return input_conductance(device["gm"] * input_scale, device["gmb"] * input_scale, device["gds"], boost(point),
                             drain_resistance(point), input_shunt(point))


def cancellation(point, spec):
    d = point["devices"]
    return cancellation_ratio(d["M2"]["gm"], d["M3"]["gm"], boost(point), spec["conditions"]["source"],
                              input_shunt(point), drain_resistance(point))
