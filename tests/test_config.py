import re
import shutil
from pathlib import Path

import pytest
from conftest import chrsize

from chrsize import circuit, config, netlist, ngspice, size, sizes

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna_5g.toml"
SIZES = ROOT / "design" / "lna_sizes.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SCHEMATIC = ROOT / "xschem" / "lna.sch"
SYMBOL = ROOT / "xschem" / "lna.sym"
GARBLED = "[device.M1\nkind = \"nmos\n"


def edited(source, folder, header, key, line):
    # the first line of key below header becomes line, or goes when line is None; a key of None adds line
    # right below the header, or at the top of the file when header is empty
    text = source.read_text()
    start = text.index(header + "\n") + len(header) + 1 if header else 0
    if key is None:
        text = text[:start] + line + "\n" + text[start:]
    else:
        found = re.compile(rf"^{re.escape(key)} = .*\n", re.MULTILINE).search(text, start)
        assert found, (header, key)
        assert not re.search(r"^\[", text[start:found.start()], re.MULTILINE), (header, key)
        text = text[:found.start()] + ("" if line is None else line + "\n") + text[found.end():]
    path = folder / source.name
    path.write_text(text)
    return path


def garbled(source, folder):
    path = folder / source.name
    path.write_text(GARBLED)
    return path


def one_line(message, path, words):
    lines = message.strip().splitlines()
    assert len(lines) == 1, message
    line = lines[0].removeprefix("chrsize: ")
    assert line.startswith(f"{path}: "), message
    rest = line.removeprefix(f"{path}: ")
    for word in words:
        assert re.search(rf"(?<![\w.]){re.escape(word)}(?!\w)", rest), (word, message)
    return rest


# the committed files

def test_committed_files_load():
    assert size.load_spec(SPEC)["sizing"]["M6"]["current"] == pytest.approx(4.38e-3)
    assert list(sizes.read(SIZES)) == list(circuit.lna())
    corners, rows = config.load_limits(LIMITS)
    assert [corner["name"] for corner in corners] == ["tt", "slow_hot", "fast_cold"]
    assert "gain" in [row["name"] for row in rows]


def test_makefile_names_the_locked_corners():
    # the Makefile names the corners of the locked file, in its order, and no kit section
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"^CORNERS := (.*)$", text, re.MULTILINE)
    assert found
    assert found.group(1).split() == [corner["name"] for corner in config.load_limits(LIMITS)[0]]
    assert not re.search(r"mos_(tt|ss|ff|sf|fs)", text)


def test_spec_names_no_corner_and_no_limit():
    text = SPEC.read_text()
    assert not re.search(r"^\[(limits|corners)", text, re.MULTILINE)
    assert not re.search(r"\bmos_(tt|ss|ff|sf|fs)\b", text)


@pytest.mark.parametrize("path", sorted((ROOT / "design" / "study").glob("*_sizes.toml")), ids=lambda path: path.name)
def test_study_sizes_load(path):
    assert sizes.read(path)


# specification through chrsize size lna

SPEC_CASES = {
    "string current": ("[sizing.M6]", "current", 'current = "4.38e-3"', "[sizing.M6] current is a string, not a number"),
    "string gain": ("[sizing.M6]", "gain", 'gain = "5 dB"', "[sizing.M6] gain is a string, not a number"),
    "boolean vdd": ("[conditions]", "vdd", "vdd = true", "[conditions] vdd is true or false"),
    "short band": ("[conditions]", "band", "band = [2.0e9]", "[conditions] band holds 1 item, not 2"),
    "string in band": ("[conditions]", "band", 'band = [2.0e9, "5.8e9"]', "[conditions] band[1] is a string"),
    "nan": ("[sizing.C8]", "farads", "farads = nan", "[sizing.C8] farads is nan, not a finite number"),
    "missing headroom": ("[sizing]", "headroom", None, "[sizing] has no 'headroom'"),
    "missing vds": ("[sizing.M2]", "vds", None, "[sizing.M2] has no 'vds'"),
    "unknown key": ("[conditions]", None, "frequncy = 5e9", "unknown key 'frequncy' in [conditions]"),
    "unknown section": ("[sizing.C8]", None, "farads = 4.22e-12\n[sizing.C9]", "unknown key 'C9' in [sizing]"),
}


def size_from(spec, tmp_path):
    out = tmp_path / "sized" / "lna_sizes.toml"
    status, printed = chrsize("size", "lna", "--spec", str(spec), "--lut", str(tmp_path), "--out", str(out),
                              "--schematic", "none")
    assert not out.parent.exists()
    return status, printed


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # a bad input must stop the verb before any ngspice or xschem run starts
    def refuse(*words, **keywords):
        raise AssertionError("a simulation started")

    monkeypatch.setattr(ngspice, "follow", refuse)
    monkeypatch.setattr(netlist.subprocess, "run", refuse)


