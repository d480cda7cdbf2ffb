import os
import re
import shutil
import threading
from pathlib import Path

import pytest

from chrsize import circuit, cli, netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "lna_sizes.toml"
SCHEMATIC = ROOT / "xschem" / "lna.sch"
SYMBOL = ROOT / "xschem" / "lna.sym"
BOOSTED = circuit.lna().topology("boosted")


def copy_schematic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SCHEMATIC, folder / "lna.sch")
    shutil.copy(SYMBOL, folder / "lna.sym")
    return folder / "lna.sch"


def edit_sizes(folder, old, new):
    folder.mkdir(parents=True, exist_ok=True)
    text = SIZES.read_text()
    assert old in text
    path = folder / "lna_sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def edit_device(folder, name, drop=False, **values):
    # the sizing rewrites the values of design/lna_sizes.toml, so a case names the key it changes and
    # not the values it finds; a value of None takes the key out, and drop takes out the whole table
    folder.mkdir(parents=True, exist_ok=True)
    text = SIZES.read_text()
    table = re.search(rf"^\[device\.{re.escape(name)}\]\n(?:(?!\[).*\n?)*", text, re.MULTILINE)
    assert table, name
    block = "" if drop else table.group(0)
    for key, value in values.items():
        line = re.compile(rf"^{key} = .*$\n?", re.MULTILINE)
        assert line.search(block), (name, key)
        block = line.sub("" if value is None else f"{key} = {value}\n", block, count=1)
    path = folder / "lna_sizes.toml"
    path.write_text(text[:table.start()] + block + text[table.end():])
    return path


def edit_netlist(path, folder, old, new):
    text = path.read_text()
    assert old in text
    changed = folder / "changed.spice"
    changed.write_text(text.replace(old, new, 1))
    return changed


def netlist_line(path, name):
    return next(line for line in path.read_text().splitlines() if line.split() and line.split()[0] == name)


def parameter(line, key):
    values = [word.partition("=")[2] for word in line.split() if word.partition("=")[0] == key]
    assert len(values) == 1, (line, key)
    return values[0]


def with_parameter(line, key, value):
    assert parameter(line, key) != value
    return " ".join(f"{key}={value}" if word.partition("=")[0] == key else word for word in line.split())


@pytest.fixture(scope="module")
def exported(committed_netlist):
    return committed_netlist


# the exported schematic

def test_netlist_matches_sizes(exported):
    assert netlist.compare(exported, SIZES) == []


