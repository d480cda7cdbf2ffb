import datetime
import math
import tomllib
from pathlib import Path

from chrsize import pdk

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")
# relative to the project root
LIMITS_FILE = "signoff/lna.limits.toml"


class ConfigError(pdk.KitError, ValueError):
    pass


class Entry(str):
    # array-of-tables entry name
    pass


# where a key sits

def section_text(parts):
    entries = [index for index, part in enumerate(parts) if isinstance(part, Entry)]
    if not entries:
        return f"[{'.'.join(parts)}]" if parts else "the top level"
    last = entries[-1]
    head = f"[[{'.'.join(parts[:last])}]] {parts[last]}"
    rest = parts[last + 1:]
    return f"{head} {'.'.join(rest)}" if rest else head


def key_text(parts, key):
    if not parts:
        return key
    if isinstance(parts[-1], Entry) or not any(isinstance(part, Entry) for part in parts):
        return f"{section_text(parts)} {key}"
    return f"{section_text(parts)}.{key}"


def described(value):
    if isinstance(value, bool):
        return "true or false"
    if isinstance(value, (int, float)):
        return "a number"
    if isinstance(value, str):
        return "a string"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, (datetime.date, datetime.time)):
        return "a date or time"
    return type(value).__name__


class Kind:
    def __init__(self, name, plural, accepts):
        self.name = name
        self.plural = plural
        self.accepts = accepts

    def check(self, value, path, parts, key):
        if not self.accepts(value):
            raise ConfigError(f"{path}: {key_text(parts, key)} is {described(value)}, not {self.name}")


class Number(Kind):
    def __init__(self):
        super().__init__("a number", "numbers",
                         lambda value: isinstance(value, (int, float)) and not isinstance(value, bool))

    def check(self, value, path, parts, key):
        super().check(value, path, parts, key)
        # TOML spells nan and inf, which no limit or size can be
        if not math.isfinite(value):
            raise ConfigError(f"{path}: {key_text(parts, key)} is {value}, not a finite number")


NUMBER = Number()
STRING = Kind("a string", "strings", lambda value: isinstance(value, str))
BOOLEAN = Kind("true or false", "booleans", lambda value: isinstance(value, bool))


class Array:
    def __init__(self, item, length=None):
        self.item = item
        self.length = length
        self.name = f"an array of {length} {item.plural}" if length is not None else f"an array of {item.plural}"

    def check(self, value, path, parts, key):
        if not isinstance(value, list):
            raise ConfigError(f"{path}: {key_text(parts, key)} is {described(value)}, not {self.name}")
        if self.length is not None and len(value) != self.length:
            raise ConfigError(f"{path}: {key_text(parts, key)} holds {len(value)} "
                              f"{'item' if len(value) == 1 else 'items'}, not {self.length}")
        for index, item in enumerate(value):
            self.item.check(item, path, parts, f"{key}[{index}]")


class Table:
    name = "a table"

    def __init__(self, keys, optional=()):
        self.keys = dict(keys)
        self.optional = set(optional)
        if not self.optional <= set(self.keys):
            raise ValueError(f"optional keys without a type: {', '.join(sorted(self.optional - set(self.keys)))}")

    def check(self, value, path, parts, key):
        if not isinstance(value, dict):
            raise ConfigError(f"{path}: {key_text(parts, key)} is {described(value)}, not {self.name}")
        self.check_keys(value, path, parts + (key,))

    def check_keys(self, table, path, parts=()):
        for key, kind in self.keys.items():
            if key in table:
                kind.check(table[key], path, parts, key)
            elif key not in self.optional:
                raise ConfigError(missing(path, parts, key, kind))
        # unknown keys
        for key in table:
            if key not in self.keys:
                where = f"in {section_text(parts)}" if parts else "at the top level"
                raise ConfigError(f"{path}: unknown key '{key}' {where}")


class Tables:
    name = "an array of tables"

    def __init__(self, table):
        self.table = table

    def check(self, value, path, parts, key):
        if not isinstance(value, list):
            raise ConfigError(f"{path}: {key_text(parts, key)} is {described(value)}, not {self.name}")
        if not value:
            raise ConfigError(f"{path}: {key_text(parts, key)} holds no table")
        for number, item in enumerate(value, 1):
            name = item.get("name") if isinstance(item, dict) else None
            entry = Entry(f"'{name}'" if isinstance(name, str) else f"number {number}")
            if not isinstance(item, dict):
                raise ConfigError(f"{path}: {section_text(parts + (key, entry))} is {described(item)}, not a table")
            self.table.check_keys(item, path, parts + (key, entry))