@pytest.mark.parametrize("header, key, line, expected", SPEC_CASES.values(), ids=SPEC_CASES.keys())
def test_wrong_spec_stops_the_sizing(tmp_path, header, key, line, expected):
    spec = edited(SPEC, tmp_path, header, key, line)
    status, printed = size_from(spec, tmp_path)
    assert status == 2
    assert expected in one_line(printed, spec, [])


def test_garbled_spec_stops_the_sizing(tmp_path):
    spec = garbled(SPEC, tmp_path)
    status, printed = size_from(spec, tmp_path)
    assert status == 2
    assert "not valid TOML" in one_line(printed, spec, [])


def test_integer_where_the_spec_has_a_float_loads(tmp_path):
    spec = edited(SPEC, tmp_path, "[conditions]", "vdd", "vdd = 1")
    assert size.load_spec(spec)["conditions"]["vdd"] == 1


def test_committed_spec_passes_the_check_and_stops_at_the_tables(tmp_path):
    status, printed = size_from(SPEC, tmp_path)
    assert status == 2
    assert "run make lut" in printed


# sizes through chrsize netlist

SIZES_CASES = {
    "string width": ("[device.M6]", "w", 'w = "6.48"', ["w"]),
    "string count": ("[device.C6]", "m", 'm = "1"', ["m"]),
    "boolean length": ("[device.R6]", "l", "l = true", ["l"]),
    "missing fingers": ("[device.M8]", "ng", None, ["ng"]),
    "missing rf": ("[device.M1]", "rf", None, ["rf"]),
    "unknown key": ("[device.M6]", None, "width = 6.48", ["unknown key 'width' in [device.M6]"]),
    "unknown top key": ("", None, "sizing = 1.0", ["unknown key 'sizing' at the top level"]),
    "cmim with fingers": ("[device.C6]", None, "ng = 2", ["unknown key 'ng' in [device.C6]"]),
}


def export_from(sizes_path, tmp_path):
    folder = tmp_path / "schematic"
    folder.mkdir()
    shutil.copy(SCHEMATIC, folder / "lna.sch")
    shutil.copy(SYMBOL, folder / "lna.sym")
    out = tmp_path / "netlist"
    status, printed = chrsize("netlist", "--sizes", str(sizes_path), "--schematic", str(folder / "lna.sch"),
                              "--out", str(out))
    assert not out.exists()
    assert (folder / "lna.sch").read_text() == SCHEMATIC.read_text()
    return status, printed


@pytest.mark.parametrize("header, key, line, words", SIZES_CASES.values(), ids=SIZES_CASES.keys())
def test_wrong_sizes_stop_the_export(tmp_path, header, key, line, words):
    sizes_path = edited(SIZES, tmp_path, header, key, line)
    status, printed = export_from(sizes_path, tmp_path)
    assert status == 2
    one_line(printed, sizes_path, words)


def test_garbled_sizes_stop_the_export(tmp_path):
    sizes_path = garbled(SIZES, tmp_path)
    status, printed = export_from(sizes_path, tmp_path)
    assert status == 2
    assert "not valid TOML" in one_line(printed, sizes_path, [])


def test_missing_sizes_stop_the_export(tmp_path):
    sizes_path = tmp_path / "none.toml"
    status, printed = export_from(sizes_path, tmp_path)
    assert status == 2
    assert "sizes file not found" in printed


# limits through config.load_limits and chrsize sim lna

LIMITS_CASES = {
    "string min": ('name = "gain"', "min", 'min = "15"', "[[spec]] 'gain' min is a string, not a number"),
    "string vdd": ('name = "slow_hot"', "vdd", 'vdd = "1.14"', "[[corner]] 'slow_hot' vdd is a string"),
    "string param": ('name = "tt"', "params", 'params = {cload = "200f", rsource = 50}',
                     "[[corner]] 'tt' params.cload is a string"),
    "string stretch": ('name = "iip3"', "stretch", 'stretch = "yes"', "[[spec]] 'iip3' stretch is a string"),
    "number in corners": ('name = "diag_error"', "corners", "corners = [27]",
                          "[[spec]] 'diag_error' corners[0] is a number"),
    "missing figure": ('name = "nf"', "figure", None, "[[spec]] 'nf' has no 'figure'"),
    "missing temp": ('name = "fast_cold"', "temp", None, "[[corner]] 'fast_cold' has no 'temp'"),
    "missing rsource": ('name = "tt"', "params", "params = {cload = 2e-13}", "[[corner]] 'tt' params has no 'rsource'"),
    "unknown row key": ('name = "s11"', None, "limit = -10", "unknown key 'limit' in [[spec]] 's11'"),
    "unknown corner key": ('name = "tt"', None, 'resistor = "typ"', "unknown key 'resistor' in [[corner]] 'tt'"),
    "unknown top key": ('kit = "ihp-sg13g2"', None, 'block = "lna"', "unknown key 'block' at the top level"),
    "process": ('name = "slow_hot"', "process", 'process = "nokit"', "[[corner]] 'slow_hot' names process 'nokit'"),
    "no bound": ('name = "gain"', "min", None, "[[spec]] 'gain' has neither min nor max"),
}