def test_subckt_line(exported):
    lines = [line for line in exported.read_text().splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt lna in out vdd vss"
    assert lines[-1] == ".ends"


def test_every_device_has_a_connection():
    assert list(sizes.read(SIZES)) == list(circuit.lna())


def test_committed_schematic_holds_the_sizes(tmp_path):
    schematic = copy_schematic(tmp_path)
    assert netlist.write_values(SIZES, schematic) is False
    assert schematic.read_text() == SCHEMATIC.read_text()


def test_rf_devices_carry_rfmode(exported):
    assert netlist_line(exported, "XM1").split()[-1] == "rfmode=1"
    assert "rfmode" not in netlist_line(exported, "XMB1")


# compare

def test_changed_width_found(exported, tmp_path):
    line = netlist_line(exported, "XM2")
    half = format(netlist.spice_number(parameter(line, "w")) / 2, ".6g")
    changed = edit_netlist(exported, tmp_path, line, with_parameter(line, "w", half))
    assert any(difference.startswith("M2: w=") for difference in netlist.compare(changed, SIZES))


def test_same_length_in_other_form_passes(exported, tmp_path):
    line = netlist_line(exported, "XRf")
    micrometres = format(netlist.spice_number(parameter(line, "l")) * 1e6, ".9g") + "u"
    changed = edit_netlist(exported, tmp_path, line, with_parameter(line, "l", micrometres))
    assert netlist.compare(changed, SIZES) == []


def test_changed_length_found(exported, tmp_path):
    line = netlist_line(exported, "XRf")
    longer = format(netlist.spice_number(parameter(line, "l")) * 1.0001, ".9g")
    changed = edit_netlist(exported, tmp_path, line, with_parameter(line, "l", longer))
    assert any(difference.startswith("Rf: l=") for difference in netlist.compare(changed, SIZES))


@pytest.mark.parametrize("key", ["ng", "m"])
def test_changed_count_found(exported, tmp_path, key):
    line = netlist_line(exported, "XM4")
    changed = edit_netlist(exported, tmp_path, line, with_parameter(line, key, str(int(parameter(line, key)) + 1)))
    assert any(difference.startswith(f"M4: {key}=") for difference in netlist.compare(changed, SIZES))


def test_changed_segments_found(exported, tmp_path):
    line = netlist_line(exported, "XRB")
    changed = edit_netlist(exported, tmp_path, line, with_parameter(line, "b", str(int(parameter(line, "b")) + 1)))
    assert any(difference.startswith("RB: b=") for difference in netlist.compare(changed, SIZES))


def test_missing_device_found(exported, tmp_path):
    changed = edit_netlist(exported, tmp_path, netlist_line(exported, "XRf") + "\n", "")
    assert "Rf is in" in " ".join(netlist.compare(changed, SIZES))


def test_extra_device_found(exported, tmp_path):
    extra = "XM9 z g2 vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 rfmode=1"
    changed = edit_netlist(exported, tmp_path, ".ends", extra + "\n.ends")
    assert any(difference.startswith("XM9 is in the netlist") for difference in netlist.compare(changed, SIZES))


def test_device_missing_from_sizes_found(exported, tmp_path):
    sizes_path = edit_device(tmp_path, "M3", drop=True)
    differences = netlist.compare(exported, sizes_path)
    assert any(difference.startswith("XM3 is in the netlist") for difference in differences)
    assert any(difference.startswith("M3 of the device table") for difference in differences)


def test_swapped_plates_found(exported, tmp_path):
    line = netlist_line(exported, "XCc")
    changed = edit_netlist(exported, tmp_path, line, line.replace("gb g2", "g2 gb"))
    assert any(difference.startswith("Cc: pins g2 gb") for difference in netlist.compare(changed, SIZES))


@pytest.mark.parametrize("name, old, new", [
    ("XCc", "gb g2", "in g2"),
    ("XC6", "in g6", "gb g6"),
    ("XM8", "gb g8 vdd vdd", "gb g6 vdd vdd"),
    ("XC8", "in g8", "gb g8"),
    ("XM3", "vdd g3 z vss", "z g3 vdd vss"),
    ("XM3", "vdd g3 z vss", "vdd g3 z z"),
    ("XRf", "out zo vss", "out z vss"),
    ("XM4", "out zo vss", "out z vss"),
    ("XMB8", "vb1 vb1 rbr vss", "vb1 vb1 vss vss"),
    ("XRG3", "vb3 g3 vss", "vb2 g3 vss"),
])
def test_changed_pins_found(exported, tmp_path, name, old, new):
    # the feeds that set this topology apart: the cancelling and booster gates, the PMOS booster on its
    # own coupling capacitor from in, the follower, the zo node and the degenerated M1 replica
    line = netlist_line(exported, name)
    assert old in line
    changed = edit_netlist(exported, tmp_path, line, line.replace(old, new))
    pins = " ".join(circuit.lna()[name[1:]].pins)
    assert f"{name[1:]}: pins {pins.replace(old, new)}, expected {pins}" in netlist.compare(changed, SIZES)


def test_filter_on_reference_line_found(exported, tmp_path):
    # the PMOS gate line filter starts at pc since the signal line has its own diode MB9
    line = netlist_line(exported, "XRFP")
    changed = edit_netlist(exported, tmp_path, line, line.replace("pc vbp vss", "pb vbp vss"))
    assert "RFP: pins pb vbp vss, expected pc vbp vss" in netlist.compare(changed, SIZES)


def test_rppd_body_found(exported, tmp_path):
    line = netlist_line(exported, "XR1")
    changed = edit_netlist(exported, tmp_path, line, line.replace("vdd x vss", "vdd x sub!"))
    assert any(difference.startswith("R1: pins") for difference in netlist.compare(changed, SIZES))


def test_missing_rfmode_found(exported, tmp_path):
    line = netlist_line(exported, "XM1")
    changed = edit_netlist(exported, tmp_path, line, line.replace(" rfmode=1", ""))
    assert any(difference.startswith("M1: rfmode=absent") for difference in netlist.compare(changed, SIZES))


@pytest.mark.parametrize("value", ["1", "2"])
def test_rfmode_on_bias_device_found(exported, tmp_path, value):
    line = netlist_line(exported, "XMB1")
    changed = edit_netlist(exported, tmp_path, line, line + f" rfmode={value}")
    assert any(difference.startswith(f"MB1: rfmode={value}") for difference in netlist.compare(changed, SIZES))


def test_rfmode_zero_on_bias_device_passes(exported, tmp_path):
    line = netlist_line(exported, "XMB1")
    changed = edit_netlist(exported, tmp_path, line, line + " rfmode=0")
    assert netlist.compare(changed, SIZES) == []


def test_wrong_rfmode_on_signal_device_found(exported, tmp_path):
    line = netlist_line(exported, "XM6")
    changed = edit_netlist(exported, tmp_path, line, line.replace("rfmode=1", "rfmode=2"))
    assert any(difference.startswith("M6: rfmode=2") for difference in netlist.compare(changed, SIZES))


def test_wrong_model_found(exported, tmp_path):
    line = netlist_line(exported, "XM7")
    changed = edit_netlist(exported, tmp_path, line, line.replace("sg13_lv_pmos", "sg13_lv_nmos"))
    assert any(difference.startswith("M7: model") for difference in netlist.compare(changed, SIZES))


def test_missing_parameter_found(exported, tmp_path):
    line = netlist_line(exported, "XCF1")
    changed = edit_netlist(exported, tmp_path, line, line.replace(" m=1", ""))
    assert "CF1: no m in the netlist" in netlist.compare(changed, SIZES)


@pytest.mark.parametrize("element", [
    "R1 x vss 100", "C1 out vss 200f", "V1 vdd vss 1.2", "I1 vdd z 1m",
    "E1 out vss z vss 10", "G1 z vss in vss 1m", "L1 in vss 1n", "B1 z vss i=1m",
    "Vprobe z z1 0",
])
def test_ideal_element_found(exported, tmp_path, element):
    changed = edit_netlist(exported, tmp_path, ".ends", element + "\n.ends")
    name = element.split()[0]
    assert any(difference.startswith(f"{name} (") and "ideal element" in difference
               for difference in netlist.compare(changed, SIZES))


def test_device_outside_subckt_found(exported, tmp_path):
    line = netlist_line(exported, "XM3")
    changed = edit_netlist(exported, tmp_path, line + "\n", "")
    changed.write_text(changed.read_text() + line + "\n")
    assert any(difference.startswith("XM3 (") for difference in netlist.compare(changed, SIZES))


def test_port_order_found(exported, tmp_path):
    changed = edit_netlist(exported, tmp_path, ".subckt lna in out vdd vss", ".subckt lna out in vdd vss")
    assert any(difference.startswith(".subckt lna has ports") for difference in netlist.compare(changed, SIZES))


def test_continuation_lines_read(exported, tmp_path):
    line = netlist_line(exported, "XM2")
    changed = edit_netlist(exported, tmp_path, line, line.replace(" ng=", "\n+ ng="))
    assert netlist.compare(changed, SIZES) == []


@pytest.mark.parametrize("key, value", [("w", "1?e-6"), ("w", ""), ("w", "{wm}"), ("ng", "2 stray")])
def test_garbled_instance_fails(exported, tmp_path, key, value):
    line = netlist_line(exported, "XM2")
    changed = edit_netlist(exported, tmp_path, line, with_parameter(line, key, value))
    with pytest.raises(ValueError, match="cannot read"):
        netlist.compare(changed, SIZES)


@pytest.mark.parametrize("garbage", ["%% half a line", ".param wm=1u", "XM9 sg13_lv_nmos w=1e-6"])
def test_garbled_line_fails(exported, tmp_path, garbage):
    changed = edit_netlist(exported, tmp_path, ".ends", garbage + "\n.ends")
    with pytest.raises(ValueError, match="cannot read"):
        netlist.compare(changed, SIZES)


def test_netlist_without_subckt_fails(exported, tmp_path):
    changed = edit_netlist(exported, tmp_path, ".subckt lna in out vdd vss", ".subckt amp in out vdd vss")
    with pytest.raises(ValueError, match="no .subckt lna"):
        netlist.compare(changed, SIZES)


def test_netlist_without_ends_fails(exported, tmp_path):
    changed = edit_netlist(exported, tmp_path, ".ends", "")
    with pytest.raises(ValueError, match="no .ends"):
        netlist.compare(changed, SIZES)


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        netlist.compare(empty, SIZES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.compare(tmp_path / "none.spice", SIZES)


def test_spice_numbers():
    assert netlist.spice_number("10u") == pytest.approx(10e-6)
    assert netlist.spice_number("2.9e-6") == pytest.approx(2.9e-6)
    assert netlist.spice_number("1meg") == pytest.approx(1e6)
    assert netlist.spice_number("3") == 3
    with pytest.raises(ValueError):
        netlist.spice_number("u10")


# sizes file

@pytest.mark.parametrize("name, values, word", [
    ("M1", {"w": "0.0"}, "w as a positive"),
    ("M1", {"l": "-0.13"}, "l as a positive"),
    ("M1", {"ng": "0"}, "ng as a whole"),
    ("M1", {"m": "0"}, "m as a whole"),
    ("M1", {"ng": "2.0"}, "ng as a whole"),
    ("M1", {"m": "true"}, "m as a whole"),
    ("M1", {"w": None}, "w as a positive"),
    ("RB", {"b": "-1"}, "b as a whole"),
    ("M1", {"rf": None}, "rf = true"),
    ("M1", {"kind": '"nfet"'}, "kind 'nfet'"),
])
def test_garbled_sizes_fail(tmp_path, name, values, word):
    sizes_path = edit_device(tmp_path, name, **values)
    with pytest.raises(ValueError, match=word):
        sizes.read(sizes_path)


def test_broken_sizes_table_fails(tmp_path):
    sizes_path = edit_sizes(tmp_path, "[device.M1]", "[device.M1")
    with pytest.raises(ValueError, match="lna_sizes.toml"):
        sizes.read(sizes_path)


@pytest.mark.parametrize("name, values, key, expected", [
    ("M1", {"ng": "1", "m": "1"}, "m", 1),
    ("RB", {"b": "0"}, "b", 0),
    ("M1", {"w": "1e-3"}, "w", 1e-3),
])
def test_sizes_at_their_limits_read(tmp_path, name, values, key, expected):
    sizes_path = edit_device(tmp_path, name, **values)
    assert sizes.read(sizes_path)[name][key] == expected


def test_schematic_values():
    assert netlist.schematic_value("w", 10.0) == "10e-6"
    assert netlist.schematic_value("l", 0.13) == "0.13e-6"
    assert netlist.schematic_value("w", 1e-5) == "1e-11"
    assert netlist.schematic_value("m", 12) == "12"


# write_values

def test_size_change_reaches_netlist(tmp_path):
    # the planted fault half_cancel_w takes this path
    half = sizes.read(SIZES)["M2"]["w"] / 2
    sizes_path = edit_device(tmp_path, "M2", w=repr(half))
    schematic = copy_schematic(tmp_path / "schematic")
    assert netlist.write_values(sizes_path, schematic) is True
    assert f"name=M2 w={netlist.schematic_value('w', half)} " in schematic.read_text()
    assert netlist.write_values(sizes_path, schematic) is False
    exported = netlist.export(schematic, tmp_path / "netlist")
    assert parameter(netlist_line(exported, "XM2"), "w") == netlist.schematic_value("w", half)
    assert netlist.compare(exported, sizes_path) == []
    assert any(difference.startswith("M2: w=") for difference in netlist.compare(exported, SIZES))


def test_sizes_device_missing_from_schematic_fails(tmp_path):
    extra = '\n[device.M9]\nkind = "nmos"\nrf = false\nw = 1.0\nl = 0.13\nng = 1\nm = 1\n'
    sizes_path = edit_sizes(tmp_path, "[device.M1]", extra + "\n[device.M1]")
    schematic = copy_schematic(tmp_path / "schematic")
    with pytest.raises(netlist.NetlistError, match="without an instance in .*: M9"):
        netlist.write_values(sizes_path, schematic)
    assert schematic.read_text() == SCHEMATIC.read_text()


def test_schematic_device_missing_from_sizes_fails(tmp_path):
    sizes_path = edit_device(tmp_path, "RB", drop=True)
    schematic = copy_schematic(tmp_path / "schematic")
    with pytest.raises(netlist.NetlistError, match="without a device in .*: RB"):
        netlist.write_values(sizes_path, schematic)


def test_kind_mismatch_fails(tmp_path):
    sizes_path = edit_device(tmp_path, "M1", rf="false")
    schematic = copy_schematic(tmp_path / "schematic")
    with pytest.raises(netlist.NetlistError, match="M1 is nmos .* uses sg13_lv_rf_nmos"):
        netlist.write_values(sizes_path, schematic)


def test_foreign_symbol_fails(tmp_path):
    schematic = copy_schematic(tmp_path)
    lines = schematic.read_text().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if "{name=RB " in line)
    lines[index] = lines[index].replace("{sg13g2_pr/rppd.sym}", "{res.sym}")
    schematic.write_text("".join(lines))
    with pytest.raises(netlist.NetlistError, match="RB uses the symbol res"):
        netlist.write_values(SIZES, schematic)


def test_write_values_keeps_xschem_layout(tmp_path):
    # xschem saves an edited instance with one attribute a line
    sizes_path = tmp_path / "sizes.toml"
    sizes_path.write_text('[device.M1]\nkind = "nmos"\nrf = true\nw = 8.0\nl = 0.13\nng = 2\nm = 3\n')
    schematic = tmp_path / "cell.sch"
    schematic.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                         "T {C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9}} 0 -100 0 0 0.4 0.4 {}\n"
                         "C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1\nl=0.72u\nw=1.0u\nm=1\n"
                         "rfmode=1\nmodel=sg13_lv_nmos\nspiceprefix=X\ndesc=\"a \\\"quoted\\\" w=2u\"\n}\n"
                         "C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=g1}\n")
    assert netlist.write_values(sizes_path, schematic) is True
    text = schematic.read_text()
    assert ("{name=M1\nl=0.13e-6\nw=8e-6\nm=3\nrfmode=1\nmodel=sg13_lv_nmos\nspiceprefix=X\n"
            "desc=\"a \\\"quoted\\\" w=2u\"\nng=2\n}") in text
    assert "{name=R9}" in text


