import os
import re
import shlex
import shutil
import subprocess
import tempfile
from pathlib import Path

from chrsize import circuit, pdk, sizes
from chrsize.sizes import KEYS, LENGTHS, MODELS

CELL = "lna"
PORTS = ("in", "out", "vdd", "vss")

# kind and rf per symbol
SYMBOLS = {
    "sg13_lv_nmos": ("nmos", False),
    "sg13_lv_rf_nmos": ("nmos", True),
    "sg13_lv_pmos": ("pmos", False),
    "sg13_lv_rf_pmos": ("pmos", True),
    "rppd": ("rppd", None),
    "cap_cmim": ("cmim", None),
}
# symbols without a device
DRAWING_SYMBOLS = {"ipin", "opin", "iopin", "lab_pin", "lab_wire", "title"}
IDEAL = set("RCVIEGLBFH")

PROBLEM = re.compile(r"error|warning|not found|missing|cannot|can't|unable|failed", re.IGNORECASE)
# lines that only name paths, which may hold any word
INFORMATION = re.compile(r"Using run time directory |Sourcing .* init file$|-{5,}/")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class NetlistError(pdk.KitError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALES.get(suffix, 1.0)


def schematic_value(key, value):
    if key not in LENGTHS:
        return str(value)
    text = format(value, ".12g")
    if "e" in text:
        return format(value * 1e-6, ".12g")
    return text + "e-6"


def brace_end(text, start):
    # xschem escapes braces inside a block with a backslash
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    raise ValueError(f"unclosed brace block from character {start}")


def objects(text):
    # one object a line, whose brace blocks may span lines
    index = 0
    while index < len(text):
        while index < len(text) and text[index] in " \t\r\n":
            index += 1
        if index >= len(text):
            return
        start = index
        tag = text[index]
        if tag == "[":
            # skip an embedded symbol
            end = text.find("\n]", index)
            if end < 0:
                raise ValueError("unclosed embedded symbol block")
            index = end + 2
            continue
        blocks = []
        index += 1
        while index < len(text) and text[index] != "\n":
            if text[index] == "{":
                end = brace_end(text, index)
                blocks.append((index + 1, end))
                index = end + 1
            else:
                index += 1
        yield tag, start, index, blocks


def attributes(text):
    # values with their spans
    found = {}
    index = 0
    while index < len(text):
        while index < len(text) and text[index] in " \t\r\n":
            index += 1
        if index >= len(text):
            break
        equals = text.find("=", index)
        key = text[index:equals] if equals >= 0 else ""
        if not key or any(char in key for char in " \t\r\n\"{}"):
            raise ValueError(f"cannot read the attributes {text!r}")
        start = equals + 1
        if start < len(text) and text[start] == '"':
            end = start + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise ValueError(f"unclosed quote in the attributes {text!r}")
            end += 1
        else:
            end = start
            while end < len(text) and text[end] not in " \t\r\n":
                end += 1
        found[key] = (text[start:end], start, end)
        index = end
    return found


def instances(text):
    result = {}
    for tag, start, end, blocks in objects(text):
        if tag != "C":
            continue
        if len(blocks) != 2:
            raise ValueError(f"cannot read the instance line {text[start:end]!r}")
        symbol = Path(text[blocks[0][0]:blocks[0][1]]).stem
        if symbol in DRAWING_SYMBOLS:
            continue
        block = blocks[1]
        found = attributes(text[block[0]:block[1]])
        if "name" not in found:
            raise ValueError(f"instance of {symbol} without a name")
        name = found["name"][0]
        if symbol not in SYMBOLS:
            raise NetlistError(f"instance {name} uses the symbol {symbol}, which is not a kit device of this block")
        if name in result:
            raise NetlistError(f"instance name {name} is used twice in the schematic")
        result[name] = {"symbol": symbol, "block": block, "attributes": found}
    return result


def write_values(sizes_path, schematic_path):
    devices = sizes.read(sizes_path)
    schematic_path = Path(schematic_path)
    text = schematic_path.read_text()
    placed = instances(text)
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise NetlistError(f"devices of {sizes_path} without an instance in {schematic_path}: {', '.join(missing)}")
    extra = sorted(set(placed) - set(devices))
    if extra:
        raise NetlistError(f"instances of {schematic_path} without a device in {sizes_path}: {', '.join(extra)}")
    # value edits as spans
    edits = []
    for name, device in devices.items():
        instance = placed[name]
        kind, rf = SYMBOLS[instance["symbol"]]
        if kind != device["kind"] or (rf is not None and rf != device["rf"]):
            form = "rf " if device.get("rf") else ""
            raise NetlistError(f"{name} is {form}{device['kind']} in {sizes_path} but uses {instance['symbol']} in {schematic_path}")
        start = instance["block"][0]
        appended = []
        for key in KEYS[kind]:
            value = schematic_value(key, device[key])
            if key in instance["attributes"]:
                old, begin, end = instance["attributes"][key]
                if old != value:
                    edits.append((start + begin, start + end, value))
            else:
                appended.append(f"{key}={value}")
        if appended:
            block = text[instance["block"][0]:instance["block"][1]]
            separator = "\n" if "\n" in block.strip() else " "
            position = start + len(block.rstrip())
            edits.append((position, position, separator + separator.join(appended)))
    if not edits:
        return False
    # from the end, so that the earlier spans stay valid
    for begin, end, value in sorted(edits, reverse=True):
        text = text[:begin] + value + text[end:]
    write_atomic(schematic_path, text)
    return True


def write_atomic(path, text):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private, and the result keeps the mode of the file it replaces
        os.chmod(temporary, path.stat().st_mode & 0o777 if path.exists() else 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def problems(returncode, log, netlist):
    found = []
    if returncode != 0:
        found.append(f"xschem exited with {returncode}")
    found += [line.strip() for line in log.splitlines() if PROBLEM.search(line) and not INFORMATION.match(line)]
    if netlist is None or not netlist.strip():
        found.append("the netlist is missing or empty")
        return found
    found += [line.strip() for line in netlist.splitlines() if "IS MISSING" in line.upper()]
    lines = [line.split() for line in netlist.splitlines()]
    if [".subckt", CELL, *PORTS] not in [[word.lower() for word in line] for line in lines]:
        found.append(f"the netlist has no line '.subckt {CELL} {' '.join(PORTS)}'")
    if not any(line and line[0].lower() == ".ends" for line in lines):
        found.append("the netlist has no .ends line")
    return found


def export(schematic_path, out_dir="build/netlist", environ=None):
    environ = pdk.tool_env(environ)
    schematic_path = Path(schematic_path).resolve()
    if not schematic_path.is_file():
        raise FileNotFoundError(f"schematic not found: {schematic_path}")
    rcfile = pdk.kit_root(environ=environ) / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise pdk.KitError(f"the kit's xschemrc not found: {rcfile}")
    program = shutil.which("xschem", path=environ.get("PATH", ""))
    if program is None:
        raise NetlistError("xschem not found on PATH")

    # xschem runs that start together where HOME has no .xschem can exit 1 with no netlist
    home = Path(environ.get("HOME") or Path.home())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environ["HOME"] = str(home)

    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(dir=out_dir, prefix=".xschem."))
    try:
        # the kit's xschemrc puts simulations under $PWD
        environ["PWD"] = str(work)
        # batch netlist run
        command = [program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set top_is_subckt 1", "-o", str(work), "-l", str(work / "xschem.log"),
                   str(schematic_path)]
        run = subprocess.run(command, cwd=work, env=environ, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
        written = work / "xschem.log"
        log = written.read_text(errors="replace") if written.is_file() else ""
        log = "\n".join(part for part in (log, run.stdout, run.stderr) if part.strip())
        netlist_path = work / f"{schematic_path.stem}.spice"
        netlist = netlist_path.read_text(errors="replace") if netlist_path.is_file() else None
        # log kept for any failure
        write_atomic(out_dir / "xschem.log", shlex.join(command) + "\n" + log + "\n")
        found = problems(run.returncode, log, netlist)
        if found:
            raise NetlistError(f"xschem netlist of {schematic_path} failed: {'; '.join(found)} (log in {out_dir / 'xschem.log'})")
        target = out_dir / f"{CELL}.spice"
        os.replace(netlist_path, target)
        return target
    finally:
        shutil.rmtree(work, ignore_errors=True)


def netlist_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return lines


def read_netlist(path):
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError(f"{path}: the netlist is empty")
    ports = None
    ended = False
    inside = False
    devices = []
    others = []
    for number, line in netlist_lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{where}: cannot read {line!r}")
            inside = words[1].lower() == CELL
            if inside:
                ports = tuple(word.lower() for word in words[2:])
        elif head == ".ends":
            ended = ended or inside
            inside = False
        elif head == ".end":
            pass
        elif head[0] == "x":
            devices.append(instance_line(where, words, inside))
        elif head[0].isalpha():
            others.append((where, words[0], inside))
        else:
            raise ValueError(f"{where}: cannot read {line!r}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {CELL} line")
    if not ended:
        raise ValueError(f"{path}: no .ends line for .subckt {CELL}")
    return ports, devices, others


def instance_line(where, words, inside):
    named = [index for index, word in enumerate(words) if "=" in word]
    first = named[0] if named else len(words)
    if named != list(range(first, len(words))) or first < 3:
        raise ValueError(f"{where}: cannot read {' '.join(words)!r}")
    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key:
            raise ValueError(f"{where}: cannot read {word!r}")
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError:
            raise ValueError(f"{where}: cannot read the value of {word!r}") from None
    return {"where": where, "name": words[0], "nodes": tuple(word.lower() for word in words[1:first - 1]),
            "model": words[first - 1].lower(), "parameters": parameters, "inside": inside}


def compare(netlist_path, sizes_path, table=None):
    table = table or circuit.lna()
    connections = table.connections()
    found = sizes.read(sizes_path)
    ports, devices, others = read_netlist(netlist_path)
    differences = []
    if ports != PORTS:
        differences.append(f".subckt {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    # elements other than instances
    for where, name, inside in others:
        form = "an ideal element" if name[0].upper() in IDEAL else "not a kit device instance"
        differences.append(f"{name} ({where}) is {form}")
    # instances against the sizes
    wanted = {name.lower(): name for name in found}
    seen = {}
    for device in devices:
        if not device["inside"]:
            differences.append(f"{device['name']} ({device['where']}) is outside .subckt {CELL}")
            continue
        key = device["name"][1:].lower()
        if key not in wanted:
            differences.append(f"{device['name']} is in the netlist but not in {sizes_path}")
            continue
        if key in seen:
            differences.append(f"{device['name']} appears twice in the netlist")
            continue
        seen[key] = device
        differences += compare_device(wanted[key], found[wanted[key]], device, connections)
    for key, name in wanted.items():
        if key not in seen:
            differences.append(f"{name} is in {sizes_path} but not in the netlist")
    # table devices without a size
    for name in connections:
        if name.lower() not in wanted:
            differences.append(f"{name} of the device table is not in {sizes_path}")
    return differences


def compare_device(name, size, device, connections):
    differences = []
    kind = size["kind"]
    if device["model"] != MODELS[kind]:
        differences.append(f"{name}: model {device['model']}, expected {MODELS[kind]}")
    parameters = device["parameters"]
    # rf model on signal devices
    if kind in ("nmos", "pmos"):
        rfmode = parameters.get("rfmode")
        if size["rf"] and rfmode != 1:
            differences.append(f"{name}: rfmode={rfmode if rfmode is not None else 'absent'}, expected 1 for a signal-path device")
        if not size["rf"] and rfmode not in (None, 0):
            differences.append(f"{name}: rfmode={rfmode:g}, expected absent or 0 for a bias device")
    for key in KEYS[kind]:
        expected = size[key] * 1e-6 if key in LENGTHS else size[key]
        if key not in parameters:
            differences.append(f"{name}: no {key} in the netlist")
        elif abs(parameters[key] - expected) > 1e-9 * abs(expected) + 1e-21:
            differences.append(f"{name}: {key}={parameters[key]:g} in the netlist, {expected:g} in the sizes")
    # pins against the device table
    pins = connections.get(name)
    if pins is None:
        differences.append(f"{name}: not in the device table")
    elif device["nodes"] != pins:
        differences.append(f"{name}: pins {' '.join(device['nodes'])}, expected {' '.join(pins)}")
    return differences


def main(args):
    changed = write_values(args.sizes, args.schematic)
    print(f"netlist: {args.schematic} {'takes new values' if changed else 'holds the current values'}")
    path = export(args.schematic, args.out)
    differences = compare(path, args.sizes, circuit.lna().topology(args.topology))
    if differences:
        raise NetlistError(f"{path} differs from {args.sizes}: " + "; ".join(differences))
    print(f"netlist: {path}")
    return 0