class Named:
    # tables under free names
    name = "a table of tables"

    def __init__(self, table=None):
        self.table = table

    def check(self, value, path, parts, key):
        if not isinstance(value, dict):
            raise ConfigError(f"{path}: {key_text(parts, key)} is {described(value)}, not {self.name}")
        for name, item in value.items():
            if not isinstance(item, dict):
                raise ConfigError(f"{path}: {key_text(parts + (key,), name)} is {described(item)}, not a table")
            if self.table is not None:
                self.table.check_keys(item, path, parts + (key, name))


def missing(path, parts, key, kind):
    if isinstance(kind, Tables):
        return f"{path}: there is no [[{'.'.join(parts + (key,))}]]"
    if isinstance(kind, (Table, Named)) and not any(isinstance(part, Entry) for part in parts):
        return f"{path}: section [{'.'.join(parts + (key,))}] is missing"
    return f"{path}: {section_text(parts)} has no '{key}'"


def numbers(*keys):
    return Table({key: NUMBER for key in keys})


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError:
        raise ConfigError(f"{path}: not valid TOML: the file is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML: {error}") from None


def check(data, schema, path, section=()):
    schema.check_keys(data, path, tuple(section))
    return data


# the limits file, whose bench decks in chrsize sim all take cload and rsource

CORNER = Table({"name": STRING, "process": STRING, "vdd": NUMBER, "temp": NUMBER, "res": STRING, "cap": STRING,
                "params": numbers("cload", "rsource")},
               optional=("res", "cap"))
ROW = Table({"name": STRING, "figure": STRING, "min": NUMBER, "max": NUMBER, "unit": STRING, "about": STRING,
             "samples": NUMBER, "stretch": BOOLEAN, "corners": Array(STRING), "reason": STRING},
            optional=("min", "max", "unit", "about", "samples", "stretch", "corners", "reason"))
LIMITS = Table({"kind": STRING, "kit": STRING, "corner": Tables(CORNER), "spec": Tables(ROW)},
               optional=("kind", "kit"))


def load_limits(path):
    path = Path(path)
    data = check(read(path, "limits file"), LIMITS, path)
    corners, rows = data["corner"], data["spec"]
    for corner in corners:
        if corner["process"] not in PROCESSES:
            raise ConfigError(f"{path}: [[corner]] '{corner['name']}' names process '{corner['process']}', "
                              f"not one of {', '.join(PROCESSES)}")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ConfigError(f"{path}: [[spec]] '{row['name']}' has neither min nor max")
    return corners, rows


def margin(row, value):
    # distance inside the nearer bound; a figure that is not a number has none
    if not math.isfinite(value):
        return -math.inf
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def misses(row, value):
    return margin(row, value) < 0


def kit_corner(corner):
    # kit sections of a corner
    passives = {}
    for key in ("res", "cap"):
        passives[key] = corner.get(key, "typ")
        if passives[key] not in PASSIVES:
            raise ConfigError(f"corner {corner['name']} names {key} '{passives[key]}', "
                              f"not one of {', '.join(PASSIVES)}")
    return {"name": corner["name"], "mos": f"mos_{corner['process']}", "vdd": corner["vdd"], "temp": corner["temp"],
            **passives}


def typical(corners):
    found = [corner for corner in corners if corner["process"] == "tt"]
    if len(found) != 1:
        raise ConfigError("the limits name no single typical corner")
    return found[0]


def named_corners(text, corners):
    # corners chosen by name
    if not text:
        return list(corners)
    names = [item.strip() for item in text.split(",")]
    known = {corner["name"]: corner for corner in corners}
    chosen = []
    for name in names:
        if name not in known:
            raise ConfigError(f"unknown corner '{name}': choose from {', '.join(known)}")
        if known[name] in chosen:
            raise ConfigError(f"corner list '{text}' names {name} twice")
        chosen.append(known[name])
    return chosen
