from pathlib import Path

from chrsize import config, pdk

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}
KEYS = {
    "nmos": ("w", "l", "ng", "m"),
    "pmos": ("w", "l", "ng", "m"),
    "rppd": ("w", "l", "b", "m"),
    "cmim": ("w", "l", "m"),
}
LENGTHS = ("w", "l")
COUNTS = {"ng": 1, "m": 1, "b": 0}
FILE = config.Table({"device": config.Named()})
DEVICES = {kind: config.Table({"kind": config.STRING, **({"rf": config.BOOLEAN} if kind in ("nmos", "pmos") else {}),
                               **{key: config.NUMBER for key in keys}})
           for kind, keys in KEYS.items()}
HEADER = ("# chrsize size lna writes this file from specs/lna_5g.toml; make netlist and chrsize layout read it",
          "# widths and lengths in um; w is the width of one instance of ng fingers, m the number of such units")


class SizesError(pdk.KitError):
    pass


def read(path):
    path = Path(path)
    data = config.check(config.read(path, "sizes file"), FILE, path)
    devices = data["device"]
    if not devices:
        raise ValueError(f"{path}: no [device.NAME] tables")
    sizes = {}
    for name, device in devices.items():
        sizes[name] = check_device(path, name, device)
        # check_device has judged every key it reads, so what is left to find is a key it does not know
        config.check(device, DEVICES[device["kind"]], path, ("device", name))
    return sizes


def check_device(path, name, device):
    where = f"{path}: device {name}"
    if not isinstance(device, dict):
        raise ValueError(f"{where} is not a table")
    kind = device.get("kind")
    if kind not in KEYS:
        raise ValueError(f"{where} has kind {kind!r}, expected one of {', '.join(KEYS)}")
    result = {"kind": kind}
    if kind in ("nmos", "pmos"):
        if not isinstance(device.get("rf"), bool):
            raise ValueError(f"{where} needs rf = true or false")
        result["rf"] = device["rf"]
    for key in KEYS[kind]:
        value = device.get(key)
        if key not in device:
            found = "and has none"
        elif isinstance(value, (bool, str, list, dict)):
            found = f"not {config.described(value)}"
        else:
            found = f"not {value!r}"
        if key in LENGTHS:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{where} needs {key} as a positive number of um, {found}")
            result[key] = float(value)
        else:
            if isinstance(value, bool) or not isinstance(value, int) or value < COUNTS[key]:
                raise ValueError(f"{where} needs {key} as a whole number of at least {COUNTS[key]}, {found}")
            result[key] = value
    return result


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    # a tenth of a nanometre, below the grid, so that a value off the grid reads back as written
    if isinstance(value, float):
        return repr(round(value, 4))
    return str(value)


def text(devices, circuit, header=HEADER):
    # in device table order
    missing = [name for name in circuit if name not in devices]
    if missing:
        raise SizesError(f"no size for {', '.join(missing)} of the device table {circuit.source}")
    extra = [name for name in devices if name not in circuit]
    if extra:
        raise SizesError(f"sizes for {', '.join(extra)}, which the device table {circuit.source} lacks")
    lines = list(header)
    for name in circuit:
        device = devices[name]
        lines += ["", f"[device.{name}]"]
        for key in ("kind", "rf", *KEYS[device["kind"]]):
            if key in device:
                lines.append(f"{key} = {value_text(device[key])}")
    return "\n".join(lines) + "\n"


def write(devices, path, circuit, header=HEADER):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".toml.part")
    temporary.write_text(text(devices, circuit, header))
    temporary.replace(path)


def instance_line(name, nodes, device, pre_layout=1):
    kind = device["kind"]
    words = [name, *nodes, MODELS[kind], f"w={device['w']:g}u", f"l={device['l']:g}u"]
    if kind in ("nmos", "pmos"):
        words += [f"ng={device['ng']}", f"m={device.get('m', 1)}"]
        words += ["rfmode=1"] if device.get("rf") else []
        words.append(f"pre_layout={pre_layout}")
    elif kind == "rppd":
        words += [f"b={device['b']}", f"m={device.get('m', 1)}"]
    else:
        words.append(f"m={device.get('m', 1)}")
    return " ".join(words)
