import functools
from dataclasses import dataclass
from pathlib import Path

from chrsize import config, pdk

TABLE = Path(__file__).resolve().parents[1] / "design" / "lna_devices.toml"
PINS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "rppd": ("plus", "minus", "body"),
        "cmim": ("plus", "minus")}
TRANSISTORS = ("nmos", "pmos")
ROLES = ("signal", "coupling", "gate feed", "bypass", "bias", "startup")
# roles tied to one kind
ROLE_KINDS = {"gate feed": "rppd", "coupling": "cmim", "bypass": "cmim"}
SUPPLIES = ("vdd", "vss")
PORTS = ("in", "out", "vdd", "vss")
DEVICE = config.Table({"kind": config.STRING, "pins": config.Array(config.STRING), "role": config.STRING,
                       "group": config.STRING, "noise": config.BOOLEAN})
SCHEMA = config.Table({"device": config.Named(DEVICE),
                       "topology": config.Named(config.Table({"without": config.Array(config.STRING)}))},
                      optional=("topology",))


class CircuitError(pdk.KitError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    pins: tuple
    role: str
    group: str
    noise: bool

    @property
    def transistor(self):
        return self.kind in TRANSISTORS


class Circuit:
    def __init__(self, devices, topologies, source):
        self.devices = dict(devices)
        self.topologies = dict(topologies)
        self.source = source

    def __getitem__(self, name):
        return self.devices[name]

    def __contains__(self, name):
        return name in self.devices

    def __iter__(self):
        return iter(self.devices)

    def __len__(self):
        return len(self.devices)

    def topology(self, name):
        if name not in self.topologies:
            raise CircuitError(f"{self.source} has no topology '{name}': choose from {', '.join(self.topologies)}")
        left_out = self.topologies[name]
        return Circuit({key: device for key, device in self.devices.items() if key not in left_out},
                       {name: ()}, f"{self.source} ({name})")

    def connections(self):
        return {name: device.pins for name, device in self.devices.items()}

    def named(self, role, transistor=None):
        return tuple(name for name, device in self.devices.items() if device.role == role
                     and (transistor is None or device.transistor == transistor))

    def signal_transistors(self):
        return self.named("signal", transistor=True)

    def gate_lines(self):
        # each feed's gate and line
        return {name: (self[name].pins[1], self[name].pins[0]) for name in self.named("gate feed")}

    def bypass(self):
        return {self[name].pins[0]: name for name in self.named("bypass")}

    def coupling(self):
        return {name: self[name].pins for name in self.named("coupling")}

    def feeds_through(self, node):
        # feeds coupled to node
        coupled = {pins[1] if pins[0] == node else pins[0] for pins in self.coupling().values() if node in pins}
        return tuple(name for name, (gate, _) in self.gate_lines().items() if gate in coupled)


def signal_node(node):
    # supplies are AC ground
    return None if node in SUPPLIES else node


def load(path=TABLE):
    path = Path(path)
    try:
        data = config.check(config.read(path, "device table"), SCHEMA, path)
    except config.ConfigError as error:
        raise CircuitError(str(error)) from None
    devices = {}
    for name, entry in data["device"].items():
        where = f"{path}: device {name}"
        if entry["kind"] not in PINS:
            raise CircuitError(f"{where} has kind '{entry['kind']}', not one of {', '.join(PINS)}")
        if len(entry["pins"]) != len(PINS[entry["kind"]]):
            raise CircuitError(f"{where} has {len(entry['pins'])} pins, and a {entry['kind']} has "
                               f"{len(PINS[entry['kind']])} ({' '.join(PINS[entry['kind']])})")
        if entry["role"] not in ROLES:
            raise CircuitError(f"{where} has role '{entry['role']}', not one of {', '.join(ROLES)}")
        if ROLE_KINDS.get(entry["role"], entry["kind"]) != entry["kind"]:
            raise CircuitError(f"{where} is a {entry['kind']} and cannot have the role '{entry['role']}'")
        devices[name] = Device(name, entry["kind"], tuple(entry["pins"]), entry["role"], entry["group"],
                               entry["noise"])
    if not devices:
        raise CircuitError(f"{path} holds no device")
    for group in {device.group for device in devices.values()}:
        kinds = {device.kind for device in devices.values() if device.group == group}
        if len(kinds) > 1:
            raise CircuitError(f"{path}: group '{group}' holds more than one kind ({', '.join(sorted(kinds))})")
    topologies = {}
    for name, topology in data.get("topology", {}).items():
        unknown = [device for device in topology["without"] if device not in devices]
        if unknown:
            raise CircuitError(f"{path}: topology '{name}' leaves out {', '.join(unknown)}, which the table lacks")
        topologies[name] = tuple(topology["without"])
    circuit = Circuit(devices, topologies, str(path))
    for name in topologies:
        check_nets(circuit.topology(name))
    check_nets(circuit)
    return circuit


def check_nets(circuit):
    # nets with a single pin
    pins = {}
    for name, device in circuit.devices.items():
        for net in device.pins:
            pins.setdefault(net, []).append(name)
    lone = [f"{net} ({pins[net][0]})" for net in pins if len(pins[net]) < 2 and net not in PORTS]
    if lone:
        raise CircuitError(f"{circuit.source}: nets that one pin alone touches: {', '.join(lone)}")
    # the network places only the signal transistors, while a resistor's noise sits between its ends
    unplaced = [name for name, device in circuit.devices.items()
                if device.noise and device.transistor and device.role != "signal"]
    if unplaced:
        raise CircuitError(f"{circuit.source}: {', '.join(unplaced)} are marked as noise sources, but the network "
                           f"places only the signal transistors")


@functools.cache
def lna():
    return load()
