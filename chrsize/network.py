import math

import numpy as np

from chrsize import solve
from chrsize.circuit import SUPPLIES, signal_node
from chrsize.constants import BOLTZMANN, KELVIN, REFERENCE_TEMP
from chrsize.post import noise_figure_db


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
        # stamp a full admittance matrix
        for i, row in enumerate(nodes):
            for j, column in enumerate(nodes):
                if row is not None and column is not None:
                    self.matrix[row, column] += values[i, j]


def nodes(circuit):
    # signal and gate-line nets
    found = ["in"]
    for name in circuit.named("signal") + circuit.named("coupling") + circuit.named("gate feed"):
        device = circuit[name]
        found += [pin for pin in device.pins[:3 if device.transistor else 2] if pin not in SUPPLIES]
    found += list(circuit.bypass())
    return {name: i for i, name in enumerate(dict.fromkeys(found))}


def placement(device):
    # bulk at AC ground
    return tuple(signal_node(pin) for pin in device.pins[:3])


def scaled(device, input_scale):
    # common-gate device only
    return input_scale if device.pins[2] == "in" else 1.0


def network(point, spec, frequency, input_scale=1.0, with_source=True):
    circuit = point["circuit"]
    index = nodes(circuit)
    s = 2j * math.pi * frequency
    resistor, capacitor = point["resistors"], point["capacitors"]
    net = Network(len(index))

    def node(name):
        # a net outside the network, such as the pmos diode under RFP, is held by its driver
        return index.get(name)

    # passives and source
    if with_source:
        net.admittance(node("in"), None, 1 / spec["conditions"]["source"])
    for name in circuit.named("signal", transistor=False):
        a, b = circuit[name].pins[:2]
        net.admittance(node(a), node(b), 1 / resistor[name])
    net.admittance(node("out"), None, s * spec["conditions"]["load"])
    for name, (a, b) in circuit.coupling().items():
        net.admittance(node(a), node(b), s * capacitor[name])
    for name, (gate, line) in circuit.gate_lines().items():
        net.admittance(node(gate), node(line), 1 / resistor[name])
    # the lines' own drivers are slow beside the bypass, whose far end is ground or vdd
    for line, name in circuit.bypass().items():
        net.admittance(node(line), None, s * capacitor[name] + point["lines"][line])

    # signal transistors
    for name in circuit.signal_transistors():
        d = point["devices"][name]
        scale = scaled(circuit[name], input_scale)
        drain, gate, source = (node(pin) for pin in placement(circuit[name]))
        net.transconductance(drain, source, gate, source, d["gm"] * scale)
        net.transconductance(drain, source, None, source, d["gmb"] * scale)
        net.admittance(drain, source, d["gds"])
        net.block((drain, gate, source, None), s * d["capacitance"] + frequency**2 * d["loss"])
    return net, index


def response(point, spec, frequency, input_scale=1.0):
    net, index = network(point, spec, frequency, input_scale)
    drive = np.zeros(len(index), dtype=complex)
    drive[index["in"]] = 1 / spec["conditions"]["source"]
    voltages = np.linalg.solve(net.matrix, drive)
    return voltages, net, index


def gain_db(point, spec, frequency, input_scale=1.0):
    voltages, _, index = response(point, spec, frequency, input_scale)
    return 20 * math.log10(abs(voltages[index["out"]] / voltages[index["in"]]))


def input_admittance(point, spec, frequency, input_scale=1.0):
    net, index = network(point, spec, frequency, input_scale, with_source=False)
    drive = np.zeros(len(index), dtype=complex)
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
    # the 3 dB crossing
    j = peak + below[0]
    level = gains[peak] - 3
    fraction = (gains[j - 1] - level) / (gains[j - 1] - gains[j])
    return float(frequencies[j - 1] + fraction * (frequencies[j] - frequencies[j - 1])) / 1e9


def noise_sources(point, input_scale=1.0):
    # drain and gate noise taken as uncorrelated, and the common-gate device's scaled with its gm
    circuit = point["circuit"]
    kelvin = point["temp"] + KELVIN
    four_kt = 4 * BOLTZMANN * kelvin
    sources = []
    for name, device in circuit.devices.items():
        if not device.noise:
            continue
        if device.transistor:
            d = point["devices"][name]
            scale = scaled(device, input_scale)
            drain, gate, source = placement(device)
            sources += [(name, drain, source, d["drain_noise"] * scale), (name, gate, source, d["gate_noise"] * scale)]
        else:
            sources.append((name, signal_node(device.pins[0]), signal_node(device.pins[1]),
                            four_kt / point["resistors"][name]))
    return sources, kelvin


def noise(point, spec, frequency, input_scale=1.0):
    rs = spec["conditions"]["source"]
    voltages, net, index = response(point, spec, frequency, input_scale)
    # output per volt of source EMF, as the drive above is the Norton current of 1 V behind Rs
    transfer = voltages[index["out"]]
    inverse = np.linalg.inv(net.matrix)
    sources, kelvin = noise_sources(point, input_scale)
    # shares referred to the source
    shares = {}
    for name, a, b, density in sources:
        column = np.zeros(len(index), dtype=complex)
        if index.get(a) is not None:
            column += inverse[:, index[a]]
        if index.get(b) is not None:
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
    # band grid hitting both edges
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


# The closed form takes the coupling capacitors as shorts, but the gates of M6 and M8 divide the input
# with C6 and C8 against their own and Miller capacitance, which takes about 10 percent off the boost at
# the complementary booster's sizes. The window is therefore judged on the network at the top of the band.

def band_conductance(point, spec, input_scale=1.0):
    return input_admittance(point, spec, spec["conditions"]["band"][1], input_scale).real


def scale_for_band_conductance(point, spec, target):
    # scale on the input device
    return solve.bisect(lambda scale: band_conductance(point, spec, scale) - target, 0.01, 10.0,
                        f"input device scale for {target * 1e3:g} mS at the top of the band")