def test_unclosed_attributes_fail(tmp_path):
    schematic = copy_schematic(tmp_path)
    schematic.write_text(schematic.read_text().replace("spiceprefix=X}", "spiceprefix=X", 1))
    with pytest.raises(ValueError):
        netlist.write_values(SIZES, schematic)


# export

def test_missing_symbol_fails(tmp_path):
    schematic = copy_schematic(tmp_path / "schematic")
    text = schematic.read_text()
    schematic.write_text(text.replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/nokit_nmos.sym", 1))
    out = tmp_path / "netlist"
    with pytest.raises(netlist.NetlistError, match="nokit_nmos"):
        netlist.export(schematic, out)
    assert not (out / "lna.spice").exists()
    assert "nokit_nmos" in (out / "xschem.log").read_text()


def test_failed_export_keeps_previous_netlist(exported, tmp_path):
    out = tmp_path / "netlist"
    out.mkdir()
    shutil.copy(exported, out / "lna.spice")
    schematic = copy_schematic(tmp_path / "schematic")
    schematic.write_text(schematic.read_text().replace("sg13g2_pr/rppd.sym", "sg13g2_pr/nokit_rppd.sym"))
    with pytest.raises(netlist.NetlistError):
        netlist.export(schematic, out)
    assert (out / "lna.spice").read_text() == exported.read_text()
    assert sorted(path.name for path in out.iterdir()) == ["lna.spice", "xschem.log"]


def test_other_kit_in_shell_still_gives_sg13g2(tmp_path, monkeypatch):
    kits = []
    run = netlist.subprocess.run

    def recording(command, **options):
        kits.append(options["env"]["PDK"])
        return run(command, **options)

    monkeypatch.setattr(netlist.subprocess, "run", recording)
    schematic = copy_schematic(tmp_path / "schematic")
    exported = netlist.export(schematic, tmp_path / "netlist", environ=dict(os.environ, PDK="sky130A"))
    assert kits == ["ihp-sg13g2"]
    assert netlist.compare(exported, SIZES) == []
    assert "sg13_lv_nmos" in exported.read_text()


def test_empty_home_runs_together(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    environ = dict(os.environ, HOME=str(home))
    results = {}

    def run(index):
        schematic = copy_schematic(tmp_path / f"schematic{index}")
        try:
            results[index] = netlist.export(schematic, tmp_path / f"netlist{index}", environ=environ)
        except Exception as error:
            results[index] = error

    threads = [threading.Thread(target=run, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert (home / ".xschem").is_dir()
    for index in range(2):
        assert isinstance(results[index], Path), results[index]
        assert netlist.compare(results[index], SIZES) == []


def test_missing_xschem_fails(tmp_path):
    schematic = copy_schematic(tmp_path / "schematic")
    with pytest.raises(netlist.NetlistError, match="xschem not found"):
        netlist.export(schematic, tmp_path / "netlist", environ=dict(os.environ, PATH=str(tmp_path)))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OSError, match="schematic not found"):
        netlist.export(tmp_path / "lna.sch", tmp_path / "netlist")


def test_missing_kit_fails(tmp_path):
    schematic = copy_schematic(tmp_path / "schematic")
    with pytest.raises(netlist.pdk.KitError, match="not found"):
        netlist.export(schematic, tmp_path / "netlist", environ=dict(os.environ, PDK_ROOT=str(tmp_path)))


GOOD = ".subckt lna in out vdd vss\nXRB in vss vss rppd w=4e-6 l=2.2e-6 m=1 b=0\n.ends\n"


def test_clean_run_has_no_problems():
    log = ("Using run time directory XSCHEM_SHAREDIR = /usr/local/share/xschem\n"
           "Sourcing /tmp/missing_error/xschemrc init file\n")
    assert netlist.problems(0, log, GOOD) == []


@pytest.mark.parametrize("returncode, log, text, word", [
    (10, "", GOOD, "exited with 10"),
    (0, "l_s_d(): Symbol not found: sg13g2_pr/nokit_nmos.sym", GOOD, "Symbol not found"),
    (0, "Warning: open net: a", GOOD, "open net"),
    (0, "Error: undriven node: b", GOOD, "undriven"),
    (0, "-----------/tmp/lna.sch\nWarning: shorted output node: z", GOOD, "shorted"),
    (0, "", GOOD.replace("XRB", "*  RB -  nokit_rppd  IS MISSING !!!!\nXRB"), "IS MISSING"),
    (0, "", None, "missing or empty"),
    (0, "", " \n", "missing or empty"),
    (0, "", GOOD.replace(".subckt lna in out vdd vss", "**.subckt lna"), "no line '.subckt lna"),
    (0, "", GOOD.replace(".subckt lna in out vdd vss", ".subckt lna in out vss vdd"), "no line '.subckt lna"),
    (0, "", GOOD.replace(".ends", ""), "no .ends"),
])
def test_problems_found(returncode, log, text, word):
    assert any(word in problem for problem in netlist.problems(returncode, log, text))


# the command

def test_main_writes_and_exports(tmp_path, capsys):
    schematic = copy_schematic(tmp_path / "schematic")
    out = tmp_path / "netlist"
    assert cli.main(["netlist", "--sizes", str(SIZES), "--schematic", str(schematic), "--out", str(out)]) == 0
    assert (out / "lna.spice").is_file()
    assert str(out / "lna.spice") in capsys.readouterr().out


def test_main_fails_on_bad_sizes(tmp_path, capsys):
    sizes_path = edit_device(tmp_path, "M1", ng="0")
    schematic = copy_schematic(tmp_path / "schematic")
    assert cli.main(["netlist", "--sizes", str(sizes_path), "--schematic", str(schematic), "--out", str(tmp_path / "netlist")]) == 2
    assert capsys.readouterr().err.startswith("chrsize: ")


def test_main_fails_on_missing_sizes(tmp_path, capsys):
    schematic = copy_schematic(tmp_path / "schematic")
    assert cli.main(["netlist", "--sizes", str(tmp_path / "none.toml"), "--schematic", str(schematic)]) == 2
    assert "none.toml" in capsys.readouterr().err


# the study's stage without the complementary booster
def without_booster(exported, tmp_path):
    text = SIZES.read_text()
    changed = exported
    for name in set(circuit.lna()) - set(BOOSTED):
        table = re.search(rf"^\[device\.{re.escape(name)}\]\n(?:(?!\[).*\n?)*", text, re.MULTILINE)
        text = text[:table.start()] + text[table.end():]
        changed = edit_netlist(changed, tmp_path, netlist_line(changed, "X" + name) + "\n", "")
    sizes_path = tmp_path / "lna_sizes.toml"
    sizes_path.write_text(text)
    return changed, sizes_path


def test_boosted_topology_passes_without_booster(exported, tmp_path):
    changed, sizes_path = without_booster(exported, tmp_path)
    assert netlist.compare(changed, sizes_path, BOOSTED) == []


def test_complementary_topology_needs_booster(exported, tmp_path):
    changed, sizes_path = without_booster(exported, tmp_path)
    differences = netlist.compare(changed, sizes_path)
    assert "M8 of the device table is not in" in " ".join(differences)


def test_boosted_topology_refuses_booster(exported):
    differences = netlist.compare(exported, SIZES, BOOSTED)
    assert any(difference.startswith("M8: not in the device table") for difference in differences)


def test_unknown_topology_fails():
    with pytest.raises(circuit.CircuitError, match="no topology 'nokit'"):
        circuit.lna().topology("nokit")
