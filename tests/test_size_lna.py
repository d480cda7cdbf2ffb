import shutil
from pathlib import Path

import pytest
from conftest import chrsize

from chrsize import ngspice, size
from chrsize.netlist import read_sizes

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna_5g.toml"
SIZES = ROOT / "design" / "lna_sizes.toml"
# the sizing's operating point against ngspice's .op of the exported schematic
VOLTAGE_BAND = 0.01
CURRENT_BAND = 0.02
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs"),
}


@pytest.fixture(scope="module")
def tables(corner_tables):
    return corner_tables


@pytest.fixture(scope="module")
def sized(tables, tmp_path_factory):
    out = tmp_path_factory.mktemp("sized") / "lna_sizes.toml"
    status, printed = chrsize("size", "lna", "--spec", str(SPEC), "--lut", str(tables), "--out", str(out),
                              "--schematic", "none")
    return status, printed, out


def test_sizing_passes_its_own_checks(sized):
    status, printed, _ = sized
    assert status == 0, printed
    assert "sizing failure" not in printed


def test_sizing_reproduces_the_committed_sizes(sized):
    _, _, out = sized
    assert out.read_text() == SIZES.read_text()


def test_headroom_printed_for_every_device_and_corner(sized):
    _, printed, _ = sized
    table = printed.split("headroom: VDS against VDsat")[1]
    for name in ("M1", "M2", "M3", "M4", "M5", "M7", "MB7", "MB8", "MB10"):
        assert f"\n{name} " in table
    for corner in size.SIGNOFF_CORNERS:
        assert f"worst headroom at {corner}:" in printed


def op_deck(corner):
    mos, res, cap = CORNERS[corner]
    settings = size.load_spec(SPEC)["corners"][corner]
    return "\n".join([
        "sizing operating point against ngspice",
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
        f".temp {settings['temp']}",
        ".include lna.spice",
        "xdut in out vdd 0 lna",
        f"vdd vdd 0 {settings['vdd']}",
        "rsrc in 0 1e9",
        ".control",
        "set num_threads=1",
        "op",
        "print v(in) v(xdut.x) v(xdut.z) v(out) v(xdut.g1) v(xdut.vb2)",
        "let idd = -i(vdd)",
        "print idd",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_operating_point_against_ngspice(tables, committed_netlist, tmp_path, corner):
    folder = tmp_path / "op"
    folder.mkdir()
    shutil.copy(committed_netlist, folder / "lna.spice")
    found = ngspice.figures(ngspice.run(folder, op_deck(corner)))
    spec = size.load_spec(SPEC)
    design = {"devices": read_sizes(SIZES)}
    point = size.operating_point(design, spec, size.Tables(spec, tables), corner)
    pairs = {"v(in)": "in", "v(xdut.x)": "x", "v(xdut.z)": "z", "v(out)": "out", "v(xdut.g1)": "g1",
             "v(xdut.vb2)": "vb2"}
    for printed, node in pairs.items():
        assert found[printed] == pytest.approx(point["nodes"][node], abs=VOLTAGE_BAND), node
    assert found["idd"] == pytest.approx(point["idd"], rel=CURRENT_BAND)


def test_missing_tables_name_the_command(tmp_path):
    status, printed = chrsize("size", "lna", "--spec", str(SPEC), "--lut", str(tmp_path), "--out",
                              str(tmp_path / "sizes.toml"), "--schematic", "none")
    assert status != 0
    assert "chrsize lut" in printed
    assert not (tmp_path / "sizes.toml").exists()


def test_unknown_block(tmp_path):
    status, printed = chrsize("size", "nokit_block", "--spec", str(SPEC), "--out", str(tmp_path / "sizes.toml"))
    assert status != 0
    assert "unknown block" in printed


def test_garbled_spec_fails_through_the_verb(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[block]\nname = \n")
    status, printed = chrsize("size", "lna", "--spec", str(spec), "--out", str(tmp_path / "sizes.toml"))
    assert status != 0
    assert "not valid TOML" in printed
