import tempfile
from pathlib import Path

import numpy as np

from chrsize import ngspice, post, sizes
from chrsize.stage import SizingError

TERMINALS = ("d", "g", "s", "b")
NOISE_TERMINALS = ("d", "g")
NOISE_RAW = "noise.raw"

# the conductance at the spot frequency over this factor is taken off, leaving the part growing as f^2
LOSS_DIVIDER = 100.0


def terminal_levels(device, bias):
    # source at ground
    sign = 1 if device["kind"] == "nmos" else -1
    return {"d": sign * bias["vds"], "g": sign * bias["vgs"], "s": 0.0, "b": -sign * bias["vsb"]}


# The tables hold reciprocal capacitances without the transcapacitance Cdg, about twice Cgd, which moves
# the predicted S11 by more than 1 dB. So the signal devices take the full matrix from an ac run of each
# device at its bias. The same run gives the conductance that the gate resistance and the channel's delay
# add, which grows as f^2. A noise run at the spot frequency gives the noise current at each device's held
# drain and gate, which sums channel, induced gate, gate resistance and bulk resistance noise as ngspice's
# breakdown counts them.
def capacitance_deck(point, design, spec):
    settings = spec["corners"][point["corner"]]
    frequency = spec["conditions"]["frequency"]
    low = frequency / LOSS_DIVIDER
    lines = [f"capacitances of the signal devices at {point['corner']}", f".lib cornerMOSlv.lib {settings['mos']}",
             f".temp {settings['temp']}"]
    # one copy per driven terminal
    spot, base = [], []
    for name in point["circuit"].signal_transistors():
        device = design["devices"][name]
        level = terminal_levels(device, point["devices"][name])
        for driven in TERMINALS:
            nodes = []
            for terminal in TERMINALS:
                node = f"{name}_{driven}_{terminal}".lower()
                lines.append(f"v{node} {node} 0 dc {level[terminal]:.6g}" + (" ac 1" if terminal == driven else ""))
                nodes.append(node)
                # current into the device
                spot += [f"let c_{node} = -imag(i(v{node})) / (2 * pi * {frequency:g})", f"print c_{node}",
                         f"let g_{node} = -real(i(v{node}))", f"print g_{node}"]
                base += [f"let r_{node} = -real(i(v{node}))", f"print r_{node}"]
            lines.append(sizes.instance_line(f"x{name}_{driven}", nodes, device))
    # each held terminal's current at 1 V per A, stacked on a noiseless reference, so one run lists every share
    lines += ["vnoise noise_reference 0 dc 0 ac 1", "enoise noise_0 0 noise_reference 0 1"]
    below = "noise_0"
    for name in point["circuit"].signal_transistors():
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
            lines.append(sizes.instance_line(f"x{name}_n{sensed}", nodes, device))
    # capacitance runs at two frequencies
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}"] + spot
    lines += [f"ac lin 1 {low:g} {low:g}"] + base
    # the noise plot's number depends on the build, so write takes the densities from the current plot
    lines += [f"noise v({below}) vnoise lin 1 {frequency:g} {frequency:g} 1", "set filetype=ascii", f"write {NOISE_RAW}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def noise_currents(path, design, frequency, transistors):
    # own noise densities in A^2/Hz
    names, values = post.read_raw(path)
    if "frequency" not in names or values.shape[0] != 1:
        raise SizingError(f"{path} does not hold one noise point")
    if abs(values[0, names.index("frequency")] - frequency) > 1.0:
        raise SizingError(f"{path} holds no noise point at {frequency / 1e9:g} GHz")
    result = {}
    for name in transistors:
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
        currents = noise_currents(run / NOISE_RAW, design, frequency, point["circuit"].signal_transistors())
    result = {}
    for name in point["circuit"].signal_transistors():
        # matrices by driven terminal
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