@pytest.mark.parametrize("header, key, line, expected", LIMITS_CASES.values(), ids=LIMITS_CASES.keys())
def test_wrong_limits_fail_on_load(tmp_path, header, key, line, expected):
    limits = edited(LIMITS, tmp_path, header, key, line)
    with pytest.raises(config.ConfigError) as caught:
        config.load_limits(limits)
    assert expected in one_line(str(caught.value), limits, [])


def test_garbled_limits_fail_on_load(tmp_path):
    limits = garbled(LIMITS, tmp_path)
    with pytest.raises(config.ConfigError, match="not valid TOML"):
        config.load_limits(limits)


def test_limits_without_rows_fail_on_load(tmp_path):
    limits = tmp_path / LIMITS.name
    limits.write_text(LIMITS.read_text().split("[[spec]]")[0])
    with pytest.raises(config.ConfigError, match=r"there is no \[\[spec\]\]"):
        config.load_limits(limits)


@pytest.mark.parametrize("header, key, line, expected",
                         [*LIMITS_CASES.values(), ("[[spec]]", None, "[[spec]\n", "not valid TOML")],
                         ids=[*LIMITS_CASES.keys(), "garbled"])
def test_wrong_limits_stop_the_simulation(tmp_path, header, key, line, expected):
    # the netlist is missing, so that a limits file that passes its load fails at once instead of simulating
    limits = edited(LIMITS, tmp_path, header, key, line)
    out = tmp_path / "sim"
    status, printed = chrsize("sim", "lna", "--limits", str(limits), "--out", str(out),
                              "--netlist", str(tmp_path / "none.spice"))
    assert status == 2
    assert expected in one_line(printed, limits, [])
    assert not out.exists() and not out.with_name("sim.partial").exists()


# the checker on its own

CHECKED = config.Table({
    "level": config.NUMBER,
    "inner": config.Table({"name": config.STRING, "on": config.BOOLEAN}, optional=("on",)),
    "pair": config.Array(config.NUMBER, 2),
    "row": config.Tables(config.Table({"name": config.STRING, "value": config.NUMBER})),
})


def good():
    return {"level": 1.5, "inner": {"name": "a"}, "pair": [1, 2.0], "row": [{"name": "r", "value": 3}]}


@pytest.mark.parametrize("change, expected", [
    (lambda data: data.update(level=True), "level is true or false, not a number"),
    (lambda data: data.update(level="1.5"), "level is a string, not a number"),
    (lambda data: data.update(level=float("inf")), "level is inf, not a finite number"),
    (lambda data: data["inner"].update(on=1), "[inner] on is a number, not true or false"),
    (lambda data: data["inner"].pop("name"), "[inner] has no 'name'"),
    (lambda data: data.pop("inner"), "section [inner] is missing"),
    (lambda data: data.update(pair=[1, 2, 3]), "pair holds 3 items, not 2"),
    (lambda data: data.update(pair=[1, False]), "pair[1] is true or false, not a number"),
    (lambda data: data.update(row=[]), "row holds no table"),
    (lambda data: data.update(row=[{"value": 3}]), "[[row]] number 1 has no 'name'"),
    (lambda data: data["row"][0].update(extra=1), "unknown key 'extra' in [[row]] 'r'"),
    (lambda data: data.pop("row"), "there is no [[row]]"),
    (lambda data: data.update(more=1), "unknown key 'more' at the top level"),
])
def test_checker_names_the_key(change, expected):
    data = good()
    config.check(data, CHECKED, "file.toml")
    change(data)
    with pytest.raises(config.ConfigError) as caught:
        config.check(data, CHECKED, "file.toml")
    assert str(caught.value) == f"file.toml: {expected}"


def test_missing_file_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="limits file not found"):
        config.load_limits(tmp_path / "none.toml")


def test_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(b"kind = \"\xff\"\n")
    with pytest.raises(config.ConfigError, match="not UTF-8"):
        config.load_limits(path)
