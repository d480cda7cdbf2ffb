import ast
import re
import sys
from pathlib import Path

import pytest
from conftest import ROOT, SIZES, SPEC

from chrsize import bias, circuit, netlist, network, size, sizes

TABLE = ROOT / "design" / "lna_devices.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
# a resistor from x to ground, as a test adds one device to a copy of the table
EXTRA = 'RX = { kind = "rppd", pins = ["x", "vss", "vss"], role = "signal", group = "input_resistors", noise = true }\n'
# the modules that hold the stage's equations, which name its devices
RELATIONS = ("stage.py", "bias.py", "size.py")


def with_line(tmp_path, line, after="CF8 = "):
    text = TABLE.read_text()
    start = text.index(after)
    end = text.index("\n", start) + 1
    path = tmp_path / "devices.toml"
    path.write_text(text[:end] + line + text[end:])
    return path


def replaced(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "devices.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_table_holds_the_sizes_files_devices_in_order():
    assert list(circuit.lna()) == list(sizes.read(SIZES))


def test_roles_and_derived_views():
    lna = circuit.lna()
    assert lna.signal_transistors() == ("M6", "M8", "M1", "M2", "M3", "M4", "M7")
    assert lna.gate_lines()["RG3"] == ("g3", "vb3")
    assert lna.bypass()["vbp"] == "CFP"
    assert lna.feeds_through("gb") == ("RG1", "RG2")
    assert lna.feeds_through("in") == ("RG6", "RG8")
    assert lna.named("startup") == ("MS1", "MS2", "MS3")


def test_topology_is_the_table_less_its_devices():
    lna = circuit.lna()
    boosted = lna.topology("boosted")
    assert set(lna) - set(boosted) == {"M8", "C8", "RG8", "MB14", "MB15", "CF8"}
    assert list(boosted) == [name for name in lna if name in boosted]
    assert boosted.feeds_through("in") == ("RG6",)
    assert list(lna.topology("complementary")) == list(lna)


def test_added_device_is_named_by_the_netlist_check_the_sizes_writer_and_the_noise_breakdown(
        tmp_path, committed_netlist, corner_tables):
    table = circuit.load(with_line(tmp_path, EXTRA))
    assert "RX" in table and "RX" not in circuit.lna()
    # the netlist check
    differences = netlist.compare(committed_netlist, SIZES, table)
    assert f"RX of the device table is not in {SIZES}" in differences
    # the sizing's device order
    devices = sizes.read(SIZES)
    with pytest.raises(sizes.SizesError, match="no size for RX"):
        sizes.text(devices, table)
    devices["RX"] = {"kind": "rppd", "w": 1.0, "l": 20.0, "b": 0, "m": 1}
    text = sizes.text(devices, table)
    assert text.index("[device.CF8]") < text.index("[device.RX]")
    # the noise breakdown
    spec = size.load_spec(SPEC, LIMITS)
    point = bias.operating_point({"devices": devices, "circuit": table}, spec, size.Tables(spec, corner_tables), "tt")
    _, excess = network.noise(point, spec, spec["conditions"]["frequency"])
    assert excess["RX"] > 0
    assert set(excess) == {name for name in table if table[name].noise}


@pytest.mark.parametrize("old, new, message", [
    ('M6 = { kind = "nmos"', 'M6 = { kind = "nokit"', "kind 'nokit'"),
    ('pins = ["gb", "g6", "vss", "vss"]', 'pins = ["gb", "g6", "vss"]', "has 3 pins"),
    ('role = "coupling", group = "input_coupling"', 'role = "feed", group = "input_coupling"', "role 'feed'"),
    ('pins = ["in", "g6"], role = "coupling"', 'pins = ["in", "g6"], role = "gate feed"',
     "cannot have the role 'gate feed'"),
    ('group = "output", noise = true', 'group = "output_pmos", noise = true',
     "group 'output_pmos' holds more than one kind"),
    ('without = ["M8", "C8"', 'without = ["M9", "C8"', "leaves out M9"),
    ('pins = ["nr", "vss", "vss"]', 'pins = ["nx", "vss", "vss"]', "nr (MB2), nx (RREF)"),
    ('role = "bias", group = "nmos_mirror", noise = false }', 'role = "bias", group = "nmos_mirror", noise = true }',
     "MB1 are marked as noise sources"),
    ('M6 = { kind = "nmos", pins = ["gb", "g6", "vss", "vss"], role = "signal", group = "booster", noise = true }',
     'M6 = { kind = "nmos", pins = ["gb", "g6", "vss", "vss"], role = "signal", group = "booster" }', "has no 'noise'"),
])
def test_wrong_table_fails(tmp_path, old, new, message):
    with pytest.raises(circuit.CircuitError, match=re.escape(message)):
        circuit.load(replaced(tmp_path, old, new))


def test_topology_that_leaves_a_net_dangling_fails(tmp_path):
    # RG8 stays without its line's diode and bypass and without M8's gate
    path = replaced(tmp_path, 'without = ["M8", "C8", "RG8", "MB14", "MB15", "CF8"]',
                    'without = ["M8", "C8", "MB14", "MB15", "CF8"]')
    lone = "(boosted): nets that one pin alone touches: vb8 (RG8), g8 (RG8)"
    with pytest.raises(circuit.CircuitError, match=re.escape(lone)):
        circuit.load(path)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(circuit.CircuitError, match="device table not found"):
        circuit.load(tmp_path / "none.toml")
    path = tmp_path / "devices.toml"
    path.write_text('[device]\nM1 = { kind = "nmos"\n')
    with pytest.raises(circuit.CircuitError, match="not valid TOML"):
        circuit.load(path)
    path.write_text("[device]\n")
    with pytest.raises(circuit.CircuitError, match="holds no device"):
        circuit.load(path)


def test_unknown_topology_fails():
    with pytest.raises(circuit.CircuitError, match="no topology 'nokit'"):
        circuit.lna().topology("nokit")


def string_names(path, names):
    pattern = re.compile(r"\b(" + "|".join(sorted(names, key=len, reverse=True)) + r")\b")
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            found.update(pattern.findall(node.value))
    return found


def test_device_names_stay_in_the_table_and_the_relations():
    # the strings of every module but the stage's equations; comments may still name a device
    names = set(circuit.lna())
    found = {path.name: string_names(path, names) for path in sorted((ROOT / "chrsize").rglob("*.py"))
             if path.name not in RELATIONS}
    assert {name: words for name, words in found.items() if words} == {}


def test_device_names_check_finds_a_name(tmp_path):
    path = tmp_path / "module.py"
    path.write_text('LABEL = "the MB13 current"\n')
    assert string_names(path, set(circuit.lna())) == {"MB13"}


def test_crossings_of_the_study_reuse_no_locked_name():
    sys.path.insert(0, str(ROOT / "study"))
    try:
        import search
    finally:
        sys.path.remove(str(ROOT / "study"))
    assert list(search.SIGNOFF) == ["tt", "slow_hot", "fast_cold"]
    assert not set(search.CROSSINGS) & set(search.SIGNOFF)
    assert search.settings("slow_hot") == ("mos_ss", "wcs", "wcs", 1.14, 85)


def test_instance_lines_of_each_kind():
    line = sizes.instance_line
    assert line("xM1", ("x", "g1", "in", "vss"), {"kind": "nmos", "rf": True, "w": 6.48, "l": 0.13, "ng": 2, "m": 2}) \
        == "xM1 x g1 in vss sg13_lv_nmos w=6.48u l=0.13u ng=2 m=2 rfmode=1 pre_layout=1"
    assert line("xMB1", ("nb", "nb", "vss", "vss"), {"kind": "nmos", "rf": False, "w": 15.0, "l": 1.0, "ng": 3, "m": 1},
                pre_layout=0) == "xMB1 nb nb vss vss sg13_lv_nmos w=15u l=1u ng=3 m=1 pre_layout=0"
    assert line("xRB", ("in", "vss", "vss"), {"kind": "rppd", "w": 1.0, "l": 2.2, "b": 0, "m": 1}) \
        == "xRB in vss vss rppd w=1u l=2.2u b=0 m=1"
    assert line("xC1", ("gb", "g1"), {"kind": "cmim", "w": 25.5, "l": 25.5, "m": 1}) \
        == "xC1 gb g1 cap_cmim w=25.5u l=25.5u m=1"


def test_sizes_for_a_device_the_table_lacks_fail():
    devices = sizes.read(SIZES) | {"RX": {"kind": "rppd", "w": 1.0, "l": 20.0, "b": 0, "m": 1}}
    with pytest.raises(sizes.SizesError, match="sizes for RX, which the device table"):
        sizes.text(devices, circuit.lna())


def test_sizes_text_reads_back_as_written(tmp_path):
    # a value off the grid keeps its tenth of a nanometre
    devices = sizes.read(SIZES)
    devices["M7"] = dict(devices["M7"], l=0.13459)
    path = tmp_path / "sizes.toml"
    sizes.write(devices, path, circuit.lna())
    assert sizes.read(path)["M7"]["l"] == 0.1346
    assert sizes.read(path)["M6"] == devices["M6"]
